# ----------------------------------------------------------------------
# test_tiler.py -- placement, pin access and channel tracks
# ----------------------------------------------------------------------

import pytest

from altaxon import tiler
from altaxon.circuit import Circuit
from altaxon.geometry import Rect
from altaxon.layout import Drawing, LayoutError

# ---------------------------------------------------------------- cases

# a 4 um square cell with met2 pins A and B reaching its top or bottom
SIZE = 4000


def pad_cell(drawing, name, pins):
    """pins: (net, x, up) of vertical met2 pins from the middle to an edge."""
    cell = drawing.cell(name)
    cell.box("met1", Rect(0, 0, SIZE, SIZE))
    for net, x, up in pins:
        low, high = (SIZE // 2, SIZE) if up else (0, SIZE // 2)
        cell.pin("met2", net, Rect(x - 150, low, x + 150, high))
    return cell


def two(drawing, left_pins, right_pins, ports=("A",)):
    """Instances L and R of two cells, joined on A and B."""
    circuits = []
    for name, pins in (("left", left_pins), ("right", right_pins)):
        nets = [net for net, _, _ in pins]
        circuits.append((Circuit(name, nets), pad_cell(drawing, name, pins)))
    description = Circuit("top", list(ports))
    for label, (circuit, _) in zip("LR", circuits):
        description.instance(label, circuit, {net: net for net in circuit.ports})
    return description, {circuit.name: cell for circuit, cell in circuits}


def texts(cell, layer=(68, 5)):
    shapes = cell.cell.shapes(cell.drawing.index(layer))
    return sorted(shape.text_string for shape in shapes.each())


# ---------------------------------------------------------------- refusals

def test_loose_device_refused():
    drawing = Drawing()
    description = Circuit("top", ["A"])
    description.mos("M1", "nfet_01v8", "A", "A", "A", "A", 500, 500)
    with pytest.raises(LayoutError, match="instances only"):
        tiler.Tile(drawing, description, [[]], {})


def test_unplaced_instance_refused():
    drawing = Drawing()
    description, cells = two(drawing, [("A", 1000, True)], [("A", 1000, True)])
    with pytest.raises(LayoutError, match="every instance is placed once; R"):
        tiler.Tile(drawing, description, [["L"]], cells)


def test_unknown_instance_refused():
    drawing = Drawing()
    description, cells = two(drawing, [("A", 1000, True)], [("A", 1000, True)])
    with pytest.raises(LayoutError, match="no instance Q"):
        tiler.Tile(drawing, description, [["L", "R", "Q"]], cells)


def test_undrawn_cell_refused():
    drawing = Drawing()
    description, cells = two(drawing, [("A", 1000, True)], [("A", 1000, True)])
    del cells["right"]
    with pytest.raises(LayoutError, match="cell right is not drawn"):
        tiler.Tile(drawing, description, [["L", "R"]], cells)


def test_port_without_instance_refused():
    drawing = Drawing()
    description, cells = two(drawing, [("A", 1000, True)], [("A", 1000, True)], ports=("A", "Z"))
    with pytest.raises(LayoutError, match="port Z reaches no instance"):
        tiler.tile(drawing, description, [["L", "R"]], cells)


def test_blocked_pin_refused():
    drawing = Drawing()
    cell = drawing.cell("walled")
    cell.box("met1", Rect(0, 0, SIZE, SIZE))
    cell.pin("met1", "A", Rect(1000, 1800, 3000, 2200))
    cell.box("met2", Rect(0, 2600, SIZE, 3000))        # over the pin, edge to edge
    cell.box("met2", Rect(0, 1000, SIZE, 1400))        # under it
    with pytest.raises(LayoutError, match="walled: no clear vertical met2 way out of pin A"):
        tiler.access(cell, "A")


# ---------------------------------------------------------------- access

def test_met2_pin_leaves_by_its_own_edge():
    drawing = Drawing()
    up = tiler.access(pad_cell(drawing, "up", [("A", 1000, True)]), "A")
    down = tiler.access(pad_cell(drawing, "down", [("A", 1000, False)]), "A")
    assert (up.up, down.up) == (True, False)
    assert up.x == down.x == 1000


def test_met1_pin_gets_a_via_clear_of_other_met2():
    drawing = Drawing()
    cell = drawing.cell("bus")
    cell.pin("met1", "A", Rect(0, 1800, SIZE, 2100))
    cell.box("met2", Rect(0, 2400, 2500, 2800))        # covers the left part above the bus
    way = tiler.access(cell, "A")
    assert way.layer == "met1"
    if way.up:
        assert way.x - tiler.WIRE // 2 >= 2500 + cell.rules.met2_space_wide


def test_second_stub_keeps_clear_of_the_first():
    drawing = Drawing()
    cell = pad_cell(drawing, "pair", [("A", 2000, True)])
    cell.pin("met1", "B", Rect(0, 3300, SIZE, 3600))
    first = tiler.access(cell, "A")
    taken = [tiler._stub_rect(first.x, first.y, cell.bbox.top).grown(tiler.WIRE // 2)]
    second = tiler.access(cell, "B", taken)
    assert abs(second.x - first.x) >= tiler.WIRE + tiler.WIRE // 2 + cell.rules.met2_space_wide


# ---------------------------------------------------------------- tracks

def test_two_cells_share_one_track_and_the_port_label():
    drawing = Drawing()
    description, cells = two(drawing, [("A", 1000, True)], [("A", 3000, True)])
    cell = tiler.tile(drawing, description, [["L", "R"]], cells)
    assert texts(cell) == ["A"]
    tracks = [rect for rect in cell.shapes("met1") if rect.height == tiler.WIRE]
    assert len({(rect.bottom, rect.top) for rect in tracks}) == 1


@pytest.mark.parametrize("left_first", [True, False])
def test_crossing_stubs_ordered(left_first):
    """A stub from the row above ends above the track of a stub below it, whichever comes first."""
    drawing = Drawing()
    lower = pad_cell(drawing, "lower", [("A", 1000, True), ("B", 3000, True)])
    upper = pad_cell(drawing, "upper", [("B", 1000, False), ("A", 3000, False)])
    description = Circuit("top", [])
    parts = [("D", Circuit("lower", ["A", "B"])), ("U", Circuit("upper", ["B", "A"]))]
    for name, circuit in (parts if left_first else parts[::-1]):
        description.instance(name, circuit, {"A": "A", "B": "B"})
    cells = {"lower": lower, "upper": upper}
    with pytest.raises(LayoutError, match="cross each other in channel 1"):
        tiler.tile(drawing, description, [["D"], ["U"]], cells)


def test_one_crossing_is_ordered():
    drawing = Drawing()
    lower = pad_cell(drawing, "lower", [("A", 1000, True), ("B", 3000, True)])
    upper = pad_cell(drawing, "upper", [("B", 1000, False)])
    description = Circuit("top", [])
    description.instance("D", Circuit("lower", ["A", "B"]), {"A": "A", "B": "B"})
    description.instance("E", Circuit("lower2", ["A"]), {"A": "A"})
    description.instance("U", Circuit("upper", ["B"]), {"B": "B"})
    cells = {"lower": lower, "upper": upper, "lower2": pad_cell(drawing, "lower2", [("A", 2000, True)])}
    cell = tiler.tile(drawing, description, [["D", "E"], ["U"]], cells)
    tracks = sorted({(rect.bottom, rect.right) for rect in cell.shapes("met1") if rect.height == tiler.WIRE})
    # B comes down from the upper cell at x = 1000 over A's stub from below, so B's track,
    # which ends at D's pin B, lies above A's, which runs on to E
    assert len(tracks) == 2
    (_, lower_right), (_, upper_right) = tracks
    assert upper_right < lower_right


@pytest.mark.parametrize("offset", [0, 280, 320])
def test_near_stubs_of_one_net_keep_via_spacing(offset):
    """A stub from above and one from below on one track: vias apart by the rule, or one via."""
    drawing = Drawing()
    lower = pad_cell(drawing, "lower", [("A", 1000, True)])
    upper = pad_cell(drawing, "upper", [("A", 1000 + offset, False)])
    description = Circuit("top", [])
    description.instance("D", Circuit("lower", ["A"]), {"A": "A"})
    description.instance("U", Circuit("upper", ["A"]), {"A": "A"})
    cell = tiler.tile(drawing, description, [["D"], ["U"]], {"lower": lower, "upper": upper})
    rules = cell.rules
    vias = cell.shapes("via")
    assert len(vias) == (2 if offset >= rules.via + rules.via_space else 1)
    for first in vias:
        for second in vias:
            if first is not second:
                assert abs(first.left - second.left) >= rules.via + rules.via_space
    track = [rect for rect in cell.shapes("met2") if rect.height == tiler.WIRE]
    assert len(track) == (1 if 0 < offset < rules.via + rules.via_space else 0)


# ---------------------------------------------------------------- edge stubs

def edge_case(drawing, edge=True):
    """L holds A (shared with R) and its own port C going up; R holds its own port D going down."""
    left = pad_cell(drawing, "left", [("A", 1000, True), ("C", 3000, True)])
    right = pad_cell(drawing, "right", [("A", 1000, True), ("D", 3000, False)])
    description = Circuit("top", ["A", "C", "D"])
    description.instance("L", Circuit("left", ["A", "C"]), {"A": "A", "C": "C"})
    description.instance("R", Circuit("right", ["A", "D"]), {"A": "A", "D": "D"})
    return tiler.tile(drawing, description, [["L", "R"]], {"left": left, "right": right}, edge=edge)


def test_single_pin_ports_leave_by_the_edge():
    cell = edge_case(Drawing())
    box = cell.bbox
    assert texts(cell, (69, 5)) == ["C", "D"]
    assert texts(cell) == ["A"]
    pins = {name: rects for name, rects in cell.terminals.items()}
    (layer_c, up), = pins["C"]
    (layer_d, down), = pins["D"]
    assert layer_c == layer_d == "met2"
    assert up.top == box.top and down.bottom == box.bottom == 0
    # only A takes a track; a port's pin box lies over its track
    tracks = {rect for rect in cell.shapes("met1") if rect.height == tiler.WIRE}
    assert len(tracks) == 1


def test_edge_off_gives_every_port_a_track():
    cell = edge_case(Drawing(), edge=False)
    assert texts(cell) == ["A", "C", "D"]
    assert texts(cell, (69, 5)) == []


def test_single_pin_between_rows_keeps_a_track():
    """A port pin that points into the channel between two rows can't reach the edge."""
    drawing = Drawing()
    lower = pad_cell(drawing, "lower", [("A", 1000, True), ("C", 3000, True)])
    upper = pad_cell(drawing, "upper", [("A", 1000, False)])
    description = Circuit("top", ["A", "C"])
    description.instance("D", Circuit("lower", ["A", "C"]), {"A": "A", "C": "C"})
    description.instance("U", Circuit("upper", ["A"]), {"A": "A"})
    cell = tiler.tile(drawing, description, [["D"], ["U"]], {"lower": lower, "upper": upper})
    assert texts(cell) == ["A", "C"]


def test_placement_before_routing():
    drawing = Drawing()
    left = pad_cell(drawing, "left", [("A", 1000, True), ("C", 3000, True)])
    right = pad_cell(drawing, "right", [("A", 1000, True), ("D", 3000, False)])
    description = Circuit("top", ["A", "C", "D"])
    description.instance("L", Circuit("left", ["A", "C"]), {"A": "A", "C": "C"})
    description.instance("R", Circuit("right", ["A", "D"]), {"A": "A", "D": "D"})
    router = tiler.Tile(drawing, description, [["L", "R"]], {"left": left, "right": right})
    placement = router.place()
    assert placement.placed == {"L": (0, placement.placed["L"][1]), "R": (SIZE + tiler.GAP, placement.placed["L"][1])}
    assert placement.channels[1] == ["A"] and placement.channels[0] == []
    assert sorted(net for _, net, _ in placement.edges) == ["C", "D"]
    assert not placement.tracks and not placement.cell.shapes("met1")[4:]
    router.route(placement)
    assert list(placement.tracks) == [(1, "A")]


# ---------------------------------------------------------------- spines beside their net

def three_in_a_row(drawing, beside):
    """B joins L and M through both channels; A joins all three on top."""
    left = pad_cell(drawing, "left", [("A", 1000, True), ("B", 3000, True)])
    middle = pad_cell(drawing, "middle", [("A", 1000, True), ("B", 3000, False)])
    right = pad_cell(drawing, "right", [("A", 1000, True)])
    description = Circuit("top", ["A"])
    description.instance("L", Circuit("left", ["A", "B"]), {"A": "A", "B": "B"})
    description.instance("M", Circuit("middle", ["A", "B"]), {"A": "A", "B": "B"})
    description.instance("R", Circuit("right", ["A"]), {"A": "A"})
    cells = {"left": left, "middle": middle, "right": right}
    return tiler.Tile(drawing, description, [["L", "M", "R"]], cells, beside=beside)


def test_spine_stands_right_after_its_last_instance():
    router = three_in_a_row(Drawing(), beside=True)
    placement = router.place()
    gap_start = SIZE + tiler.GAP + SIZE + tiler.GAP
    assert placement.spines == {"B": gap_start + tiler.WIRE // 2}
    assert placement.placed["R"][0] == gap_start + tiler.WIRE + tiler.GAP
    router.route(placement)
    assert placement.tracks[0, "B"].right < placement.placed["R"][0]
    assert placement.tracks[1, "B"].right < placement.placed["R"][0]


def test_spine_at_the_row_end_unless_beside():
    router = three_in_a_row(Drawing(), beside=False)
    placement = router.place()
    assert placement.spines == {}
    assert placement.placed["R"][0] == 2 * (SIZE + tiler.GAP)
    router.route(placement)
    assert placement.tracks[0, "B"].right > placement.placed["R"][0] + SIZE


def test_spine_of_a_net_over_two_rows_stays_at_the_end():
    drawing = Drawing()
    lower = pad_cell(drawing, "lower", [("A", 1000, True), ("B", 3000, False)])
    upper = pad_cell(drawing, "upper", [("B", 1000, True)])
    last = pad_cell(drawing, "last", [("A", 1000, True)])
    description = Circuit("top", ["A"])
    description.instance("D", Circuit("lower", ["A", "B"]), {"A": "A", "B": "B"})
    description.instance("E", Circuit("last", ["A"]), {"A": "A"})
    description.instance("U", Circuit("upper", ["B"]), {"B": "B"})
    cells = {"lower": lower, "upper": upper, "last": last}
    router = tiler.Tile(drawing, description, [["D", "E"], ["U"]], cells, beside=True)
    placement = router.place()
    assert placement.spines == {}
    router.route(placement)
    assert placement.tracks[0, "B"].right > placement.placed["E"][0] + SIZE


# ---------------------------------------------------------------- macro: straps and edge pins

def macro_case(drawing, straps, rows=None):
    """L and R share P (a supply), A (a port on a track) and hold their own ports C and D."""
    left = pad_cell(drawing, "left", [("P", 500, False), ("A", 1500, True), ("C", 3000, True)])
    right = pad_cell(drawing, "right", [("P", 500, False), ("A", 1500, True), ("D", 3000, False)])
    description = Circuit("top", ["P", "A", "C", "D"])
    description.instance("L", Circuit("left", ["P", "A", "C"]), {"P": "P", "A": "A", "C": "C"})
    description.instance("R", Circuit("right", ["P", "A", "D"]), {"P": "P", "A": "A", "D": "D"})
    return tiler.tile(drawing, description, rows or [["L", "R"]], {"left": left, "right": right}, straps=straps)


@pytest.mark.parametrize("side", ["left", "right"])
def test_strap_over_the_height_at_its_edge(side):
    cell = macro_case(Drawing(), {"P": side})
    box = cell.bbox
    (layer, strap), = cell.terminals["P"]
    assert layer == "met4" and (strap.bottom, strap.top) == (box.bottom, box.top) == (0, box.top)
    assert strap.width == tiler.STRAP
    assert (strap.left == box.left) if side == "left" else (strap.right == box.right)
    assert texts(cell, (71, 5)) == ["P"]
    # the net's one track runs into the strap through a via stack
    assert len([cut for cut in cell.shapes("via3") if strap.encloses(cut)]) > 0
    track, = [rect for rect in cell.shapes("met1") if rect.height == tiler.WIRE and
              any(rect.left <= x <= rect.right for x in (strap.left, strap.right))]
    assert (track.left < strap.right) if side == "left" else (track.right > strap.left)


def test_every_other_port_pinned_at_an_edge():
    cell = macro_case(Drawing(), {"P": "left"})
    box = cell.bbox
    assert texts(cell) == []
    assert texts(cell, (69, 5)) == ["A", "C", "D"]
    for port in ("A", "C", "D"):
        (layer, pin), = cell.terminals[port]
        assert layer == "met2" and (pin.bottom == box.bottom or pin.top == box.top), port
        assert pin.height == tiler.EDGE_PIN


def test_a_strap_net_has_no_spine():
    cell = macro_case(Drawing(), {"P": "right"})
    # P's stubs go down and A's up, so only the two tracks and no vertical met2 beyond the row
    strap, = [rect for layer, rect in cell.terminals["P"]]
    right_of_row = [rect for rect in cell.shapes("met2") if rect.left > 2 * SIZE + tiler.GAP and rect.right < strap.left]
    assert right_of_row == []


@pytest.mark.parametrize("straps, message", [
    ({"Q": "left"}, "strap Q is no port"),
    ({"P": "top"}, "strap P goes on the top edge; a strap goes on the left or right edge"),
])
def test_wrong_strap_refused(straps, message):
    with pytest.raises(LayoutError, match=message):
        macro_case(Drawing(), straps)


def test_port_between_rows_refused_in_a_macro():
    """A port whose only track lies between two rows has no straight way to an edge."""
    drawing = Drawing()
    lower = pad_cell(drawing, "lower", [("A", 1000, True), ("P", 3000, False)])
    upper = pad_cell(drawing, "upper", [("A", 1000, False), ("P", 3000, True)])
    description = Circuit("top", ["A", "P"])
    description.instance("D", Circuit("lower", ["A", "P"]), {"A": "A", "P": "P"})
    description.instance("U", Circuit("upper", ["A", "P"]), {"A": "A", "P": "P"})
    with pytest.raises(LayoutError, match="port A has tracks between rows only"):
        tiler.tile(drawing, description, [["D"], ["U"]], {"lower": lower, "upper": upper}, straps={"P": "left"})
