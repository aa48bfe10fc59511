# ----------------------------------------------------------------------
# neuron.py -- MiM integrate-and-fire neuron
# ----------------------------------------------------------------------
"""C_int on VMEM, a starved trip detector, a timed reset and SPIKE.

MP1 and MN1 form the first inverter, starved by the long devices MPS
(gate on VSS) and MNS (gate on EN), so that its crossbar current stays
at a few hundred nA at most while VMEM ramps through the threshold. Once X falls past the second inverter's threshold,
Y turns MNF on, which with MNI (gated by VMEM) pulls X further down. Y
then empties Z through MND and R rises, so MNR discharges VMEM. X
returns high, Y falls, and Z is recharged only through the long MPD1
into MCZ, an lvt PMOS capacitor that stays inverted from 0 to about
1.1 V, so that the drawn 2/14 gate rather than the wiring sets the
reset pulse. MNE holds VMEM at VSS while EN is low. SPIKE is R
buffered.
"""

import math

from ..circuit import Circuit
from ..geometry import Rect
from ..layout import LayoutError
from ..primitives import mim_array
from ..primitives.bank import BUS_SPACE, CLEARANCE
from ..primitives.guard_ring import WIDTH, ring
from ..wires import cuts, met2_to_met3, via_to_met2
from .loose import Strip, check_pins, drop, named, supply_side

PORTS = ["VDD", "VSS", "EN", "VMEM", "SPIKE"]

# name, kind, drain, gate, source, w, l (nm)
DEVICES = (
    ("MPS",  "pfet_01v8", "A",     "VSS",  "VDD",  500,  4000),   # first inverter, starved
    ("MP1",  "pfet_01v8", "X",     "VMEM", "A",   1000,  2000),
    ("MN1",  "nfet_01v8", "X",     "VMEM", "B",    500,  8000),
    ("MNS",  "nfet_01v8", "B",     "EN",   "VSS",  500,  8000),
    ("MP2",  "pfet_01v8", "Y",     "X",    "VDD",  500,   250),   # regenerative stage
    ("MN2",  "nfet_01v8", "Y",     "X",    "VSS",  500,   150),
    ("MNF",  "nfet_01v8", "X",     "Y",    "F",    500,   500),
    ("MNI",  "nfet_01v8", "F",     "VMEM", "VSS",  500,   500),
    ("MPD1", "pfet_01v8", "Z",     "VSS",  "VDD",  500,  4000),   # delay: slow recharge of Z
    ("MND",  "nfet_01v8", "Z",     "Y",    "VSS", 2000,   150),
    ("MCZ",  "pfet_01v8_lvt", "VDD", "Z",  "VDD", 2000, 14000),
    ("MP4",  "pfet_01v8", "R",     "Z",    "VDD",  500,  2000),
    ("MN4",  "nfet_01v8", "R",     "Z",    "VSS",  500,  2000),
    ("MNR",  "nfet_01v8", "VMEM",  "R",    "VSS", 1000,   500),   # reset
    ("MNE",  "nfet_01v8", "VMEM",  "ENB",  "VSS",  500,   500),   # reset while EN is low
    ("MPE",  "pfet_01v8", "ENB",   "EN",   "VDD",  500,   250),
    ("MNN",  "nfet_01v8", "ENB",   "EN",   "VSS",  500,   150),
    ("MP5",  "pfet_01v8", "RB",    "R",    "VDD",  500,   250),   # SPIKE buffer
    ("MN5",  "nfet_01v8", "RB",    "R",    "VSS",  500,   150),
    ("MP6",  "pfet_01v8", "SPIKE", "RB",   "VDD", 1000,   250),
    ("MN6",  "nfet_01v8", "SPIKE", "RB",   "VSS",  500,   150),
)


def circuit(kit_name="sky130"):
    description = Circuit("neuron", PORTS, kit_name)
    description.instance("cint", mim_array.circuit(kit_name=kit_name), {"TOP": "VMEM", "BOT": "VSS"})
    description.transistors(DEVICES)
    return description


# ---------------------------------------------------------------- layout

LOWER = ("MNS", "MN1", "MNF", "MNI", "MN2", "MND", "MN4", "MN5", "MN6", "MNN", "MNE", "MNR")
UPPER = ("MPS", "MP1", "MP2", "MCZ", "MPD1", "MP4", "MP5", "MP6", "MPE")
PINS = ("VMEM", "EN", "SPIKE", "VSS", "VDD")
PITCH = 1200         # nm, least distance between the centre lines of two drops
MIM_GAP = 1500       # nm, ring to the capacitor's bottom plate


