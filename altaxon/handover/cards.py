# ----------------------------------------------------------------------
# cards.py -- per-corner model cards of the behavioural neuron
# ----------------------------------------------------------------------
"""python3 -m altaxon.handover.cards TABLE --out CARDS

Writes one model card of models/neuron.va per corner of the corner table,
each in a library section named after its corner, so that a deck selects
a corner with .lib "CARDS" tt.
"""

import argparse
import decimal
import pathlib
import sys

from ..measure import corners

COMMAND = "make models"
NAME = "neuron_corners.spice"
MODULE = "neuron"
CARD = "neuron_card"

# card parameter, table field, power of ten to SI
PARAMETERS = (
    ("c_int",   "c_int_ff",   -15),
    ("v_trip",  "v_trip_mv",   -3),
    ("t_reset", "t_reset_ns",  -9),
)


def si(value, power):
    """value * 10**power with no more digits than value has."""
    return float(decimal.Decimal(repr(value)).scaleb(power))


def card(values):
    """The .model line of one corner."""
    settings = [f"{parameter}={si(values[field], power)!r}" for parameter, field, power in PARAMETERS]
    return " ".join([".model", CARD, MODULE, *settings])


def text(table):
    """The library, its sections in the table's corner order."""
    lines = [f"* {NAME} -- written by {COMMAND}; do not edit"]
    for corner, values in table.items():
        lines += [f".lib {corner}", card(values), ".endl"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.handover.cards", description=__doc__.splitlines()[0])
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)
    try:
        args.out.unlink(missing_ok=True)
        library = text(corners.read(args.table))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(library)
    except (corners.CornerError, OSError) as error:
        print(f"altaxon.handover.cards: no cards written\n{error}", file=sys.stderr)
        return 1
    print(library, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
