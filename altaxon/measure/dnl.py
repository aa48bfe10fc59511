# ----------------------------------------------------------------------
# dnl.py -- DNL of a 3-bit current DAC from bench currents
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.dnl RUN_LOG --unit AMPS

Reads the lines i_codeK = VALUE (K = 0 to 7) that a bench echoed and
prints dnl_max_lsb and the currents behind it.
"""

import argparse
import math
import re
import sys

CODES = 8
FAILED = 99.0        # printed in place of a DNL when the full scale is wrong
FULL_SCALE_BAND = 0.25
LINE = re.compile(r"^\s*i_code(\S*)\s*=\s*(.*?)\s*$")


class DnlError(ValueError):
    """Currents that can't be judged: missing, repeated or garbled."""


def read_codes(text):
    """The eight code currents, in code order."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        code, value = match.groups()
        if not code.isdigit() or int(code) >= CODES:
            raise DnlError(f"no such code in {line.strip()!r}")
        if int(code) in found:
            raise DnlError(f"code {code} is printed twice")
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise DnlError(f"garbled current in {line.strip()!r}") from None
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise DnlError(f"no current for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.dnl")
    parser.add_argument("log")
    parser.add_argument("--unit", type=float, required=True, help="expected unit current in A")
    args = parser.parse_args(argv)
    if not args.unit > 0:
        parser.error("--unit must be positive")
    try:
        with open(args.log) as handle:
            currents = read_codes(handle.read())
        worst = max_dnl(currents, args.unit)
    except (OSError, DnlError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"dnl_max_lsb = {worst:.4f}")
    print(f"full_scale_na = {(currents[-1] - currents[0]) * 1e9:.4f}")
    print(f"zero_code_na = {currents[0] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
