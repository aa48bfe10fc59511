# ----------------------------------------------------------------------
# psyn.py -- column PSYN diode, sink and slew assist
# ----------------------------------------------------------------------
"""The column's diode of ten synapse units, its sink on NREF and a slew assist.

While EN is low, MPU holds PSYN at VDD, so every synapse is off. Once
EN rises the sink MSK, a copy of the bias's NREF diode, draws PSYN down
to its operating point. The assist MAS, twice the sink, joins it while
the detector unit in the middle of the row carries less than MAN, a
twentieth of the sink, that is while PSYN is still well above its
operating point; then X rises and MAW lets go.
"""

from ..primitives import bank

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


def circuit(kit_name="sky130"):
    kind, w, l = UNIT
    description = bank.row_circuit("psyn", PORTS, ROW, ROLES, kind, w, l, kit_name)
    description.transistors(DEVICES)
    return description
