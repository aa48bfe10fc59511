# ----------------------------------------------------------------------
# tiler.py -- rows of cell instances joined in routing channels
# ----------------------------------------------------------------------
"""Instances of drawn cells in rows, their nets joined on met1 and met2.

The rows are placed bottom first, each left to right with a fixed gap,
every cell on the row's bottom line. A routing channel lies below each
row and above the top one. Each pin of an instance leaves its cell by one
straight vertical met2 stub, up or down, found clear of the cell's own
met2, and runs to its net's met1 track in the next channel, where a via
joins them. A net with tracks in more than one channel is joined by a
vertical met2 spine to the right of the rows, or, with beside set, in a
widened gap right after its last instance. The tile's ports are
pinned on their tracks.

With straps, the tile is drawn as a place-and-route macro. Each strap
net gets a met4 strap over the tile's whole height at its left or right
edge, pinned over its length, and every track of that net runs into its
strap through a via stack. Every other port leaves by a met2 stub from
its track to the bottom or top edge, pinned there. Nothing here knows
what a cell holds: it reads only the cell's bounding box, terminals and
met2.
"""

import dataclasses

from .geometry import Rect
from .layout import LayoutError
from .wires import cuts, met1_to_met2, met2_to_met3, met3_to_met4

GAP = 1500          # nm, between cells of a row, over nwell.2a
WIRE = 260          # nm, stubs, tracks and spines: a via with its enclosures across
PITCH = 500         # nm, track to track and spine to spine
MARGIN = 500        # nm, from a row to the nearest track
EDGE_MARGIN = 1500  # nm, from a macro's edge to its outermost track, kept from top-level wires outside
STEP = 50           # nm, between x positions tried along a pin
PORT_LENGTH = 3000  # nm, shortest track of a port, so the level above finds room on it
EDGE_PIN = 1000     # nm, pin at the end of a stub that leaves by the tile's edge
PIN_LAYERS = ("met1", "met2", "met3")
STRAP = 2000        # nm, met4 supply strap: a via4 with its met4 and met5 enclosures fits across
STRAP_GAP = 4000    # nm, strap to row: a met5 stripe stopped short of the met5 cover still spans the strap
STACK = 700         # nm, height of the via stack from a track to its strap
SIDES = ("left", "right")


@dataclasses.dataclass(frozen=True)
class Access:
    """Where a pin leaves its cell, in the cell's own frame."""

    net: str
    layer: str
    x: int
    y: int          # where the stub starts: the via's centre, or inside a met2 pin
    up: bool
    wide: bool = False


@dataclasses.dataclass
class Placement:
    """Cells in their rows, and what the router must join."""

    cell: object
    channels: list          # nets with a track, per channel bottom up
    channel_boxes: list     # (bottom, top) of each channel
    plan: list              # (instance, net, access, channel) of every stub to a track
    edges: list             # (instance, net, access) of every stub to the tile's edge
    placed: dict            # instance name -> (x, y) of its cell's origin
    right: int              # right end of the widest row
    top: int                # top of the tile
    spines: dict = dataclasses.field(default_factory=dict)   # net -> x of a spine beside its last instance
    tracks: dict = dataclasses.field(default_factory=dict)   # (channel, net) -> met1 track, once routed
    bands: dict = dataclasses.field(default_factory=dict)    # strap net -> (left, right) of its strap


@dataclasses.dataclass
class Stub:
    net: str
    x: int
    y: int          # start, in the tile
    channel: int
    up: bool


# ---------------------------------------------------------------- pin access

def _connected(shapes, seed):
    """Shapes that touch the seed, directly or through each other."""
    found, todo = [], [seed]
    rest = list(shapes)
    while todo:
        current = todo.pop()
        touching = [shape for shape in rest if _touch(shape, current)]
        for shape in touching:
            rest.remove(shape)
        found.extend(touching)
        todo.extend(touching)
    return found


def _touch(first, second):
    return (first.left <= second.right and second.left <= first.right
            and first.bottom <= second.top and second.bottom <= first.top)


