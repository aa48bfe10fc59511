# ----------------------------------------------------------------------
# loose.py -- loose transistors between met1 tracks
# ----------------------------------------------------------------------
"""Devices outside the primitives, side by side with their gates up.

Sources and drains run down in li to met1 tracks under the devices and
gates run up to tracks over them, while a terminal on the ring's net runs
down into the ring. Nets whose spans along x don't overlap share a track.
A net moves between strips and buses on a drop, a vertical met2 wire
with a via on each rectangle of its net that it lands on. Drops are also
the cells' pins, which reach the top edge for the tiler.
"""

import itertools

from ..geometry import Rect
from ..layout import LayoutError
from ..primitives import mos
from ..primitives.bank import BUS_SPACE, BUS_WIDTH
from ..wires import cuts, join_bus

GAP = 300          # nm, diffusion to diffusion
GATE_STRAP = 330   # nm, widest li strap taken off a gate
DROP = 300         # nm, met2 drop and pin width
LANDING = 160      # nm, met1 beyond a via's centre line: half a via and its one-direction enclosure
PIN_PITCH = 1000   # nm, centre lines of two pins
PIN_CLEAR = 500    # nm, from a pin's side to other met2 above the pin's bottom


def named(description, names):
    """The devices of a description by name; refuses a missing or an unplaced one."""
    found = {device.name: device for device in description.devices}
    missing = [name for name in names if name not in found]
    if missing:
        raise LayoutError(f"{description.name}: no device {', '.join(missing)} to draw")
    extra = sorted(set(found) - set(names))
    if extra:
        raise LayoutError(f"{description.name}: no place for device {', '.join(extra)}")
    return found


def copies(name, units):
    """Names of the copies of a device repeated units times, the first being the device itself."""
    return [f"{name}_{index}" for index in range(1, units)]


def units_of(description, name):
    """How many times a device is repeated in a description: the device and its copies."""
    found = {device.name for device in description.devices}
    units = 1
    while f"{name}_{units}" in found:
        units += 1
    return units


def repeated(table, names, units):
    """Rows of a device table with each named device repeated units times, its copies right after it.

    A scaled device is repeated rather than widened, because a wider device
    falls into another bin of the kit's models and no longer matches its
    mirror partner. On the 8x8's schematic at ss_cold, MR drawn as one 8/4
    device in place of two 4/4 lowered every PSYN current by 12.8 %.
    """
    found = []
    for row in table:
        found.append(row)
        if row[0] in names:
            found += [(copy, *row[1:]) for copy in copies(row[0], units)]
    return found


# ---------------------------------------------------------------- strip

