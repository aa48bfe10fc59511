# ----------------------------------------------------------------------
# lef.py -- LEF abstract of a drawn block
# ----------------------------------------------------------------------
"""python3 -m altaxon.handover.lef GDS --cell CELL --out LEF

A port is a pin-purpose shape of the top cell that holds the port's
label on the same metal. Its direction comes from the drawer's
directions(), its order from the drawer's circuit. Every other metal of
the flattened cell, merged per layer, is written as obstruction.
"""

import argparse
import pathlib
import sys

import klayout.db as db

from .. import build, tech
from ..cells import tile
from ..circuit import CircuitError
from ..layout import LayoutError
from ..measure.structure import StructureError, read

COMMAND = "make views"

# names of the kit's metals in its technology LEF
METALS = {
    "li":   "li1",
    "met1": "met1",
    "met2": "met2",
    "met3": "met3",
    "met4": "met4",
}

# LEF DIRECTION and USE of each direction that a drawer gives. An inout
# of these cells is an analog node such as VMEM, handed over as ANALOG.
PINS = {
    "input":  ("INPUT",  "SIGNAL"),
    "output": ("OUTPUT", "SIGNAL"),
    "inout":  ("INOUT",  "ANALOG"),
    "power":  ("INOUT",  "POWER"),
    "ground": ("INOUT",  "GROUND"),
}


class LefError(ValueError):
    """A GDS, cell or port that gives no abstract."""


# ---------------------------------------------------------------- ports

def tile_size(name):
    """(columns, synapses) of a tile's name, which must be the tile's own."""
    try:
        return tile.named(name)
    except LayoutError as error:
        raise LefError(f"no tile {name}: {error}") from None


def _tile(name):
    """Source, directions and port order of a tile, sized by its name."""
    columns, synapses = tile_size(name)
    return tile.__name__, tile.directions(columns, synapses), tile.ports(columns, synapses)


def _cell(name):
    """Source, directions and port order of a cell from its drawer."""
    try:
        drawer = build.module(name)
    except ModuleNotFoundError as error:
        raise LefError(f"no drawer for cell {name} ({error})") from None
    if not callable(getattr(drawer, "directions", None)):
        raise LefError(f"{drawer.__name__} has no directions(), so the ports of {name} have no direction")
    return drawer.__name__, drawer.directions(), drawer.circuit().ports


def ports(name):
    """(port, direction) of every port of a cell, in its circuit's order."""
    source, directions, order = _tile(name) if name.startswith("tile_") else _cell(name)
    missing = [port for port in order if port not in directions]
    if missing:
        raise LefError(f"{source}.directions() gives no direction to {', '.join(missing)}")
    extra = [port for port in directions if port not in order]
    if extra:
        raise LefError(f"{source}.directions() names {', '.join(extra)}, which {name} has no port of")
    return [(port, directions[port]) for port in order]


def _labels(cell, index):
    """(text, point) of every label of the cell's own on one layer."""
    found = []
    if index is None:
        return found
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        found.append((shape.text_string, shape.text_pos))
    return found


def _index(layout, spec):
    return layout.find_layer(db.LayerInfo(*spec))


def pin_shapes(layout, cell, kit, names):
    """{port: [(kit layer, polygon)]} from the top cell's labelled pin shapes."""
    found = {}
    for layer in METALS:
        pin_index = _index(layout, kit.pins[layer])
        if pin_index is None:
            continue
        labels = _labels(cell, _index(layout, kit.labels[layer]))
        metal_index = _index(layout, kit.layer(layer))
        metal = db.Region() if metal_index is None else db.Region(cell.begin_shapes_rec(metal_index))
        for shape in cell.shapes(pin_index).each(db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths):
            polygon = shape.polygon
            held = sorted({text for text, point in labels if polygon.inside(point)})
            if not held:
                continue
            if len(held) > 1:
                raise LefError(f"{cell.name}: the {layer} pin shape at {_where(polygon, layout.dbu)} "
                               f"holds the labels {', '.join(held)}")
            port = held[0]
            if port not in names:
                raise LefError(f"{cell.name}: the {layer} pin shape at {_where(polygon, layout.dbu)} "
                               f"is labelled {port}, which is no port of {cell.name}")
            if not (db.Region(polygon) - metal).is_empty():
                raise LefError(f"{cell.name}: the {layer} pin shape of {port} at "
                               f"{_where(polygon, layout.dbu)} is not wholly on {layer}")
            found.setdefault(port, []).append((layer, polygon))
    return found


