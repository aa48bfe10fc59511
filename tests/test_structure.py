# ----------------------------------------------------------------------
# test_structure.py -- guard ring and dummy check on small layouts
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from altaxon import build
from altaxon.measure import structure
from altaxon.tech import LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
PITCH = 4000     # nm, from one slot to the next
RING = 300       # nm, tap ring width
TOP = 2500       # nm, inner top edge of the ring
BOTTOM = -1000   # nm, inner bottom edge of the ring


# ---------------------------------------------------------------- drawing

def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))


def device(cell, x, role):
    """A 1 um square device; a dummy gate runs up to the ring top, every source down to its bottom.

    role is "dummy", "unit" (gate left open) or "diode" (gate on its own drain).
    """
    box(cell, "diff", x, 0, x + 1000, 1000)
    box(cell, "poly", x + 400, -200, x + 600, 1800)
    box(cell, "licon", x + 415, 1515, x + 585, 1685)
    box(cell, "li", x + 400, 1500, x + 600, TOP + RING if role == "dummy" else 1700)
    box(cell, "licon", x + 415, TOP + 65, x + 585, TOP + 235)
    for left in (x + 15, x + 815):
        box(cell, "licon", left, 415, left + 170, 585)
    box(cell, "li", x + 15, BOTTOM - RING, x + 185, 600)
    box(cell, "licon", x + 15, BOTTOM - 235, x + 185, BOTTOM - 65)
    if role == "diode":
        box(cell, "li", x + 815, 415, x + 985, 1700)
        box(cell, "li", x + 400, 1500, x + 985, 1700)


def ring(cell, left, right, gap=0):
    """A tap ring around slots from x = left to right, opened by gap nm on its left side."""
    inner = (left - 1000, BOTTOM, right + 1000, TOP)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    box(cell, "tap", outer[0], outer[1], inner[0], 0)
    box(cell, "tap", outer[0], gap, inner[0], outer[3])
    box(cell, "tap", inner[2], outer[1], outer[2], outer[3])
    box(cell, "tap", inner[0], outer[1], inner[2], inner[1])
    box(cell, "tap", inner[0], inner[3], inner[2], outer[3])


def primitive(layout, name="bank", slots=("dummy", "unit", "dummy"), rings=None, gap=0, outside=()):
    """A primitive cell with slots along x; rings lists (first, last) slot of each ring."""
    cell = layout.create_cell(name)
    for index, role in enumerate(slots):
        device(cell, index * PITCH, role)
    for first, last in rings if rings is not None else [(0, len(slots) - 1)]:
        ring(cell, first * PITCH, last * PITCH + 1000, gap)
    for index, role in enumerate(outside):
        device(cell, (len(slots) + 1 + index) * PITCH, role)
    return cell


def write(path, *cells, layout=None):
    layout = layout or cells[0].layout()
    layout.write(str(path))
    return path


def run(*paths):
    """Exit status and printed lines of the check."""
    lines = []
    status = structure.check(list(paths), out=lines.append, err=lines.append)
    return status, "\n".join(lines)


