# ----------------------------------------------------------------------
# test_loose.py -- strips of loose devices, drops and pin checks
# ----------------------------------------------------------------------

import pytest

from altaxon.cells import loose
from altaxon.circuit import Circuit
from altaxon.geometry import Rect
from altaxon.layout import Drawing, LayoutError


def nfets(*rows):
    description = Circuit("strip", ["VSS"])
    description.transistors([(name, "nfet_01v8", drain, gate, source, 500, 500)
                             for name, drain, gate, source in rows])
    return description.devices


@pytest.fixture
def cell():
    return Drawing().cell("top")


# ---------------------------------------------------------------- strip

def test_refuses_close_devices(cell):
    with pytest.raises(LayoutError, match="closer than 270 nm"):
        loose.Strip(cell, nfets(("MA", "A", "G", "VSS"), ("MB", "B", "G", "VSS")), 0, gap=265)
    loose.Strip(cell, nfets(("MA", "A", "G", "VSS"), ("MB", "B", "G", "VSS")), 0, gap=270)


def test_refuses_mixed_polarity(cell):
    description = Circuit("strip", ["VSS"])
    description.transistors([("MN", "nfet_01v8", "A", "G", "VSS", 500, 500),
                             ("MP", "pfet_01v8", "A", "G", "VDD", 500, 500)])
    with pytest.raises(LayoutError, match="nfets or pfets"):
        loose.Strip(cell, description.devices, 0)


def test_refuses_gate_on_ring(cell):
    with pytest.raises(LayoutError, match="gate on VSS"):
        loose.Strip(cell, nfets(("MA", "A", "VSS", "VSS")), 0)


def test_refuses_unknown_flip(cell):
    with pytest.raises(LayoutError, match="no device MZ"):
        loose.Strip(cell, nfets(("MA", "A", "G", "VSS")), 0, flipped=["MZ"])


def test_flip_moves_source_right(cell):
    devices = nfets(("MA", "A", "G", "VSS"))
    plain = loose.Strip(cell, devices, 0)
    flipped = loose.Strip(cell, devices, 0, flipped=["MA"])
    assert plain.x("MA", "s") < plain.x("MA", "d")
    assert flipped.x("MA", "d") < flipped.x("MA", "s")
    assert flipped.x("MA", "g") == plain.x("MA", "g")


@pytest.mark.parametrize("order", [(0, 5000), (5000, 0)])
def test_strap_goes_to_nearest_drop(cell, order):
    strip = loose.Strip(cell, nfets(("MA", "A", "G", "VSS")), 4000)
    strip.plan({"A": list(order)})
    assert [key for key in strip.segments if key[1] == "A"] == [("below", "A", 5000)]


def test_disjoint_nets_share_a_track(cell):
    strip = loose.Strip(cell, nfets(("MA", "A", "G", "VSS"), ("MB", "B", "G", "VSS")), 0, gap=2000)
    strip.plan()
    assert strip.rows[("below", "A", None)] == strip.rows[("below", "B", None)] == 0


def test_overlapping_nets_take_two_tracks(cell):
    strip = loose.Strip(cell, nfets(("MA", "A", "G", "VSS"), ("MB", "B", "H", "VSS")), 0)
    strip.plan({"A": [3000]})
    assert {strip.rows[("below", "A", 3000)], strip.rows[("below", "B", None)]} == {0, 1}


def test_short_track_meets_the_area_rule(cell):
    strip = loose.Strip(cell, nfets(("MA", "A", "G", "VSS")), 0)
    strip.plan()
    low, high = strip.segments[("below", "A", None)]
    assert (high - low) * loose.BUS_WIDTH >= cell.rules.met1_area


def test_drop_must_land(cell):
    track = cell.box("met1", Rect(0, 0, 1000, 300))
    with pytest.raises(LayoutError, match="misses"):
        loose.drop(cell, 845, [track])
    wire = loose.drop(cell, 840, [track])
    assert wire.width == loose.DROP


# ---------------------------------------------------------------- pins

def pinned(*places, top=5000):
    """A cell with a met2 pin for each (net, x, bottom), all up to top."""
    cell = Drawing().cell("pins")
    for net, x, bottom in places:
        cell.pin("met2", net, Rect(x - 150, bottom, x + 150, top))
    return cell


def test_pins_at_pitch():
    loose.check_pins(pinned(("A", 0, 0), ("B", 1000, 0)), ["A", "B"])
    with pytest.raises(LayoutError, match="closer than 1000 nm"):
        loose.check_pins(pinned(("A", 0, 0), ("B", 995, 0)), ["A", "B"])


def test_met2_beside_a_pin():
    cell = pinned(("A", 0, 1000))
    cell.box("met2", Rect(650, 1000, 950, 2000))
    loose.check_pins(cell, ["A"])
    cell.box("met2", Rect(645, 1000, 945, 2000))
    with pytest.raises(LayoutError, match="within 500 nm of pin A"):
        loose.check_pins(cell, ["A"])


def test_met2_under_a_pin_is_free():
    cell = pinned(("A", 0, 1000))
    cell.box("met2", Rect(200, 0, 500, 1000))
    loose.check_pins(cell, ["A"])


@pytest.mark.parametrize("rect, message", [
    (Rect(-150, 0, 150, 4995), "up to the top edge"),
    (Rect(-145, 0, 145, 5000), "up to the top edge"),
])
def test_pin_shape(rect, message):
    cell = pinned(("B", 2000, 0))
    cell.pin("met2", "A", rect)
    with pytest.raises(LayoutError, match=message):
        loose.check_pins(cell, ["A", "B"])


def test_missing_and_doubled_pins():
    with pytest.raises(LayoutError, match="port B has 0 met2 pins"):
        loose.check_pins(pinned(("A", 0, 0)), ["A", "B"])
    with pytest.raises(LayoutError, match="port A has 2 met2 pins"):
        loose.check_pins(pinned(("A", 0, 0), ("A", 2000, 0)), ["A"])


# ---------------------------------------------------------------- repeated devices

TABLE = (
    ("MA", "nfet_01v8", "A", "G", "VSS", 4000, 4000),
    ("MB", "nfet_01v8", "B", "G", "VSS", 1000, 500),
    ("MC", "pfet_01v8", "C", "G", "VDD", 1000, 8000),
)


def test_copies_follow_their_device():
    rows = loose.repeated(TABLE, ("MA", "MC"), 3)
    assert [row[0] for row in rows] == ["MA", "MA_1", "MA_2", "MB", "MC", "MC_1", "MC_2"]
    assert all(row[1:] == TABLE[0][1:] for row in rows[:3])


def test_one_unit_is_the_table():
    assert loose.repeated(TABLE, ("MA",), 1) == list(TABLE)
    assert loose.copies("MA", 1) == []


def test_units_read_back():
    description = Circuit("cell", ["A", "B", "C", "G", "VDD", "VSS"])
    description.transistors(loose.repeated(TABLE, ("MB",), 4))
    assert loose.units_of(description, "MB") == 4
    assert loose.units_of(description, "MA") == 1
