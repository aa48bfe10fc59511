# ----------------------------------------------------------------------
# test_mirror.py -- current mirror netlist, slots and refusals
# ----------------------------------------------------------------------

import dataclasses

import pytest

from altaxon.circuit import CircuitError
from altaxon.layout import Drawing, LayoutError
from altaxon.primitives import mirror
from altaxon.tech import KitError


def roles(description, rail):
    """Slot roles read back from each device's nets."""
    found = []
    for device in description.devices:
        nets = (device.d, device.g, device.s, device.b)
        found.append({(rail,) * 4: "dummy", ("IN", "IN", rail, rail): "A",
                      ("OUT", "IN", rail, rail): "B"}.get(nets, nets))
    return found


# ---------------------------------------------------------------- netlist

def test_bias_mirror():
    description = mirror.circuit()
    assert description.ports == ["VDD", "IN", "OUT"]
    assert {device.kind for device in description.devices} == {"pfet_01v8_lvt"}
    assert min(device.l for device in description.devices) >= 4000
    assert roles(description, "VDD") == ["dummy", "A", "B", "B", "A", "dummy"]


def test_nfet_mirror():
    description = mirror.circuit(kind="nfet_01v8", l=1000, fingers=4)
    assert description.ports == ["VSS", "IN", "OUT"]
    assert roles(description, "VSS") == ["dummy", "A", "B", "A", "B", "B", "A", "B", "A", "dummy"]


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_common_centroid(fingers):
    slots = mirror.order(fingers)
    middle = (len(slots) - 1) / 2
    for role in ("A", "B"):
        places = [index for index, found in enumerate(slots) if found == role]
        assert len(places) == fingers
        assert sum(places) / len(places) == middle


# ---------------------------------------------------------------- layout

@pytest.mark.parametrize("kind, well", [("pfet_01v8_lvt", True), ("nfet_01v8", False)])
def test_ring_follows_polarity(kind, well):
    cell = mirror.layout(Drawing(), mirror.circuit(kind=kind))
    assert bool(cell.shapes("nwell")) == well
    assert bool(cell.shapes("lvtn")) == (kind == "pfet_01v8_lvt")
    assert cell.terminal("VDD" if well else "VSS", "met1")


# ---------------------------------------------------------------- refusals

def test_lvt_length_limit():
    assert mirror.circuit(l=350).devices[0].l == 350
    with pytest.raises(CircuitError, match="below 0.35 um"):
        mirror.circuit(l=345)


@pytest.mark.parametrize("fingers", [1, 3, 0, 1.5, "2", True])
def test_fingers_that_cannot_interleave(fingers):
    with pytest.raises(CircuitError, match="interleave"):
        mirror.circuit(fingers=fingers)


def test_unknown_type():
    with pytest.raises(KitError, match="no device 'bjt'"):
        mirror.circuit(kind="bjt")


def test_mixed_units_refused():
    description = mirror.circuit()
    description.devices[2] = dataclasses.replace(description.devices[2], l=5000)
    drawing = Drawing()
    with pytest.raises(LayoutError, match="one unit size"):
        mirror.layout(drawing, description)
    assert all(drawing.layout.cell(index).is_empty() for index in range(drawing.layout.cells()))