def _where(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:g}, {box.bottom * dbu:g}) um"


# ---------------------------------------------------------------- writing

def _has(layout, name, where):
    if not layout.has_cell(name):
        held = ", ".join(sorted(cell.name for cell in layout.top_cells()))
        raise LefError(f"{where} has no cell {name}; its top cells are {held}")


def _um(value):
    return f"{value / 1000:.3f}"


def _order(polygon):
    box = polygon.bbox()
    return (box.bottom, box.left, box.top, box.right, [(point.x, point.y) for point in polygon.each_point_hull()])


def _geometry(polygons, indent):
    """RECT and POLYGON lines, in a fixed order; a shape with holes is cut in slabs."""
    pieces = []
    for polygon in polygons:
        if polygon.holes():
            pieces += [db.Polygon(piece) for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        else:
            pieces.append(polygon)
    lines = []
    for piece in sorted(pieces, key=_order):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;")
        else:
            points = " ".join(f"{_um(point.x)} {_um(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(layout, name, pins, kit_name="sky130", command=COMMAND):
    """The LEF text of one cell; pins holds (port, direction) in port order."""
    kit = tech.kit(kit_name)
    _has(layout, name, "the GDS")
    if round(layout.dbu * 1e6) != round(kit.dbu * 1e6):
        raise LefError(f"the GDS's database unit is {layout.dbu:g} um, not the kit's {kit.dbu:g} um")
    unknown = [f"{port} ({direction})" for port, direction in pins if direction not in PINS]
    if unknown:
        raise LefError(f"unknown direction of {', '.join(unknown)}; known: {', '.join(PINS)}")
    cell = layout.cell(name)
    box = cell.bbox()
    if box.empty():
        raise LefError(f"{name} is empty")

    # ports
    names = [port for port, _ in pins]
    shapes = pin_shapes(layout, cell, kit, names)
    bare = [port for port in names if port not in shapes]
    if bare:
        raise LefError(f"{name}: port {', '.join(bare)} has no labelled pin shape on "
                       f"{', '.join(METALS)}, so no shape on metal")

    # Shapes keep the layout's own coordinates, and ORIGIN moves the lower
    # left of the bounding box to the placement point, as in the kit's own
    # LEFs. Note that a streamer which ignores ORIGIN places the GDS off by
    # that lower left (0.47 um up for the column).
    lines = [
        f"# {name}.lef -- written by {command}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {_um(-box.left)} {_um(-box.bottom)} ;",
        f"  FOREIGN {name} ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for port, direction in pins:
        lef_direction, use = PINS[direction]
        lines += [f"  PIN {port}", f"    DIRECTION {lef_direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in METALS:
            polygons = [polygon for found, polygon in shapes[port] if found == layer]
            if polygons:
                lines.append(f"      LAYER {METALS[layer]} ;")
                lines += _geometry(polygons, "        ")
        lines += ["    END", f"  END {port}"]

    # obstructions
    lines.append("  OBS")
    for layer in METALS:
        index = _index(layout, kit.layer(layer))
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        for shapes_of_port in shapes.values():
            metal -= db.Region([polygon for found, polygon in shapes_of_port if found == layer])
        metal.merge()
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {METALS[layer]} ;")
        lines += _geometry(list(metal.each()), "      ")
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, name, out, kit_name="sky130"):
    """Take the ports from the cell's drawer, read the GDS and write the LEF."""
    pins = ports(name)
    try:
        layout = read(gds)
    except StructureError as error:
        raise LefError(str(error)) from None
    _has(layout, name, gds)
    text = abstract(layout, name, pins, kit_name)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.handover.lef", description="Write the LEF abstract of a drawn cell.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        args.out.unlink(missing_ok=True)
        path = write(args.gds, args.cell, args.out, args.kit)
    except (LefError, CircuitError, tech.KitError, OSError) as error:
        print(f"altaxon.handover.lef: no LEF written\n{error}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