class Strip:
    """Transistors in one row, diffusion bottoms on one line, gates up.

    Nothing is drawn until place(). plan() packs the tracks first, so that
    the caller knows the strip's height and width.
    """

    def __init__(self, cell, devices, left, flipped=(), supply="VSS", gap=GAP):
        """left is the first diffusion's left edge, or a list of every one."""
        self.cell, self.rules, self.supply = cell, cell.rules, supply
        self.devices = list(devices)
        for device in self.devices:
            mos.check(cell.kit, device.kind, device.w, device.l, 1)
            if device.g == supply:
                raise LayoutError(f"{cell.name}.{device.name}: a gate on {supply} has no way to the ring")
        polarities = {cell.kit.device(device.kind).polarity for device in self.devices}
        if len(polarities) != 1:
            raise LayoutError(f"{cell.name}: a strip takes nfets or pfets, not both")
        self.implant = "psdm" if polarities.pop() == "p" else "nsdm"
        self.flipped = {self._index(name) for name in flipped}

        self.drawn = [mos.draw(cell.drawing, device.kind, device.w, device.l) for device in self.devices]
        widths = [drawn.terminal("diff", "diff")[0][1].width for drawn in self.drawn]
        if isinstance(left, int):
            self.lefts = [left + sum(widths[:index]) + index * gap for index in range(len(widths))]
        else:
            self.lefts = list(left)
        ends = sorted((start, start + width) for start, width in zip(self.lefts, widths))
        for (_, right), (start, _) in zip(ends, ends[1:]):
            if start - right < self.rules.diff_space:
                raise LayoutError(f"{cell.name}: two devices of a strip stand closer than {self.rules.diff_space} nm")
        self.left, self.right = ends[0][0], ends[-1][1]
        self.gate_top = max(drawn.terminal("g", "li")[0][1].top for drawn in self.drawn)
        self.diff_top = max(drawn.terminal("diff", "diff")[0][1].top for drawn in self.drawn)

    @classmethod
    def aligned(cls, cell, devices, places, part="d", **options):
        """A strip whose devices have one terminal's centre line at the given x each."""
        lefts = []
        for device, x in zip(devices, places):
            drawn = mos.draw(cell.drawing, device.kind, device.w, device.l)
            offset = int(drawn.terminal(part, "li")[0][1].centre[0])
            lefts.append((x - offset) // cell.rules.grid * cell.rules.grid)
        return cls(cell, devices, lefts, **options)

    def _index(self, name):
        names = [device.name for device in self.devices]
        if name not in names:
            raise LayoutError(f"{self.cell.name}: no device {name} in the strip")
        return names.index(name)

    def _local(self, index, name):
        """A terminal's li rectangle with the strip's diffusion bottom at y = 0."""
        drawn, left = self.drawn[index], self.lefts[index]
        rect = drawn.terminal(name, "li")[0][1]
        if index in self.flipped:
            width = drawn.terminal("diff", "diff")[0][1].width
            return Rect(left + width - rect.right, rect.bottom, left + width - rect.left, rect.top)
        return rect.moved(left, 0)

    def _straps_of(self, index):
        device = self.devices[index]
        found = [(device.s, "below", self._local(index, "s")), (device.d, "below", self._local(index, "d"))]
        gate = self._local(index, "g")
        width = min(gate.width, GATE_STRAP)
        left = gate.left + (gate.width - width) // 2 // self.rules.grid * self.rules.grid
        found.append((device.g, "above", gate.with_x(left, left + width)))
        return found

    def straps(self):
        """(net, side, li rectangle) of every terminal, each gate trimmed to one strap."""
        return [strap for index in range(len(self.devices)) for strap in self._straps_of(index)]

    def x(self, name, part):
        """Centre line of a device's s, d or g strap."""
        rect = self._straps_of(self._index(name))[("s", "d", "g").index(part)][2]
        return int(rect.centre[0]) // self.rules.grid * self.rules.grid

    # ------------------------------------------------------------ plan

    def plan(self, drops=None, buses=None):
        """Pack the tracks of each side.

        drops maps a net to the x of its drops. A strap goes to a track that
        reaches its nearest drop, so a net with several drops gets a track
        for each, and those drops must meet on a bus. buses maps a net to
        met1 drawn already, which its straps join instead of a track.
        """
        drops, rules = drops or {}, self.rules
        self.buses = buses or {}
        segments, self.keys = {}, []
        for net, side, rect in self.straps():
            if net == self.supply or net in self.buses:
                self.keys.append(None)
                continue
            places = drops.get(net, ())
            nearest = min(places, key=lambda x: abs(x - rect.centre[0])) if places else None
            low, high = rect.left - rules.met1_mcon, rect.right + rules.met1_mcon
            if nearest is not None:
                low, high = min(low, nearest - LANDING), max(high, nearest + LANDING)
            key = (side, net, nearest)
            self.keys.append(key)
            if key in segments:
                low, high = min(low, segments[key][0]), max(high, segments[key][1])
            segments[key] = (low, high)

        least = -(-rules.met1_area // BUS_WIDTH)
        for key, (low, high) in segments.items():
            if high - low < least:
                pad = -(-(least - high + low) // 2 // rules.grid) * rules.grid
                segments[key] = (low - pad, high + pad)
        self.segments = segments
        self.rows = {}
        for side in ("below", "above"):
            self.rows.update(self._pack({key: span for key, span in segments.items() if key[0] == side}))
        step = BUS_WIDTH + BUS_SPACE
        self.depth = self._count("below") * step
        self.height = self.gate_top + self._count("above") * step

    def _count(self, side):
        return len({row for key, row in self.rows.items() if key[0] == side})

    def _pack(self, segments):
        """Track row of each segment, first fit by left end."""
        ends, found = [], {}
        for key, (low, high) in sorted(segments.items(), key=lambda item: (item[1], str(item[0]))):
            for row, end in enumerate(ends):
                if end + self.rules.met1_space <= low:
                    ends[row], found[key] = high, row
                    break
            else:
                found[key] = len(ends)
                ends.append(high)
        return found

    @property
    def extent(self):
        """Leftmost and rightmost x of the diffusions and tracks."""
        lows = [low for low, _ in self.segments.values()]
        highs = [high for _, high in self.segments.values()]
        return min([self.left, *lows]), max([self.right, *highs])

    # ------------------------------------------------------------ draw

    def place(self, y):
        """Place the devices with their diffusion bottoms at y and draw the tracks."""
        cell, rules, self.y = self.cell, self.rules, y
        self.placed = []
        for index, (drawn, left) in enumerate(zip(self.drawn, self.lefts)):
            if index in self.flipped:
                width = drawn.terminal("diff", "diff")[0][1].width
                self.placed.append(cell.place(drawn, left + width, y, rotation=180, mirror=True))
            else:
                self.placed.append(cell.place(drawn, left, y))

        # one implant over the gaps, which are narrower than its spacing rule
        cell.box(self.implant, Rect(self.left, y, self.right, y + self.diff_top).grown(rules.implant_enclosure))

        step = BUS_WIDTH + BUS_SPACE
        self.tracks = {}
        for key, row in self.rows.items():
            low, high = self.segments[key]
            if key[0] == "below":
                top = y - BUS_SPACE - row * step
                rect = Rect(low, top - BUS_WIDTH, high, top)
            else:
                bottom = y + self.gate_top + BUS_SPACE + row * step
                rect = Rect(low, bottom, high, bottom + BUS_WIDTH)
            self.tracks[key] = cell.box("met1", rect)
        return self.tracks

    @property
    def bottom(self):
        """Lowest track's bottom, or the diffusion bottom."""
        return self.y - self.depth

    @property
    def top(self):
        """Highest track's top, or the gate contacts' top."""
        return self.y + self.height

    def route(self, floor):
        """Straps to their tracks or buses, and supply terminals down to floor."""
        cell = self.cell
        for (net, side, rect), key in zip(self.straps(), self.keys):
            strap = rect.moved(0, self.y)
            if net == self.supply:
                cell.box("li", strap.with_y(floor, strap.top))
            elif net in self.buses:
                join_bus(cell, strap, self.buses[net])
            else:
                join_bus(cell, strap, self.tracks[key])

    def landings(self, net, x):
        """The tracks of a net that reach its drop at x."""
        return [rect for (_, found, place), rect in self.tracks.items() if found == net and place == x]


# ---------------------------------------------------------------- drops and pins

def drop(cell, x, landings, top=None, pin=None):
    """A met2 drop at x with a via on each landing; the net's pin if named.

    The drop runs from its lowest via up to its highest, or to top.
    """
    rules = cell.rules
    vias = []
    for rect in landings:
        if rect.left > x - LANDING or rect.right < x + LANDING:
            raise LayoutError(f"{cell.name}: a drop at x = {x} misses {rect}")
        vias.append(Rect.centred(x, (rect.bottom + rect.top) / 2, rules.via, rules.via, rules.grid))
    if not vias:
        raise LayoutError(f"{cell.name}: a drop at x = {x} lands on nothing")
    end = max(rules.met1_via_end, rules.met2_via_end)
    low = min(via.bottom for via in vias) - end
    high = max(via.top for via in vias) + end if top is None else top
    wire = Rect.centred(x, (low + high) / 2, DROP, high - low, rules.grid)
    for via in vias:
        cuts(cell, "via", via, rules.via, rules.via_space)
    if pin:
        cell.pin("met2", pin, wire)
    else:
        cell.box("met2", wire)
    return wire


def supply_side(cell, net):
    """The top side of the ring on a supply net."""
    return max((rect for _, rect in cell.terminal(net, "met1")), key=lambda rect: rect.bottom)


def check_pins(cell, ports):
    """Refuse pins that the tiler can't reach from the cell's top edge.

    Each port has one met2 pin, a vertical bar at least DROP wide whose top
    is the top of the cell. Pins stand PIN_PITCH apart, and no other met2
    comes within PIN_CLEAR of a pin's sides above the pin's bottom.
    """
    top = cell.bbox.top
    pins = {}
    for port in ports:
        found = [rect for layer, rect in cell.terminals.get(port, []) if layer == "met2"]
        if len(found) != 1:
            raise LayoutError(f"{cell.name}: port {port} has {len(found)} met2 pins, not one")
        pin = found[0]
        if pin.width < DROP or pin.height <= pin.width or pin.top != top:
            raise LayoutError(f"{cell.name}: pin {port} at {pin} is no bar of {DROP} nm or more up to the top edge {top}")
        pins[port] = pin
    for (one, first), (other, second) in itertools.combinations(pins.items(), 2):
        if abs(first.centre[0] - second.centre[0]) < PIN_PITCH:
            raise LayoutError(f"{cell.name}: pins {one} and {other} stand closer than {PIN_PITCH} nm")
    for port, pin in pins.items():
        for rect in cell.shapes("met2"):
            if rect == pin or rect.top <= pin.bottom:
                continue
            if rect.right > pin.left - PIN_CLEAR and rect.left < pin.right + PIN_CLEAR:
                raise LayoutError(f"{cell.name}: met2 at {rect} comes within {PIN_CLEAR} nm of pin {port}")
