# ----------------------------------------------------------------------
# bias_control.py -- reference copy, enable switches and start-up
# ----------------------------------------------------------------------
"""The devices of the bias outside its primitives.

MC, the half-size lvt copy of M4, feeds the NMOS diode MR, whose gate
line NREF is shared with every column's sink. While EN is low, MPB holds
PBIAS at VDD, MNB and MNR hold NBIAS and NREF at VSS, MSE cuts the
start-up path and MPY charges Y. Once EN rises, MSU pulls PBIAS down
until NBIAS turns MDT on, which empties Y; at the operating point Y
sits at VSS and the path carries no current. Y has no pull-up while EN
is high, but with the core off only MPY's leakage acts on it, so the
zero-current state is no DC solution.
"""

from ..circuit import Circuit

PORTS = ["VDD", "VSS", "EN", "PBIAS", "NBIAS", "NREF"]

# name, kind, drain, gate, source, w, l (nm)
DEVICES = (
    ("MC",  "pfet_01v8_lvt", "NREF",  "PBIAS", "VDD", 2000, 4000),   # half-size copy of M4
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


def circuit(kit_name="sky130"):
    description = Circuit("bias_control", PORTS, kit_name)
    description.transistors(DEVICES)
    return description
