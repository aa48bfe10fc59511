# ----------------------------------------------------------------------
# structure.py -- guard rings and end dummies of drawn primitives
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.structure GDS [GDS ...]

Finds every primitive cell in each GDS by its name (bank, or a variant
such as bank_left) and judges that cell's own hierarchy only: its device
diffusions and resistor bodies must lie inside a closed tap ring, and
every row of gates of a mirror, pair or bank must end in a dummy at both
ends. A dummy is a device whose gate poly is wired to the tap of the ring
around it. Diffusion is left out of that wiring, because a diode-connected
device would otherwise reach its source rail through its own channel.
"""

import argparse
import pathlib
import sys

import klayout.db as db

from .. import tech

# ---------------------------------------------------------------- primitives

# "ring": one closed ring around every device; "rings": each device in a
# closed ring of its own; "dummies": both ends of every row
JUDGED = {
    "mirror":       ("ring", "dummies"),
    "pair":         ("ring", "dummies"),
    "bank":         ("ring", "dummies"),
    "res_array":    ("ring",),
    "pnp_centroid": ("ring",),
    "guard_ring":   ("rings",),
    "mim_array":    (),
}

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "tap")
CONTACTS = [("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
            ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
DEVICE_LAYERS = ("diff", "poly_res")

GDS_HEADER = b"\x00\x02"   # record type of the HEADER record that opens every GDS


class StructureError(ValueError):
    """A GDS or a cell that can't be judged."""


def kind(name):
    """The primitive that a cell name stands for, or None."""
    found = [primitive for primitive in JUDGED if name == primitive or name.startswith(primitive + "_")]
    return max(found, key=len) if found else None


