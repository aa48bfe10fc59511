# ----------------------------------------------------------------------
# column.py -- 1x4 spiking readout column
# ----------------------------------------------------------------------
"""The shared bias, the column's PSYN cell, four synapses and the neuron.

Synapse k takes its code on Sk_D1 to Sk_D3, bit 1 the LSB. The synapse
outputs join on VMEM, the neuron's integration node, which is labelled
in the top cell so that benches can hold or ramp it.
"""

from .. import tiler
from ..circuit import Circuit
from . import bias, neuron, psyn, synapse

SYNAPSES = 4
BITS = 3
DRAWERS = {"bias": bias, "psyn": psyn, "synapse": synapse, "neuron": neuron}
ROWS = (("bias", "psyn", *(f"syn{index}" for index in range(SYNAPSES)), "neuron"),)
STRAPS = {"VDD": "left", "VSS": "right"}

# Tracks of a channel bottom up: the others, then these. VMEM lies between
# supplies, so PSYN and a top-level wire outside the edge keep off it.
TRACKS = ("PSYN", "VSS", "VMEM", "VDD")


def code_ports():
    return [f"S{index}_D{bit}" for index in range(SYNAPSES) for bit in range(1, BITS + 1)]


def directions():
    """Direction of every port for the hand-over views: input, output, inout, power or ground."""
    found = {"VDD": "power", "VSS": "ground", "EN": "input", "VMEM": "inout", "SPIKE": "output"}
    found.update({port: "input" for port in code_ports()})
    return found


def rank(net):
    """Place of a net's track in its channel; a tile's PSYN_k and VMEM_k go as PSYN and VMEM."""
    stem = net.split("_")[0]
    return TRACKS.index(stem) + 1 if stem in TRACKS else 0


def shielded():
    """Cells under met5 in the hand-over view: the bias nodes and VMEM."""
    return [bias.name(), psyn.name(), neuron.circuit().name]


def circuit(kit_name="sky130", assist=True):
    """The column; assist=False leaves out the PSYN slew assist (start-up study only)."""
    description = Circuit("column_1x4", ["VDD", "VSS", "EN", "VMEM", *code_ports(), "SPIKE"], kit_name)
    description.instance("bias", bias.circuit(kit_name), {"VDD": "VDD", "VSS": "VSS", "EN": "EN", "NREF": "NREF"})
    description.instance("psyn", psyn.circuit(kit_name, assist), {port: port for port in psyn.PORTS})
    cell = synapse.circuit(kit_name)
    for index in range(SYNAPSES):
        nets = {"VDD": "VDD", "VSS": "VSS", "PSYN": "PSYN", "OUT": "VMEM"}
        nets.update({f"D{bit}": f"S{index}_D{bit}" for bit in range(1, BITS + 1)})
        description.instance(f"syn{index}", cell, nets)
    description.instance("neuron", neuron.circuit(kit_name), {port: port for port in neuron.PORTS})
    return description


def layout(drawing, description=None):
    """The column as a macro: signal pins on the bottom and top edges, supply straps at the sides."""
    description = description or circuit(drawing.kit.name)
    return tiler.tile(drawing, description, ROWS, tiler.children(drawing, description, DRAWERS), straps=STRAPS,
                       rank=rank)
