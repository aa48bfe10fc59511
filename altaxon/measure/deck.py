# ----------------------------------------------------------------------
# deck.py -- run a bench deck on signoff's netlist at one corner
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.deck BENCH [--table CSV] [--start START]

The bench decks in benches/ that need the corner table are run by
signoff as commands. This writes run.sp in SIGNOFF_DIR: the bench's
title line, signoff's header and netlist, the corner's parameters and
the rest of the bench, then runs ngspice on it into run.log.

With --start, the START deck is composed the same way and run first as
start.sp. It must write the node voltages of its last point with
wrnodev start.ic, and they become the nodesets in start.nodeset that
BENCH includes, so BENCH's operating point begins from START's state.

Parameters given to the bench:
    vtrip   V_trip of the corner, V
    cint    C_int of the corner, F
    ilsb    I_LSB of the corner, A
    treset  t_reset of the corner, s
    ifixed  fixed 8 LSB current of the corner (rate.FIXED), A
"""

import argparse
import math
import os
import pathlib
import re
import sys

from . import characterise, corners, rate, spice

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
START_STATE = "start.ic"
START_NODESETS = "start.nodeset"
NODE_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.IGNORECASE)


class DeckError(ValueError):
    """A bench, a setting or a run that gives no log."""


def compose(bench, header, netlist, values, corner):
    """Text of the deck to run; bench is the bench file's text, values the corner's table row."""
    try:
        fixed = rate.fixed_current(corner)
    except rate.RateError as error:
        raise DeckError(str(error)) from None
    parameters = {"vtrip":  values["v_trip_mv"] * 1e-3,
                  "cint":   values["c_int_ff"] * 1e-15,
                  "ilsb":   values["i_lsb_na"] * 1e-9,
                  "treset": values["t_reset_ns"] * 1e-9,
                  "ifixed": fixed * 1e-9}
    try:
        return characterise.compose(bench, header, netlist, parameters)
    except characterise.CharacteriseError as error:
        raise DeckError(str(error)) from None


def run(folder, deck, name="run", init=True):
    """ngspice on the deck as NAME.sp in folder, one thread; the log goes to NAME.log.

    init False leaves the start-up file to signoff (spice.run_in).
    """
    folder = pathlib.Path(folder)
    try:
        log = spice.run_in(folder, name, deck, characterise.TIMEOUT, init)
    except spice.SpiceError as error:
        raise DeckError(f"{error}; see {folder / name}.log") from None
    for line in log.splitlines():
        if line.lstrip().lower().startswith(("error", "fatal")):
            raise DeckError(f"ngspice reported {line.strip()!r}; see {folder / name}.log")
    return log


def nodesets(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev wrote; comment lines are skipped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise DeckError(f"garbled line {number} in the start state: {line!r}")
        node, value = match.groups()
        try:
            voltage = float(value)
        except ValueError:
            raise DeckError(f"garbled voltage on line {number} of the start state: {line!r}") from None
        if not math.isfinite(voltage):
            raise DeckError(f"the start state holds {value} V on node {node}")
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise DeckError("the start state holds no node voltage")
    return "\n".join(lines) + "\n"


def start(folder, deck):
    """Run the start deck in folder and write its last state there as nodesets."""
    folder = pathlib.Path(folder)
    (folder / START_STATE).unlink(missing_ok=True)
    run(folder, deck, "start")
    try:
        text = (folder / START_STATE).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"the start deck left no state: {error}") from None
    (folder / START_NODESETS).write_text(nodesets(text))


def read_bench(path):
    try:
        return pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"can't read the bench: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.deck", description=__doc__.splitlines()[0])
    parser.add_argument("bench", type=pathlib.Path)
    parser.add_argument("--table", type=pathlib.Path, default=corners.TABLE)
    parser.add_argument("--start", type=pathlib.Path, help="deck whose last state starts BENCH")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise DeckError(f"{', '.join(missing)} not set; signoff runs this as a bench command")
        bench = read_bench(args.bench)
        first = read_bench(args.start) if args.start else None
        corner = os.environ["SIGNOFF_CORNER"]
        values = corners.row(corner, args.table)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        if first is not None:
            start(folder, compose(first, header, netlist, values, corner))
        run(folder, compose(bench, header, netlist, values, corner))
    except (DeckError, corners.CornerError) as error:
        print(f"altaxon.measure.deck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
