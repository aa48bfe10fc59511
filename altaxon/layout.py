# ----------------------------------------------------------------------
# layout.py -- cells, shapes, labels and instances on klayout.db
# ----------------------------------------------------------------------

import dataclasses
import pathlib

import klayout.db as db

from . import tech
from .geometry import Rect, snap


class LayoutError(ValueError):
    """A shape, label or placement that the kit does not allow."""


ROTATIONS = {0: 0, 90: 1, 180: 2, 270: 3}


def _box(rect):
    return db.Box(rect.left, rect.bottom, rect.right, rect.top)


def _rect(box):
    return Rect(box.left, box.bottom, box.right, box.top)


class Drawing:
    """One klayout.db layout holding every cell of a build."""

    def __init__(self, kit_name="sky130"):
        self.kit = tech.kit(kit_name)
        self.layout = db.Layout()
        self.layout.dbu = self.kit.dbu
        self.cells = {}

    def index(self, spec):
        return self.layout.layer(*spec)

    def cell(self, name):
        if name in self.cells:
            raise LayoutError(f"cell {name} is drawn twice")
        self.cells[name] = Cell(self, name)
        return self.cells[name]


@dataclasses.dataclass
class Placement:
    """A cell placed in another, with its terminals in the parent's frame."""

    child: "Cell"
    trans: db.Trans

    def terminal(self, name, layer=None):
        return [(found, self.rect(rect)) for found, rect in self.child.terminal(name, layer)]

    def rect(self, rect):
        return _rect(self.trans * _box(rect))

    def box(self, name, layer):
        """The one rectangle of a terminal on a layer."""
        found = self.terminal(name, layer)
        if len(found) != 1:
            raise LayoutError(f"{self.child.name} has {len(found)} shapes of {name} on {layer}")
        return found[0][1]

    @property
    def bbox(self):
        return self.rect(self.child.bbox)


class Cell:
    """A layout cell drawn in nm on the kit's 5 nm grid."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.kit = drawing.kit
        self.rules = drawing.kit.rules
        self.name = name
        self.cell = drawing.layout.create_cell(name)
        self.terminals = {}
        self.placements = []

    # ------------------------------------------------------------ shapes

    def box(self, layer, rect):
        """Draw a rectangle on a drawing layer and return it."""
        spec = self.kit.layer(layer)
        if not rect.on_grid(self.rules.grid):
            raise LayoutError(f"{self.name}: {layer} box {rect} is off the {self.rules.grid} nm grid")
        if rect.width == 0 or rect.height == 0:
            raise LayoutError(f"{self.name}: {layer} box {rect} has no area")
        self.cell.shapes(self.drawing.index(spec)).insert(_box(rect))
        return rect

    def snapped_box(self, layer, rect):
        return self.box(layer, rect.snapped(self.rules.grid))

    def shapes(self, layer, near=None):
        """Every rectangle of a drawing layer, this cell's and its children's, in this frame.

        near, a Rect, keeps only the shapes that touch it.
        """
        index = self.drawing.index(self.kit.layer(layer))
        found = []
        iterator = self.cell.begin_shapes_rec(index) if near is None else \
            self.cell.begin_shapes_rec_touching(index, _box(near))
        while not iterator.at_end():
            found.append(_rect(iterator.shape().bbox().transformed(iterator.trans())))
            iterator.next()
        return found

    # ------------------------------------------------------------ labels

    def label(self, layer, text, x, y):
        """Put a net name on a wiring layer; it must land on that layer's metal."""
        if layer not in self.kit.labels:
            raise LayoutError(f"{self.name}: a label can't go on {layer}; label layers are {', '.join(self.kit.labels)}")
        if not any(rect.contains(x, y) for rect in self.shapes(layer)):
            raise LayoutError(f"{self.name}: label {text} at ({x}, {y}) lies on no {layer} shape")
        self._text(layer, text, x, y)

    def _text(self, layer, text, x, y):
        point = db.Trans(snap(x, self.rules.grid), snap(y, self.rules.grid))
        self.cell.shapes(self.drawing.index(self.kit.labels[layer])).insert(db.Text(text, point))

    def pin(self, layer, text, rect):
        """Draw a port: metal, its pin shape and its label at the centre."""
        if layer not in self.kit.labels:
            raise LayoutError(f"{self.name}: a label can't go on {layer}; label layers are {', '.join(self.kit.labels)}")
        self.box(layer, rect)
        self.cell.shapes(self.drawing.index(self.kit.pins[layer])).insert(_box(rect))
        # the label's own box is drawn just above, so the whole layer need not be searched
        self._text(layer, text, *rect.centre)
        self.add_terminal(text, layer, rect)

    def add_terminal(self, name, layer, rect):
        self.terminals.setdefault(name, []).append((layer, rect))

    def terminal(self, name, layer=None):
        if name not in self.terminals:
            raise LayoutError(f"{self.name} has no terminal {name}")
        return [(found, rect) for found, rect in self.terminals[name] if layer in (None, found)]

    # ------------------------------------------------------------ instances

    def place(self, child, x=0, y=0, rotation=0, mirror=False):
        """Place a child cell; mirror flips about the x axis before rotating."""
        if rotation not in ROTATIONS:
            raise LayoutError(f"rotation {rotation} is not a multiple of 90")
        if x % self.rules.grid or y % self.rules.grid:
            raise LayoutError(f"{self.name}: {child.name} placed off grid at ({x}, {y})")
        trans = db.Trans(ROTATIONS[rotation], mirror, x, y)
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        placement = Placement(child, trans)
        self.placements.append(placement)
        return placement

    # ------------------------------------------------------------ views

    @property
    def bbox(self):
        box = self.cell.bbox()
        if box.empty():
            raise LayoutError(f"{self.name} is empty")
        return _rect(box)

    def write(self, path):
        """Write this cell and its children as GDS."""
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(self.cell.cell_index())
        self.drawing.layout.write(str(path), options)
        return path
