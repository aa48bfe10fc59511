# ----------------------------------------------------------------------
# settle.py -- bias settle time after EN rises
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.settle RUN_LOG WAVEFORM

RUN_LOG holds op_na, the bias current at the operating point of the
enabled column. WAVEFORM is the transient that the startup bench wrote
with wrdata: columns time, v(en) and bias_na under a header line. The
corner is read from SIGNOFF_CORNER. Prints settle_us and final_na.
"""

import argparse
import math
import os
import sys

from . import spice

WINDOW = 100e-6          # s, the transient of the startup bench
WINDOW_US = 100.0        # printed in place of a settle time that can't pass
END_TOLERANCE = 1e-9     # s
BAND = 0.05              # settle band around the operating point
TAIL = 0.01              # end of window against the operating point
GUARD = 0.25             # final current against the corner's fixed value
COLUMNS = ("time", "v(en)", "bias_na")

# bias current per corner, nA
FIXED = {
    "tt":      100.0,
    "ss_cold":  70.0,
    "ff_hot":  145.0,
}


class SettleError(ValueError):
    """A log, waveform or corner that gives no figure."""


# ---------------------------------------------------------------- inputs

def logged(text, name):
    try:
        return spice.logged(text, name)
    except spice.SpiceError as error:
        raise SettleError(str(error)) from None


def operating_point(text):
    """op_na from the bench log; a collapsed reference may print zero or less."""
    return logged(text, "op_na")


def waveform(text, columns=COLUMNS):
    """The columns under the header line, checked; by default time, EN and bias current."""
    columns = tuple(columns)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SettleError("the waveform is empty")
    if tuple(lines[0]) != columns:
        raise SettleError(f"waveform header is {' '.join(lines[0])!r}, not {' '.join(columns)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise SettleError(f"waveform line {number} has {len(fields)} columns, not {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SettleError(f"garbled waveform line {number}: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SettleError(f"waveform line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise SettleError(f"waveform time runs backwards at line {number}")
        rows.append(row)
    if len(rows) < 2:
        raise SettleError("the waveform holds fewer than two points")
    found = tuple(list(column) for column in zip(*rows))
    times = found[0]
    if abs(times[0]) > END_TOLERANCE or abs(times[-1] - WINDOW) > END_TOLERANCE:
        raise SettleError(f"the waveform runs from {times[0]:.4g} s to {times[-1]:.4g} s, "
                          f"not from 0 to {WINDOW:g} s")
    return found


def fixed_current(corner):
    """The corner's fixed bias current in nA; an unknown corner is an error."""
    if not corner:
        raise SettleError("SIGNOFF_CORNER is not set")
    if corner not in FIXED:
        raise SettleError(f"no fixed bias current for corner {corner!r}; "
                          f"known corners are {', '.join(FIXED)}")
    return FIXED[corner]


# ---------------------------------------------------------------- figures

def rise_time(times, enable):
    """Time at which EN first crosses half of its final level."""
    half = enable[-1] / 2
    if half <= 0 or enable[0] >= half:
        raise SettleError("EN does not rise in the waveform")
    for index in range(1, len(times)):
        if enable[index] >= half:
            before, after = enable[index - 1], enable[index]
            return times[index - 1] + (half - before) / (after - before) * (times[index] - times[index - 1])
    raise SettleError("EN does not rise in the waveform")


def settle_time(times, current, rise, target, band=BAND):
    """Time after the rise from which the current stays within the band, or None."""
    limit = band * target
    outside = [index for index in range(len(times))
               if times[index] >= rise and abs(current[index] - target) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return None
    edge = target + math.copysign(limit, current[last] - target)
    before, after = current[last], current[last + 1]
    crossing = times[last] + (edge - before) / (after - before) * (times[last + 1] - times[last])
    return max(crossing - rise, 0.0)


def judged(target, times, enable, current, corner):
    """(settle_us, final_na, reasons) of one current against its operating point target in nA."""
    fixed = fixed_current(corner)
    rise = rise_time(times, enable)
    final = current[-1]

    if target <= 0:
        return WINDOW_US, final, [f"the operating point {target:.4g} nA is not positive"]
    reasons = []
    settle = settle_time(times, current, rise, target)
    if settle is None:
        reasons.append(f"the current is outside {BAND:.0%} of {target:.4g} nA at the end of the window")
    if abs(final - target) > TAIL * target:
        reasons.append(f"final {final:.4g} nA differs from the operating point {target:.4g} nA "
                       f"by more than {TAIL:.0%}")
    if abs(final - fixed) > GUARD * fixed:
        reasons.append(f"final {final:.4g} nA is not within {GUARD:.0%} of {fixed:g} nA at {corner}")
    settle_us = WINDOW_US if reasons else settle * 1e6
    return settle_us, final, reasons


def figures(log_text, waveform_text, corner):
    """(settle_us, final_na, reasons); a settle time that can't pass reads WINDOW_US."""
    fixed_current(corner)
    target = operating_point(log_text)
    times, enable, current = waveform(waveform_text)
    return judged(target, times, enable, current, corner)


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.settle")
    parser.add_argument("log")
    parser.add_argument("waveform")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            log_text = handle.read()
        with open(args.waveform) as handle:
            waveform_text = handle.read()
        settle_us, final_na, reasons = figures(log_text, waveform_text, os.environ.get("SIGNOFF_CORNER"))
    except (OSError, UnicodeDecodeError, SettleError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"settle: {reason}", file=sys.stderr)
    print(f"settle_us = {settle_us:.4f}")
    print(f"final_na = {final_na:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
