# ----------------------------------------------------------------------
# column.py -- 1x4 readout column without its neuron
# ----------------------------------------------------------------------
"""The shared bias, the column's PSYN cell and four synapses on VMEM.

Synapse k takes its code on Sk_D1 to Sk_D3, bit 1 the LSB. The neuron
joins VMEM in the next step; until then the benches hold VMEM.
"""

from .. import tiler
from ..circuit import Circuit
from . import bias, psyn, synapse

SYNAPSES = 4
BITS = 3
DRAWERS = {"bias": bias, "psyn": psyn, "synapse": synapse}
ROWS = (("bias", "psyn", *(f"syn{index}" for index in range(SYNAPSES))),)


def code_ports():
    return [f"S{index}_D{bit}" for index in range(SYNAPSES) for bit in range(1, BITS + 1)]


def circuit(kit_name="sky130", assist=True):
    """The column; assist=False leaves out the PSYN slew assist (start-up study only)."""
    description = Circuit("column_1x4", ["VDD", "VSS", "EN", "VMEM", *code_ports()], kit_name)
    description.instance("bias", bias.circuit(kit_name), {"VDD": "VDD", "VSS": "VSS", "EN": "EN", "NREF": "NREF"})
    description.instance("psyn", psyn.circuit(kit_name, assist), {port: port for port in psyn.PORTS})
    cell = synapse.circuit(kit_name)
    for index in range(SYNAPSES):
        nets = {"VDD": "VDD", "VSS": "VSS", "PSYN": "PSYN", "OUT": "VMEM"}
        nets.update({f"D{bit}": f"S{index}_D{bit}" for bit in range(1, BITS + 1)})
        description.instance(f"syn{index}", cell, nets)
    return description


def layout(drawing, description=None):
    description = description or circuit(drawing.kit.name)
    return tiler.tile(drawing, description, ROWS, tiler.children(drawing, description, DRAWERS))
