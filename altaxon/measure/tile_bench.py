# ----------------------------------------------------------------------
# tile_bench.py -- start-up and spike rate benches of the tiles
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.tile_bench startup|rate TILE... [--tables FOLDER]

Signoff runs this as a bench command. Each tile is run in turn, in its
own folder under SIGNOFF_DIR, on benches/tile_startup.sp or tile_rate.sp
expanded for its columns, with the values of every column from the
tile's corner table (FOLDER/TILE_corners.csv, by default in datasheet).

startup prints settle_us, the slowest column's settle time over every
tile, and settle_us_NxM and slowest_column_NxM of each tile. rate prints
worst_error_pct, the rate error of largest magnitude over every neuron,
and worst_error_pct_NxM and worst_neuron_NxM of each tile. A column that
never settles or whose current is off its guard reads the failing value
of altaxon.measure.settle or altaxon.measure.rate.
"""

import argparse
import math
import os
import pathlib
import sys

from ..cells import tile
from ..layout import LayoutError
from . import characterise, corners, deck, rate, settle, spice, tile_deck

BENCHES = {"startup": pathlib.Path("benches/tile_startup.sp"),
           "rate":    pathlib.Path("benches/tile_rate.sp")}
WAVEFORMS = {"startup": "startup.txt", "rate": "rate.txt"}
STARTUP_CODE = 7         # on every synapse
UNITS = 0.7              # share of the PSYN current that a synapse carries at code 7
PERIODS = 6              # of the slowest column at the fixed 8 LSB current, in the rate window
STEP = 10e-9             # s, the rate window is rounded up to it
RELEASE = 2e-9           # s, the holds of the rate bench are open


class TileBenchError(ValueError):
    """A tile, table, log or waveform that gives no figure."""


# ---------------------------------------------------------------- inputs

def logged(text, name):
    """The one finite NAME = VALUE of a run log; zero or less is left to the guards."""
    try:
        return spice.logged(text, name)
    except spice.SpiceError as error:
        raise TileBenchError(str(error)) from None


def size(name):
    """(columns, synapses) of a tile named as tile_NxM."""
    try:
        return tile.named(name)
    except LayoutError as error:
        raise TileBenchError(str(error)) from None


def table_rows(name, corner, tables=None):
    """Values of every column of the tile at the corner, from its committed table or one in tables."""
    columns, _ = size(name)
    path = corners.tile_table(name)
    if tables is not None:
        path = pathlib.Path(tables) / path.name
    try:
        return corners.tile_rows(corner, path, columns)
    except corners.CornerError as error:
        raise TileBenchError(str(error)) from None


def read(folder, name):
    try:
        return (pathlib.Path(folder) / name).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TileBenchError(f"can't read {name}: {error}") from None


# ---------------------------------------------------------------- decks

def rate_window(rows, corner):
    """End of the rate transient, s: PERIODS of the slowest column at the corner's fixed current."""
    try:
        fixed = rate.fixed_current(corner) * 1e-9
    except rate.RateError as error:
        raise TileBenchError(str(error)) from None
    period = max(values["c_int_ff"] * 1e-15 * values["v_trip_mv"] * 1e-3 / fixed + values["t_reset_ns"] * 1e-9
                 for values in rows)
    return STEP * math.ceil(round(PERIODS * period / STEP, 6))


def composed(bench, name, rows, corner, header, netlist):
    """Text of one tile's deck for bench startup or rate."""
    columns, synapses = size(name)
    try:
        template = BENCHES[bench].read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TileBenchError(f"can't read the bench: {error}") from None
    parameters = tile_deck.parameters(rows)
    if bench == "startup":
        code = STARTUP_CODE
        parameters["synapses"] = synapses
    else:
        code = tile_deck.eight_lsb(synapses)
        parameters["tstop"] = rate_window(rows, corner)
    try:
        text = tile_deck.expand(template, columns, synapses, code)
        return characterise.compose(text, header, netlist, parameters)
    except (tile_deck.TileDeckError, characterise.CharacteriseError) as error:
        raise TileBenchError(f"{BENCHES[bench]}: {error}") from None


def simulate(bench, name, rows, corner, header, netlist, folder):
    """One ngspice run of the tile's deck as run.sp in folder, which is made empty first."""
    try:
        characterise.tile_ports(netlist, size(name))
    except (spice.SpiceError, characterise.CharacteriseError) as error:
        raise TileBenchError(str(error)) from None
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", WAVEFORMS[bench]):
        (folder / stale).unlink(missing_ok=True)
    try:
        deck.run(folder, composed(bench, name, rows, corner, header, netlist))
    except deck.DeckError as error:
        raise TileBenchError(f"{name}: {error}") from None


# ---------------------------------------------------------------- figures

