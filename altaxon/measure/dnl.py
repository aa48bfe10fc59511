# ----------------------------------------------------------------------
# dnl.py -- DNL of a 3-bit current DAC from bench currents
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.dnl RUN_LOG --unit AMPS
python3 -m altaxon.measure.dnl RUN_LOG --synapses N

With --unit, reads the lines i_codeK = VALUE (K = 0 to 7) that a bank or
synapse bench echoed and prints dnl_max_lsb and the currents behind it.
With --synapses, reads i_synS_codeK = VALUE for synapses 0 to N-1 of a
column, takes the unit of the corner in SIGNOFF_CORNER and prints max_lsb
and pass, then full_scale_fails, the synapses whose full scale lies
outside the band, and dnl_fails, the synapses with a |DNL| over the limit
on their own LSB. A synapse can count in both. One with no full scale at
all has no DNL to judge and counts in both.
"""

import argparse
import math
import os
import re
import sys

CODES = 8
FAILED = 99.0        # printed in place of a DNL when the full scale is wrong
FULL_SCALE_BAND = 0.25
LIMIT = 0.5          # LSB, largest |DNL| of a passing column
LINE = re.compile(r"^\s*i_code(\S*)\s*=\s*(.*?)\s*$")
SYNAPSE_LINE = re.compile(r"^\s*i_syn(\S*?)_code(\S*)\s*=\s*(.*?)\s*$")

# unit current per corner, A
UNITS = {
    "tt":      10e-9,
    "ss_cold":  7e-9,
    "ff_hot":  14.5e-9,
}


class DnlError(ValueError):
    """Currents that can't be judged: missing, repeated or garbled."""


def in_code_order(entries, owner=""):
    """Eight currents from (code, value, line) entries, in code order; owner names them in errors."""
    found = {}
    for code, value, line in entries:
        if not code.isdigit() or int(code) >= CODES:
            raise DnlError(f"no such code in {line.strip()!r}")
        if int(code) in found:
            raise DnlError(f"{owner}code {code} is printed twice")
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise DnlError(f"garbled current in {line.strip()!r}") from None
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        subject = f"{owner}has " if owner else ""
        raise DnlError(f"{subject}no current for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def read_codes(text):
    """The eight code currents of one bank or synapse, in code order."""
    matches = [(LINE.match(line), line) for line in text.splitlines()]
    return in_code_order((match[1], match[2], line) for match, line in matches if match)


def steps(currents):
    """DNL of each step k to k+1, in LSB of (I(7) - I(0)) / 7."""
    if len(currents) != CODES:
        raise DnlError(f"{len(currents)} currents given, {CODES} needed")
    if not all(math.isfinite(value) for value in currents):
        raise DnlError("a current is not a finite number")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb == 0:
        raise DnlError("the full scale is zero")
    return [(currents[code + 1] - currents[code]) / lsb - 1 for code in range(CODES - 1)]


def full_scale_ok(currents, unit):
    """I(7) - I(0) within the band around 7 units of the fixed reference."""
    wanted = (CODES - 1) * unit
    return abs(currents[-1] - currents[0] - wanted) <= FULL_SCALE_BAND * wanted


def max_dnl(currents, unit):
    """Largest |DNL|, or FAILED when the full scale is off."""
    found = steps(currents)
    if not full_scale_ok(currents, unit):
        return FAILED
    return max(abs(value) for value in found)


# ---------------------------------------------------------------- column

def read_synapses(text, count):
    """The eight code currents of each of the count synapses."""
    entries = [[] for _ in range(count)]
    for line in text.splitlines():
        match = SYNAPSE_LINE.match(line)
        if not match:
            continue
        synapse, code, value = match.groups()
        if not synapse.isdigit() or int(synapse) >= count:
            raise DnlError(f"no such synapse in {line.strip()!r}")
        entries[int(synapse)].append((code, value, line))
    return [in_code_order(found, f"synapse {synapse} ") for synapse, found in enumerate(entries)]


def unit_of(corner):
    """The corner's fixed unit current in A; an unknown corner is an error."""
    if not corner:
        raise DnlError("SIGNOFF_CORNER is not set")
    if corner not in UNITS:
        raise DnlError(f"no fixed unit current for corner {corner!r}; known corners are {', '.join(UNITS)}")
    return UNITS[corner]


def column_dnl(synapses, unit):
    """(largest |DNL| of every synapse, 1 if it passes else 0); FAILED when a full scale is off."""
    for synapse, currents in enumerate(synapses):
        if not all(math.isfinite(value) for value in currents):
            raise DnlError(f"a current of synapse {synapse} is not a finite number")
    if not all(full_scale_ok(currents, unit) for currents in synapses):
        return FAILED, 0
    worst = max(abs(value) for currents in synapses for value in steps(currents))
    return worst, int(worst <= LIMIT)


def failures(synapses, unit):
    """(synapses outside the full-scale band, synapses with a |DNL| over LIMIT on their own LSB)."""
    full_scale = dnl_count = 0
    for currents in synapses:
        full_scale += not full_scale_ok(currents, unit)
        try:
            dnl_count += max(abs(value) for value in steps(currents)) > LIMIT
        except DnlError:
            dnl_count += 1
    return full_scale, dnl_count


# ---------------------------------------------------------------- command

def bank_figures(text, unit):
    currents = read_codes(text)
    return {"dnl_max_lsb":   f"{max_dnl(currents, unit):.4f}",
            "full_scale_na": f"{(currents[-1] - currents[0]) * 1e9:.4f}",
            "zero_code_na":  f"{currents[0] * 1e9:.4f}"}


def column_figures(text, count, corner):
    unit = unit_of(corner)
    synapses = read_synapses(text, count)
    worst, passed = column_dnl(synapses, unit)
    full_scale, dnl_count = failures(synapses, unit)
    wanted = (CODES - 1) * unit
    for synapse, currents in enumerate(synapses):
        if not full_scale_ok(currents, unit):
            print(f"dnl: synapse {synapse} full scale {(currents[-1] - currents[0]) * 1e9:.4g} nA is not within "
                  f"{FULL_SCALE_BAND:.0%} of {wanted * 1e9:.4g} nA at {corner}", file=sys.stderr)
    return {"max_lsb": f"{worst:.4f}", "pass": f"{passed}",
            "full_scale_fails": f"{full_scale}", "dnl_fails": f"{dnl_count}"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.dnl")
    parser.add_argument("log")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--unit", type=float, help="expected unit current in A, for one bank")
    mode.add_argument("--synapses", type=int, help="synapses of a column, unit from SIGNOFF_CORNER")
    args = parser.parse_args(argv)
    if args.unit is not None and not args.unit > 0:
        parser.error("--unit must be positive")
    if args.synapses is not None and args.synapses < 1:
        parser.error("--synapses must be 1 or more")
    try:
        with open(args.log) as handle:
            text = handle.read()
        if args.synapses is None:
            figures = bank_figures(text, args.unit)
        else:
            figures = column_figures(text, args.synapses, os.environ.get("SIGNOFF_CORNER"))
    except (OSError, UnicodeDecodeError, DnlError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
