# ----------------------------------------------------------------------
# test_layout.py -- shapes, labels, placement and GDS output
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from altaxon.geometry import Rect
from altaxon.layout import Drawing, LayoutError


@pytest.fixture
def cell():
    return Drawing().cell("top")


# ---------------------------------------------------------------- labels

@pytest.mark.parametrize("layer", ["poly", "diff"])
def test_label_needs_label_purpose(cell, layer):
    cell.box(layer, Rect(0, 0, 500, 500))
    with pytest.raises(LayoutError, match="can't go on"):
        cell.label(layer, "A", 250, 250)


def test_label_needs_metal(cell):
    cell.box("li", Rect(0, 0, 500, 500))
    with pytest.raises(LayoutError, match="lies on no met1"):
        cell.label("met1", "A", 250, 250)


def test_label_on_metal(cell):
    cell.box("met1", Rect(0, 0, 500, 500))
    cell.label("met1", "A", 250, 250)
    texts = cell.cell.shapes(cell.drawing.index((68, 5)))
    assert [shape.text_string for shape in texts.each()] == ["A"]


# ---------------------------------------------------------------- boxes

@pytest.mark.parametrize("rect, message", [
    (Rect(0, 0, 503, 500), "off the 5 nm grid"),
    (Rect(0, 0, 0, 500), "no area"),
    (Rect(0, 500, 500, 500), "no area"),
])
def test_bad_box_refused(cell, rect, message):
    with pytest.raises(LayoutError, match=message):
        cell.box("met1", rect)


# ---------------------------------------------------------------- placement

@pytest.mark.parametrize("x, y, rotation, message", [
    (3, 0, 0, "off grid"),
    (0, 12, 0, "off grid"),
    (0, 0, 45, "multiple of 90"),
])
def test_bad_place_refused(x, y, rotation, message):
    drawing = Drawing()
    child, parent = drawing.cell("child"), drawing.cell("parent")
    child.box("met1", Rect(0, 0, 100, 100))
    with pytest.raises(LayoutError, match=message):
        parent.place(child, x, y, rotation)


def test_placed_terminal_turns():
    drawing = Drawing()
    child, parent = drawing.cell("child"), drawing.cell("parent")
    child.box("met1", Rect(100, 200, 300, 250))
    child.add_terminal("A", "met1", Rect(100, 200, 300, 250))
    placed = parent.place(child, 1000, 2000, rotation=270)

    # 270 degrees takes (x, y) to (y, -x), then the offset
    assert placed.box("A", "met1") == Rect(200 + 1000, -300 + 2000, 250 + 1000, -100 + 2000)
    assert placed.bbox == Rect(1200, 1700, 1250, 1900)


# ---------------------------------------------------------------- GDS

def test_write_reads_back(tmp_path):
    drawing = Drawing()
    child, parent = drawing.cell("child"), drawing.cell("parent")
    drawing.cell("stray").box("met1", Rect(0, 0, 50, 50))
    child.box("met1", Rect(0, 0, 200, 100))
    parent.place(child, 1000, 500)
    path = parent.write(tmp_path / "parent.gds")

    layout = db.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == ["parent"]
    assert layout.dbu == pytest.approx(0.001)

    found = []
    iterator = layout.top_cell().begin_shapes_rec(layout.find_layer(68, 20))
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    assert found == [db.Box(1000, 500, 1200, 600)]
