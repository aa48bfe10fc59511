# ----------------------------------------------------------------------
# lef.py -- LEF abstract of a drawn block
# ----------------------------------------------------------------------
"""python3 -m altaxon.handover.lef GDS --cell CELL --out LEF

A port is a pin-purpose shape of the top cell that holds the port's
label on the same metal, and every pin shape must reach the outline.
Its direction comes from the drawer's directions(), its order from the
drawer's circuit, and a signal pin's antenna areas from the gates and
diffusions that the circuit puts on its net. The abstract is written for
a digital router: each metal that the block draws is obstructed over
the whole outline but for a window around each pin shape, and met5 over
the cells that the drawer shields.
"""

import argparse
import pathlib
import sys

import klayout.db as db

from .. import build, tech
from ..cells import tile
from ..circuit import CircuitError, Element
from ..layout import LayoutError
from ..measure.structure import StructureError, read
from ..primitives import mos

COMMAND = "make views"

# names of the kit's metals in its technology LEF
METALS = {
    "li":   "li1",
    "met1": "met1",
    "met2": "met2",
    "met3": "met3",
    "met4": "met4",
}

# Window left clear around a pin on each metal. A router takes an
# obstruction for metal wider than 3 um, so the window is that layer's
# spacing to wide metal; OpenROAD found no access to a met2 pin in a
# window of the plain 0.14 um (DRT-0073).
SPACING = {
    "li":   "li_space",
    "met1": "met1_space_wide",
    "met2": "met2_space_wide",
    "met3": "met3_space_wide",
    "met4": "met4_space_wide",
}
SHIELD = "met5"     # not drawn by the block, obstructed over the shielded cells only

# elements that put neither a gate nor a diffusion on a net
NO_ANTENNA = ("res_xhigh_po_0p35", "cap_mim_m3_1")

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
    """Source, directions, circuit and shielded cells of a tile, sized by its name."""
    columns, synapses = tile_size(name)
    return (tile.__name__, tile.directions(columns, synapses), tile.circuit(columns, synapses),
            tile.shielded(columns, synapses))


def _cell(name):
    """Source, directions, circuit and shielded cells of a cell from its drawer."""
    try:
        drawer = build.module(name)
    except ModuleNotFoundError as error:
        raise LefError(f"no drawer for cell {name} ({error})") from None
    for needed, what in (("directions", "the ports of {name} have no direction"),
                         ("shielded", "no cell of {name} is shielded on met5")):
        if not callable(getattr(drawer, needed, None)):
            raise LefError(f"{drawer.__name__} has no {needed}(), so {what.format(name=name)}")
    return drawer.__name__, drawer.directions(), drawer.circuit(), drawer.shielded()


def _drawer(name):
    return _tile(name) if name.startswith("tile_") else _cell(name)


def ports(name):
    """(port, direction) of every port of a cell, in its circuit's order."""
    source, directions, description, _ = _drawer(name)
    order = description.ports
    missing = [port for port in order if port not in directions]
    if missing:
        raise LefError(f"{source}.directions() gives no direction to {', '.join(missing)}")
    extra = [port for port in directions if port not in order]
    if extra:
        raise LefError(f"{source}.directions() names {', '.join(extra)}, which {name} has no port of")
    return [(port, directions[port]) for port in order]


def antennas(description, nets):
    """{net: (gate, diffusion)} in nm2 on each of the nets, from the circuit's flattened devices.

    A transistor adds W x L to its gate's net, and W times the diffusion
    beyond the gate, as mos draws it, to its drain's and its source's.
    """
    found = {net: [0, 0] for net in nets}
    for path, device, on in description.flat():
        if isinstance(device, Element):
            touched = sorted(set(on) & set(nets))
            if touched and device.kind not in NO_ANTENNA:
                raise LefError(f"{description.name}: {path} ({device.kind}) is on {', '.join(touched)}, "
                               f"and its antenna area is not known")
            continue
        drain, gate, source, _ = on
        if gate in found:
            found[gate][0] += device.w * device.l
        for terminal in (drain, source):
            if terminal in found:
                found[terminal][1] += device.w * mos.end_length(description.kit.rules)
    return {net: tuple(areas) for net, areas in found.items()}


def shielded(name):
    """Names of the cells that met5 is obstructed over."""
    return _drawer(name)[3]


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


