# ----------------------------------------------------------------------
# synapse.py -- 3-bit current synapse on a PSYN gate line
# ----------------------------------------------------------------------
"""The bank's row of units without its reference, switched onto OUT.

Each bit's units drain onto an inner bus (N1 to N3). A pfet switch of
L = 0.5 um joins that bus to OUT while its gate XBk is low, and a local
inverter makes XBk from the code bit Dk, so a high bit sources current.
The switches and the inverters' pfets sit under the buses inside the n+
ring; the inverters' nfets sit in a p+ ring below.
"""

from ..circuit import Circuit
from ..geometry import Rect
from ..primitives import bank, mos
from ..primitives.guard_ring import WIDTH, ring
from ..wires import join_bus, path, stack, via_to_met2

SWITCH = ("pfet_01v8", 500, 500)
PULL_UP = ("pfet_01v8", 500, 500)
PULL_DOWN = ("nfet_01v8", 500, 500)
DRAINS = {1: "N1", 2: "N2", 4: "N3"}
WIRE = 150          # nm, met2 routing width
PAD_GAP = 200       # nm, from a gate pad to the nearest bus
CODE_JOG = 700      # nm, from a pull-down's gate to its code pin
PIN_WIDTH = 300     # nm, code pins on met2


def circuit(kit_name="sky130"):
    description = Circuit("synapse", ["VDD", "VSS", "PSYN", "D1", "D2", "D3", "OUT"], kit_name)
    bank.add_units(description, bank.ROW, "PSYN", DRAINS)
    for bit in (1, 2, 3):
        description.mos(f"MS{bit}", SWITCH[0], "OUT", f"XB{bit}", f"N{bit}", "VDD", *SWITCH[1:])
        description.mos(f"MP{bit}", PULL_UP[0], f"XB{bit}", f"D{bit}", "VDD", "VDD", *PULL_UP[1:])
        description.mos(f"MN{bit}", PULL_DOWN[0], f"XB{bit}", f"D{bit}", "VSS", "VSS", *PULL_DOWN[1:])
    return description


def _cells(drawing, devices):
    """Drawn cells of the switch, pull-up and pull-down, from the description."""
    found = {}
    for role in ("MS", "MP", "MN"):
        device = devices[f"{role}1"]
        found[role] = mos.draw(drawing, device.kind, device.w, device.l)
    return found


def layout(drawing, description=None):
    description = description or circuit()
    cell, rules = drawing.cell(description.name), drawing.kit.rules
    devices = {device.name: device for device in description.devices}
    units = [device for device in description.devices if device.name[1:].isdigit()]
    drawn = _cells(drawing, devices)
    placed = {}

    # switches and pull-ups under the buses
    def below(row):
        pull_up, switch = drawn["MP"], drawn["MS"]
        gate = pull_up.terminal("g", "li")[0][1]
        length = pull_up.terminal("diff", "diff")[0][1].width
        width = switch.terminal("diff", "diff")[0][1].height
        pad_top = gate.centre[1] + stack_height(rules) / 2
        y = row.bottom - PAD_GAP - int(pad_top)
        y -= y % rules.grid
        step = length + rules.diff_space
        x = row.left + step
        for bit in (1, 2, 3):
            placed[f"MP{bit}"] = cell.place(pull_up, x, y)
            placed[f"MS{bit}"] = cell.place(switch, x + step, y + width, mirror=True)
            x += 2 * step
        for bit in (1, 2, 3):
            switch_placed = placed[f"MS{bit}"]
            source = switch_placed.box("s", "li")
            bus = row.buses[f"N{bit}"]
            pads = [stack(cell, *source.centre), via_to_met2(cell, source.centre[0], bus.centre[1])]
            path(cell, "met2", [pads[0].centre, pads[1].centre], WIRE)
            join_bus(cell, switch_placed.box("d", "li"), row.buses["OUT"])
        diffs = [one.box("diff", "diff") for one in placed.values()]
        cell.box("psdm", Rect(diffs[0].left, diffs[0].bottom, diffs[-1].right, diffs[0].top)
                 .grown(rules.implant_enclosure))
        return min(one.bbox.bottom for one in placed.values())

    row = bank.draw_row(cell, units, extra=["OUT"], below=below)
    for bit in (1, 2, 3):
        source = placed[f"MP{bit}"].box("s", "li")
        cell.box("li", source.with_y(row.inner.bottom - rules.li_width, source.top))

    # pull-downs in a p+ ring under the n+ ring
    pull_down = drawn["MN"]
    gate = pull_down.terminal("g", "li")[0][1]
    p_outer_top = row.outer.bottom - rules.nwell_ntap - rules.nwell_ptap - rules.implant_enclosure
    p_inner_top = p_outer_top - WIDTH
    y = p_inner_top - bank.CLEARANCE - int(gate.centre[1] + stack_height(rules) / 2)
    y -= y % rules.grid
    for bit in (1, 2, 3):
        placed[f"MN{bit}"] = cell.place(pull_down, placed[f"MP{bit}"].box("diff", "diff").left, y)
    lower = [placed[f"MN{bit}"] for bit in (1, 2, 3)]
    inner = Rect(lower[0].bbox.left, lower[0].bbox.bottom, lower[-1].bbox.right, p_inner_top)
    inner = inner.with_x(inner.left - bank.CLEARANCE, inner.right + bank.CLEARANCE)
    inner = inner.with_y(inner.bottom - bank.CLEARANCE, inner.top)
    ring(cell, inner, "p", "VSS")
    for one in lower:
        source = one.box("s", "li")
        cell.box("li", source.with_y(inner.bottom - rules.li_width, source.top))

    # code inputs and switch gates on met2
    codes = {}
    for bit in (1, 2, 3):
        up, down, switch = placed[f"MP{bit}"], placed[f"MN{bit}"], placed[f"MS{bit}"]
        code = [stack(cell, *one.box("g", "li").centre) for one in (up, down)]
        path(cell, "met2", [code[0].centre, code[1].centre], WIRE)
        codes[bit] = code[1]

        drain_x = up.box("d", "li").centre[0]
        top = stack(cell, drain_x, up.box("d", "li").centre[1])
        bottom = stack(cell, drain_x, down.box("d", "li").centre[1])
        gate_pad = stack(cell, *switch.box("g", "li").centre)
        path(cell, "met2", [top.centre, bottom.centre], WIRE)
        path(cell, "met2", [gate_pad.centre, (drain_x, gate_pad.centre[1])], WIRE)

    # code pins: left of the pull-down, clear of its drain, down to the bottom edge
    bottom = cell.bbox.bottom
    for bit, pad in codes.items():
        x, y = pad.centre
        lane = int(x) - CODE_JOG
        path(cell, "met2", [(x, y), (lane, y)], WIRE)
        cell.pin("met2", f"D{bit}", Rect(lane - PIN_WIDTH // 2, bottom, lane + PIN_WIDTH // 2, int(y) + WIRE // 2))

    for net in ("PSYN", "OUT"):
        cell.pin("met1", net, row.buses[net])
    cell.pin("met1", "VDD", cell.terminal("VDD", "met1")[0][1])
    cell.pin("met1", "VSS", cell.terminal("VSS", "met1")[0][1])
    return cell


def stack_height(rules):
    return rules.via + 2 * max(rules.met1_via, rules.met2_via)
