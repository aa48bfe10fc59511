# ----------------------------------------------------------------------
# test_pair.py -- ABBA pair netlist, centroid and refusals
# ----------------------------------------------------------------------

import dataclasses

import pytest

from altaxon.circuit import CircuitError
from altaxon.layout import Drawing, LayoutError
from altaxon.primitives import bank, pair
from altaxon.tech import KitError

ROLES = {("VSS",) * 4: "dummy", ("DA", "G", "SA", "VSS"): "A", ("DB", "G", "SB", "VSS"): "B"}


# ---------------------------------------------------------------- netlist

def test_bias_pair():
    description = pair.circuit()
    assert description.ports == ["G", "DA", "DB", "SA", "SB", "VSS"]
    assert {device.kind for device in description.devices} == {"nfet_01v8"}
    slots = [ROLES.get((device.d, device.g, device.s, device.b)) for device in description.devices]
    assert slots == ["dummy", "A", "B", "B", "A", "dummy"]


# ---------------------------------------------------------------- centroid

@pytest.mark.parametrize("fingers", [2, 4])
def test_centroid_on_middle(fingers):
    slots = pair.order(fingers)
    middle = (len(slots) - 1) / 2
    assert bank.centroid(slots, "A") == bank.centroid(slots, "B") == middle


def test_centroid_sees_interleaved_order():
    forward = ("dummy", "A", "B", "A", "B", "dummy")
    backward = tuple(reversed(forward))
    assert bank.centroid(forward, "A") < 2.5 < bank.centroid(backward, "A")


# ---------------------------------------------------------------- layout

def test_sources_above_and_drains_below():
    cell = pair.layout(Drawing())
    top = max(rect.top for rect in cell.shapes("diff"))
    bottom = min(rect.bottom for rect in cell.shapes("diff"))
    for net in ("SA", "SB"):
        assert cell.terminal(net, "met1")[0][1].bottom > top
    for net in ("G", "DA", "DB"):
        assert cell.terminal(net, "met1")[0][1].top < bottom


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("fingers", [3, 1, 0, 2.0])
def test_fingers_that_cannot_centre(fingers):
    with pytest.raises(CircuitError, match="even whole number"):
        pair.circuit(fingers=fingers)


def test_length_limit():
    assert pair.circuit(l=150).devices[0].l == 150
    with pytest.raises(CircuitError, match="below 0.15 um"):
        pair.circuit(l=145)


def test_unknown_type():
    with pytest.raises(KitError, match="no device 'nfet_none'"):
        pair.circuit(kind="nfet_none")


@pytest.mark.parametrize("change, message", [
    ({"b": "SA"}, "not the ring net"),
    ({"d": "VSS"}, "needs its gate there too"),
])
def test_row_refuses_nets(change, message):
    description = pair.circuit()
    description.devices[1] = dataclasses.replace(description.devices[1], **change)
    drawing = Drawing()
    with pytest.raises(LayoutError, match=message):
        pair.layout(drawing, description)
    assert all(drawing.layout.cell(index).is_empty() for index in range(drawing.layout.cells()))
