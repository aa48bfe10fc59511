# ----------------------------------------------------------------------
# pnp_centroid.py -- 1:8 pnp_05v5 common centroid
# ----------------------------------------------------------------------
"""Nine pnp_05v5 devices in a 3x3 grid with Q1 in the middle.

Each device is a p+ emitter of exactly 3.40 um square in a 5.17 um nwell
under PNPID, with an n+ base ring inside the well and its own contacted p+
collector ring outside it. Neighbours' collector rings abut on the grid
lines, and a p+ guard ring encloses the whole grid. Bases and collectors
are VSS on met1. The eight Q2 emitters join on met2 straps through the
outer rows and columns, and Q1's emitter leaves on met3.
"""

from ..circuit import Circuit, CircuitError
from ..geometry import Rect
from ..layout import LayoutError
from ..wires import cuts, li_to_met1, met1_to_met2, met2_to_met3
from .guard_ring import WIDTH, ring, sides

KIND = "pnp_05v5"
RATIO = 8
EMITTER = 3400      # nm, Magic picks W3p40L3p40 by emitter area alone
BASE_WELL = 5170    # nm, the kit device's nwell, which its model's junctions assume
STRAP = 1000        # nm, emitter straps on met2 and met3
BRIDGE = 1000       # nm, met1 from each base ring to its collector
COLLECTOR = 390     # nm, width of each device's collector ring, see _collector

# rows from the bottom, columns from the left
ORDER = (("Q2", "Q2", "Q2"),
         ("Q2", "Q1", "Q2"),
         ("Q2", "Q2", "Q2"))


def slots():
    """(device name, column, row) for every place of the grid."""
    found, count = [], 0
    for row, roles in enumerate(ORDER):
        for column, role in enumerate(roles):
            if role == "Q1":
                found.append(("Q1", column, row))
            else:
                count += 1
                found.append((f"Q2_{count}", column, row))
    return found


def circuit(ratio=RATIO, kit_name="sky130"):
    """Q1 on E1 and ratio Q2 on E2, bases and collectors on VSS."""
    if ratio != RATIO:
        raise CircuitError(f"pnp_centroid: the 3x3 centroid holds 1 Q1 and {RATIO} Q2, so ratio must be {RATIO}, "
                           f"got {ratio!r}")
    description = Circuit("pnp_centroid", ["E1", "E2", "VSS"], kit_name)
    for name, _, _ in slots():
        emitter = "E1" if name == "Q1" else "E2"
        description.element(name, KIND, ("VSS", "VSS", emitter))
    return description


def check(kit, description):
    """Refuse a kit or a description that the 3x3 grid can't draw."""
    kit.element(KIND)
    kit.layer("pnpid")
    if description.instances:
        raise LayoutError(f"{description.name}: the centroid holds kit devices only")
    emitters = {"E1": 0, "E2": 0}
    for device in description.devices:
        if getattr(device, "kind", None) != KIND:
            raise LayoutError(f"{description.name}: {device.name} is not a {KIND}")
        collector, base, emitter = device.nets
        if (collector, base) != ("VSS", "VSS") or emitter not in emitters:
            raise LayoutError(f"{description.name}: {device.name} must have c and b on VSS and e on E1 or E2")
        emitters[emitter] += 1
    if (emitters["E1"], emitters["E2"]) != (1, RATIO):
        raise LayoutError(f"{description.name}: the 3x3 centroid takes 1 Q1 and {RATIO} Q2, "
                          f"got {emitters['E1']} on E1 and {emitters['E2']} on E2")


# ---------------------------------------------------------------- device

