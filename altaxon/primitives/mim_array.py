# ----------------------------------------------------------------------
# mim_array.py -- cap_mim_m3_1 unit array with dummy ring option
# ----------------------------------------------------------------------
"""Equal MiM units in rows and columns on one met3 bottom plate.

Every top plate carries a met4 band over a row of via3 across its middle,
and met4 straps along each row and column join the active plates into
TOP. The straps stay narrow, because met4 over 3 um wide brings the
large-metal spacing rules (met4.5a, met4.5b) into the 0.84 um gaps. The
optional dummy ring holds one more unit on every side, its top plates
joined by met4 bars that drop to the met3 plate (BOT) through via3 in
the gaps between dummies, so a dummy is a shorted unit on BOT. Each unit
is named by its place, row first, counted from the lower left.
"""

import re

from .. import tech
from ..circuit import Circuit
from ..geometry import Rect, bounding, um
from ..layout import LayoutError
from ..wires import cuts

ROWS = 2
COLUMNS = 2
UNIT = 7750         # nm, side of a square unit: four give 0.50 pF at tt
STRAP = 1000        # nm, met4 strap across a gap
KIND = "cap_mim_m3_1"
PLACE = re.compile(r"[CD](\d+)_(\d+)$")


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"mim_array: {name} must be a whole number of 1 or more, got {value!r}")


def _sides(rules, w, l):
    smallest = max(rules.capm_width, rules.mim_min)
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, int) or value % rules.grid:
            raise LayoutError(f"mim_array: {name} = {value!r} nm is not a length on the {rules.grid} nm grid")
        if value < smallest:
            raise LayoutError(f"mim_array: {name} = {um(value):g} um is below the {um(smallest):g} um unit "
                              f"(capm.1 and the model's smallest {KIND})")
        if value > rules.mim_max:
            raise LayoutError(f"mim_array: {name} = {um(value):g} um is above the model's largest "
                              f"{KIND} of {um(rules.mim_max):g} um")


def check(kit, rows, columns, w, l, dummies=False):
    """Refuse an array before any shape is drawn."""
    kit.element(KIND)
    _count("rows", rows)
    _count("columns", columns)
    if dummies not in (True, False):
        raise LayoutError(f"mim_array: dummies must be True or False, got {dummies!r}")
    _sides(kit.rules, w, l)


def circuit(rows=ROWS, columns=COLUMNS, w=UNIT, l=UNIT, dummies=False, name="mim_array", kit_name="sky130"):
    kit = tech.kit(kit_name)
    check(kit, rows, columns, w, l, dummies)
    description = Circuit(name, ["TOP", "BOT"], kit_name)
    ring = 1 if dummies else 0
    for row in range(rows + 2 * ring):
        for column in range(columns + 2 * ring):
            active = ring <= row < rows + ring and ring <= column < columns + ring
            label, top = ("C", "TOP") if active else ("D", "BOT")
            description.element(f"{label}{row}_{column}", KIND, (top, "BOT"), w=w, l=l)
    return description


def units(description):
    """The units between TOP and BOT; dummies have both plates on BOT."""
    return [device for device in description.devices if device.nets[0] != device.nets[1]]


def capacitance(description):
    """Area, perimeter and corner terms of the kit's tt model in F.

    The model's C = area * (w + dw) * (l + dw) splits into area * w * l,
    area * dw / 2 per um of perimeter and area * dw**2 per unit.
    """
    area, dw = tech.MIM_MODEL["area"], tech.MIM_MODEL["dw"]
    terms = [0.0, 0.0, 0.0]
    for device in units(description):
        sizes = dict(device.sizes)
        w, l = um(sizes["w"]), um(sizes["l"])
        perimeter = 2 * (w + l)
        terms[0] += area * w * l
        terms[1] += area * dw / 2 * perimeter
        terms[2] += area * dw * dw
    return tuple(terms)


# ---------------------------------------------------------------- layout

def _grid(description):
    """Units by (row, column), the places of the active ones and the unit size."""
    placed, sizes = {}, set()
    for device in description.devices:
        match = PLACE.match(device.name)
        if device.kind != KIND or not match or device.nets not in (("TOP", "BOT"), ("BOT", "BOT")):
            raise LayoutError(f"mim_array: {device.name} is not a {KIND} unit on TOP or BOT named by its place")
        placed[int(match[1]), int(match[2])] = device
        sizes.add(device.sizes)
    active = {place for place, device in placed.items() if device.nets[0] == "TOP"}
    if not active:
        raise LayoutError(f"mim_array: {description.name} has no unit between TOP and BOT")
    rows = 1 + max(row for row, _ in placed)
    columns = 1 + max(column for _, column in placed)
    block = {(row, column) for row in range(min(row for row, _ in active), 1 + max(row for row, _ in active))
             for column in range(min(column for _, column in active), 1 + max(column for _, column in active))}
    if len(placed) != rows * columns or len(sizes) != 1 or active != block:
        raise LayoutError(f"mim_array: {description.name} is not a full array of equal units "
                          f"with its active units in one block")
    sizes = dict(sizes.pop())
    return placed, active, sizes["w"], sizes["l"]


def _bar(first, second, width, grid):
    """met4 bar of this width between the centres of two plates."""
    (x0, y0), (x1, y1) = first.centre, second.centre
    half = width / 2
    box = Rect(int(min(x0, x1) - half), int(min(y0, y1) - half), int(max(x0, x1) + half), int(max(y0, y1) + half))
    return box.snapped(grid)


def layout(drawing, description=None):
    description = description or circuit()
    placed, active, w, l = _grid(description)
    rules = drawing.kit.rules
    drawing.kit.element(KIND)
    _sides(rules, w, l)
    strap = min(STRAP, w, l)
    cell = drawing.cell(description.name)

    # units, each with a met4 band over a row of via3
    plates = {}
    for (row, column), device in placed.items():
        x, y = column * (w + rules.capm_space), row * (l + rules.capm_space)
        plate = cell.box("capm", Rect(x, y, x + w, y + l))
        plates[row, column] = plate
        band = cell.box("met4", Rect.centred(*plate.centre, w, strap, rules.grid))
        inset = max(rules.capm_via3, rules.met4_via3)
        cuts(cell, "via3", band.grown(-inset, -rules.met4_via3), rules.via3, rules.via3_space)

    # bottom plate
    sheet = cell.box("met3", bounding(plates.values()).grown(rules.met3_capm))
    cell.pin("met3", "BOT", Rect(sheet.left, sheet.bottom - rules.met3_width, sheet.right, sheet.bottom))

    # top plate straps
    straps = []
    for row in sorted({row for row, _ in active}):
        line = sorted(column for found, column in active if found == row)
        straps.append(cell.box("met4", _bar(plates[row, line[0]], plates[row, line[-1]], strap, rules.grid)))
    for column in sorted({column for _, column in active}):
        line = sorted(row for row, found in active if found == column)
        cell.box("met4", _bar(plates[line[0], column], plates[line[-1], column], strap, rules.grid))
    cell.pin("met4", "TOP", straps[0])

    # dummy ring to the bottom plate
    dummies = set(placed) - active
    for row, column in sorted(dummies):
        for neighbour in ((row, column + 1), (row + 1, column)):
            if neighbour not in dummies:
                continue
            first, second = plates[row, column], plates[neighbour]
            cell.box("met4", _bar(first, second, strap, rules.grid))
            gap = first.union(second).centre
            cell.box("via3", Rect.centred(*gap, rules.via3, rules.via3, rules.grid))
    return cell
