# ----------------------------------------------------------------------
# psyn.py -- column PSYN diode, sink and slew assist
# ----------------------------------------------------------------------
"""The column's diode of ten synapse units, its sink on NREF and a slew assist.

While EN is low, MPU holds PSYN at VDD, so every synapse is off. Once
EN rises the sink MSK, a copy of the bias's NREF diode, draws PSYN down
to its operating point. The assist MAS, twice the sink, joins it while
the detector unit in the middle of the row carries less than MAN, a
twentieth of the sink, that is while PSYN is still well above its
operating point; then X rises and MAW lets go. A tile repeats MAS and
MAW by its count of assist units, one for every four synapses on PSYN
(tile.py).
"""

import re

from ..circuit import units as whole
from ..geometry import Rect
from ..primitives import bank
from ..primitives.bank import BUS_SPACE, CLEARANCE
from ..primitives.guard_ring import WIDTH, ring
from .loose import LANDING, Strip, check_pins, copies, drop, named, repeated, supply_side, units_of

UNIT = bank.UNIT
DIODE_UNITS = 10
PORTS = ["VDD", "VSS", "EN", "NREF", "PSYN"]

# one row of synapse units: the diode, with the detector unit in the middle
HALF = ("diode",) * (DIODE_UNITS // 2)
ROW = ("dummy", *HALF, "detector", *HALF, "dummy")
ROLES = {"dummy": ("VDD", "VDD", "VDD"), "diode": ("PSYN", "PSYN", "VDD"), "detector": ("X", "PSYN", "VDD")}

# name, kind, drain, gate, source, w, l (nm)
DEVICES = (
    ("MSK", "nfet_01v8", "PSYN", "NREF", "VSS",  4000,  4000),   # sink, a copy of the NREF diode
    ("MPU", "pfet_01v8", "PSYN", "EN",   "VDD",   500,   500),   # PSYN to VDD while EN is low
    ("MAN", "nfet_01v8", "X",    "NREF", "VSS",   500, 10000),   # detector load
    ("MXR", "nfet_01v8", "X",    "ENB",  "VSS",   500,   500),   # X to VSS while EN is low
    ("MXP", "pfet_01v8", "XB",   "X",    "VDD",   500,   500),   # X inverter
    ("MXN", "nfet_01v8", "XB",   "X",    "VSS",   500,   500),
    ("MEP", "pfet_01v8", "ENB",  "EN",   "VDD",   500,   500),   # EN inverter
    ("MEN", "nfet_01v8", "ENB",  "EN",   "VSS",   500,   500),
    ("MAS", "nfet_01v8", "PSYN", "NREF", "AS",   4000,  2000),   # assist
    ("MAW", "nfet_01v8", "AS",   "XB",   "VSS",  1000,   500),   # assist switch
)


ASSIST = ("MAN", "MXR", "MXP", "MXN", "MEP", "MEN", "MAS", "MAW")
SCALED = ("MAS", "MAW")    # repeated for each assist unit


def name(units=1):
    return "psyn" if whole(units, "the assist units") == 1 else f"psyn_assist{units}"


def nref_gate_area(units=1, kit_name="sky130"):
    """Gate area that the cell puts on NREF, nm2: the sink, the detector load and the assist's units."""
    return sum(device.w * device.l for device in circuit(kit_name, units=units).devices if device.g == "NREF")


def circuit(kit_name="sky130", assist=True, units=1):
    """The cell with MAS and MAW each repeated units times;
    without the assist (a schematic for the start-up study only), the
    detector's slot is a dummy and the assist's devices are left out."""
    kind, w, l = UNIT
    row = ROW if assist else tuple("dummy" if role == "detector" else role for role in ROW)
    description = bank.row_circuit(name(units), PORTS, row, ROLES, kind, w, l, kit_name)
    kept = [device for device in DEVICES if assist or device[0] not in ASSIST]
    description.transistors(repeated(kept, SCALED, units))
    return description


# ---------------------------------------------------------------- layout

LOWER = ("MAN", "MSK", "MAS", "MAW", "MXN", "MEN", "MXR")   # nfets, left to right, the assist's copies after MAW
FLIPPED = ("MAS", "MAW", "MXN")                            # source on the right
UPPER = {"MPU": "PSYN", "MXP": "XB", "MEP": "ENB"}          # pfets under the row, by drain
SUPPLY_PINS = {"VDD": 2000, "VSS": 5000}                   # nm, from the row's left end


def layout(drawing, description=None):
    description = description or circuit()
    units = sorted((device for device in description.devices if re.fullmatch(r"M\d+", device.name)),
                   key=lambda device: int(device.name[1:]))
    assists = units_of(description, "MAS")
    added = [name for pair in zip(copies("MAW", assists), copies("MAS", assists)) for name in pair]
    lower_names = [*LOWER[:LOWER.index("MAW") + 1], *added, *LOWER[LOWER.index("MAW") + 1:]]
    devices = named(description, [*lower_names, *UPPER, *(unit.name for unit in units)])
    nfets = [devices[name] for name in lower_names]
    pfets = [devices[name] for name in UPPER]
    cell, rules = drawing.cell(description.name), drawing.kit.rules
    found = {}

    # pfets under the row's buses, each drain on its net's drop
    # the column's strip is centred under the row and the assist's copies widen it to the left, because
    # EN and X must still land on the row's buses on the right
    def below(row):
        width = Strip(cell, [devices[name] for name in LOWER], 0, FLIPPED).right
        shift = Strip(cell, nfets, 0, FLIPPED).right - width
        left = (row.left + row.right - width) // 2 // rules.grid * rules.grid - shift
        lower = Strip(cell, nfets, left, FLIPPED)
        places = _places(lower, row)
        upper = Strip.aligned(cell, pfets, [places[net][0] for net in UPPER.values()], supply="VDD")
        upper.plan(places, {net: row.buses[net] for net in ("EN", "X")})
        y = row.bottom - BUS_SPACE - upper.gate_top
        upper.place(y - y % rules.grid)
        found.update(lower=lower, upper=upper, places=places, shift=shift)
        return upper.bottom

    row = bank.draw_row(cell, units, extra=["EN"], below=below)
    lower, upper, places = found["lower"], found["upper"], found["places"]
    upper.route(row.inner.bottom - rules.li_width)

    # nfets in a p+ ring under the n+ ring
    lower.plan(places)
    p_outer_top = row.outer.bottom - rules.nwell_ntap - rules.nwell_ptap - rules.implant_enclosure
    p_inner_top = p_outer_top - WIDTH
    y = p_inner_top - BUS_SPACE - lower.height
    lower.place(y - y % rules.grid)
    left, right = lower.extent
    inner = Rect(left - CLEARANCE, lower.bottom - BUS_SPACE, right + CLEARANCE, p_inner_top)
    ring(cell, inner, "p", "VSS")
    lower.route(inner.bottom - rules.li_width)

    # drops between the rings
    for x in places["X"]:
        drop(cell, x, [row.buses["X"], *lower.landings("X", x)])
    for net in ("XB", "ENB"):
        x = places[net][0]
        drop(cell, x, [*upper.landings(net, x), *lower.landings(net, x)])

    # pins up to the top edge
    top = cell.bbox.top
    for net in ("PSYN", "NREF", "EN"):
        x = places[net][0]
        buses = [row.buses[net]] if net in row.buses else []
        drop(cell, x, [*buses, *upper.landings(net, x), *lower.landings(net, x)], top, net)
    moved = {"VDD": 0, "VSS": found["shift"]}    # VSS keeps its place left of the sink on the wider ring
    for net, offset in SUPPLY_PINS.items():
        drop(cell, row.left + offset - moved[net], [supply_side(cell, net)], top, net)
    check_pins(cell, description.ports)
    return cell


def _places(lower, row):
    """x of the drops of each net, pins among them; X has three, joined by its bus."""
    return {
        "PSYN": [(lower.x("MSK", "d") + lower.x("MAS", "d")) // 2],
        "NREF": [lower.x("MSK", "g")],
        "EN":   [lower.x("MEN", "g")],
        "X":    [lower.x("MAN", "d"), lower.x("MXN", "g"), min(lower.x("MXR", "d"), row.right - LANDING)],
        "XB":   [(lower.x("MAW", "g") + lower.x("MXN", "d")) // 2],
        "ENB":  [(lower.x("MEN", "d") + lower.x("MXR", "g")) // 2],
    }
