# ----------------------------------------------------------------------
# test_cells.py -- bias control and PSYN layouts: devices and pins
# ----------------------------------------------------------------------

import collections
import dataclasses
import itertools

import pytest

from altaxon.cells import bias_control, psyn
from altaxon.layout import Drawing, LayoutError

CELLS = {"bias_control": bias_control, "psyn": psyn}
AREA = {"bias_control": 400, "psyn": 700}   # um2, the aims of the issue


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request):
    module = CELLS[request.param]
    description = module.circuit()
    return description, module.layout(Drawing(), description)


def test_every_device_placed(drawn):
    description, cell = drawn
    wanted = collections.Counter((device.kind, device.w, device.l) for device in description.devices)
    placed = collections.Counter((one.child.shape.kind, one.child.shape.w, one.child.shape.l)
                                 for one in cell.placements)
    assert placed == wanted


def test_area(drawn):
    description, cell = drawn
    assert cell.bbox.area < AREA[description.name] * 1000 ** 2


# ---------------------------------------------------------------- pins

def test_one_met2_pin_per_port_to_the_top(drawn):
    description, cell = drawn
    top = cell.bbox.top
    for port in description.ports:
        pins = [rect for layer, rect in cell.terminal(port) if layer == "met2"]
        assert len(pins) == 1, port
        pin = pins[0]
        assert pin.width >= 300 and pin.height > pin.width, port
        assert pin.top == top, port


def test_pins_apart(drawn):
    description, cell = drawn
    pins = {port: cell.terminal(port, "met2")[0][1] for port in description.ports}
    for first, second in itertools.combinations(pins.values(), 2):
        assert abs(first.centre[0] - second.centre[0]) >= 1000
    for port, pin in pins.items():
        for rect in cell.shapes("met2"):
            if rect == pin or rect.top <= pin.bottom:
                continue
            assert rect.right <= pin.left - 500 or rect.left >= pin.right + 500, (port, rect)


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("name", sorted(CELLS))
def test_missing_device_refused(name):
    description = CELLS[name].circuit()
    description.devices = [device for device in description.devices if device.name != "MC" and device.name != "MSK"]
    drawing = Drawing()
    with pytest.raises(LayoutError, match="no device M(C|SK) to draw"):
        CELLS[name].layout(drawing, description)
    assert drawing.layout.cells() == 0


@pytest.mark.parametrize("name", sorted(CELLS))
def test_extra_device_refused(name):
    description = CELLS[name].circuit()
    description.mos("MZ", "nfet_01v8", "VSS", "EN", "VSS", "VSS", 500, 500)
    drawing = Drawing()
    with pytest.raises(LayoutError, match="no place for device MZ"):
        CELLS[name].layout(drawing, description)
    assert drawing.layout.cells() == 0


def test_psyn_row_needs_one_unit():
    description = psyn.circuit()
    description.devices = [dataclasses.replace(device, l=4000) if device.name == "M6" else device
                           for device in description.devices]
    with pytest.raises(LayoutError, match="one unit size"):
        psyn.layout(Drawing(), description)


def test_psyn_without_assist_keeps_the_diode():
    """The start-up study's variant: ten diode units and the sink, no assist."""
    description = psyn.circuit(assist=False)
    names = {device.name for device in description.devices}
    assert not names & set(psyn.ASSIST)
    diodes = [device for device in description.devices if device.d == device.g == "PSYN"]
    assert len(diodes) == psyn.DIODE_UNITS
    assert "X" not in description.nets