def _via_pad(rules, layer, x, y, wide=False):
    """(cut layer, cut, pad on the pin's layer, pad on met2) of a via from met1 or met3 to met2.

    The met1 pad takes its longer enclosure along x on a wide pin, along y
    on a tall one; the met2 pad takes it along the stub.
    """
    if layer == "met1":
        cut = Rect.centred(x, y, rules.via, rules.via, rules.grid)
        on_pin = cut.grown(rules.met1_via_end, rules.met1_via) if wide else cut.grown(rules.met1_via, rules.met1_via_end)
        return "via", cut, on_pin, cut.grown(rules.met2_via, rules.met2_via_end)
    cut = Rect.centred(x, y, rules.via2, rules.via2, rules.grid)
    return "via2", cut, cut.grown(rules.met3_via2), cut.grown(rules.met2_via2, rules.met2_via2_end)


def _candidates(rect, half, grid):
    """x positions along a pin, its centre first, then outward."""
    centre = (rect.left + rect.right) // 2 // grid * grid
    low, high = rect.left + half, rect.right - half
    found = [centre] if low <= centre <= high else []
    offset = STEP
    while centre - offset >= low or centre + offset <= high:
        for x in (centre - offset, centre + offset):
            if low <= x <= high:
                found.append(x)
        offset += STEP
    return found


