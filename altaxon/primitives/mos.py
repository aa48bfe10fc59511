# ----------------------------------------------------------------------
# mos.py -- fingered nfet and pfet drawer
# ----------------------------------------------------------------------
"""A transistor cell drawn with vertical poly fingers over one diffusion.

The diffusion's lower-left corner is the origin. Source and drain columns
alternate from the left, starting with the source, and every finger joins
a poly bar above the diffusion that carries the gate contacts. Terminals
s, d and g are li rectangles; a caller extends them to route.
"""

import dataclasses

from ..geometry import Rect, snap, um
from ..layout import LayoutError
from ..wires import cuts


@dataclasses.dataclass(frozen=True)
class MosShape:
    kind: str
    w: int
    l: int
    fingers: int


def check(kit, kind, w, l, fingers):
    """Refuse a device before any shape is drawn."""
    device, rules = kit.device(kind), kit.rules
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"{kind}: fingers must be a whole number of 1 or more, got {fingers!r}")
    if w < rules.gate_width:
        raise LayoutError(f"{kind}: w = {um(w):g} um is below the {um(rules.gate_width):g} um rule (difftap.2)")
    if l < device.min_length:
        raise LayoutError(f"{kind}: l = {um(l):g} um is below {um(device.min_length):g} um")
    if w % rules.grid or l % rules.grid:
        raise LayoutError(f"{kind}: w and l must lie on the {rules.grid} nm grid")
    return device


def end_length(rules):
    """Diffusion from a gate's edge to the outer end of its source or drain."""
    return rules.diff_licon_end + rules.licon + rules.licon_gate


def draw(drawing, kind, w, l, fingers=1):
    """The cell of one transistor, drawn once per size and reused."""
    device = check(drawing.kit, kind, w, l, fingers)
    name = f"{kind}_w{w}_l{l}_f{fingers}"
    if name in drawing.cells:
        return drawing.cells[name]
    rules = drawing.kit.rules
    cell = drawing.cell(name)

    # diffusion
    end = end_length(rules)
    inner = 2 * rules.licon_gate + rules.licon
    assert end >= rules.sd_extension
    length = 2 * end + fingers * l + (fingers - 1) * inner
    diff = cell.box("diff", Rect(0, 0, length, w))
    gates = [end + finger * (l + inner) for finger in range(fingers)]

    # source and drain columns, their li clear of the gate contacts' li
    to_diff = rules.poly_licon_pdiff if device.polarity == "p" else rules.poly_licon_diff
    room = min(w - 2 * rules.diff_licon, w - 2 * max(0, rules.li_licon_end + rules.li_space - to_diff))
    rows = (room + rules.licon_space) // (rules.licon + rules.licon_space)
    span = rows * rules.licon + (rows - 1) * rules.licon_space
    bottom = (w - span) // 2 // rules.grid * rules.grid
    columns = [rules.diff_licon_end] + [x + l + rules.licon_gate for x in gates]
    for index, x in enumerate(columns):
        cuts(cell, "licon", Rect(x, bottom, x + rules.licon, bottom + span), rules.licon, rules.licon_space)
        strap = cell.box("li", Rect(x, bottom - rules.li_licon_end, x + rules.licon, bottom + span + rules.li_licon_end))
        cell.add_terminal("s" if index % 2 == 0 else "d", "li", strap)

    # poly fingers and gate bar
    contact_bottom = w + to_diff
    bar_bottom = contact_bottom - rules.poly_licon_end
    bar_top = contact_bottom + rules.licon + rules.poly_licon_end
    overhang = max(0, snap((rules.licon + 2 * rules.poly_licon - l) / 2 + rules.grid / 2))
    for x in gates:
        cell.box("poly", Rect(x, -rules.endcap, x + l, bar_top))
    bar = cell.box("poly", Rect(gates[0] - overhang, bar_bottom, gates[-1] + l + overhang, bar_top))
    contacts = cuts(cell, "licon", Rect(bar.left + rules.poly_licon, contact_bottom, bar.right - rules.poly_licon,
                                         contact_bottom + rules.licon), rules.licon, rules.licon_space)
    row = Rect(contacts[0].left, contact_bottom, contacts[-1].right, contact_bottom + rules.licon)
    cell.box("npc", row.grown(rules.npc_licon))
    gate = cell.box("li", row.grown(rules.li_licon_end, 0))
    cell.add_terminal("g", "li", gate)

    # implants, well and threshold marker
    implant = "psdm" if device.polarity == "p" else "nsdm"
    cell.box(implant, diff.grown(rules.implant_enclosure))
    if device.polarity == "p":
        well = diff.grown(rules.nwell_pdiff)
        extra = max(0, rules.nwell_width - well.height)
        cell.box("nwell", well.grown(0, snap(extra / 2 + rules.grid / 2)))
    if device.marker:
        channel = Rect(gates[0], 0, gates[-1] + l, w)
        cell.box(device.marker, channel.grown(rules.vt_enclosure))

    cell.add_terminal("diff", "diff", diff)
    cell.add_terminal("poly", "poly", bar)
    cell.shape = MosShape(kind, w, l, fingers)
    return cell
