# ----------------------------------------------------------------------
# guard_ring.py -- closed tap rings and the guard_ring primitive
# ----------------------------------------------------------------------

from . import mos
from ..circuit import Circuit
from ..geometry import Rect
from ..layout import LayoutError
from ..wires import cuts, li_to_met1

WIDTH = 290   # nm, a licon with its one-direction tap enclosure on each side


def sides(inner, outer):
    """Four rectangles that close a ring between two boxes."""
    return [Rect(outer.left, outer.bottom, inner.left, outer.top),
            Rect(inner.right, outer.bottom, outer.right, outer.top),
            Rect(inner.left, outer.bottom, inner.right, inner.bottom),
            Rect(inner.left, inner.top, inner.right, outer.top)]


def ring(cell, inner, kind, net, width=WIDTH):
    """Draw a tap ring around the box inner and return its outer edge.

    kind "n" is an n+ tap in an nwell that also covers the inside; kind "p"
    is a p+ tap in the substrate. The ring carries li and met1, contacted on
    every side, and is the terminal net on met1.
    """
    rules = cell.rules
    if kind not in ("n", "p"):
        raise LayoutError(f"guard ring kind must be 'n' or 'p', got {kind!r}")
    if width < rules.licon + 2 * rules.diff_licon_end:
        raise LayoutError(f"guard ring width {width} nm leaves no room for its contacts")
    if min(inner.width, inner.height) < 2 * (rules.licon + rules.licon_space):
        raise LayoutError(f"guard ring opening {inner} is too small to contact every side")
    outer = inner.grown(width)

    for part in sides(inner, outer):
        cell.box("tap", part)
        cell.box("li", part)
        cell.box("met1", part)
        cell.add_terminal(net, "met1", part)
    implant = "nsdm" if kind == "n" else "psdm"
    for part in sides(inner.grown(-rules.implant_enclosure), outer.grown(rules.implant_enclosure)):
        cell.box(implant, part)
    if kind == "n":
        cell.box("nwell", outer.grown(rules.nwell_ntap))

    # contacts on every side, clear of each other at the corners
    column = (width - rules.licon) // 2 // rules.grid * rules.grid
    via = (width - rules.mcon) // 2 // rules.grid * rules.grid
    along = rules.tap_licon_end
    for left in (outer.left, inner.right):
        cuts(cell, "licon", Rect(left + column, outer.bottom + along, left + column + rules.licon, outer.top - along),
             rules.licon, rules.licon_space)
        cuts(cell, "mcon", Rect(left + via, outer.bottom + rules.met1_mcon_end, left + via + rules.mcon,
                                outer.top - rules.met1_mcon_end), rules.mcon, rules.mcon_space)
    for bottom in (outer.bottom, inner.top):
        cuts(cell, "licon", Rect(inner.left + rules.licon, bottom + column, inner.right - rules.licon,
                                 bottom + column + rules.licon), rules.licon, rules.licon_space)
        cuts(cell, "mcon", Rect(inner.left + rules.mcon_space, bottom + via, inner.right - rules.mcon_space,
                                bottom + via + rules.mcon), rules.mcon, rules.mcon_space)
    return outer


# ---------------------------------------------------------------- primitive

PROBE = 1000     # nm, width and length of the device inside each ring
CLEARANCE = 400  # nm, from the device to the ring


def circuit():
    description = Circuit("guard_ring", ["VDD", "VSS", "PD", "ND"])
    description.mos("MP", "pfet_01v8", "PD", "PD", "VDD", "VDD", PROBE, PROBE)
    description.mos("MN", "nfet_01v8", "ND", "ND", "VSS", "VSS", PROBE, PROBE)
    return description


def _diode(cell, placed, net, supply_bottom):
    """Drain to gate, gate to a met1 pad, source down into the ring."""
    rules = cell.rules
    source, drain, gate = (placed.box(name, "li") for name in ("s", "d", "g"))
    cell.box("li", source.with_y(supply_bottom, source.top))
    cell.box("li", drain.with_y(drain.bottom, gate.top))
    cell.box("li", Rect(gate.left, gate.bottom, drain.right, gate.top))
    pad = Rect(gate.left, gate.bottom, drain.right, gate.bottom + 2 * rules.met1_mcon + rules.mcon + 60)
    li_to_met1(cell, pad)
    cell.pin("met1", net, pad)


def layout(drawing, description=None):
    """A pfet in an n ring and an nfet in a p ring, side by side."""
    description = description or circuit()
    cell, rules = drawing.cell(description.name), drawing.kit.rules
    devices = {device.kind: device for device in description.devices}
    pfet = mos.draw(drawing, "pfet_01v8", devices["pfet_01v8"].w, devices["pfet_01v8"].l)
    nfet = mos.draw(drawing, "nfet_01v8", devices["nfet_01v8"].w, devices["nfet_01v8"].l)

    placed = cell.place(pfet, 0, 0)
    inner = _around(placed, rules)
    outer = ring(cell, inner, "n", "VDD")
    _diode(cell, placed, "PD", inner.bottom - rules.li_width)

    shift = outer.right + rules.nwell_ntap + rules.nwell_ptap + WIDTH + CLEARANCE + rules.implant_enclosure
    placed = cell.place(nfet, shift - shift % rules.grid, 0)
    inner = _around(placed, rules)
    ring(cell, inner, "p", "VSS")
    _diode(cell, placed, "ND", inner.bottom - rules.li_width)

    for net in ("VDD", "VSS"):
        cell.pin("met1", net, cell.terminal(net, "met1")[0][1])
    return cell


def _around(placed, rules):
    found = placed.bbox
    pad_top = placed.box("g", "li").bottom + 2 * rules.met1_mcon + rules.mcon + 60
    return Rect(found.left, found.bottom, found.right, max(found.top, pad_top)).grown(CLEARANCE)
