# ----------------------------------------------------------------------
# pair.py -- common-centroid pair in ABBA order
# ----------------------------------------------------------------------
"""Devices A and B with one gate G, in the slots dummy, A, B, B, A, dummy.

The sources are nets of their own (SA, SB), as in the bias, where one
source is the emitter of Q1 and the other the top of R. They rise to
buses above the row, while the gate and drains drop to buses below it.
Dummies have every terminal on the ring net. The defaults are the bias
pair M1, M2 of nfet_01v8 in a p+ ring at VSS, each two fingers of 2 um by
6 um.
"""

from . import bank
from .. import tech
from ..circuit import Circuit, CircuitError

KIND = "nfet_01v8"
UNIT_WIDTH = 2000    # nm, one finger
UNIT_LENGTH = 6000
FINGERS = 2          # per device


def order(fingers):
    """Slots of the row: ABBA groups between the end dummies."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise CircuitError(f"pair: fingers per device must be an even whole number for ABBA, got {fingers!r}")
    return ("dummy", *("A", "B", "B", "A") * (fingers // 2), "dummy")


def circuit(kind=KIND, w=UNIT_WIDTH, l=UNIT_LENGTH, fingers=FINGERS, kit_name="sky130"):
    """One device per slot, named by its place in the row; w and l of one finger in nm."""
    rail = bank.RAILS[tech.kit(kit_name).device(kind).polarity]
    slots = order(fingers)
    description = Circuit("pair", ["G", "DA", "DB", "SA", "SB", rail], kit_name)
    nets = {"dummy": (rail, rail, rail), "A": ("DA", "G", "SA"), "B": ("DB", "G", "SB")}
    for index, role in enumerate(slots):
        description.mos(f"M{index}", kind, *nets[role], rail, w, l)
    return description


def layout(drawing, description=None):
    return bank.row_cell(drawing, description or circuit(), ("G", "DA", "DB", "SA", "SB"))