def layout(drawing, description=None):
    description = description or circuit(drawing.kit.name)
    devices = named(description, [*LOWER, *UPPER])
    cell, rules = drawing.cell(description.name), drawing.kit.rules
    lower = Strip(cell, [devices[name] for name in LOWER], 0)
    upper = Strip(cell, [devices[name] for name in UPPER], 0, supply="VDD")
    places = _places(lower, upper)
    lower.plan(places)
    upper.plan(places)
    left = min(lower.extent[0], upper.extent[0]) - CLEARANCE
    right = max(lower.extent[1], upper.extent[1]) + CLEARANCE

    # p+ ring around the nfets
    lower.place(0)
    p_inner = Rect(left, lower.bottom - BUS_SPACE, right, lower.top + BUS_SPACE)
    p_outer = ring(cell, p_inner, "p", "VSS")
    lower.route(p_inner.bottom - rules.li_width)

    # n+ ring around the pfets
    n_inner_bottom = p_outer.top + rules.implant_enclosure + rules.nwell_ptap + rules.nwell_ntap + WIDTH
    y = n_inner_bottom + BUS_SPACE + upper.depth
    upper.place(y + (-y) % rules.grid)
    n_inner = Rect(left, n_inner_bottom, right, upper.top + BUS_SPACE)
    n_outer = ring(cell, n_inner, "n", "VDD")
    upper.route(n_inner.bottom - rules.li_width)

    # C_int right of the rings, its bottom plate on the p+ ring
    capacitor = _capacitor(drawing, description)
    shift = capacitor.bbox
    x = n_outer.right + rules.nwell_ntap + MIM_GAP - shift.left
    plate = capacitor.terminal("BOT", "met3")[0][1]
    y = p_outer.bottom + WIDTH // 2 - (plate.bottom + plate.top) // 2
    mim = cell.place(capacitor, x + (-x) % rules.grid, y - y % rules.grid)
    _bottom_plate(cell, mim.box("BOT", "met3"), p_outer)

    # drops between the rings
    for net in ("X", "Y", "Z", "R", "RB", "ENB"):
        x = places[net][0]
        drop(cell, x, [*upper.landings(net, x), *lower.landings(net, x)])

    # pins up to the top edge
    top = cell.bbox.top
    for net in ("VMEM", "EN", "SPIKE"):
        x = places[net][0]
        drop(cell, x, [*upper.landings(net, x), *lower.landings(net, x)], top, net)
    x = places["VSS"][0]
    drop(cell, x, [*upper.landings("VSS", x), _side(cell, "VSS", p_outer.top)], top, "VSS")
    drop(cell, places["VDD"][0], [supply_side(cell, "VDD")], top, "VDD")
    _top_plate(cell, mim.box("TOP", "met4"), places["VMEM"][0])
    check_pins(cell, description.ports)
    return cell


def _capacitor(drawing, description):
    (instance,) = description.instances
    return mim_array.layout(drawing, instance.circuit)


def _places(lower, upper):
    """x of the drop of each net, pins among them, at least PITCH apart."""
    wanted = {
        "VSS":   upper.x("MPS", "g"),
        "X":     lower.x("MNF", "d"),
        "VMEM":  lower.x("MNI", "g"),
        "Y":     lower.x("MN2", "d"),
        "Z":     lower.x("MND", "d"),
        "R":     lower.x("MN4", "d"),
        "RB":    lower.x("MN5", "d"),
        "SPIKE": lower.x("MN6", "d"),
        "ENB":   lower.x("MNN", "d"),
        "EN":    lower.x("MNN", "g"),
        "VDD":   upper.x("MPE", "s"),
    }
    places, last = {}, None
    for net, x in sorted(wanted.items(), key=lambda item: item[1]):
        if last is not None and x < last + PITCH:
            x = last + PITCH
        places[net] = [x]
        last = x
    return places


def _side(cell, net, top):
    """The ring side of a net whose top edge is at top."""
    for _, rect in cell.terminal(net, "met1"):
        if rect.top == top and rect.width > rect.height:
            return rect
    raise LayoutError(f"{cell.name}: no top side of the {net} ring at y = {top}")


def _bottom_plate(cell, plate, p_outer):
    """met3 plate down to met2, across to the ring's right side and down to it."""
    rules = cell.rules
    height = rules.via2 + 2 * max(rules.met2_via2_end, rules.met3_via2, rules.met2_via)
    band = Rect(p_outer.right - WIDTH, plate.bottom, plate.right, plate.bottom + height)
    met2_to_met3(cell, band.with_x(plate.left, plate.right))
    cell.box("met2", band)
    via_to_met2(cell, p_outer.right - WIDTH // 2, (band.bottom + band.top) // 2)


def _top_plate(cell, strap, x):
    """met4 from the plate's strap across to the VMEM drop, down through via3 and via2 onto it."""
    rules = cell.rules
    size = max(rules.via2 + 2 * rules.met3_via2, rules.via3 + 2 * rules.met3_via3_end, math.isqrt(rules.met3_area))
    size += -size % (2 * rules.grid)
    y = (strap.bottom + strap.top) // 2
    pad = Rect.centred(x, y, size, size, rules.grid)
    cell.box("met4", Rect(pad.left, strap.bottom, strap.right, strap.top))
    cell.box("met3", pad)
    cuts(cell, "via2", pad.grown(-rules.met3_via2), rules.via2, rules.via2_space)
    cuts(cell, "via3", pad.grown(-rules.met3_via3_end), rules.via3, rules.via3_space)
