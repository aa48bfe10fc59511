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