def unit(drawing):
    """One device centred on its emitter, drawn once and reused.

    The cell holds the emitter, the base ring and its nwell, its own
    collector ring, the PNPID marker and the met1 bridges. The emitter is
    the e terminal on met2.
    """
    name = f"{KIND}_e{EMITTER}"
    if name in drawing.cells:
        return drawing.cells[name]
    rules = drawing.kit.rules
    well = BASE_WELL // 2
    base_outer = Rect(-well, -well, well, well).grown(-rules.nwell_ntap)
    base_inner = base_outer.grown(-WIDTH)
    emitter = Rect(-EMITTER // 2, -EMITTER // 2, EMITTER // 2, EMITTER // 2)
    gap = base_inner.right - emitter.right
    if gap < rules.diff_space:
        raise LayoutError(f"{name}: emitter to base ring {gap} nm is below the {rules.diff_space} nm rule (difftap.3)")
    cell = drawing.cell(name)

    # base ring and nwell
    ring(cell, base_inner, "n", "VSS")

    # emitter, its implant butting the base ring's
    cell.box("diff", emitter)
    cell.box("psdm", emitter.grown(gap - rules.implant_enclosure))
    cuts(cell, "licon", emitter.grown(-max(rules.diff_licon_end, rules.li_licon_end)), rules.licon, rules.licon_space)
    li_to_met1(cell, emitter)
    met1_to_met2(cell, emitter)
    cell.add_terminal("e", "met2", emitter)

    # collector ring, marker and bridges out to the ring
    half = well + rules.nwell_ptap + collector_width(rules)
    _collector(cell, Rect(-half, -half, half, half).grown(-COLLECTOR), COLLECTOR)
    cell.box("pnpid", Rect(-half, -half, half, half))
    for turn in range(4):
        bridge = Rect(base_inner.right, -BRIDGE // 2, half, BRIDGE // 2)
        cell.box("met1", bridge if turn == 0 else _turned(bridge, turn))
    cell.pitch = 2 * half
    return cell


def collector_width(rules):
    """Each device's share of the space between wells, so that wells keep nwell.2a."""
    return rules.nwell_space // 2 - rules.nwell_ptap


def _collector(cell, inner, width):
    """A device's own p+ collector ring under met1, contacted on every side.

    The ring takes the outer part of the device's share, so neighbours'
    rings abut on the grid lines, and its cuts stay half a spacing in from
    the outer edge to keep their spacing across the join.

    COLLECTOR is 390 nm because Magic's resistance extraction of the bias
    alone leaves one Q2's collector on a node that no resistor reaches when
    the ring at this pitch is 445 nm wide or more, or 320 nm or less. That
    range was found by trial and follows from no rule.
    """
    rules = cell.rules
    narrowest = max(rules.licon + rules.licon_space, rules.mcon + rules.mcon_space)
    if not narrowest <= width <= collector_width(rules):
        raise LayoutError(f"{cell.name}: collector ring width {width} nm must lie from {narrowest} nm, so that "
                          f"neighbours' cuts keep their spacing, to {collector_width(rules)} nm, the device's share")
    outer = inner.grown(width)
    for part in sides(inner, outer):
        cell.box("tap", part)
        cell.box("li", part)
        cell.box("met1", part)
    for part in sides(inner.grown(-rules.implant_enclosure), outer.grown(rules.implant_enclosure)):
        cell.box("psdm", part)

    # contacts on every side, clear of each other at the corners and joins
    licon_end = max(rules.tap_licon_end, _half_up(rules.licon_space, rules.grid))
    mcon_end = max(rules.met1_mcon_end, _half_up(rules.mcon_space, rules.grid))
    column = (width - rules.licon) // 2 // rules.grid * rules.grid
    via = (width - rules.mcon) // 2 // rules.grid * rules.grid
    for left in (outer.left, inner.right):
        cuts(cell, "licon", Rect(left + column, outer.bottom + licon_end, left + column + rules.licon,
                                 outer.top - licon_end), rules.licon, rules.licon_space)
        cuts(cell, "mcon", Rect(left + via, outer.bottom + mcon_end, left + via + rules.mcon, outer.top - mcon_end),
             rules.mcon, rules.mcon_space)
    for bottom in (outer.bottom, inner.top):
        cuts(cell, "licon", Rect(inner.left + rules.licon, bottom + column, inner.right - rules.licon,
                                 bottom + column + rules.licon), rules.licon, rules.licon_space)
        cuts(cell, "mcon", Rect(inner.left + rules.mcon_space, bottom + via, inner.right - rules.mcon_space,
                                bottom + via + rules.mcon), rules.mcon, rules.mcon_space)


def _half_up(length, grid):
    """Half a length, rounded up to the grid."""
    return -(-length // 2 // grid) * grid


def _turned(rect, quarter_turns):
    for _ in range(quarter_turns):
        rect = Rect(-rect.top, rect.left, -rect.bottom, rect.right)
    return rect


# ---------------------------------------------------------------- grid

def layout(drawing, description=None):
    description = description or circuit(kit_name=drawing.kit.name)
    check(drawing.kit, description)
    device = unit(drawing)
    cell, rules = drawing.cell(description.name), drawing.kit.rules
    pitch = device.pitch

    # devices
    emitters = {}
    for name, column, row in slots():
        placed = cell.place(device, column * pitch, row * pitch)
        emitters[name] = placed.box("e", "met2")

    # guard ring, joined to the collector rings on met1
    mesh = Rect(-pitch // 2, -pitch // 2, len(ORDER) * pitch - pitch // 2, len(ORDER) * pitch - pitch // 2)
    inner = mesh.grown(rules.diff_space)
    outer = ring(cell, inner, "p", "VSS")
    for part in sides(mesh, inner):
        cell.box("psdm", part)
        cell.box("met1", part)

    # Q2 emitters on met2 through the outer rows and columns
    first, last = emitters["Q2_1"], emitters[f"Q2_{RATIO}"]
    half = STRAP // 2
    for row in (first, last):
        y = (row.bottom + row.top) // 2
        cell.box("met2", Rect(first.left, y - half, last.right, y + half))
    x = (last.left + last.right) // 2
    cell.box("met2", Rect(x - half, first.bottom, x + half, last.top))
    x = (first.left + first.right) // 2
    cell.pin("met2", "E2", Rect(x - half, first.bottom, x + half, last.top))

    # Q1 emitter up to met3 and out to the right edge
    centre = emitters["Q1"]
    x, y = (centre.left + centre.right) // 2, (centre.bottom + centre.top) // 2
    met2_to_met3(cell, centre)
    cell.pin("met3", "E1", Rect(x, y - half, outer.right, y + half))
    cell.pin("met1", "VSS", cell.terminal("VSS", "met1")[0][1])
    return cell