def _stub_rect(x, start, end):
    return Rect(x - WIRE // 2, min(start, end), x + WIRE // 2, max(start, end))


def access(cell, net, taken=()):
    """The first clear way out of the cell for one of the net's pins.

    taken holds the stubs of other nets already leaving this cell. A met2
    pin extends itself; a met1 or met3 pin gets a via to met2 first.
    """
    rules = cell.rules
    try:
        pins = [(layer, rect) for layer, rect in cell.terminal(net) if layer in PIN_LAYERS]
    except LayoutError:
        raise LayoutError(f"{cell.name} has no pin {net}") from None
    if not pins:
        raise LayoutError(f"{cell.name}: pin {net} is on no layer of {', '.join(PIN_LAYERS)}")
    box = cell.bbox
    met2 = cell.shapes("met2")
    space = rules.met2_space_wide
    # met2 pins first, as they need no via, then the shortest way to an edge
    ways = [(layer, rect, up) for layer, rect in pins for up in (True, False)]
    ways.sort(key=lambda way: (way[0] != "met2", box.top - way[1].top if way[2] else way[1].bottom - box.bottom))
    cuts_of = {"met1": cell.shapes("via"), "met3": cell.shapes("via2")}
    for layer, rect, up in ways:
        if layer == "met2":
            own = _connected(met2, rect)
        else:
            landed = [cut for cut in cuts_of[layer] if rect.encloses(cut)]
            own = [shape for cut in landed for shape in _connected(met2, cut)]
        others = [shape for shape in met2 if shape not in own] + list(taken)
        edge = box.top if up else box.bottom
        y = (rect.bottom + rect.top) // 2 // rules.grid * rules.grid
        for x in _candidates(rect, WIRE // 2 if layer == "met2" else _half_pad(rules, layer), rules.grid):
            wire = [_stub_rect(x, y, edge)]
            if layer != "met2":
                _, _, on_pin, on_met2 = _via_pad(rules, layer, x, y, rect.width > rect.height)
                if not rect.encloses(on_pin):
                    continue
                wire.append(on_met2)
            if all(not _touch(part.grown(space - 1), other) for part in wire for other in others):
                return Access(net, layer, x, y, up, rect.width > rect.height)
    raise LayoutError(f"{cell.name}: no clear vertical met2 way out of pin {net}")


def _half_pad(rules, layer):
    """Half the widest pad of a via from this layer to met2."""
    if layer == "met1":
        return rules.via // 2 + max(rules.met1_via_end, rules.met2_via_end)
    return rules.via2 // 2 + max(rules.met3_via2, rules.met2_via2_end)


def _draw_via(cell, layer, x, y, wide):
    rules = cell.rules
    kind, cut, on_pin, on_met2 = _via_pad(rules, layer, x, y, wide)
    cell.box(kind, cut)
    cell.box(layer, on_pin)
    cell.box("met2", on_met2)


# ---------------------------------------------------------------- tile

class Tile:
    """A description's instances in rows, with channels and spines."""

    def __init__(self, drawing, description, rows, cells, gap=GAP, edge=True, beside=False, straps=None, rank=None):
        self.drawing, self.description = drawing, description
        self.edge, self.beside = edge, beside
        self.straps = dict(straps or {})
        self.rank = rank or (lambda net: 0)
        self.rules = drawing.kit.rules
        for net, side in self.straps.items():
            if net not in description.ports:
                raise LayoutError(f"{description.name}: strap {net} is no port")
            if side not in SIDES:
                raise LayoutError(f"{description.name}: strap {net} goes on the {side} edge; "
                                  f"a strap goes on the {' or '.join(SIDES)} edge")
        if description.devices:
            raise LayoutError(f"{description.name}: the tiler places instances only, "
                              f"not the loose devices {', '.join(device.name for device in description.devices)}")
        instances = {instance.name: instance for instance in description.instances}
        listed = [name for row in rows for name in row]
        for name in listed:
            if name not in instances:
                raise LayoutError(f"{description.name}: no instance {name} to place")
        if sorted(listed) != sorted(instances):
            missing = sorted(set(instances) - set(listed))
            raise LayoutError(f"{description.name}: every instance is placed once; "
                              f"{', '.join(missing) or 'one is placed twice'}")
        for instance in instances.values():
            if instance.circuit.name not in cells:
                raise LayoutError(f"{description.name}: cell {instance.circuit.name} is not drawn")
        self.rows = [[instances[name] for name in row] for row in rows]
        self.cells, self.gap = cells, gap

    # ------------------------------------------------------------ pins

    def _accesses(self, cell, ports):
        """One way out per port of a cell, each clear of the others."""
        found, taken = {}, []
        for port in ports:
            way = access(cell, port, taken)
            found[port] = way
            start = way.y
            end = cell.bbox.top if way.up else cell.bbox.bottom
            taken.append(_stub_rect(way.x, start, end).grown(WIRE // 2))
        return found

    def _pins(self):
        """Stubs of every instance pin whose net reaches another pin or a port."""
        count = {}
        for row in self.rows:
            for instance in row:
                for net in instance.nets:
                    count[net] = count.get(net, 0) + 1
        wanted = {net for net, number in count.items() if number > 1 or net in self.description.ports}
        single = {net for net in self.description.ports if count.get(net) == 1}
        for port in self.description.ports:
            if port not in count:
                raise LayoutError(f"{self.description.name}: port {port} reaches no instance")
        ways = {}
        for row in self.rows:
            for instance in row:
                cell = self.cells[instance.circuit.name]
                if cell.name not in ways:
                    ways[cell.name] = self._accesses(cell, instance.circuit.ports)
        return wanted, single, ways

    # ------------------------------------------------------------ place

    def place(self, name=None):
        """Cells in their rows with room for the channels; nothing is routed yet."""
        cell = self.drawing.cell(name or self.description.name)
        wanted, single, ways = self._pins()
        last = len(self.rows) - 1

        # which nets need a track in which channel, and which leave by the edge
        channels = [[] for _ in range(len(self.rows) + 1)]
        plan, edges = [], []
        for index, row in enumerate(self.rows):
            for instance in row:
                for port, net in zip(instance.circuit.ports, instance.nets):
                    if net not in wanted:
                        continue
                    way = ways[instance.circuit.name][port]
                    channel = index + 1 if way.up else index
                    outer = (way.up and index == last) or (not way.up and index == 0)
                    if self.edge and net in single and outer:
                        edges.append((instance, net, way))
                        continue
                    if net not in channels[channel]:
                        channels[channel].append(net)
                    plan.append((instance, net, way, channel))

        # spines that stand in a gap of their own row rather than at its end
        after = self._beside(plan, channels) if self.beside else {}

        # rows and channels upward
        heights = [max(self.cells[instance.circuit.name].bbox.height for instance in row) for row in self.rows]
        y = 0
        bottoms, channel_boxes = [], []
        for index in range(len(self.rows) + 1):
            outer = index in (0, len(self.rows))
            depth = 2 * MARGIN + (len(channels[index]) - 1) * PITCH + WIRE if channels[index] else (0 if outer else self.gap)
            if channels[index] and outer and self.straps:
                depth += EDGE_MARGIN - MARGIN
            channel_boxes.append((y, y + depth))
            y += depth
            if index < len(self.rows):
                bottoms.append(y)
                y += heights[index]

        bands, start = {}, 0
        for net in self._strapped("left"):
            bands[net] = (start, start + STRAP)
            start += STRAP + STRAP_GAP
        placed, spines = {}, {}
        right = 0
        for index, row in enumerate(self.rows):
            x = start
            for instance in row:
                child = self.cells[instance.circuit.name]
                box = child.bbox
                left, bottom = x - box.left, bottoms[index] - box.bottom
                cell.place(child, left, bottom)
                placed[instance.name] = (left, bottom)
                x += box.width + self.gap
                nets = after.get(instance.name, [])
                for place, net in enumerate(nets):
                    spines[net] = x + WIRE // 2 + place * PITCH
                if nets:
                    x += (len(nets) - 1) * PITCH + WIRE + self.gap
            right = max(right, x - self.gap)
        return Placement(cell, channels, channel_boxes, plan, edges, placed, right, y, spines=spines, bands=bands)

    def _beside(self, plan, channels):
        """Instance name -> nets whose spine stands right after it, in a gap widened for them.

        Only a net whose pins all lie in one row and whose last instance is not
        the row's last gets such a spine, so it crosses no other row.
        """
        where = {instance.name: (index, position) for index, row in enumerate(self.rows)
                 for position, instance in enumerate(row)}
        rows_of, last = {}, {}
        for instance, net, _, _ in plan:
            index, position = where[instance.name]
            rows_of.setdefault(net, set()).add(index)
            if position > last.get(net, (index, -1))[1]:
                last[net] = (index, position)
        after = {}
        for net in self._spine_nets(channels):
            if len(rows_of[net]) != 1:
                continue
            index, position = last[net]
            if position == len(self.rows[index]) - 1:
                continue
            after.setdefault(self.rows[index][position].name, []).append(net)
        return after

    # ------------------------------------------------------------ route

    def route(self, placement):
        """Stubs, tracks, spines and port pins of a placement; returns the cell."""
        rules = self.rules
        cell, channels, placed = placement.cell, placement.channels, placement.placed

        stubs = []
        for instance, net, way, channel in placement.plan:
            dx, dy = placed[instance.name]
            stubs.append(Stub(net, way.x + dx, way.y + dy, channel, way.up))
            if way.layer != "met2":
                _draw_via(cell, way.layer, way.x + dx, way.y + dy, way.wide)

        # tracks: order within each channel so that crossing stubs don't meet
        spines = self._spine_nets(channels)
        tracks = {}
        for index, nets in enumerate(channels):
            if not nets:
                continue
            order = self._order(index, [stub for stub in stubs if stub.channel == index], nets)
            low, _ = placement.channel_boxes[index]
            for place, net in enumerate(order):
                centre = low + WIRE // 2 + place * PITCH + (EDGE_MARGIN if index == 0 and self.straps else MARGIN)
                tracks[index, net] = centre

        ending = [net for net in spines if net not in placement.spines]
        spine_x = {net: placement.right + self.gap + WIRE // 2 + place * PITCH for place, net in enumerate(ending)}
        spine_x.update(placement.spines)
        end = max([placement.right, *(x + WIRE // 2 for x in spine_x.values())])
        for net in self._strapped("right"):
            placement.bands[net] = (end + STRAP_GAP, end + STRAP_GAP + STRAP)
            end += STRAP_GAP + STRAP
        reaching = {}
        for stub in stubs:
            reaching.setdefault((stub.channel, stub.net), []).append(stub.x)
        track_rects = {}
        for (index, net), centre in tracks.items():
            xs = list(reaching[index, net])
            if net in spine_x:
                xs.append(spine_x[net])
            if net in placement.bands:
                xs.append(sum(placement.bands[net]) // 2)
            end = WIRE // 2 + rules.met1_via_end
            start, stop = min(xs) - end, max(xs) + end
            if net in self.description.ports and stop - start < PORT_LENGTH:
                room = (PORT_LENGTH - (stop - start)) // 2 // rules.grid * rules.grid
                start, stop = start - room, stop + room
            rect = Rect(start, centre - WIRE // 2, stop, centre + WIRE // 2)
            track_rects[index, net] = cell.box("met1", rect)
        placement.tracks.update(track_rects)

        # a stub whose via would crowd one already on its track joins that via on met2
        vias = {}
        for stub in stubs:
            centre = tracks[stub.channel, stub.net]
            end = centre + (rules.via // 2 + rules.met2_via_end) * (1 if stub.up else -1)
            cell.box("met2", _stub_rect(stub.x, stub.y, end))
            placed_vias = vias.setdefault((stub.channel, stub.net), [])
            near = [x for x in placed_vias if abs(x - stub.x) < rules.via + rules.via_space]
            if near:
                if near[0] != stub.x:
                    cell.box("met2", Rect(min(near[0], stub.x) - WIRE // 2, centre - WIRE // 2,
                                          max(near[0], stub.x) + WIRE // 2, centre + WIRE // 2))
                continue
            self._via(cell, stub.x, centre)
            placed_vias.append(stub.x)

        for net, x in spine_x.items():
            centres = [centre for (index, found), centre in tracks.items() if found == net]
            end = rules.via // 2 + rules.met2_via_end
            cell.box("met2", Rect(x - WIRE // 2, min(centres) - end, x + WIRE // 2, max(centres) + end))
            for centre in centres:
                self._via(cell, x, centre)

        # single pins straight out through the outer channel, pinned at the edge
        for instance, net, way in placement.edges:
            dx, dy = placed[instance.name]
            x, y = way.x + dx, way.y + dy
            if way.layer != "met2":
                _draw_via(cell, way.layer, x, y, way.wide)
            edge = placement.top if way.up else 0
            cell.box("met2", _stub_rect(x, y, edge))
            inner = edge - EDGE_PIN if way.up else edge + EDGE_PIN
            if abs(inner - edge) > abs(y - edge):
                inner = y
            cell.pin("met2", net, _stub_rect(x, inner, edge))

        # straps, then the other ports on their lowest track, or by a stub from it to the edge
        for net, (left, right) in placement.bands.items():
            self._strap(cell, net, left, right, placement.top,
                        [rect for (_, found), rect in track_rects.items() if found == net])
        for port in self.description.ports:
            if port in placement.bands or any(net == port for _, net, _ in placement.edges):
                continue
            found = sorted(index for index, net in track_rects if net == port)
            if not found:
                raise LayoutError(f"{self.description.name}: port {port} has no track")
            if self.straps:
                self._to_edge(cell, placement, port, found)
            else:
                cell.pin("met1", port, track_rects[found[0], port])
        return cell

    def _strapped(self, side):
        return [net for net, found in self.straps.items() if found == side]

    def _strap(self, cell, net, left, right, top, tracks):
        """A met4 strap pinned over the tile's height, each of the net's tracks stacked up into it."""
        if not tracks:
            raise LayoutError(f"{self.description.name}: strap {net} has no track to join")
        for track in tracks:
            centre = (track.bottom + track.top) // 2
            pad = Rect(left, centre - STACK // 2, right, centre + STACK // 2)
            met1_to_met2(cell, pad)
            met2_to_met3(cell, pad)
            met3_to_met4(cell, pad)
        cell.pin("met4", net, Rect(left, 0, right, top))

    def _to_edge(self, cell, placement, port, channels):
        """A met2 stub from the port's track in an outer channel straight to that edge, pinned there."""
        rules = self.rules
        last = len(placement.channels) - 1
        outer = [index for index in channels if index in (0, last)]
        if not outer:
            raise LayoutError(f"{self.description.name}: port {port} has tracks between rows only, "
                              f"so no stub reaches the edge")
        index = outer[0]
        track = placement.tracks[index, port]
        centre = (track.bottom + track.top) // 2
        up = index == last and index != 0
        edge = placement.top if up else 0
        reach = rules.via // 2 + rules.met2_via_end
        far = centre - reach if up else centre + reach
        low, high = sorted((edge, far))
        space = rules.met2_space
        others = cell.shapes("met2", Rect(track.left, low, track.right, high).grown(space))
        half = rules.via // 2 + rules.met1_via_end
        for x in _candidates(Rect(track.left, low, track.right, high), max(half, WIRE // 2), rules.grid):
            stub = _stub_rect(x, low, high)
            if any(_touch(stub.grown(space - 1), other) for other in others):
                continue
            cell.box("met2", stub)
            self._via(cell, x, centre)
            inner = edge - EDGE_PIN if up else edge + EDGE_PIN
            cell.pin("met2", port, _stub_rect(x, inner, edge))
            return
        raise LayoutError(f"{self.description.name}: no clear met2 way from the track of {port} "
                          f"to the {'top' if up else 'bottom'} edge")

    def draw(self, name=None):
        return self.route(self.place(name))

    def _via(self, cell, x, y):
        rules = cell.rules
        cuts(cell, "via", Rect.centred(x, y, rules.via, rules.via, rules.grid), rules.via, rules.via_space)

    def _spine_nets(self, channels):
        """Nets with tracks in more than one channel; a strap joins its own net's tracks instead."""
        seen = {}
        for nets in channels:
            for net in nets:
                seen[net] = seen.get(net, 0) + 1
        ordered = []
        for nets in channels:
            for net in nets:
                if seen[net] > 1 and net not in ordered and net not in self.straps:
                    ordered.append(net)
        return ordered

    def _order(self, index, stubs, nets):
        """Tracks bottom to top: a stub from above must end above a crossing stub from below.

        Among the tracks free to go next, the lowest rank goes first.
        """
        reach = WIRE + self.rules.met2_space
        above = {net: set() for net in nets}     # net -> nets whose tracks must lie below it
        for upper in stubs:
            if upper.up:
                continue
            for lower in stubs:
                if not lower.up or lower.net == upper.net:
                    continue
                if abs(upper.x - lower.x) < reach:
                    above[upper.net].add(lower.net)
        for first in stubs:
            for second in stubs:
                if first is not second and first.up == second.up and first.net != second.net \
                        and abs(first.x - second.x) < reach:
                    raise LayoutError(f"{self.description.name}: stubs of {first.net} and {second.net} "
                                      f"meet in channel {index} at x = {first.x}")
        order, done = [], set()
        while len(order) < len(nets):
            ready = sorted((net for net in nets if net not in done and above[net] <= done), key=self.rank)
            if not ready:
                knot = sorted(net for net in nets if net not in done)
                raise LayoutError(f"{self.description.name}: stubs of {', '.join(knot)} cross each other "
                                  f"in channel {index}")
            order.append(ready[0])
            done.add(ready[0])
        return order


def tile(drawing, description, rows, cells, gap=GAP, edge=True, beside=False, straps=None, rank=None):
    """Draw the description's instances in rows and join their nets; returns the cell.

    edge False gives every port a track. beside True stands a net's
    spine right after its last instance, so that the tracks of one column
    of a tile don't run on over the columns after it. straps maps supply
    ports to the edge, left or right, of their strap. rank, a function of
    a net, orders the tracks of a channel bottom up where crossings allow.
    """
    return Tile(drawing, description, rows, cells, gap, edge, beside, straps, rank).draw()


def children(drawing, description, drawers):
    """Draw each cell that the description instances, once; drawers maps cell names to modules."""
    cells = {}
    for instance in description.instances:
        name = instance.circuit.name
        if name in cells:
            continue
        if name not in drawers:
            raise LayoutError(f"{description.name}: no drawer for cell {name}")
        cells[name] = drawers[name].layout(drawing, instance.circuit)
    return cells
