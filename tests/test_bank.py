# ----------------------------------------------------------------------
# test_bank.py -- mirror bank order, netlist and area
# ----------------------------------------------------------------------

import collections

import pytest

from altaxon.cells import synapse
from altaxon.primitives import bank
from altaxon.layout import Drawing

MIDDLE = (len(bank.ROW) - 1) / 2


# ---------------------------------------------------------------- row order

def test_row_order():
    assert bank.ROW == ("dummy", 4, 2, 4, 1, 4, 2, 4, "dummy")
    assert MIDDLE == 4


@pytest.mark.parametrize("weight", [1, 2, 4])
def test_centroid_on_middle(weight):
    assert bank.centroid(bank.ROW, weight) == MIDDLE


def test_centroid_sees_lopsided_row():
    left = ("dummy", 4, 4, 2, 2, 1, 4, 4, "dummy")
    right = tuple(reversed(left))
    assert bank.centroid(left, 2) < MIDDLE < bank.centroid(right, 2)
    assert bank.centroid(right, 1) < MIDDLE < bank.centroid(left, 1)


# ---------------------------------------------------------------- netlist

def test_bank_devices():
    devices = bank.circuit().devices
    units = [device for device in devices if device.g == "REF" and device.d != "REF"]
    references = [device for device in devices if device.d == "REF"]
    dummies = [device for device in devices if device.g != "REF"]

    assert len(units) == 7
    assert len(references) == 1 and references[0].g == "REF"
    assert len(dummies) == 3
    for dummy in dummies:
        assert (dummy.d, dummy.g, dummy.s) == ("VDD", "VDD", "VDD")


def test_bit_units():
    units = collections.Counter(device.d for device in bank.circuit().devices if device.g == "REF")
    for weight, net in bank.BITS.items():
        assert units[net] == weight
    assert {net: units[net] for net in ("B1", "B2", "B3")} == {"B1": 1, "B2": 2, "B3": 4}


def test_synapse_switches():
    devices = synapse.circuit().devices
    assert all(device.d != "REF" for device in devices)
    switches = [device for device in devices if device.name in ("MS1", "MS2", "MS3")]
    assert len(switches) == 3
    for switch in switches:
        assert switch.l >= 250 or switch.kind == "pfet_01v8_hvt"


# ---------------------------------------------------------------- layout

def test_bank_area():
    cell = bank.layout(Drawing())
    assert 0 < cell.bbox.area < 400 * 1000 ** 2   # 400 um2 in nm2