def startup_columns(log_text, waveform_text, columns, corner):
    """Per column: settle_us, final_na, op_na and the reasons for a failing settle_us."""
    names = [f"bias_na_{column}" for column in range(columns)]
    try:
        times, enable, *currents = settle.waveform(waveform_text, ("time", "v(en)", *names))
        found = []
        for column, current in enumerate(currents):
            target = logged(log_text, f"op_na_{column}")
            settle_us, final, reasons = settle.judged(target, times, enable, current, corner)
            found.append({"settle_us": settle_us, "final_na": final, "op_na": target, "reasons": reasons})
    except settle.SettleError as error:
        raise TileBenchError(str(error)) from None
    return found


def rate_neurons(log_text, waveform_text, rows, corner, window):
    """Per neuron: error_pct, rate_khz, hand_khz, i_na, periods and the reasons for a failing error_pct."""
    names = [f"v(spike{column})" for column in range(len(rows))]
    try:
        rate.fixed_current(corner)
        times, supply, *spikes = rate.waveform(waveform_text, ("time", "v(vdd)", *names), window)
    except rate.RateError as error:
        raise TileBenchError(str(error)) from None
    found = []
    for column, (spike, values) in enumerate(zip(spikes, rows)):
        held = logged(log_text, f"i_na_{column}")
        edges = rate.rising_edges(times, spike, supply, RELEASE)
        if len(edges) < 2:
            raise TileBenchError(f"neuron {column} fires {len(edges)} times in {window * 1e6:.4g} us; "
                                 f"at least 2 rising SPIKE edges are needed")
        error, measured, hand, periods, reasons = rate.judged(held, edges, values, corner, f"i_na_{column}")
        found.append({"error_pct": error, "rate_khz": measured * 1e-3, "hand_khz": hand * 1e-3,
                      "i_na": held, "periods": periods, "reasons": reasons})
    return found


def slowest(found):
    """Index of the greatest settle_us, the first of equals."""
    return max(range(len(found)), key=lambda index: (found[index]["settle_us"], -index))


def worst(found):
    """Index of the error_pct of largest magnitude, the first of equals."""
    return max(range(len(found)), key=lambda index: (abs(found[index]["error_pct"]), -index))


def measure(bench, name, folder, rows, corner, window=None):
    """Figures of every column of one tile from run.log and the waveform in folder."""
    log_text = read(folder, "run.log")
    waveform_text = read(folder, WAVEFORMS[bench])
    if bench == "startup":
        return startup_columns(log_text, waveform_text, len(rows), corner)
    return rate_neurons(log_text, waveform_text, rows, corner, window or rate_window(rows, corner))


def summary(bench, results):
    """NAME = VALUE lines of every tile and over every tile; results is {tile: per column figures}."""
    if not results:
        raise TileBenchError("no tile was measured")
    lines, picks = [], []
    for name, found in results.items():
        suffix = name.removeprefix("tile_")
        if bench == "startup":
            index = slowest(found)
            lines += [f"settle_us_{suffix} = {found[index]['settle_us']:.4f}",
                      f"slowest_column_{suffix} = {index}"]
        else:
            index = worst(found)
            lines += [f"worst_error_pct_{suffix} = {found[index]['error_pct']:.4f}",
                      f"worst_neuron_{suffix} = {index}"]
        picks.append(found[index])
    if bench == "startup":
        return [f"settle_us = {picks[slowest(picks)]['settle_us']:.4f}", *lines]
    return [f"worst_error_pct = {picks[worst(picks)]['error_pct']:.4f}", *lines]


def details(bench, name, found):
    """Lines for the log: every column's figures and the reasons for failing ones."""
    lines = []
    for column, figures in enumerate(found):
        if bench == "startup":
            lines.append(f"{name} column {column}: settle {figures['settle_us']:.4f} us, "
                         f"op {figures['op_na']:.4f} nA, final {figures['final_na']:.4f} nA")
        else:
            lines.append(f"{name} neuron {column}: error {figures['error_pct']:.4f} %, "
                         f"rate {figures['rate_khz']:.4f} kHz, hand {figures['hand_khz']:.4f} kHz, "
                         f"i {figures['i_na']:.4f} nA, {figures['periods']} periods")
        lines += [f"{name} column {column}: {reason}" for reason in figures["reasons"]]
    return lines


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.tile_bench", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("tiles", nargs="+")
    parser.add_argument("--tables", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        missing = [name for name in deck.ENVIRONMENT if not os.environ.get(name)]
        if missing:
            raise TileBenchError(f"{', '.join(missing)} not set; signoff runs this as a bench command")
        if len(set(args.tiles)) != len(args.tiles):
            raise TileBenchError(f"a tile is named twice in {' '.join(args.tiles)}")
        corner = os.environ["SIGNOFF_CORNER"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])

        # every table is read before the first run
        rows = {name: table_rows(name, corner, args.tables) for name in args.tiles}
        results = {}
        for name in args.tiles:
            folder = work / name
            simulate(args.bench, name, rows[name], corner, os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], folder)
            results[name] = measure(args.bench, name, folder, rows[name], corner)
            for line in details(args.bench, name, results[name]):
                print(line, file=sys.stderr)
        lines = summary(args.bench, results)
    except TileBenchError as error:
        print(f"altaxon.measure.tile_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
