# ----------------------------------------------------------------------
# bias.py -- delta VBE over R bias with start-up and enable
# ----------------------------------------------------------------------
"""The shared bias: Q1 and Q2 in the pnp centroid, R, the pair M1 and M2,
the lvt mirror M3 and M4, and the control cell.

M4, the mirror's diode-connected input on PBIAS, carries branch B
through M2 and R into the eight Q2 emitters; M3 copies it into M1,
diode-connected on NBIAS, over Q1. The control cell holds the NREF copy,
the enable switches and the start-up path (bias_control.py). A tile's
bias takes its count of NREF units, which repeats only that copy.
"""

from .. import tiler
from ..circuit import Circuit, units as whole
from ..primitives import mirror, pair, pnp_centroid, res_array
from . import bias_control

PORTS = ["VDD", "VSS", "EN", "NREF"]
DRAWERS = {"mirror": mirror, "pair": pair, "res_array": res_array, "pnp_centroid": pnp_centroid,
           "bias_control": bias_control}
ROWS = (("pnp", "res", "control"), ("pair", "mirror"))    # bottom row first


def name(units=1):
    return "bias" if whole(units, "the NREF units") == 1 else f"bias_nref{units}"


def circuit(kit_name="sky130", units=1):
    description = Circuit(name(units), PORTS, kit_name)
    description.instance("mirror", mirror.circuit(kit_name=kit_name),
                         {"VDD": "VDD", "IN": "PBIAS", "OUT": "NBIAS"})
    description.instance("pair", pair.circuit(kit_name=kit_name),
                         {"G": "NBIAS", "DA": "NBIAS", "DB": "PBIAS", "SA": "E1", "SB": "RT", "VSS": "VSS"})
    description.instance("res", res_array.circuit(kit_name=kit_name), {"A": "RT", "B": "E2", "VSS": "VSS"})
    description.instance("pnp", pnp_centroid.circuit(kit_name=kit_name), {"E1": "E1", "E2": "E2", "VSS": "VSS"})
    description.instance("control", bias_control.circuit(kit_name, units),
                         {port: port for port in bias_control.PORTS})
    return description


def layout(drawing, description=None):
    description = description or circuit(drawing.kit.name)
    drawers = DRAWERS | {instance.circuit.name: bias_control for instance in description.instances
                         if instance.name == "control"}
    return tiler.tile(drawing, description, ROWS, tiler.children(drawing, description, drawers))
