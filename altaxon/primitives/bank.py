# ----------------------------------------------------------------------
# bank.py -- 3-bit PMOS mirror bank and the row drawer
# ----------------------------------------------------------------------
"""Unit pfets in one row of slots, each slot one unit of 1 um by 8 um.

The slots run dummy, 4, 2, 4, 1, 4, 2, 4, dummy, so that every bit has its
centroid on the middle slot. The bank primitive adds its diode-connected
reference unit after the row, with one more dummy to close it. Each unit
is turned so that its 8 um length runs up the cell; sources meet the n+
guard ring above the row and drains and gates drop to met1 buses below it.

The row drawer takes any one unit size and either polarity, so the mirror
and the pair are drawn by it as well.
"""

from . import mos
from .. import tech
from ..circuit import Circuit, CircuitError
from ..geometry import Rect
from ..layout import LayoutError
from .guard_ring import ring
from ..wires import join_bus

UNIT = ("pfet_01v8", 1000, 8000)
ROW = ("dummy", 4, 2, 4, 1, 4, 2, 4, "dummy")
BITS = {1: "B1", 2: "B2", 4: "B3"}

BUS_WIDTH = 300     # nm, an mcon with its met1 enclosures and some margin
BUS_SPACE = 200
CLEARANCE = 400     # from p+ diffusion to the n+ ring, keeping implants apart
RAILS = {"p": "VDD", "n": "VSS"}   # ring net by device polarity


def slot_nets(role, gate, drains=BITS, supply="VDD"):
    """(drain, gate) of a slot; every source and body is the supply."""
    if role == "dummy":
        return supply, supply
    if role == "ref":
        return gate, gate
    return drains[role], gate


def centroid(slots, weight):
    """Mean slot index of the units of one bit."""
    places = [index for index, role in enumerate(slots) if role == weight]
    return sum(places) / len(places)


def add_units(description, slots, gate, drains=BITS, supply="VDD"):
    """One device per slot, named by its place in the row."""
    kind, w, l = UNIT
    for index, role in enumerate(slots):
        drain, gate_net = slot_nets(role, gate, drains, supply)
        description.mos(f"M{index}", kind, drain, gate_net, supply, supply, w, l)


def circuit():
    description = Circuit("bank", ["VDD", "REF", "B1", "B2", "B3"])
    add_units(description, (*ROW, "ref", "dummy"), "REF")
    return description


# ---------------------------------------------------------------- row

def unit_of(devices, supply):
    """(kind, w, l) shared by every slot of a row; refuses a row it can't draw."""
    if not devices:
        raise LayoutError("a row needs at least one device")
    units = {(device.kind, device.w, device.l) for device in devices}
    if len(units) != 1:
        raise LayoutError(f"a row takes one unit size, got {', '.join(sorted(map(str, units)))}")
    for device in devices:
        if device.b != supply:
            raise LayoutError(f"{device.name}: body {device.b} is not the ring net {supply}")
        if device.d == supply and device.g != supply:
            raise LayoutError(f"{device.name}: a drain at {supply} needs its gate there too")
    return units.pop()