def _touches(polygon, box):
    """Whether a pin shape has an edge on the outline."""
    shape = polygon.bbox()
    return box.contains(shape.p1) and box.contains(shape.p2) and \
        (shape.left == box.left or shape.right == box.right or shape.bottom == box.bottom or shape.top == box.top)


def _inside(polygon, box, dbu):
    shape = polygon.bbox()
    gap = min(shape.left - box.left, box.right - shape.right, shape.bottom - box.bottom, box.top - shape.top)
    return f"{gap * dbu:g} um"


def _slabs(region):
    """Rectangles of a merged region, cut in horizontal slabs."""
    pieces = []
    for polygon in region.each_merged():
        pieces += [db.Polygon(piece) for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return pieces


def _shield(layout, cell, names):
    """The bounding boxes of the top cell's instances of the named cells, merged."""
    found = db.Region()
    for instance in cell.each_inst():
        if instance.cell.name in names:
            found.insert(instance.bbox())
    missing = sorted(set(names) - {instance.cell.name for instance in cell.each_inst()})
    if missing:
        raise LefError(f"{cell.name} places no instance of {', '.join(missing)}, which met5 should cover")
    return found.merged()


def abstract(layout, name, pins, kit_name="sky130", command=COMMAND, areas=None, covered=None):
    """The LEF text of one cell; pins holds (port, direction) in port order.

    areas ({port: (gate, diffusion)} in nm2) and covered (cells under met5)
    come from the cell's drawer unless given.
    """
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

    # ports, each on the outline
    names = [port for port, _ in pins]
    shapes = pin_shapes(layout, cell, kit, names)
    bare = [port for port in names if port not in shapes]
    if bare:
        raise LefError(f"{name}: port {', '.join(bare)} has no labelled pin shape on "
                       f"{', '.join(METALS)}, so no shape on metal")
    for port in names:
        for layer, polygon in shapes[port]:
            if not _touches(polygon, box):
                raise LefError(f"{name}: the {layer} pin shape of {port} at {_where(polygon, layout.dbu)} does not "
                               f"reach the outline; it lies {_inside(polygon, box, layout.dbu)} inside")
    signals = [port for port, direction in pins if PINS[direction][1] in ("SIGNAL", "ANALOG")]
    if areas is None or covered is None:
        _, _, description, cells = _drawer(name)
        areas = antennas(description, signals) if areas is None else areas
        covered = cells if covered is None else covered
    missing = [port for port in signals if port not in areas]
    if missing:
        raise LefError(f"{name}: no antenna areas of {', '.join(missing)}")

    # Shapes keep the layout's own coordinates, and ORIGIN moves the lower
    # left of the bounding box to the placement point, as in the kit's own
    # LEFs. Note that a streamer which ignores ORIGIN places the GDS off by
    # that lower left.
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
        lines += [f"  PIN {port}", f"    DIRECTION {lef_direction} ;", f"    USE {use} ;"]
        if port in signals:
            gate, diffusion = areas[port]
            lines += [f"    ANTENNAGATEAREA {gate * 1e-6:.4f} ;", f"    ANTENNADIFFAREA {diffusion * 1e-6:.4f} ;"]
        lines.append("    PORT")
        for layer in METALS:
            polygons = [polygon for found, polygon in shapes[port] if found == layer]
            if polygons:
                lines.append(f"      LAYER {METALS[layer]} ;")
                lines += _geometry(polygons, "        ")
        lines += ["    END", f"  END {port}"]

    # obstructions: the outline less the pin windows, and the metal beside a pin inside its window
    lines.append("  OBS")
    outline = db.Region(box)
    for layer in METALS:
        index = _index(layout, kit.layer(layer))
        metal = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if metal.is_empty():
            continue
        pinned = db.Region([polygon for found in shapes.values() for on, polygon in found if on == layer])
        space = getattr(kit.rules, SPACING[layer])
        cover = (outline - pinned.sized(space)) + (metal - pinned)
        lines.append(f"    LAYER {METALS[layer]} ;")
        lines += _geometry(_slabs(cover), "      ")
    shield = _shield(layout, cell, covered)
    if not shield.is_empty():
        lines.append(f"    LAYER {SHIELD} ;")
        lines += _geometry(_slabs(shield), "      ")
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
