# ----------------------------------------------------------------------
# test_netlist.py -- circuit descriptions and SPICE text
# ----------------------------------------------------------------------

import pathlib

import pytest

from altaxon import tech
from altaxon.circuit import Circuit, CircuitError
from altaxon.tech import KitError

CASES = pathlib.Path(__file__).parent / "cases"


def mirror():
    description = Circuit("mirror", ["IN", "OUT", "VSS"])
    description.mos("M1", "nfet_01v8", "IN", "IN", "VSS", "VSS", 1000, 500)
    description.mos("M2", "nfet_01v8", "OUT", "IN", "VSS", "VSS", 1000, 500)
    return description


# ---------------------------------------------------------------- text

def test_mirror_netlist():
    # the title lines differ, so both are dropped
    written = mirror().spice().splitlines()[1:]
    expected = (CASES / "mirror.spice").read_text().splitlines()[1:]
    assert written == expected


def test_instance_line():
    top = Circuit("top", ["A", "B", "VSS"])
    top.instance("copy", mirror(), {"IN": "A", "OUT": "B", "VSS": "VSS"})
    lines = [line for line in top.subckt().splitlines() if line.startswith("Xcopy")]
    assert lines == ["Xcopy A B VSS mirror"]
    assert "m=" not in lines[0]


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("kind, w, l, error, message", [
    ("nfet_01v8", 415, 150, CircuitError, "difftap.2"),
    ("nfet_01v8", 1000, 145, CircuitError, "below 0.15 um"),
    ("pfet_01v8_lvt", 1000, 345, CircuitError, "below 0.35 um"),
    ("nfet_none", 1000, 500, KitError, "no device"),
])
def test_bad_device_refused(kind, w, l, error, message):
    description = Circuit("cell", ["A", "B"])
    with pytest.raises(error, match=message):
        description.mos("M1", kind, "A", "B", "A", "A", w, l)
    assert description.devices == []


def test_duplicate_name_refused():
    description = mirror()
    with pytest.raises(CircuitError, match="used twice"):
        description.mos("M1", "nfet_01v8", "OUT", "IN", "VSS", "VSS", 1000, 500)


@pytest.mark.parametrize("nets", [
    {"IN": "A", "OUT": "B"},
    {"IN": "A", "OUT": "B", "VSS": "VSS", "VDD": "VDD"},
])
def test_wrong_ports_refused(nets):
    top = Circuit("top", ["A", "B", "VSS", "VDD"])
    with pytest.raises(CircuitError, match="ports of mirror"):
        top.instance("copy", mirror(), nets)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        tech.kit("nokit")
    with pytest.raises(KitError, match="nokit"):
        Circuit("cell", ["A"], kit_name="nokit")


# ---------------------------------------------------------------- kit elements

def test_element_lines():
    description = Circuit("parts", ["A", "B", "VSS"])
    description.element("R1", "res_xhigh_po_0p35", ("A", "B", "VSS"), l=11850)
    description.element("C1", "cap_mim_m3_1", ("A", "VSS"), w=5000, l=5000)
    description.element("Q1", "pnp_05v5", ("VSS", "VSS", "A"))
    lines = description.subckt().splitlines()[1:-1]
    assert lines == ["XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.85",
                     "XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
                     "XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40"]


@pytest.mark.parametrize("kind, nets, sizes, error, message", [
    ("res_xhigh_po_0p35", ("A", "B"), {"l": 11850}, CircuitError, "terminals r0, r1, sub"),
    ("res_xhigh_po_0p35", ("A", "B", "VSS"), {"w": 350}, CircuitError, "takes sizes l"),
    ("cap_mim_m3_1", ("A", "B"), {"w": 5000, "l": 5003}, CircuitError, "grid"),
    ("pnp_05v5", ("A", "B", "VSS"), {"l": 3400}, CircuitError, "sizes none"),
    ("res_none", ("A", "B", "VSS"), {"l": 1000}, KitError, "no element"),
])
def test_bad_element_refused(kind, nets, sizes, error, message):
    description = Circuit("parts", ["A", "B", "VSS"])
    with pytest.raises(error, match=message):
        description.element("X1", kind, nets, **sizes)
    assert description.devices == []
