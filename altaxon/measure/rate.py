# ----------------------------------------------------------------------
# rate.py -- spike rate and energy per spike at 8 LSB
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.rate RUN_LOG WAVEFORM [--table CSV]

RUN_LOG holds i_na, the current into VMEM held at V_trip/2 with EN high,
and tstop, the end of the transient. WAVEFORM is the transient that the
rate bench wrote with wrdata: columns time, v(spike), v(vdd) and idd
under a header line, from 0 to tstop. C_int and V_trip come from the
corner table's row for SIGNOFF_CORNER. Prints error_pct, rate_khz,
hand_khz, energy_pj, i_na and periods.

error_pct reads FAILED (99) when i_na is not within 25 % of the corner's
fixed 8 LSB current, so that a rate which merely agrees with a wrong
current of its own can't pass.
"""

import argparse
import math
import os
import pathlib
import sys

from . import corners, spice

END_TOLERANCE = 1e-9     # s
FAILED = 99.0            # printed in place of error_pct when the current is off
GUARD = 0.25             # current against the corner's fixed value
COLUMNS = ("time", "v(spike)", "v(vdd)", "idd")

# 8 LSB current per corner, nA
FIXED = {
    "tt":       80.0,
    "ss_cold":  56.0,
    "ff_hot":  116.0,
}


class RateError(ValueError):
    """A log, waveform, table or corner that gives no figure."""


# ---------------------------------------------------------------- inputs

def logged(text, name):
    try:
        return spice.logged(text, name)
    except spice.SpiceError as error:
        raise RateError(str(error)) from None


def held_current(text):
    """i_na from the bench log, in nA; a dead column may print zero or less."""
    return logged(text, "i_na")


def stop_time(text):
    """tstop from the bench log, in s, the end of its transient."""
    value = logged(text, "tstop")
    if value <= 0:
        raise RateError(f"tstop = {value:g} is not a positive number")
    return value


def waveform(text, columns, window):
    """The columns under the header line, time first, checked to run from 0 to window in s."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RateError("the waveform is empty")
    if tuple(lines[0]) != tuple(columns):
        raise RateError(f"waveform header is {' '.join(lines[0])!r}, not {' '.join(columns)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise RateError(f"waveform line {number} has {len(fields)} columns, not {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RateError(f"garbled waveform line {number}: {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RateError(f"waveform line {number} holds a value that is not finite")
        if rows and row[0] < rows[-1][0]:
            raise RateError(f"waveform time runs backwards at line {number}")
        rows.append(row)
    if len(rows) < 2:
        raise RateError("the waveform holds fewer than two points")
    found = tuple(list(column) for column in zip(*rows))
    times = found[0]
    if abs(times[0]) > END_TOLERANCE or abs(times[-1] - window) > END_TOLERANCE:
        raise RateError(f"the waveform runs from {times[0]:.4g} s to {times[-1]:.4g} s, "
                        f"not from 0 to {window:g} s")
    return found


def fixed_current(corner):
    """The corner's fixed 8 LSB current in nA; an unknown corner is an error."""
    if not corner:
        raise RateError("SIGNOFF_CORNER is not set")
    if corner not in FIXED:
        raise RateError(f"no fixed 8 LSB current for corner {corner!r}; known corners are {', '.join(FIXED)}")
    return FIXED[corner]


# ---------------------------------------------------------------- figures

def rising_edges(times, spike, supply, after=0.0):
    """Times at which SPIKE rises through half of VDD, from after on."""
    edges = []
    for index in range(1, len(times)):
        before = spike[index - 1] - supply[index - 1] / 2
        now = spike[index] - supply[index] / 2
        if before < 0 <= now:
            crossing = times[index - 1] + before / (before - now) * (times[index] - times[index - 1])
            if crossing >= after:
                edges.append(crossing)
    return edges


def integral(times, values, start, end):
    """Integral of values over time from start to end, trapezoidal, interpolated at both ends.

    Points at the same time, a step, join by a segment of no width.
    """
    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                span = times[index] - times[index - 1]
                share = (time - times[index - 1]) / span if span else 1.0
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    inside = [(times[index], values[index]) for index in range(len(times)) if start <= times[index] <= end]
    points = [(start, at(start))] + inside + [(end, at(end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def energy(times, supply, current, start, end):
    """VDD energy from start to end, J."""
    return integral(times, [volts * amps for volts, amps in zip(supply, current)], start, end)


def judged(held, edges, values, corner, name="i_na"):
    """(error_pct, rate, hand rate, periods, reasons) of one neuron's rising SPIKE edges, rates in Hz.

    held is the current into VMEM in nA and values its column's table row.
    """
    fixed = fixed_current(corner)
    periods = len(edges) - 1
    rate = periods / (edges[-1] - edges[0])
    hand = held * 1e-9 / (values["c_int_ff"] * 1e-15 * values["v_trip_mv"] * 1e-3)
    reasons = []
    if abs(held - fixed) > GUARD * fixed:
        reasons.append(f"{name} {held:.4g} is not within {GUARD:.0%} of {fixed:g} nA at {corner}")
    error = FAILED if reasons else 100 * (rate / hand - 1)
    return error, rate, hand, periods, reasons


def figures(log_text, waveform_text, corner, values):
    """Figures by name and the reasons for a failing error_pct; values is the corner's table row."""
    fixed_current(corner)
    held = held_current(log_text)
    stop = stop_time(log_text)
    times, spike, supply, current = waveform(waveform_text, COLUMNS, stop)
    edges = rising_edges(times, spike, supply)
    if len(edges) < 2:
        raise RateError(f"{len(edges)} rising SPIKE edges, at least 2 needed")

    error, rate, hand, periods, reasons = judged(held, edges, values, corner)
    per_spike = energy(times, supply, current, edges[0], edges[-1]) / periods
    found = {"error_pct": f"{error:.4f}",
             "rate_khz":  f"{rate * 1e-3:.4f}",
             "hand_khz":  f"{hand * 1e-3:.4f}",
             "energy_pj": f"{per_spike * 1e12:.4f}",
             "i_na":      f"{held:.4f}",
             "periods":   f"{periods}"}
    return found, reasons


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.rate")
    parser.add_argument("log")
    parser.add_argument("waveform")
    parser.add_argument("--table", type=pathlib.Path, default=corners.TABLE)
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        with open(args.log) as handle:
            log_text = handle.read()
        with open(args.waveform) as handle:
            waveform_text = handle.read()
        fixed_current(corner)
        values = corners.row(corner, args.table)
        found, reasons = figures(log_text, waveform_text, corner, values)
    except (OSError, UnicodeDecodeError, RateError, corners.CornerError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for reason in reasons:
        print(f"rate: {reason}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
