# ----------------------------------------------------------------------
# mirror.py -- two-device current mirror with interleaved fingers
# ----------------------------------------------------------------------
"""A diode-connected input A and an output B, their fingers interleaved.

The fingers alternate from each end towards the middle, so the row is
symmetric about its centre and both devices share one centroid: dummy, A,
B, B, A, dummy for two fingers each, and dummy, A, B, A, B, B, A, B, A,
dummy for four. One unit per slot, drawn by the bank's row drawer: an n+ ring at VDD around pfets, a p+
ring at VSS around nfets, every source on the ring. The defaults are the
bias mirror M3, M4 of pfet_01v8_lvt, each two fingers of 1 um by 8 um.
"""

from . import bank
from .. import tech

KIND = "pfet_01v8_lvt"
UNIT_WIDTH = 1000    # nm, one finger
UNIT_LENGTH = 8000
FINGERS = 2          # per device


def order(fingers):
    """Slots of the row: A and B alternate out from the centre, between the end dummies."""
    half = ("A", "B") * bank.finger_pairs("mirror", fingers, "to interleave about the centre")
    return ("dummy", *half, *reversed(half), "dummy")


def circuit(kind=KIND, w=UNIT_WIDTH, l=UNIT_LENGTH, fingers=FINGERS, kit_name="sky130"):
    """The row's devices; w and l of one finger in nm."""
    rail = bank.RAILS[tech.kit(kit_name).device(kind).polarity]
    roles = {"dummy": (rail, rail, rail), "A": ("IN", "IN", rail), "B": ("OUT", "IN", rail)}
    return bank.row_circuit("mirror", [rail, "IN", "OUT"], order(fingers), roles, kind, w, l, kit_name)


def layout(drawing, description=None):
    return bank.row_cell(drawing, description or circuit(), ("IN", "OUT"))