def read(path):
    """The layout of a GDS file, or a StructureError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if len(head) < 4 or head[2:4] != GDS_HEADER:
        raise StructureError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path}: unreadable GDS ({str(error).split(', in file')[0]})") from None
    if not layout.top_cells():
        raise StructureError(f"{path}: the GDS has no top cell")
    return layout


# ---------------------------------------------------------------- shapes

def um(value, dbu):
    return f"{round(value * dbu, 6):g}"


def at(polygon, dbu):
    box = polygon.bbox()
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) um"


class Shapes:
    """Merged shapes of one cell and everything under it, in its frame."""

    def __init__(self, layout, cell, kit):
        self.dbu = layout.dbu
        self.layers = {}
        for name in {*CONDUCTORS, *DEVICE_LAYERS}:
            index = layout.layer(*kit.layer(name))
            self.layers[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        self.devices = list(self.layers["diff"].each())
        self.devices += list((self.layers["poly"] & self.layers["poly_res"]).merged().each())
        self.gates = list((self.layers["poly"] & self.layers["diff"]).merged().each())
        self.rings = []
        for polygon in self.layers["tap"].each():
            if polygon.holes():
                inside = db.Region()
                for hole in range(polygon.holes()):
                    inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
                self.rings.append((polygon, inside))
        self.reached = {}

    def wired_to(self, ring):
        """Poly wired to the tap ring through contacts and metal, never through diffusion."""
        key = id(ring)
        if key not in self.reached:
            reached = {name: db.Region() for name in CONDUCTORS}
            reached["tap"] = db.Region(ring)
            size = -1
            while size != sum(region.count() for region in reached.values()):
                size = sum(region.count() for region in reached.values())
                for first, second in CONTACTS:
                    reached[second] = self.layers[second].interacting(reached[second] + reached[first])
                    reached[first] = self.layers[first].interacting(reached[first] + reached[second])
            self.reached[key] = reached["poly"]
        return self.reached[key]


def inside(polygon, enclosure):
    return (db.Region(polygon) - enclosure).is_empty()


# ---------------------------------------------------------------- judgements

def judge_ring(shapes, each):
    """Failures of the ring, and the rings that hold the devices."""
    devices = shapes.devices
    if shapes.layers["tap"].is_empty():
        return ["guard ring missing: the cell has no tap"], []
    if not shapes.rings:
        return ["guard ring missing: its tap forms no closed ring"], []
    held = [{index for index, device in enumerate(devices) if inside(device, enclosure)}
            for _, enclosure in shapes.rings]
    if each:
        kept = [ring for ring, found in zip(shapes.rings, held) if found]
        outside = set(range(len(devices))).difference(*held)
        where = "every closed tap ring"
    else:
        best = max(range(len(held)), key=lambda index: len(held[index]))
        kept = [shapes.rings[best]]
        outside = set(range(len(devices))) - held[best]
        where = "the closed tap ring that holds the most"
    if outside:
        first = devices[min(outside)]
        return [f"guard ring missing: {len(outside)} of {len(devices)} devices lie outside {where}, "
                f"the first at {at(first, shapes.dbu)}"], []
    return [], kept


def rows(gates):
    """Gates grouped by overlapping y-extents, each group ordered by x."""
    found = []
    for gate in sorted(gates, key=lambda polygon: polygon.bbox().bottom):
        box = gate.bbox()
        if found and box.bottom < found[-1][0]:
            found[-1][0] = max(found[-1][0], box.top)
            found[-1][1].append(gate)
        else:
            found.append([box.top, [gate]])
    return [sorted(members, key=lambda polygon: polygon.bbox().center().x) for _, members in found]


def is_dummy(shapes, gate, rings):
    for ring, enclosure in rings:
        if inside(gate, enclosure) and not shapes.wired_to(ring).interacting(db.Region(gate)).is_empty():
            return True
    return False


def judge_dummies(shapes, rings):
    failures = []
    for row in rows(shapes.gates):
        ends = {"left": row[0], "right": row[-1]}
        missing = [side for side, gate in ends.items() if not is_dummy(shapes, gate, rings)]
        if missing:
            where = " and ".join(missing) + (" ends" if len(missing) > 1 else " end")
            box = db.Region(row).bbox()
            failures.append(f"dummy missing: the row of {len(row)} gates at y = {um(box.bottom, shapes.dbu)} to "
                            f"{um(box.top, shapes.dbu)} um has none at its {where}, "
                            f"gate at {at(ends[missing[0]], shapes.dbu)}")
    return failures


def judge(layout, cell, kit):
    """(failures, summary) of one primitive cell."""
    checks = JUDGED[kind(cell.name)]
    shapes = Shapes(layout, cell, kit)
    if not shapes.devices:
        raise StructureError(f"{cell.name}: no device diffusion or resistor body to judge")
    each = "rings" in checks
    failures, rings = judge_ring(shapes, each)
    summary = f"{len(shapes.devices)} devices in " + ("closed tap rings" if each else "one closed tap ring")
    if "dummies" in checks:
        if not rings:
            failures[-1] += ", so its dummies are not judged"
        else:
            failures += judge_dummies(shapes, rings)
            count = len(rows(shapes.gates))
            summary += f", {count} row{'s' * (count != 1)} with dummies at both ends"
    return failures, summary


# ---------------------------------------------------------------- command

def check(paths, kit_name="sky130", out=print, err=None):
    """Judge every primitive cell of every GDS; returns the exit status."""
    err = err or (lambda text: print(text, file=sys.stderr))
    kit = tech.kit(kit_name)
    judged = failed = errors = 0
    for path in paths:
        try:
            layout = read(path)
        except StructureError as error:
            err(f"structure: error: {error}")
            errors += 1
            continue
        cells = sorted((cell for cell in layout.each_cell() if kind(cell.name)), key=lambda cell: cell.name)
        if not cells:
            tops = ", ".join(cell.name for cell in layout.top_cells())
            out(f"{path}: no primitive instance in {tops}, nothing judged")
        for cell in cells:
            if not JUDGED[kind(cell.name)]:
                out(f"{path}: {cell.name}: not judged, a MiM array has no guard ring")
                continue
            try:
                failures, summary = judge(layout, cell, kit)
            except StructureError as error:
                err(f"structure: error: {path}: {error}")
                errors += 1
                continue
            judged += 1
            if failures:
                failed += 1
                for failure in failures:
                    out(f"{path}: {cell.name}: FAIL {failure}")
            else:
                out(f"{path}: {cell.name}: pass, {summary}")
    if not judged and not errors:
        err("structure: error: no primitive cell was judged in " + ", ".join(map(str, paths)))
        errors += 1
    out(f"structure: judged {judged}, failed {failed}, errors {errors}")
    if errors:
        return 2
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.structure",
                                     description="Check guard rings and end dummies of the primitives in GDS files.")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        return check(args.gds, args.kit)
    except tech.KitError as error:
        print(f"structure: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
