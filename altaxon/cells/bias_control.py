# ----------------------------------------------------------------------
# bias_control.py -- reference copy, enable switches and start-up
# ----------------------------------------------------------------------
"""The devices of the bias outside its primitives.

MC, the half-size lvt copy of M4, feeds the NMOS diode MR, whose gate
line NREF is shared with every column's sink. A tile repeats MC and MR
by its count of NREF units, so that NREF keeps its voltage and charges
that many times faster (tile.py). While EN is low, MPB holds
PBIAS at VDD, MNB and MNR hold NBIAS and NREF at VSS, MSE cuts the
start-up path and MPY charges Y. Once EN rises, MSU pulls PBIAS down
until NBIAS turns MDT on, which empties Y; at the operating point Y
sits at VSS and the path carries no current. Y has no pull-up while EN
is high, so the start-up acts only when EN rises with VDD already up.
"""

from ..circuit import Circuit, units as whole
from ..geometry import Rect
from ..primitives import mos
from ..primitives.bank import BUS_SPACE, CLEARANCE
from ..primitives.guard_ring import WIDTH, ring
from .loose import GAP, Strip, check_pins, copies, drop, named, repeated, supply_side, units_of

PORTS = ["VDD", "VSS", "EN", "PBIAS", "NBIAS", "NREF"]

# name, kind, drain, gate, source, w, l (nm)
DEVICES = (
    ("MC",  "pfet_01v8_lvt", "NREF",  "PBIAS", "VDD", 1000, 8000),   # half-size copy of M4
    ("MR",  "nfet_01v8",     "NREF",  "NREF",  "VSS", 4000, 4000),   # NMOS diode of NREF
    ("MIP", "pfet_01v8",     "ENB",   "EN",    "VDD",  500,  500),   # EN inverter
    ("MIN", "nfet_01v8",     "ENB",   "EN",    "VSS",  500,  500),
    ("MPB", "pfet_01v8",     "PBIAS", "EN",    "VDD",  500,  500),   # PBIAS to VDD while EN is low
    ("MNB", "nfet_01v8",     "NBIAS", "ENB",   "VSS",  500,  500),   # NBIAS to VSS while EN is low
    ("MNR", "nfet_01v8",     "NREF",  "ENB",   "VSS",  500,  500),   # NREF to VSS while EN is low
    ("MPY", "pfet_01v8",     "Y",     "EN",    "VDD",  500,  500),   # charges Y while EN is low
    ("MDT", "nfet_01v8",     "Y",     "NBIAS", "VSS",  500, 1000),   # empties Y once NBIAS rises
    ("MSU", "nfet_01v8",     "PBIAS", "Y",     "SU",   500, 4000),   # weak start-up pull-down
    ("MSE", "nfet_01v8",     "SU",    "EN",    "VSS",  500,  500),
)


SCALED = ("MC", "MR")    # repeated for each NREF unit


def name(units=1):
    units = whole(units, "the NREF units")
    return "bias_control" if units == 1 else f"bias_control_nref{units}"


def circuit(kit_name="sky130", units=1):
    """The cell with MC and MR each repeated units times."""
    description = Circuit(name(units), PORTS, kit_name)
    description.transistors(repeated(DEVICES, SCALED, units))
    return description


# ---------------------------------------------------------------- layout

LOWER = ("MR", "MNR", "MIN", "MNB", "MDT", "MSE", "MSU")   # nfets, left to right
UPPER = {"MC": "NREF", "MIP": "ENB", "MPY": "Y", "MPB": "PBIAS"}   # pfets over their drains' drops
SUPPLY_PINS = {"VSS": 1500, "VDD": 13500}                 # nm, from the nfets' left end


def layout(drawing, description=None):
    description = description or circuit()
    units = units_of(description, "MR")
    lower_names = ["MR", *copies("MR", units), *LOWER[1:]]
    upper_names = [*reversed(copies("MC", units)), *UPPER]
    devices = named(description, [*lower_names, *upper_names])
    cell, rules = drawing.cell(description.name), drawing.kit.rules

    # nfets at the bottom, MR's copies beside it; pfets with their drains on the drops, MC's copies to its left
    lower = Strip(cell, [devices[name] for name in lower_names], 0)
    places = _places(lower)
    drains = [places["NREF"][0] - _pitch(drawing, devices["MC"]) * index for index in range(units - 1, 0, -1)]
    upper = Strip.aligned(cell, [devices[name] for name in upper_names],
                          [*drains, *(places[net][0] for net in UPPER.values())], supply="VDD")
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
    ring(cell, n_inner, "n", "VDD")
    upper.route(n_inner.bottom - rules.li_width)

    # drops between the rings
    for net in ("ENB", "Y"):
        x = places[net][0]
        drop(cell, x, [*upper.landings(net, x), *lower.landings(net, x)])

    # pins up to the top edge
    top = cell.bbox.top
    for net in ("NREF", "PBIAS", "EN", "NBIAS"):
        x = places[net][0]
        drop(cell, x, [*upper.landings(net, x), *lower.landings(net, x)], top, net)
    shift = {"VSS": 0, "VDD": _pitch(drawing, devices["MR"]) * (units - 1)}    # VDD stays right of MR's copies
    for net, offset in SUPPLY_PINS.items():
        drop(cell, lower.left + offset + shift[net], [supply_side(cell, net)], top, net)
    check_pins(cell, description.ports)
    return cell


def _pitch(drawing, device):
    """Diffusion width of a device and the gap to the next."""
    return mos.draw(drawing, device.kind, device.w, device.l).terminal("diff", "diff")[0][1].width + GAP


def _places(lower):
    """x of the drops of each net, pins among them."""
    return {
        "NREF":  [lower.x("MR", "d")],
        "NBIAS": [(lower.x("MNB", "d") + lower.x("MDT", "g")) // 2],
        "EN":    [lower.x("MSE", "g")],
        "PBIAS": [lower.x("MSU", "d")],
        "ENB":   [lower.x("MIN", "d")],
        "Y":     [lower.x("MDT", "d")],
    }
