# ----------------------------------------------------------------------
# wires.py -- contact arrays and layer changes
# ----------------------------------------------------------------------

from .geometry import Rect, snap
from .layout import LayoutError


def _count(length, size, space):
    return (length + space) // (size + space)


def cuts(cell, layer, area, size, space):
    """Fill an area with as many square cuts as fit, centred on the grid."""
    grid = cell.rules.grid
    across, up = _count(area.width, size, space), _count(area.height, size, space)
    if across < 1 or up < 1:
        raise LayoutError(f"{cell.name}: no {layer} cut fits in {area}")
    span_x = across * size + (across - 1) * space
    span_y = up * size + (up - 1) * space
    left = area.left + (area.width - span_x) // 2 // grid * grid
    bottom = area.bottom + (area.height - span_y) // 2 // grid * grid
    placed = []
    for column in range(across):
        for row in range(up):
            x, y = left + column * (size + space), bottom + row * (size + space)
            placed.append(cell.box(layer, Rect(x, y, x + size, y + size)))
    return placed


def _inset(rect, end, side):
    """Inset by the one-direction rule along the longer side, the plain rule across it."""
    if rect.width >= rect.height:
        return rect.grown(-end, -side)
    return rect.grown(-side, -end)


def li_to_met1(cell, rect):
    """li and met1 over the same rectangle, joined by mcons."""
    rules = cell.rules
    cell.box("li", rect)
    cell.box("met1", rect)
    return cuts(cell, "mcon", _inset(rect, rules.met1_mcon_end, rules.met1_mcon), rules.mcon, rules.mcon_space)


def met1_to_met2(cell, rect):
    """met1 and met2 over the same rectangle, joined by vias."""
    rules = cell.rules
    end, side = max(rules.met1_via_end, rules.met2_via_end), max(rules.met1_via, rules.met2_via)
    cell.box("met1", rect)
    cell.box("met2", rect)
    return cuts(cell, "via", _inset(rect, end, side), rules.via, rules.via_space)


def met2_to_met3(cell, rect):
    """met2 and met3 over the same rectangle, joined by via2s."""
    rules = cell.rules
    inset = max(rules.met2_via2_end, rules.met3_via2)
    cell.box("met2", rect)
    cell.box("met3", rect)
    return cuts(cell, "via2", rect.grown(-inset), rules.via2, rules.via2_space)


def met3_to_met4(cell, rect):
    """met3 and met4 over the same rectangle, joined by via3s."""
    rules = cell.rules
    inset = max(rules.met3_via3_end, rules.met4_via3)
    cell.box("met3", rect)
    cell.box("met4", rect)
    return cuts(cell, "via3", rect.grown(-inset), rules.via3, rules.via3_space)


def stack(cell, x, y):
    """li up to met2 at one point: mcon and via with their pads, centred."""
    rules = cell.rules
    width = rules.via + 2 * max(rules.met1_via_end, rules.met2_via_end)
    height = rules.via + 2 * max(rules.met1_via, rules.met2_via)
    pad = Rect.centred(x, y, width, height, rules.grid)
    cell.box("met1", pad)
    cell.box("met2", pad)
    cuts(cell, "mcon", Rect.centred(x, y, rules.mcon, rules.mcon, rules.grid), rules.mcon, rules.mcon_space)
    cuts(cell, "via", Rect.centred(x, y, rules.via, rules.via, rules.grid), rules.via, rules.via_space)
    return pad


def path(cell, layer, points, width):
    """Manhattan wire through the points, one rectangle per leg."""
    half, grid = width // 2, cell.rules.grid
    points = [(snap(x, grid), snap(y, grid)) for x, y in points]
    drawn = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise LayoutError(f"{cell.name}: leg ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        rect = Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        drawn.append(cell.box(layer, rect.snapped(grid)))
    return drawn


def join_bus(cell, strap, bus):
    """Stretch an li strap across a met1 bus and contact it there."""
    rules = cell.rules
    cell.box("li", strap.with_y(min(strap.bottom, bus.bottom), max(strap.top, bus.top)))
    area = strap.with_y(bus.bottom + rules.met1_mcon, bus.top - rules.met1_mcon)
    return cuts(cell, "mcon", area, rules.mcon, rules.mcon_space)


def via_to_met2(cell, x, y):
    """A via and its met2 pad on met1 that is already there."""
    rules = cell.rules
    width = rules.via + 2 * rules.met2_via_end
    height = rules.via + 2 * rules.met2_via
    pad = cell.box("met2", Rect.centred(x, y, width, height, rules.grid))
    cuts(cell, "via", Rect.centred(x, y, rules.via, rules.via, rules.grid), rules.via, rules.via_space)
    return pad
