# ----------------------------------------------------------------------
# test_cells.py -- bias control and PSYN layouts: devices and pins
# ----------------------------------------------------------------------

import collections
import dataclasses
import itertools

import pytest

from altaxon.cells import bias_control, psyn
from altaxon.circuit import CircuitError
from altaxon.layout import Drawing, LayoutError

CELLS = {"bias_control": bias_control, "psyn": psyn}
AREA = {"bias_control": 400, "psyn": 700}   # um2, the aims of the issue
DRAWN = [("bias_control", 1), ("bias_control", 2), ("bias_control", 3), ("psyn", 1), ("psyn", 2), ("psyn", 3)]


@pytest.fixture(scope="module", params=DRAWN, ids=lambda case: f"{case[0]}_{case[1]}")
def drawn(request):
    name, units = request.param
    description = CELLS[name].circuit(units=units)
    return description, CELLS[name].layout(Drawing(), description)


def test_every_device_placed(drawn):
    description, cell = drawn
    wanted = collections.Counter((device.kind, device.w, device.l) for device in description.devices)
    placed = collections.Counter((one.child.shape.kind, one.child.shape.w, one.child.shape.l)
                                 for one in cell.placements)
    assert placed == wanted


@pytest.mark.parametrize("name", sorted(CELLS))
def test_area(name):
    cell = CELLS[name].layout(Drawing(), CELLS[name].circuit())
    assert cell.bbox.area < AREA[name] * 1000 ** 2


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


# ---------------------------------------------------------------- units

@pytest.mark.parametrize("name, units", [("bias_control", 2), ("psyn", 3)])
def test_units_repeat_the_scaled_devices_at_the_column_s_size(name, units):
    module = CELLS[name]
    column = {device.name: device for device in module.circuit().devices}
    scaled = module.circuit(units=units)
    assert scaled.name == f"{name}_{'nref' if name == 'bias_control' else 'assist'}{units}"
    for device in scaled.devices:
        base = device.name.rsplit("_", 1)[0] if device.name not in column else device.name
        assert base in column, device.name
        assert dataclasses.replace(device, name=base) == column[base], device.name
    repeated = collections.Counter(device.name.rsplit("_", 1)[0] for device in scaled.devices
                                   if device.name not in column)
    assert repeated == {name: units - 1 for name in module.SCALED}


def test_one_unit_is_the_column_s_cell():
    assert bias_control.circuit(units=1).spice() == bias_control.circuit().spice()
    assert psyn.circuit(units=1).spice() == psyn.circuit().spice()


@pytest.mark.parametrize("units", [0, -1, 1.5, 2.0, "2", True, None])
@pytest.mark.parametrize("name", sorted(CELLS))
def test_bad_units_refused(name, units):
    with pytest.raises(CircuitError, match="whole number of 1 or more"):
        CELLS[name].circuit(units=units)


def test_nref_gate_area_by_hand():
    """Sink 4/4, detector load 0.5/10 and the assist 4/2 per unit, in um2."""
    assert psyn.nref_gate_area() == (16 + 5 + 8) * 1000 ** 2
    assert psyn.nref_gate_area(2) == (16 + 5 + 2 * 8) * 1000 ** 2


def test_psyn_takes_three_assist_units_at_most():
    """A fourth unit moves the detector load's drop off the row's X bus."""
    with pytest.raises(LayoutError, match="misses"):
        psyn.layout(Drawing(), psyn.circuit(units=4))
