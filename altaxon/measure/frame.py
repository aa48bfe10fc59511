# ----------------------------------------------------------------------
# frame.py -- mean supply current over one frame
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.frame RUN_LOG WAVEFORM
python3 -m altaxon.measure.frame --compare FULL_VALUES SPLIT_VALUES

RUN_LOG holds window_us, the length of the frame bench's transient, and
idd_disabled_na, the VDD current of the disabled column. WAVEFORM is the
transient that the bench wrote with wrdata: columns time and idd under a
header line. Prints idd_mean_ua, the charge of the window plus the
disabled current for the rest of the frame, over the frame, and
charge_nc, the charge of the window alone.

With --compare, reads the frame_current row of two spec/values.csv files
that signoff sim left, the whole frame and the split one, prints both
means and fails when they differ by more than 2 %.
"""

import argparse
import csv
import math
import sys

from . import spice

FRAME = 5e-3             # s
END_TOLERANCE = 1e-9     # s
AGREEMENT = 0.02         # split mean against the whole frame
ROW = "frame_current"
COLUMNS = ("time", "idd")


class FrameError(ValueError):
    """A log, waveform or values file that gives no figure."""


# ---------------------------------------------------------------- inputs

def logged(text, name):
    """The one finite number that the log prints as NAME = VALUE."""
    try:
        return spice.logged(text, name)
    except spice.SpiceError as error:
        raise FrameError(str(error)) from None


def waveform(text, window):
    """Time and VDD current columns, checked to run from 0 to the window."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise FrameError("the waveform is empty")
    if tuple(lines[0]) != COLUMNS:
        raise FrameError(f"waveform header is {' '.join(lines[0])!r}, not {' '.join(COLUMNS)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise FrameError(f"waveform line {number} has {len(fields)} columns, not {len(COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FrameError(f"garbled waveform line {number}: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise FrameError(f"waveform line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise FrameError(f"waveform time runs backwards at line {number}")
        rows.append(row)
    if len(rows) < 2:
        raise FrameError("the waveform holds fewer than two points")
    times, current = (list(column) for column in zip(*rows))
    if abs(times[0]) > END_TOLERANCE or abs(times[-1] - window) > END_TOLERANCE:
        raise FrameError(f"the waveform runs from {times[0]:.4g} s to {times[-1]:.4g} s, "
                         f"not from 0 to the window of {window:g} s")
    return times, current


# ---------------------------------------------------------------- figures

def charge(times, current):
    """Charge of the waveform, C, trapezoidal over its points."""
    return sum((times[index] - times[index - 1]) * (current[index] + current[index - 1]) / 2
               for index in range(1, len(times)))


def figures(log_text, waveform_text):
    """idd_mean_ua and charge_nc by name."""
    window = logged(log_text, "window_us") * 1e-6
    disabled = logged(log_text, "idd_disabled_na") * 1e-9
    if not 0 < window <= FRAME + END_TOLERANCE:
        raise FrameError(f"the window of {window * 1e6:g} us is not within the {FRAME * 1e3:g} ms frame")
    times, current = waveform(waveform_text, window)
    window_charge = charge(times, current)
    mean = (window_charge + disabled * max(FRAME - window, 0.0)) / FRAME
    return {"idd_mean_ua": f"{mean * 1e6:.6f}",
            "charge_nc":   f"{window_charge * 1e9:.5f}"}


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


def agree(full, split):
    """(difference of the split mean from the whole frame's, as a fraction; True within AGREEMENT)."""
    difference = split / full - 1
    return difference, abs(difference) <= AGREEMENT


# ---------------------------------------------------------------- command

def read(path):
    with open(path) as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.frame")
    parser.add_argument("log", nargs="?")
    parser.add_argument("waveform", nargs="?")
    parser.add_argument("--compare", nargs=2, metavar=("FULL_VALUES", "SPLIT_VALUES"))
    args = parser.parse_args(argv)
    given = [path for path in (args.log, args.waveform) if path is not None]
    if (args.compare is None and len(given) != 2) or (args.compare is not None and given):
        parser.error("give RUN_LOG and WAVEFORM, or --compare FULL_VALUES SPLIT_VALUES alone")
    try:
        if args.compare is None:
            found = figures(read(args.log), read(args.waveform))
            for name, value in found.items():
                print(f"{name} = {value}")
            return 0
        full_path, split_path = args.compare
        full = frame_current(read(full_path), full_path)
        split = frame_current(read(split_path), split_path)
    except (OSError, UnicodeDecodeError, FrameError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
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
