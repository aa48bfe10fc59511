# ----------------------------------------------------------------------
# test_geometry.py -- grid snapping and rectangle arithmetic
# ----------------------------------------------------------------------

import pytest

from altaxon.geometry import Rect, snap


# ---------------------------------------------------------------- snap

@pytest.mark.parametrize("value, expected", [
    (0, 0),
    (10, 10),
    (-15, -15),
    (12, 10),
    (13, 15),
    (12.5, 15),
    (-7, -5),
    (-8, -10),
    (-2.5, 0),
])
def test_snap(value, expected):
    assert snap(value) == expected


# ---------------------------------------------------------------- sizes

def test_size():
    box = Rect(10, 20, 110, 70)
    assert (box.width, box.height, box.area) == (100, 50, 5000)


def test_moved_and_grown():
    box = Rect(10, 20, 110, 70)
    assert box.moved(5, -30) == Rect(15, -10, 115, 40)
    assert box.grown(10) == Rect(0, 10, 120, 80)
    assert box.grown(10, 5) == Rect(0, 15, 120, 75)


# ---------------------------------------------------------------- union and overlap

def test_union():
    low, high = Rect(0, 0, 100, 50), Rect(50, 20, 300, 400)
    assert low.union(high) == high.union(low) == Rect(0, 0, 300, 400)


def test_intersection_overlap():
    low, high = Rect(0, 0, 100, 50), Rect(50, 20, 300, 400)
    assert low.intersection(high) == high.intersection(low) == Rect(50, 20, 100, 50)


@pytest.mark.parametrize("other", [
    Rect(100, 0, 200, 50),     # touching on the right
    Rect(0, 50, 100, 90),      # touching on top
    Rect(300, 300, 400, 400),  # apart
])
def test_intersection_none(other):
    box = Rect(0, 0, 100, 50)
    assert box.intersection(other) is None
    assert other.intersection(box) is None


def test_encloses():
    outer, inner = Rect(0, 0, 100, 100), Rect(10, 10, 90, 100)
    assert outer.encloses(inner)
    assert not inner.encloses(outer)
    assert not outer.encloses(inner.moved(0, 5))


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("edges", [(100, 0, 0, 50), (0, 50, 100, 0)])
def test_inverted_box_refused(edges):
    with pytest.raises(ValueError, match="inverted"):
        Rect(*edges)


def test_float_edge_refused():
    with pytest.raises(TypeError, match="whole nm"):
        Rect(0, 0, 100.0, 50)


# ---------------------------------------------------------------- centred

@pytest.mark.parametrize("x, y", [(100, 100), (3, -42), (-3, 42)])
def test_centred(x, y):
    box = Rect.centred(x, y, 170, 150)
    assert (box.width, box.height) == (170, 150)
    assert box.on_grid()
    assert abs(box.centre[0] - x) <= 2.5 and abs(box.centre[1] - y) <= 2.5