def case(tmp_path, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    return run(write(tmp_path / "case.gds", primitive(layout, **options)))


# ---------------------------------------------------------------- rings

def test_closed_ring_passes(tmp_path):
    status, text = case(tmp_path)
    assert status == 0, text
    assert "bank: pass, 3 devices in one closed tap ring, 1 row with dummies at both ends" in text


@pytest.mark.parametrize("gap", [5, 340])
def test_open_ring_fails(tmp_path, gap):
    status, text = case(tmp_path, gap=gap)
    assert status == 1
    assert "bank: FAIL guard ring missing: its tap forms no closed ring" in text


def test_no_ring_fails(tmp_path):
    status, text = case(tmp_path, rings=[])
    assert status == 1
    assert "bank: FAIL guard ring missing: the cell has no tap" in text


def test_device_outside_fails(tmp_path):
    status, text = case(tmp_path, outside=["dummy"])
    assert status == 1
    assert "guard ring missing: 1 of 4 devices lie outside" in text
    assert "first at (16, 0) um" in text


@pytest.mark.parametrize("rings, first", [([(0, 1), (2, 2)], "(8, 0)"), ([(0, 0), (1, 2)], "(0, 0)")])
def test_devices_split_over_two_rings_fail(tmp_path, rings, first):
    status, text = case(tmp_path, rings=rings)
    assert status == 1
    assert f"guard ring missing: 1 of 3 devices lie outside the closed tap ring that holds the most, the first at {first} um" in text


def test_guard_ring_holds_each_device_in_its_own_ring(tmp_path):
    status, text = case(tmp_path, name="guard_ring", slots=("diode", "diode"), rings=[(0, 0), (1, 1)])
    assert status == 0, text
    assert "guard_ring: pass, 2 devices in closed tap rings" in text


def test_resistor_body_outside_fails(tmp_path):
    layout = db.Layout()
    cell = primitive(layout, name="res_array", slots=("unit",))
    box(cell, "poly", 5000, 0, 5350, 4000)
    box(cell, "poly_res", 5000, 500, 5350, 3500)
    status, text = run(write(tmp_path / "res.gds", cell))
    assert status == 1
    assert "res_array: FAIL guard ring missing: 1 of 2 devices lie outside" in text


# ---------------------------------------------------------------- dummies

@pytest.mark.parametrize("slots, side", [(("unit", "unit", "dummy"), "left end"),
                                         (("dummy", "unit", "unit"), "right end"),
                                         (("unit", "dummy", "unit"), "left and right ends"),
                                         (("dummy", "unit", "diode"), "right end")])
def test_dummy_missing_fails(tmp_path, slots, side):
    status, text = case(tmp_path, slots=slots)
    assert status == 1
    assert f"bank: FAIL dummy missing: the row of 3 gates at y = 0 to 1 um has none at its {side}" in text


# ---------------------------------------------------------------- hierarchy

def test_loose_devices_beside_a_primitive_pass(tmp_path):
    layout = db.Layout()
    inner = primitive(layout, name="bank_left")
    parent = layout.create_cell("synapse")
    parent.insert(db.CellInstArray(inner.cell_index(), db.Trans(0, 0)))
    for index in range(3):
        device(parent, 40000 + index * PITCH, "unit")
    status, text = run(write(tmp_path / "synapse.gds", parent))
    assert status == 0, text
    assert "bank_left: pass" in text


def test_no_primitive_judged_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("synapse")
    device(cell, 0, "unit")
    status, text = run(write(tmp_path / "synapse.gds", cell))
    assert status == 2
    assert "no primitive instance in synapse" in text
    assert "no primitive cell was judged" in text


def test_mim_array_is_not_judged(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("mim_array")
    box(cell, "met3", 0, 0, 5000, 5000)
    status, text = run(write(tmp_path / "mim.gds", cell))
    assert status == 2
    assert "mim_array: not judged" in text


def test_primitive_without_devices_fails(tmp_path):
    status, text = case(tmp_path, slots=(), rings=[(0, 2)])
    assert status == 2
    assert "bank: no device diffusion or resistor body to judge" in text


# ---------------------------------------------------------------- bad input

def test_bad_files_fail_clearly(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    text_file = tmp_path / "text.gds"
    text_file.write_text("not a layout\n")
    empty = write(tmp_path / "empty.gds", layout=db.Layout())
    result = subprocess.run([sys.executable, "-m", "altaxon.measure.structure", str(tmp_path / "missing.gds"),
                             str(garbled), str(text_file), str(empty)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    for words in ("missing.gds: no such GDS file", "garbled.gds: unreadable GDS", "text.gds: not a GDS file",
                  "empty.gds: the GDS has no top cell"):
        assert words in result.stderr


# ---------------------------------------------------------------- built cells

def test_built_cells_pass(tmp_path):
    for group in ("primitives", "column"):
        assert build.main([group, "--out", str(tmp_path)]) == 0
    status, text = run(*(tmp_path / "gds" / f"{name}.gds" for name in ("bank", "guard_ring", "synapse")))
    assert status == 0, text
    assert "bank: pass, 11 devices in one closed tap ring, 1 row with dummies at both ends" in text
    assert "guard_ring: pass, 2 devices in closed tap rings" in text
    assert "no primitive instance in synapse" in text
