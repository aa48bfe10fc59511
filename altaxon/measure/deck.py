# ----------------------------------------------------------------------
# deck.py -- run a bench deck on signoff's netlist at one corner
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.deck BENCH [--table CSV]

The bench decks in benches/ that need the corner table are run by
signoff as commands. This writes run.sp in SIGNOFF_DIR: the bench's
title line, signoff's header and netlist, the corner's parameters and
the rest of the bench, then runs ngspice on it into run.log.

Parameters given to the bench:
    vtrip   V_trip of the corner, V
    cint    C_int of the corner, F
    ilsb    I_LSB of the corner, A
    treset  t_reset of the corner, s
    ifixed  fixed 8 LSB current of the corner (rate.FIXED), A
"""

import argparse
import os
import pathlib
import sys

from . import characterise, corners, rate, spice

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.deck", description=__doc__.splitlines()[0])
    parser.add_argument("bench", type=pathlib.Path)
    parser.add_argument("--table", type=pathlib.Path, default=corners.TABLE)
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise DeckError(f"{', '.join(missing)} not set; signoff runs this as a bench command")
        try:
            bench = args.bench.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DeckError(f"can't read the bench: {error}") from None
        corner = os.environ["SIGNOFF_CORNER"]
        values = corners.row(corner, args.table)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        deck = compose(bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], values, corner)
        run(folder, deck)
    except (DeckError, corners.CornerError) as error:
        print(f"altaxon.measure.deck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
