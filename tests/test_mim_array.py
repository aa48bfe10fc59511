# ----------------------------------------------------------------------
# test_mim_array.py -- MiM array netlist, limits and capacitance
# ----------------------------------------------------------------------

import functools
import pathlib
import subprocess
import sys
import tempfile

import pytest

from altaxon.circuit import Circuit
from altaxon.layout import Drawing, LayoutError
from altaxon.measure import capacitance
from altaxon.primitives import mim_array
from altaxon.tech import KitError

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/mim_array.spice"
C_INT = 0.5e-12      # F, neuron integration capacitor
TOLERANCE = 0.05


def within(value, reference):
    return abs(value / reference - 1) <= TOLERANCE


def run(*command):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"{' '.join(command)} did not run: {error}")
    assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}"


@functools.cache
def extracted():
    """Build and extract the default array once, from the current source."""
    run(sys.executable, "-m", "altaxon.build", "mim_array", "--out", "build")
    # logs apart from build/signoff/primitives, which another test worker may be using
    run("signoff", "extract", "signoff/primitives.toml", "mim_array", "--out", tempfile.mkdtemp(prefix="mim_array_"))
    return EXTRACTED.read_text()


def hand():
    return sum(mim_array.capacitance(mim_array.circuit()))


# ---------------------------------------------------------------- netlist

def test_default_array():
    description = mim_array.circuit()
    assert len(description.devices) == 4
    assert all(device.nets == ("TOP", "BOT") for device in description.devices)
    assert description.spice().count("TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75") == 4


def test_dummy_ring():
    plain, ringed = mim_array.circuit(), mim_array.circuit(dummies=True)
    dummies = [device for device in ringed.devices if device.nets == ("BOT", "BOT")]
    assert len(ringed.devices) == 16 and len(dummies) == 12
    assert {device.name for device in mim_array.units(ringed)} == {"C1_1", "C1_2", "C2_1", "C2_2"}
    assert len(mim_array.units(plain)) == len(plain.devices)

    assert len(mim_array.layout(Drawing(), plain).shapes("capm")) == 4
    assert len(mim_array.layout(Drawing(), ringed).shapes("capm")) == 16


def test_bottom_label_off_the_plates():
    cell = mim_array.layout(Drawing())
    (_, bottom), = cell.terminal("BOT", "met3")
    assert not any(plate.contains(*bottom.centre) for plate in cell.shapes("capm"))


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("arguments, message", [
    (dict(w=1995), "below the 2 um unit"),
    (dict(l=1995), "below the 2 um unit"),
    (dict(w=30005), "above"),
    (dict(l=2002), "grid"),
    (dict(rows=0), "rows"),
    (dict(columns=0), "columns"),
    (dict(rows=1.5), "rows"),
    (dict(rows=True), "rows"),
    (dict(dummies="yes"), "dummies"),
])
def test_refused(arguments, message):
    with pytest.raises(LayoutError, match=message):
        mim_array.circuit(**arguments)


def test_at_the_limits():
    for side in (2000, 30000):
        cell = mim_array.layout(Drawing(), mim_array.circuit(rows=1, columns=1, w=side, l=side))
        assert cell.shapes("capm")[0].width == side


@pytest.mark.parametrize("places, w, message", [
    (["C0_0"], 1995, "below"),
    (["C0_0", "C0_2"], 2000, "not a full array"),
])
def test_drawer_refuses_before_drawing(places, w, message):
    description = Circuit("mim_array", ["TOP", "BOT"])
    for place in places:
        description.element(place, "cap_mim_m3_1", ("TOP", "BOT"), w=w, l=2000)
    drawing = Drawing()
    with pytest.raises(LayoutError, match=message):
        mim_array.layout(drawing, description)
    assert drawing.layout.cells() == 0


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        mim_array.circuit(kit_name="nokit")


# ---------------------------------------------------------------- capacitance

def test_hand_value():
    area, perimeter, corners = mim_array.capacitance(mim_array.circuit())
    assert area == pytest.approx(480.5e-15)
    assert perimeter == pytest.approx(18.6e-15)
    assert corners == pytest.approx(0.18e-15)
    assert within(hand(), C_INT)
    for rows in (1, 4):
        assert not within(sum(mim_array.capacitance(mim_array.circuit(rows=rows))), C_INT)


def test_extracted_against_hand():
    extracted()
    found = capacitance.measure(EXTRACTED, "mim_array", "TOP")
    assert within(found, hand()), f"extracted {found * 1e15:.1f} fF against {hand() * 1e15:.1f} fF by hand"


@pytest.mark.parametrize("scale", [0.5, 2])
def test_halved_and_doubled_caught(tmp_path, scale):
    lines = extracted().splitlines()
    units = [line for line in lines if "cap_mim_m3_1" in line]
    if scale < 1:
        lines = [line for line in lines if line not in units[::2]]
    else:
        lines += [line.replace("X", "Xcopy", 1) for line in units]
        lines.append(lines.pop(next(index for index, line in enumerate(lines) if line.startswith(".ends"))))
    netlist = tmp_path / "mim_array.spice"
    netlist.write_text("\n".join(lines) + "\n")
    assert not within(capacitance.measure(netlist, "mim_array", "TOP"), hand())


# ---------------------------------------------------------------- runner and parser

def test_log_read():
    assert capacitance.parse("Circuit: mim_array\ncap_f = 5.10595e-13\n") == pytest.approx(5.10595e-13)


def test_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match="can't read the netlist"):
        capacitance.measure(tmp_path / "absent.spice", "mim_array", "TOP")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75\n")
    with pytest.raises(capacitance.CapacitanceError, match="no subcircuit mim_array"):
        capacitance.measure(garbled, "mim_array", "TOP")
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt mim_array TOP BOT\nX0 TOP BOT no_such_model w=1\n.ends mim_array\n")
    with pytest.raises(capacitance.CapacitanceError, match="ngspice exited"):
        capacitance.measure(broken, "mim_array", "TOP")
    with pytest.raises(capacitance.CapacitanceError, match="no port VDD"):
        capacitance.measure(broken, "mim_array", "VDD")
