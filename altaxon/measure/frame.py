# ----------------------------------------------------------------------
# frame.py -- mean supply current over one frame
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.frame RUN_LOG WAVEFORM
python3 -m altaxon.measure.frame --full SPLIT_RUN OUT
python3 -m altaxon.measure.frame --compare FULL_LOG SPLIT_VALUES

RUN_LOG and WAVEFORM are the log and frame.txt of benches/frame.sp. The
log gives settle_us, window_us, tstop and idd_disabled_na; the waveform
gives time, SPIKE, VDD and the VDD current. The whole periods of SPIKE
after settle_us must number two or more and agree in length within
SETTLED. Their mean charge per period is scaled from the first
of their edges to the end of the window, and added to the charge before
that edge. Prints idd_mean_ua, that charge plus the disabled current for
the rest of the frame, over the frame, charge_nc, the window's charge,
periods and period_us.

With --full, runs benches/frame_full.sp, the whole 5 ms frame, on the
header and netlist of the split bench's run folder SPLIT_RUN, in OUT,
and writes its idd_mean_ua to OUT/mean.log. With --compare, reads that
log and the frame_current row of the split run's spec/values.csv, prints
both means and fails when they differ by more than 2 %.
"""

import argparse
import csv
import math
import pathlib
import sys

from . import characterise, deck, rate, spice

FRAME = 5e-3             # s
END_TOLERANCE = 1e-9     # s
AGREEMENT = 0.02         # split mean against the whole frame
SETTLED = 0.01           # spread of the whole periods' lengths
MIN_PERIODS = 2
ROW = "frame_current"
SPLIT_COLUMNS = ("time", "v(spike)", "v(vdd)", "idd")
FULL_COLUMNS = ("time", "idd")
FULL_BENCH = characterise.BENCHES / "frame_full.sp"
MEAN_LOG = "mean.log"


class FrameError(ValueError):
    """A log, waveform or values file that gives no figure."""


# ---------------------------------------------------------------- inputs

def logged(text, name):
    """The one finite number that the log prints as NAME = VALUE."""
    try:
        return spice.logged(text, name)
    except spice.SpiceError as error:
        raise FrameError(str(error)) from None


def waveform(text, columns, end):
    """The columns under the header line, time first, checked to run from 0 to end."""
    try:
        return rate.waveform(text, columns, end)
    except rate.RateError as error:
        raise FrameError(str(error)) from None


# ---------------------------------------------------------------- charge

def charge(times, current, start=None, end=None):
    """Charge from start to end, C, over the whole waveform when they are not given."""
    return rate.integral(times, current, times[0] if start is None else start, times[-1] if end is None else end)


def spread(values):
    """Largest over least, less one."""
    return max(values) / min(values) - 1


def settled_periods(times, spike, supply, current, settle):
    """(edges, charge of each whole period) of SPIKE after settle; fewer than two or unsettled fails.

    Only the lengths are held to SETTLED. At 10 ns steps the charge of one
    period at ff_hot scatters by up to 3 % from step placement, which the
    mean over the periods averages.
    """
    edges = rate.rising_edges(times, spike, supply, after=settle)
    count = len(edges) - 1
    if count < MIN_PERIODS:
        raise FrameError(f"{max(count, 0)} whole periods of SPIKE after the settling at {settle * 1e6:g} us, "
                         f"at least {MIN_PERIODS} needed")
    lengths = [second - first for first, second in zip(edges, edges[1:])]
    if spread(lengths) > SETTLED:
        raise FrameError(f"the column has not settled after {settle * 1e6:g} us: the lengths of its {count} "
                         f"whole periods spread by {100 * spread(lengths):.2f} %, more than {SETTLED:.0%}")
    charges = [charge(times, current, first, second) for first, second in zip(edges, edges[1:])]
    if min(charges) <= 0:
        raise FrameError(f"a period after {settle * 1e6:g} us draws no charge from VDD")
    return edges, charges


# ---------------------------------------------------------------- figures

def figures(log_text, waveform_text):
    """idd_mean_ua, charge_nc, periods and period_us of the split bench, by name."""
    settle = logged(log_text, "settle_us") * 1e-6
    window = logged(log_text, "window_us") * 1e-6
    stop = logged(log_text, "tstop")
    disabled = logged(log_text, "idd_disabled_na") * 1e-9
    if not 0 < settle < stop <= window <= FRAME:
        raise FrameError(f"settle_us, tstop and window_us of {settle * 1e6:g}, {stop * 1e6:g} and "
                         f"{window * 1e6:g} us do not rise in that order within the {FRAME * 1e3:g} ms frame")
    times, spike, supply, current = waveform(waveform_text, SPLIT_COLUMNS, stop)
    edges, charges = settled_periods(times, spike, supply, current, settle)
    period = (edges[-1] - edges[0]) / len(charges)
    per_period = sum(charges) / len(charges)
    window_charge = charge(times, current, 0.0, edges[0]) + per_period * (window - edges[0]) / period
    mean = (window_charge + disabled * (FRAME - window)) / FRAME
    return {"idd_mean_ua": f"{mean * 1e6:.6f}",
            "charge_nc":   f"{window_charge * 1e9:.5f}",
            "periods":     f"{len(charges)}",
            "period_us":   f"{period * 1e6:.5f}"}


def full_figures(log_text, waveform_text):
    """idd_mean_ua of the whole frame, by name."""
    length = logged(log_text, "frame_us") * 1e-6
    if abs(length - FRAME) > END_TOLERANCE:
        raise FrameError(f"the bench simulates {length * 1e6:g} us, not the {FRAME * 1e3:g} ms frame")
    times, current = waveform(waveform_text, FULL_COLUMNS, FRAME)
    return {"idd_mean_ua": f"{charge(times, current) / FRAME * 1e6:.6f}"}


def run_full(split_run, out):
    """Run the whole-frame bench on the split run's header and netlist in out; its figures by name."""
    split_run, out = pathlib.Path(split_run), pathlib.Path(out)
    for name in ("header.spice", "cells.spice"):
        if not (split_run / name).is_file():
            raise FrameError(f"the split run {split_run} holds no {name}")
    try:
        text = characterise.compose(FULL_BENCH.read_text(), (split_run / "header.spice").resolve(),
                                    (split_run / "cells.spice").resolve())
        out.mkdir(parents=True, exist_ok=True)
        log = deck.run(out, text)
    except (OSError, characterise.CharacteriseError, deck.DeckError) as error:
        raise FrameError(str(error)) from None
    found = full_figures(log, read(out / "frame.txt"))
    (out / MEAN_LOG).write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    return found


