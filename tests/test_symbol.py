# ----------------------------------------------------------------------
# test_symbol.py -- xschem symbol writer and netlisting of its instance
# ----------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess

import pytest

from altaxon.cells import column
from altaxon.circuit import Circuit
from altaxon.handover import lef, symbol

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "column_1x4"
COMMITTED = ROOT / "xschem" / f"{CELL}.sym"
BENCH = ROOT / "tests" / "cases" / "column_tb.sch"


def joined(text):
    """Lines of a SPICE netlist with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in joined(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no .subckt {name}")


def netlist(tmp_path, symbol_text):
    """xschem's SPICE netlist of the test schematic with the given symbol beside it."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the symbol can't be netlisted")
    (tmp_path / f"{CELL}.sym").write_text(symbol_text)
    shutil.copy(BENCH, tmp_path / BENCH.name)
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "netlist"
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "--no_x", "-l", str(tmp_path / "xschem.log"), "-o", str(out), BENCH.name],
        cwd=tmp_path, env={"HOME": str(home), "PATH": os.environ["PATH"]},
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, (tmp_path / "xschem.log").read_text()
    return (out / "column_tb.spice").read_text()


def instance_nets(text):
    found = [line.split() for line in joined(text) if line.startswith("x1 ")]
    assert len(found) == 1, text
    words = found[0]
    assert words[-1] == CELL
    return words[1:-1]


# ---------------------------------------------------------------- netlisting

def test_instance_ports_come_out_in_the_subcircuit_order(tmp_path):
    nets = instance_nets(netlist(tmp_path, COMMITTED.read_text()))
    order = subckt_ports(column.circuit().spice(), CELL)
    assert [net.removeprefix("T_") for net in nets] == order


def test_no_empty_subcircuit_is_written_for_the_cell(tmp_path):
    text = netlist(tmp_path, COMMITTED.read_text())
    assert not any(line.split()[:1] == [".subckt"] for line in joined(text))


def test_a_swapped_pair_of_pins_shows_in_the_netlist(tmp_path):
    pins = lef.ports(CELL)
    pins[0], pins[1] = pins[1], pins[0]
    swapped = symbol.text(CELL, pins)
    nets = instance_nets(netlist(tmp_path, swapped))
    assert [net.removeprefix("T_") for net in nets][:2] == ["VSS", "VDD"]


# ---------------------------------------------------------------- writer

def test_first_line_names_the_command():
    first = COMMITTED.read_text().splitlines()[0]
    assert first.startswith("v {xschem version=")
    assert "written by make views" in first


def test_pins_carry_their_directions():
    text = symbol.text(CELL, lef.ports(CELL))
    assert "{name=EN dir=in}" in text
    assert "{name=SPIKE dir=out}" in text
    assert "{name=VMEM dir=inout}" in text
    assert "{name=VDD dir=inout}" in text


def test_pins_do_not_overlap():
    places = symbol.positions(CELL, lef.ports(CELL))
    assert len(set(places.values())) == len(places)


def test_description_without_ports_is_refused(monkeypatch):
    monkeypatch.setattr(column, "circuit", lambda kit_name="sky130", assist=True: Circuit(CELL, [], kit_name))
    monkeypatch.setattr(column, "directions", lambda: {})
    with pytest.raises(symbol.SymbolError, match="column_1x4 has no ports"):
        symbol.write(CELL, "unused.sym")


def test_unknown_direction_is_refused():
    pins = [(port, "supply" if port == "VDD" else direction) for port, direction in lef.ports(CELL)]
    with pytest.raises(symbol.SymbolError, match=r"unknown direction of VDD \(supply\)"):
        symbol.text(CELL, pins)


def test_port_given_twice_is_refused():
    pins = lef.ports(CELL)
    with pytest.raises(symbol.SymbolError, match="port EN is given twice"):
        symbol.text(CELL, pins + [("EN", "input")])


def test_command_writes_nothing_on_error(tmp_path, capsys):
    out = tmp_path / "synapse.sym"
    assert symbol.main(["--cell", "synapse", "--out", str(out)]) == 1
    assert not out.exists()
    assert "has no directions()" in capsys.readouterr().err
