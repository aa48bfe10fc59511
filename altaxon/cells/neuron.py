# ----------------------------------------------------------------------
# neuron.py -- MiM integrate-and-fire neuron
# ----------------------------------------------------------------------
"""C_int on VMEM, a starved trip detector, a timed reset and SPIKE.

MP1 and MN1 form the first inverter, starved by the long devices MPS and
MNS, so that its crossbar current stays near 100 nA while VMEM ramps
through the threshold. Once X falls past the second inverter's threshold,
Y turns MNF on, which with MNI (gated by VMEM) pulls X further down. Y
then empties Z through MND and R rises, so MNR discharges VMEM. X
returns high, Y falls, and Z is recharged only through the weak stack
MPD1 to MPD3 into MCZ, which sets the reset pulse. MNE holds VMEM at VSS
while EN is low. SPIKE is R buffered.
"""

from ..circuit import Circuit
from ..primitives import mim_array

PORTS = ["VDD", "VSS", "EN", "VMEM", "SPIKE"]

# name, kind, drain, gate, source, w, l (nm)
DEVICES = (
    ("MPS",  "pfet_01v8", "A",     "VSS",  "VDD",  500,  4000),   # first inverter, starved
    ("MP1",  "pfet_01v8", "X",     "VMEM", "A",   1000,  2000),
    ("MN1",  "nfet_01v8", "X",     "VMEM", "B",    500,  8000),
    ("MNS",  "nfet_01v8", "B",     "VDD",  "VSS",  500,  8000),
    ("MP2",  "pfet_01v8", "Y",     "X",    "VDD",  500,   250),   # regenerative stage
    ("MN2",  "nfet_01v8", "Y",     "X",    "VSS",  500,   150),
    ("MNF",  "nfet_01v8", "X",     "Y",    "F",    500,   500),
    ("MNI",  "nfet_01v8", "F",     "VMEM", "VSS",  500,   500),
    ("MPD1", "pfet_01v8", "Z",     "VSS",  "D1",   500, 15000),   # delay: slow recharge of Z
    ("MPD2", "pfet_01v8", "D1",    "VSS",  "D2",   500, 15000),
    ("MPD3", "pfet_01v8", "D2",    "VSS",  "VDD",  500, 15000),
    ("MND",  "nfet_01v8", "Z",     "Y",    "VSS",  500,   150),
    ("MCZ",  "nfet_01v8", "VSS",   "Z",    "VSS", 2000,  4000),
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
