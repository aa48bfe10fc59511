# ----------------------------------------------------------------------
# test_resistance.py -- ngspice deck and output of the resistance helper
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from altaxon.measure import resistance

ROOT = pathlib.Path(__file__).resolve().parents[1]

NETLIST = """* two segments
.subckt pair_res A B VSS
X1 A N VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
X2 N B VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
.ends pair_res
"""


# ---------------------------------------------------------------- output

def test_reads_current_among_noise():
    text = "Circuit: * res\nNo. of Data Rows : 1\ni_ab = 4.000000e-06\nNote: done\n"
    assert resistance.current(text) == pytest.approx(4e-6)
    assert resistance.resistance(text) == pytest.approx(250e3)


def test_bad_current_fails():
    with pytest.raises(resistance.ResistanceError, match="not a positive"):
        resistance.resistance("i_ab = 0\n")


# ---------------------------------------------------------------- deck

def test_ports_in_order():
    assert resistance.ports(NETLIST, "pair_res") == ["A", "B", "VSS"]


@pytest.mark.parametrize("netlist, message", [
    (NETLIST, "no subcircuit other"),
    (NETLIST.replace(" B VSS\n", " VSS\n", 1), "no port B"),
])
def test_bad_ports_fail(netlist, message):
    with pytest.raises(resistance.ResistanceError, match=message):
        resistance.ports(netlist, "pair_res" if "port" in message else "other")


def test_deck_ties_every_other_port_low():
    text = resistance.deck("/x/pair.spice", "pair_res", ["VSS", "A", "B"], "/pdk/sky130.lib.spice", "ss", "high", -40)
    assert "Xdut 0 a 0 pair_res" in text
    assert '.include "/pdk/continuous/parameters_res_high.spice"' in text
    assert ".temp -40" in text and "set num_threads=1" in text


def test_unknown_res_corner_refused():
    with pytest.raises(resistance.ResistanceError, match="resistor corner"):
        resistance.deck("/x/pair.spice", "pair_res", ["A", "B"], "/pdk/lib", res="typ")


# ---------------------------------------------------------------- run

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(resistance.ResistanceError, match="can't read"):
        resistance.run(tmp_path / "none.spice", "pair_res")


def test_missing_library_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    with pytest.raises(resistance.ResistanceError, match="no model library"):
        resistance.run(path, "pair_res", library=str(tmp_path / "none.lib"))


def test_ngspice_error_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    with pytest.raises(resistance.ResistanceError, match="ngspice exited"):
        resistance.run(path, "pair_res", section="nosection")


def test_command_line_missing_netlist(tmp_path, capsys):
    assert resistance.main([str(tmp_path / "none.spice")]) == 1
    assert "Error" in capsys.readouterr().err


def test_command_line_without_ngspice(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    result = subprocess.run([sys.executable, "-m", "altaxon.measure.resistance", str(path), "--cell", "pair_res"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode == 1
    assert "Error: ngspice is not on PATH" in result.stderr and "Traceback" not in result.stderr
