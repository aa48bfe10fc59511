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

KIND = "nfet_01v8"
UNIT_WIDTH = 2000    # nm, one finger
UNIT_LENGTH = 6000
FINGERS = 2          # per device


def order(fingers):
    """Slots of the row: ABBA groups between the end dummies."""
    groups = bank.finger_pairs("pair", fingers, "for ABBA")
    return ("dummy", *("A", "B", "B", "A") * groups, "dummy")


def circuit(kind=KIND, w=UNIT_WIDTH, l=UNIT_LENGTH, fingers=FINGERS, kit_name="sky130"):
    """The row's devices; w and l of one finger in nm."""
    rail = bank.RAILS[tech.kit(kit_name).device(kind).polarity]
    roles = {"dummy": (rail, rail, rail), "A": ("DA", "G", "SA"), "B": ("DB", "G", "SB")}
    return bank.row_circuit("pair", ["G", "DA", "DB", "SA", "SB", rail], order(fingers), roles, kind, w, l, kit_name)


def layout(drawing, description=None):
    return bank.row_cell(drawing, description or circuit(), ("G", "DA", "DB", "SA", "SB"))