class Row:
    """Placed slots with their buses, ready for a ring around them.

    Gates and drains that are not the supply drop to met1 buses below the
    row. Sources that are not the supply rise to buses above it, since a
    source strap can't pass its own drain column on the way down.
    """

    def __init__(self, cell, devices, origin_x, top, supply="VDD", extra=()):
        self.cell, self.rules, self.supply = cell, cell.rules, supply
        self.devices = devices
        kind, w, l = unit_of(devices, supply)
        self.polarity = cell.kit.device(kind).polarity
        self.unit = mos.draw(cell.drawing, kind, w, l)
        rules = self.rules
        bar = self.unit.terminal("poly", "poly")[0][1]
        # turned by 270 degrees, device y becomes cell x and device x runs down
        self.span = bar.top + rules.endcap
        self.pitch = self.span + rules.poly_space
        self.left = origin_x
        self.top = top
        self.placed = [cell.place(self.unit, origin_x + index * self.pitch, top, rotation=270)
                       for index in range(len(devices))]
        self.diff_bottom = top - self.unit.terminal("diff", "diff")[0][1].width

        below, above = [], []
        for device in devices:
            for net in (device.g, device.d):
                if net != supply and net not in below:
                    below.append(net)
            if device.s != supply and device.s not in above:
                above.append(device.s)
        below += list(extra)
        self.buses = {}
        right = origin_x + (len(devices) - 1) * self.pitch + self.span - rules.endcap
        y = self.diff_bottom - BUS_SPACE
        for net in below:
            self.buses[net] = cell.box("met1", Rect(origin_x - rules.endcap, y - BUS_WIDTH, right, y))
            y -= BUS_WIDTH + BUS_SPACE
        self.bottom = y + BUS_SPACE
        y = top + BUS_SPACE
        for net in above:
            self.buses[net] = cell.box("met1", Rect(origin_x - rules.endcap, y, right, y + BUS_WIDTH))
            y += BUS_WIDTH + BUS_SPACE
        self.ceiling = y if above else top
        self.right = right

    @property
    def box(self):
        """Everything but the straps that reach the ring."""
        return Rect(self.left - self.rules.endcap, self.bottom, self.right, self.ceiling)

    def route(self, ring_top):
        """Supply sources and gates up to the ring, the rest to their buses."""
        cell, rules = self.cell, self.rules
        for device, placed in zip(self.devices, self.placed):
            source = placed.box("s", "li")
            drain = placed.box("d", "li")
            gate = placed.box("g", "li")
            if device.s == self.supply:
                cell.box("li", source.with_y(source.bottom, ring_top))
            else:
                join_bus(cell, source, self.buses[device.s])
            if device.g == self.supply:
                cell.box("li", gate.with_y(min(gate.bottom, drain.bottom), ring_top))
            else:
                join_bus(cell, gate, self.buses[device.g])
            if device.d == self.supply:
                cell.box("li", Rect(drain.right - rules.li_width, drain.bottom, gate.right, drain.top))
            else:
                join_bus(cell, drain, self.buses[device.d])


def draw_row(cell, devices, ring_net="VDD", extra=(), below=None):
    """A row of slots with buses inside its guard ring; returns the Row.

    The ring is n+ around pfets and p+ around nfets, at ring_net. below, if
    given, is called with the row before the ring is drawn and returns the
    lowest y of what it placed under the buses.
    """
    rules = cell.rules
    row = Row(cell, devices, 0, 0, ring_net, extra)
    bottom = below(row) if below else row.bottom
    # buses above need only metal spacing to the ring, diffusion its implant clearance
    headroom = BUS_SPACE if row.ceiling > row.top else CLEARANCE
    inner = Rect(row.left - CLEARANCE, bottom - CLEARANCE, row.right + CLEARANCE, row.ceiling + headroom)
    row.inner, row.outer = inner, ring(cell, inner, "n" if row.polarity == "p" else "p", ring_net)
    implant = "psdm" if row.polarity == "p" else "nsdm"
    cell.box(implant, Rect(row.left - rules.implant_enclosure, row.diff_bottom - rules.implant_enclosure,
                           row.right - rules.endcap, row.top + rules.implant_enclosure))
    row.route(inner.top + rules.li_width)
    return row


def layout(drawing, description=None):
    description = description or circuit()
    cell = drawing.cell(description.name)
    row = draw_row(cell, description.devices)
    for net, bus in row.buses.items():
        cell.pin("met1", net, bus)
    cell.pin("met1", "VDD", cell.terminal("VDD", "met1")[0][1])
    return cell


def row_cell(drawing, description, pins):
    """A cell of one row in its ring, pinned on the given buses and the ring."""
    cell = drawing.cell(description.name)
    rail = RAILS[drawing.kit.device(description.devices[0].kind).polarity]
    row = draw_row(cell, description.devices, rail)
    for net in pins:
        cell.pin("met1", net, row.buses[net])
    cell.pin("met1", rail, cell.terminal(rail, "met1")[0][1])
    return cell


# ---------------------------------------------------------------- two-device rows

def finger_pairs(primitive, fingers, purpose):
    """Half the fingers per device, which must be a whole even number."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise CircuitError(f"{primitive}: fingers per device must be an even whole number {purpose}, got {fingers!r}")
    return fingers // 2


def row_circuit(name, ports, slots, roles, kind, w, l, kit_name="sky130"):
    """One device per slot, named by its place in the row; roles give (drain, gate, source)."""
    rail = RAILS[tech.kit(kit_name).device(kind).polarity]
    description = Circuit(name, ports, kit_name)
    for index, role in enumerate(slots):
        description.mos(f"M{index}", kind, *roles[role], rail, w, l)
    return description
