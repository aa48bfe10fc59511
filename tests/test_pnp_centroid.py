# ----------------------------------------------------------------------
# test_pnp_centroid.py -- pnp grid, collectors, netlist, refusals and bench
# ----------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import pytest

from altaxon import tech
from altaxon.circuit import Circuit, CircuitError
from altaxon.geometry import Rect
from altaxon.layout import Drawing, LayoutError
from altaxon.primitives import pnp_centroid
from altaxon.primitives.guard_ring import sides
from altaxon.tech import KitError

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def emitters(cell):
    """Emitter boxes of the drawn cell, Q1's found by its via2 up to E1."""
    found = cell.shapes("diff")
    cuts = cell.shapes("via2")
    q1 = [rect for rect in found if any(rect.encloses(cut) for cut in cuts)]
    q2 = [rect for rect in found if rect not in q1]
    return q1, q2


def mean_centre(rects):
    return (sum(rect.centre[0] for rect in rects) / len(rects), sum(rect.centre[1] for rect in rects) / len(rects))


# ---------------------------------------------------------------- placement

def test_grid_order():
    assert pnp_centroid.ORDER[1][1] == "Q1"
    assert sum(row.count("Q2") for row in pnp_centroid.ORDER) == 8
    assert [len(row) for row in pnp_centroid.ORDER] == [3, 3, 3]


def test_q1_in_middle_with_q2_centroid_on_it():
    q1, q2 = emitters(pnp_centroid.layout(Drawing()))
    assert len(q1) == 1 and len(q2) == 8
    assert len({rect.centre[0] for rect in q1 + q2}) == 3
    assert len({rect.centre[1] for rect in q1 + q2}) == 3
    assert mean_centre(q2) == q1[0].centre
    assert mean_centre(q1 + q2) == q1[0].centre


def test_corner_q1_is_seen(monkeypatch):
    monkeypatch.setattr(pnp_centroid, "ORDER", (("Q1", "Q2", "Q2"), ("Q2", "Q2", "Q2"), ("Q2", "Q2", "Q2")))
    q1, q2 = emitters(pnp_centroid.layout(Drawing()))
    assert mean_centre(q2) != q1[0].centre


def test_emitter_exactly_3p40_square():
    q1, q2 = emitters(pnp_centroid.layout(Drawing()))
    for rect in q1 + q2:
        assert (rect.width, rect.height) == (3400, 3400)
        assert 11.55 < rect.area / 1e6 < 11.57


def test_area():
    cell = pnp_centroid.layout(Drawing())
    assert 0 < cell.bbox.area <= 900 * 1000 ** 2


# ---------------------------------------------------------------- collectors

def test_every_device_has_its_own_contacted_collector():
    drawing = Drawing()
    cell = pnp_centroid.layout(drawing)
    pitch = pnp_centroid.unit(drawing).pitch
    shapes = {layer: cell.shapes(layer) for layer in ("tap", "met1", "licon", "mcon")}
    for _, column, row in pnp_centroid.slots():
        outer = Rect(-pitch // 2, -pitch // 2, pitch // 2, pitch // 2).moved(column * pitch, row * pitch)
        for side in sides(outer.grown(-pnp_centroid.COLLECTOR), outer):
            assert any(rect.encloses(side) for rect in shapes["tap"])
            assert any(rect.encloses(side) for rect in shapes["met1"])
            assert any(side.encloses(cut) for cut in shapes["licon"])
            assert any(side.encloses(cut) for cut in shapes["mcon"])


@pytest.mark.parametrize("width", [300, 600])
def test_collector_width_refused(monkeypatch, width):
    monkeypatch.setattr(pnp_centroid, "COLLECTOR", width)
    with pytest.raises(LayoutError, match="collector ring width"):
        pnp_centroid.layout(Drawing())


# ---------------------------------------------------------------- netlist

def test_netlist():
    assert tech.ELEMENTS["pnp_05v5"].name == MODEL
    lines = pnp_centroid.circuit().spice().splitlines()
    devices = [line.split() for line in lines if line.startswith("XQ")]
    assert [words[1:] for words in devices if words[3] == "E1"] == [["VSS", "VSS", "E1", MODEL]]
    assert [words[1:] for words in devices if words[3] == "E2"] == [["VSS", "VSS", "E2", MODEL]] * 8
    assert len(devices) == 9


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("ratio", [7, 9])
def test_ratio_refused(ratio):
    with pytest.raises(CircuitError, match="ratio must be 8"):
        pnp_centroid.circuit(ratio=ratio)


@pytest.mark.parametrize("count", [7, 9])
def test_count_refused_before_drawing(count):
    description = Circuit("pnp_centroid", ["E1", "E2", "VSS"])
    description.element("Q1", "pnp_05v5", ("VSS", "VSS", "E1"))
    for index in range(count):
        description.element(f"Q2_{index}", "pnp_05v5", ("VSS", "VSS", "E2"))
    drawing = Drawing()
    with pytest.raises(LayoutError, match=f"got 1 on E1 and {count} on E2"):
        pnp_centroid.layout(drawing, description)
    assert drawing.layout.cells() == 0


def test_unknown_kit_in_circuit():
    with pytest.raises(KitError, match="nokit"):
        pnp_centroid.circuit(kit_name="nokit")


# ---------------------------------------------------------------- bench

# Ideal diodes stand in for the centroid: with emission coefficient n, the
# bench must read (n - 1) * 100 %, and Q1 and Q2 swapped must read -200 %.
STAND_IN = """* pnp bench on ideal diodes
.temp {temp}
.model unit d is=1e-16 n={n} rs=0
.subckt pnp_centroid E1 E2 VSS
D1 E1 VSS unit area={area1}
D2 E2 VSS unit area={area2}
.ends
.include {deck}
"""

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def bench(tmp_path, temp=27, n=1.0, area1=1, area2=8):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "run.sp"
    deck.write_text(STAND_IN.format(temp=temp, n=n, area1=area1, area2=area2, deck=ROOT / "benches" / "pnp.sp"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_ideal_at_27c_by_hand(tmp_path):
    hand = 1000 * BOLTZMANN * 300.15 / CHARGE * math.log(8)
    assert hand == pytest.approx(53.785, abs=0.001)
    printed = bench(tmp_path)
    assert printed["ideal_mv"] == pytest.approx(hand, abs=0.001)
    assert printed["dvbe_mv"] == pytest.approx(hand, abs=0.001)
    assert printed["dvbe_error_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_two_per_cent_high(tmp_path, temp):
    assert bench(tmp_path, temp, n=1.02)["dvbe_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_swapped_emitters_show(tmp_path):
    assert bench(tmp_path, area1=8, area2=1)["dvbe_error_pct"] == pytest.approx(-200, abs=0.01)
