# ----------------------------------------------------------------------
# res_array.py -- res_xhigh_po_0p35 segments in series
# ----------------------------------------------------------------------
"""Vertical res_xhigh_po_0p35 segments side by side in a p+ ring at VSS.

A dummy segment stands at each end of the row with both heads strapped to
the ring. The active segments form a snake, joined head to head in li,
with A on the top head of the first and B on the last. The segment length
is the length between the inner edges of the head slots, which is the l
that Magic extracts and that the schematic carries.
"""

from ..circuit import Circuit, Element
from ..geometry import Rect, bounding, um
from ..layout import LayoutError
from .guard_ring import ring
from ..wires import li_to_met1

KIND = "res_xhigh_po_0p35"
SEGMENTS = 4
LENGTH = 9285    # nm, four segments make the 273 kOhm bias resistor at tt
WIDTH = 350      # nm


# ---------------------------------------------------------------- checks

def check(kit, segments, length, width=WIDTH):
    """Refuse an array before any shape is drawn."""
    rules = kit.rules
    kit.element(KIND)
    if not isinstance(segments, int) or segments < 1:
        raise LayoutError(f"res_array: segments must be a whole number of 1 or more, got {segments!r}")
    if width != rules.res_width:
        raise LayoutError(f"res_array: width {um(width):g} um is not the {um(rules.res_width):g} um "
                          f"of {KIND} (rpm.1b)")
    if not isinstance(length, int) or length % rules.grid:
        raise LayoutError(f"res_array: segment length {length!r} nm is not on the {rules.grid} nm grid")
    if length < rules.res_min_length:
        raise LayoutError(f"res_array: segment length {um(length):g} um is below the kit's minimum of "
                          f"{um(rules.res_min_length):g} um for {KIND}")


def pitch(rules):
    """Segment to segment, by poly.9 and by the slot space of licon.2c."""
    slot_inset = (rules.res_width - rules.res_slot_width) // 2
    return rules.res_width + max(rules.res_space, rules.res_slot_space - 2 * slot_inset)


# ---------------------------------------------------------------- circuit

def circuit(segments=SEGMENTS, length=LENGTH, width=WIDTH, kit_name="sky130"):
    description = Circuit("res_array", ["A", "B", "VSS"], kit_name)
    check(description.kit, segments, length, width)
    nets = ["A", *(f"N{index}" for index in range(1, segments)), "B"]
    description.element("D0", KIND, ("VSS", "VSS", "VSS"), l=length)
    for index in range(segments):
        description.element(f"R{index + 1}", KIND, (nets[index], nets[index + 1], "VSS"), l=length)
    description.element(f"D{segments + 1}", KIND, ("VSS", "VSS", "VSS"), l=length)
    return description


def shape(description):
    """Segment count and length of a description made by circuit()."""
    elements = [device for device in description.devices if isinstance(device, Element)]
    if len(elements) != len(description.devices) or len(elements) < 3:
        raise LayoutError(f"{description.name}: a res_array holds resistors only, two dummies and one segment at least")
    lengths = {dict(element.sizes)["l"] for element in elements}
    if len(lengths) != 1:
        raise LayoutError(f"{description.name}: every segment must have the same length")
    segments, length = len(elements) - 2, lengths.pop()
    expected = circuit(segments, length, kit_name=description.kit.name)
    if description.spice() != expected.spice():
        raise LayoutError(f"{description.name}: the layout draws only the series chain of res_array.circuit()")
    return segments, length


# ---------------------------------------------------------------- segment

def segment(cell, x, length):
    """One resistor with its body from y = 0 to length; returns its two head li."""
    rules = cell.rules
    head = rules.res_slot_length + rules.poly_licon_end
    inset = (rules.res_width - rules.res_slot_width) // 2
    assert inset >= rules.poly_licon_end, "slot too wide for its poly"

    cell.box("poly", Rect(x, -head, x + rules.res_width, length + head))
    cell.box("poly_res", Rect(x, 0, x + rules.res_width, length))
    heads = []
    for bottom in (-rules.res_slot_length, length):
        slot = cell.box("licon", Rect(x + inset, bottom, x + inset + rules.res_slot_width,
                                      bottom + rules.res_slot_length))
        heads.append(cell.box("li", slot.grown(rules.li_licon_end)))
    return heads


# ---------------------------------------------------------------- layout

def layout(drawing, description=None):
    description = description or circuit(kit_name=drawing.kit.name)
    rules = drawing.kit.rules
    segments, length = shape(description)
    check(drawing.kit, segments, length)
    cell = drawing.cell(description.name)

    step = pitch(rules)
    heads = [segment(cell, index * step, length) for index in range(segments + 2)]
    poly = bounding(cell.shapes("poly"))

    # implants and the ring; psdm fills the opening, so it meets the ring's own
    inner = poly.grown(rules.res_space)
    ring(cell, inner, "p", "VSS")
    cell.box("psdm", inner)
    cell.box("npc", poly.grown(rules.res_npc))
    urpm = cell.box("urpm", poly.grown(rules.urpm_enclosure))
    assert min(urpm.width, urpm.height) >= rules.urpm_width
    assert rules.res_space >= rules.res_psdm

    # dummies strapped to the ring
    for head in heads[0]:
        cell.box("li", head.with_x(inner.left - rules.li_width, head.right))
    for head in heads[-1]:
        cell.box("li", head.with_x(head.left, inner.right + rules.li_width))

    # snake: R1 to R2 at the bottom, R2 to R3 at the top, and so on
    active = heads[1:-1]
    for index in range(segments - 1):
        end = index % 2
        cell.box("li", active[index][end].union(active[index + 1][end]))

    # ports
    ends = {"A": active[0][1], "B": active[-1][1 if segments % 2 == 0 else 0]}
    for net, head in ends.items():
        li_to_met1(cell, head)
        cell.pin("met1", net, head)
    cell.pin("met1", "VSS", cell.terminal("VSS", "met1")[0][1])
    return cell
