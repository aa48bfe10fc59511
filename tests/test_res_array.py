# ----------------------------------------------------------------------
# test_res_array.py -- bias resistor value, netlist and refusals
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from altaxon.circuit import Circuit
from altaxon.layout import Drawing, LayoutError
from altaxon.measure import resistance
from altaxon.primitives import res_array
from altaxon.tech import KitError

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = 273e3       # ohm, the bias resistor R

# hand figure of one res_xhigh_po_0p35 segment at tt, from the kit model's
# equations: 2 kOhm/sq over l - 0.0592 um and a width of 0.35 - 0.056 um
# less 0.0672 * (0.69 - 0.35) um, plus 188.2 Ohm um / 1.681 um per head
PER_UM = 2000 / (0.35 - 0.056 - 0.0672 * 0.34)
LENGTH_LOSS = 0.0592
HEADS = 2 * 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41)


def hand(segments, length_nm):
    return segments * (PER_UM * (length_nm / 1000 - LENGTH_LOSS) + HEADS)


def command(*arguments):
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    built = command(sys.executable, "-m", "altaxon.build", "res_array", "--out", "build")
    assert built.returncode == 0, f"altaxon.build res_array failed:\n{built.stdout}{built.stderr}"
    result = command("signoff", "extract", "signoff/primitives.toml", "res_array",
                     "--out", str(tmp_path_factory.mktemp("res_array")))
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
    path = ROOT / "build" / "extracted" / "res_array.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


# ---------------------------------------------------------------- value

def test_hand_figure_is_the_target():
    assert hand(res_array.SEGMENTS, res_array.LENGTH) == pytest.approx(TARGET, rel=0.01)


def test_extracted_at_tt(extracted):
    ohms = resistance.run(extracted, "res_array", "tt", "nom", 27)
    assert ohms == pytest.approx(TARGET, rel=0.05)


def test_schematic_against_hand(extracted):
    ohms = resistance.run(ROOT / "build" / "spice" / "res_array.spice", "res_array", "tt", "nom", 27)
    assert ohms == pytest.approx(hand(res_array.SEGMENTS, res_array.LENGTH), rel=0.02)


def test_sign_off_library_segment(tmp_path):
    # the sign-off models give 87.2 kOhm for one segment of 11.85 um, so
    # four such segments would be 349 kOhm, 28 % over the bias resistor
    segment = Circuit("segment", ["A", "B", "VSS"])
    segment.element("R1", res_array.KIND, ("A", "B", "VSS"), l=11850)
    netlist = tmp_path / "segment.spice"
    netlist.write_text(segment.spice())
    ohms = resistance.run(netlist, "segment", "tt", "nom", 27)
    assert ohms == pytest.approx(87.2e3, rel=0.01)
    assert ohms == pytest.approx(hand(1, 11850), rel=0.02)


# ---------------------------------------------------------------- netlist

def test_chain_and_dummies():
    devices = res_array.circuit().devices
    dummies = [device for device in devices if device.nets == ("VSS", "VSS", "VSS")]
    chain = [device.nets[:2] for device in devices if device not in dummies]
    assert [devices[0], devices[-1]] == dummies
    assert chain == [("A", "N1"), ("N1", "N2"), ("N2", "N3"), ("N3", "B")]
    assert all(device.nets[2] == "VSS" for device in devices)


# ---------------------------------------------------------------- refusals

def test_at_the_minimum_length():
    cell = res_array.layout(Drawing(), res_array.circuit(length=500))
    assert cell.shapes("poly_res")[0].height == 500


@pytest.mark.parametrize("sizes, message", [
    ({"length": 495}, "below the kit's minimum of 0.5 um"),
    ({"width": 690}, "rpm.1b"),
    ({"segments": 0}, "whole number"),
])
def test_bad_array_refused(sizes, message):
    with pytest.raises(LayoutError, match=message):
        res_array.circuit(**sizes)


def test_layout_refuses_a_short_segment():
    description = Circuit("res_array", ["A", "B", "VSS"])
    description.element("D0", res_array.KIND, ("VSS", "VSS", "VSS"), l=495)
    description.element("R1", res_array.KIND, ("A", "B", "VSS"), l=495)
    description.element("D2", res_array.KIND, ("VSS", "VSS", "VSS"), l=495)
    drawing = Drawing()
    with pytest.raises(LayoutError, match="below the kit's minimum"):
        res_array.layout(drawing, description)
    assert drawing.layout.cells() == 0


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        res_array.circuit(kit_name="nokit")