# ---------------------------------------------------------------- whole frame against split

def frame_current(text, source):
    """The one value of the frame_current row in a spec/values.csv text."""
    rows = list(csv.DictReader(text.splitlines()))
    if rows and not {"row", "value"} <= set(rows[0]):
        raise FrameError(f"{source} has no row and value columns")
    found = [row["value"] for row in rows if row.get("row") == ROW]
    if len(found) != 1:
        raise FrameError(f"{source} holds {ROW} {len(found)} times, not once")
    try:
        value = float(found[0])
    except (TypeError, ValueError):
        raise FrameError(f"garbled {ROW} value {found[0]!r} in {source}") from None
    if not math.isfinite(value) or value <= 0:
        raise FrameError(f"{ROW} = {found[0]} in {source} is not a positive number")
    return value


def full_mean(text, source):
    """idd_mean_ua of a whole-frame log, which must be positive."""
    value = logged(text, "idd_mean_ua")
    if value <= 0:
        raise FrameError(f"idd_mean_ua = {value:g} in {source} is not a positive number")
    return value


def agree(full, split):
    """(difference of the split mean from the whole frame's, as a fraction; True within AGREEMENT)."""
    difference = split / full - 1
    return difference, abs(difference) <= AGREEMENT


# ---------------------------------------------------------------- command

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise FrameError(f"can't read {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.frame")
    parser.add_argument("log", nargs="?")
    parser.add_argument("waveform", nargs="?")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--full", nargs=2, metavar=("SPLIT_RUN", "OUT"))
    mode.add_argument("--compare", nargs=2, metavar=("FULL_LOG", "SPLIT_VALUES"))
    args = parser.parse_args(argv)
    given = [path for path in (args.log, args.waveform) if path is not None]
    alone = args.full is None and args.compare is None
    if (alone and len(given) != 2) or (not alone and given):
        parser.error("give RUN_LOG and WAVEFORM, or --full or --compare alone")
    try:
        if args.full is not None:
            found = run_full(*args.full)
        elif alone:
            found = figures(read(args.log), read(args.waveform))
        else:
            full_path, split_path = args.compare
            full = full_mean(read(full_path), full_path)
            split = frame_current(read(split_path), split_path)
    except FrameError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if args.compare is None:
        for name, value in found.items():
            print(f"{name} = {value}")
        return 0
    difference, agreed = agree(full, split)
    print(f"full_ua = {full:.6f}")
    print(f"split_ua = {split:.6f}")
    print(f"difference_pct = {100 * difference:.3f}")
    if not agreed:
        print(f"Error: the split frame differs from the whole frame by more than {AGREEMENT:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
