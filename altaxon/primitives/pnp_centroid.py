# ----------------------------------------------------------------------
# pnp_centroid.py -- 1:8 pnp_05v5 common centroid
# ----------------------------------------------------------------------
"""Nine pnp_05v5 devices in a 3x3 grid with Q1 in the middle.

Each device is a p+ emitter of exactly 3.40 um square in a 5.17 um nwell
under PNPID, with an n+ base ring inside the well. p+ collector strips run
between the wells, shared by neighbours, so every device sits in a closed
collector ring, and a p+ guard ring encloses the whole grid. Bases and
collectors are VSS on met1. The eight Q2 emitters join on met2 straps
through the outer rows and columns, and Q1's emitter leaves on met3.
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

    The cell holds the emitter, the base ring and its nwell, the PNPID
    marker and the met1 bridges; its half of the collector strips is
    drawn by the grid. The emitter is the e terminal on met2.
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

    # marker and bridges out to the collector strips
    half = well + rules.nwell_ptap + collector_width(rules)
    cell.box("pnpid", Rect(-half, -half, half, half))
    for turn in range(4):
        bridge = Rect(base_inner.right, -BRIDGE // 2, half, BRIDGE // 2)
        cell.box("met1", bridge if turn == 0 else _turned(bridge, turn))
    cell.pitch = 2 * half
    return cell


def collector_width(rules):
    """Each device's share of a collector strip, so that wells keep nwell.2a."""
    return rules.nwell_space // 2 - rules.nwell_ptap


def _turned(rect, quarter_turns):
    for _ in range(quarter_turns):
        rect = Rect(-rect.top, rect.left, -rect.bottom, rect.right)
    return rect


# ---------------------------------------------------------------- grid

def _collectors(cell, mesh, pitch, width):
    """p+ strips on every grid line, contacted clear of their crossings."""
    rules = cell.rules
    lines = [index * pitch for index in range(len(ORDER) + 1)]
    upright = [Rect(max(mesh.left, mesh.left + x - width), mesh.bottom, min(mesh.right, mesh.left + x + width), mesh.top)
               for x in lines]
    across = [Rect(mesh.left, max(mesh.bottom, mesh.bottom + y - width), mesh.right, min(mesh.top, mesh.bottom + y + width))
              for y in lines]
    for strip in [*upright, *across]:
        cell.box("tap", strip)
        cell.box("li", strip)
        cell.box("met1", strip)
        cell.box("psdm", strip.grown(rules.implant_enclosure))

    inset = rules.tap_licon_end
    for strip in upright:
        area = strip.grown(-inset)
        cuts(cell, "licon", area, rules.licon, rules.licon_space)
        cuts(cell, "mcon", area, rules.mcon, rules.mcon_space)
    for strip in across:
        for left, right in zip(upright, upright[1:]):
            area = Rect(left.right, strip.bottom, right.left, strip.top).grown(0, -inset)
            cuts(cell, "licon", area.grown(-rules.licon_space, 0), rules.licon, rules.licon_space)
            cuts(cell, "mcon", area.grown(-rules.mcon_space, 0), rules.mcon, rules.mcon_space)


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

    # collectors and guard ring, joined on met1
    mesh = Rect(-pitch // 2, -pitch // 2, len(ORDER) * pitch - pitch // 2, len(ORDER) * pitch - pitch // 2)
    _collectors(cell, mesh, pitch, collector_width(rules))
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
