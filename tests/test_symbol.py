# ----------------------------------------------------------------------
# test_symbol.py -- xschem symbol writer and netlisting of its instance
# ----------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from altaxon.cells import column, tile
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


def netlist(tmp_path, symbol_text, cell=CELL, bench=BENCH):
    """xschem's SPICE netlist of the test schematic with the given symbol beside it."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the symbol can't be netlisted")
    (tmp_path / f"{cell}.sym").write_text(symbol_text)
    shutil.copy(bench, tmp_path / bench.name)
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "netlist"
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "--no_x", "-l", str(tmp_path / "xschem.log"), "-o", str(out), bench.name],
        cwd=tmp_path, env={"HOME": str(home), "PATH": os.environ["PATH"]},
        capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, (tmp_path / "xschem.log").read_text()
    return (out / f"{bench.stem}.spice").read_text()


def instance_nets(text, cell=CELL):
    found = [line.split() for line in joined(text) if line.startswith("x1 ")]
    assert len(found) == 1, text
    words = found[0]
    assert words[-1] == cell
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


# ---------------------------------------------------------------- tiles

TILES = ["tile_2x2", "tile_4x4"]
TILE_BENCH = ROOT / "tests" / "cases" / "tile_2x2_tb.sch"
TILE_NETLIST = ROOT / "build" / "spice" / "tile_2x2.spice"


def pin_order(text):
    """Pin names in the order of the symbol's B 5 lines."""
    return [line.split("name=")[1].split()[0] for line in text.splitlines() if line.startswith("B 5 ")]


def built_ports(cell):
    path = ROOT / "build" / "spice" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; python3 -m altaxon.build tiles --out build writes it")
    return subckt_ports(path.read_text(), cell)


def test_column_symbol_is_unchanged():
    assert symbol.text(CELL, lef.ports(CELL)) == COMMITTED.read_text()


@pytest.mark.parametrize("cell", TILES)
def test_committed_tile_symbol_is_a_fresh_generation(tmp_path, cell):
    committed = ROOT / "xschem" / f"{cell}.sym"
    assert committed.is_file(), f"{committed} is missing"
    out = tmp_path / f"{cell}.sym"
    assert symbol.main(["--cell", cell, "--out", str(out)]) == 0
    assert out.read_bytes() == committed.read_bytes()
    assert f"{cell}.sym written by make views" in committed.read_text().splitlines()[0]


@pytest.mark.parametrize("cell", TILES)
def test_tile_pin_order_is_the_subcircuit_order(cell):
    columns, synapses = tile.size(cell)
    text = (ROOT / "xschem" / f"{cell}.sym").read_text()
    assert pin_order(text) == built_ports(cell) == tile.ports(columns, synapses)
    assert len(pin_order(text)) == 3 + columns * (2 + 3 * synapses)


@pytest.mark.parametrize("cell", TILES)
def test_tile_pins_grouped_by_column(cell):
    columns, synapses = tile.size(cell)
    places = symbol.positions(cell, lef.ports(cell))
    assert len(set(places.values())) == len(places)
    codes = [[places[port] for port in tile.code_ports(column, synapses)] for column in range(columns)]

    # codes on the left, in port order one row apart, each column's below the last one's and EN
    assert all(x < 0 for group in codes for x, _ in group)
    for group in codes:
        assert [y for _, y in group] == list(range(group[0][1], group[0][1] + symbol.PITCH * len(group), symbol.PITCH))
    assert places["EN"][0] < 0 and places["EN"][1] < codes[0][0][1]
    for upper, lower in zip(codes, codes[1:]):
        assert lower[0][1] - upper[-1][1] == 2 * symbol.PITCH, "a blank row between columns"

    # VMEM_k and SPIKE_k on the right, level with column k's codes
    for column in range(columns):
        low, high = codes[column][0][1], codes[column][-1][1]
        for port in (f"VMEM_{column}", f"SPIKE_{column}"):
            x, y = places[port]
            assert x > 0 and low <= y <= high, port
        assert places[f"SPIKE_{column}"][1] - places[f"VMEM_{column}"][1] == symbol.PITCH

    # supplies above and below
    others = [y for port, (_, y) in places.items() if port not in ("VDD", "VSS")]
    assert places["VDD"][1] < min(others) and places["VSS"][1] > max(others)


@pytest.mark.parametrize("left, right", [(1, 3), (3, 1)])
def test_grouped_rows_stay_level_whichever_side_is_longer(left, right):
    pins = [("A", "input"), *[(f"I{row}", "input") for row in range(left)],
            *[(f"O{row}", "output") for row in range(right)]]
    group = {f"I{row}" for row in range(left)} | {f"O{row}" for row in range(right)}
    sides = symbol._sides(pins, [group])
    assert len(sides["left"]) == len(sides["right"]) == 2 + max(left, right)
    assert sides["left"][:2] == ["A", None] and sides["right"][:2] == [None, None]
    shorter = "right" if left > right else "left"
    assert sides[shorter][2:].count(None) == abs(left - right)


def test_tile_instance_ports_come_out_in_the_subcircuit_order(tmp_path):
    committed = (ROOT / "xschem" / "tile_2x2.sym").read_text()
    nets = instance_nets(netlist(tmp_path, committed, "tile_2x2", TILE_BENCH), "tile_2x2")
    assert [net.removeprefix("T_") for net in nets] == built_ports("tile_2x2")


def test_tile_swapped_pins_show_in_the_netlist(tmp_path):
    pins = lef.ports("tile_2x2")
    spike, vmem = [port for port, _ in pins].index("SPIKE_0"), [port for port, _ in pins].index("VMEM_1")
    pins[spike], pins[vmem] = pins[vmem], pins[spike]
    nets = instance_nets(netlist(tmp_path, symbol.text("tile_2x2", pins), "tile_2x2", TILE_BENCH), "tile_2x2")
    assert [net.removeprefix("T_") for net in nets] != built_ports("tile_2x2")
    assert [net.removeprefix("T_") for net in nets][spike:vmem + 1] == ["VMEM_1", "SPIKE_0"]


@pytest.mark.parametrize("cell, message", [
    ("tile_0x2",   "no tile tile_0x2: a tile needs at least one of its columns, not 0"),
    ("tile_2.5x2", "no tile tile_2.5x2: 'tile_2.5x2' names no tile"),
    ("tile_2x",    "no tile tile_2x: 'tile_2x' names no tile"),
    ("tile_02x2",  "no tile tile_02x2: write it as tile_2x2"),
])
def test_wrong_tile_name_is_refused(tmp_path, capsys, cell, message):
    out = tmp_path / "out.sym"
    out.write_text("stale\n")
    assert symbol.main(["--cell", cell, "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "no symbol written" in error and message in error and "Traceback" not in error
    assert not out.exists()
    with pytest.raises(symbol.SymbolError, match=re.escape(message)):
        symbol.text(cell, lef.ports("tile_2x2"))
