# ----------------------------------------------------------------------
# test_tile_characterise.py -- tile corner table runs and refusals
# ----------------------------------------------------------------------

import math
import pathlib
import re

import pytest

from altaxon.cells import tile
from altaxon.measure import characterise, corners, spice, tile_deck
from test_characterise import fake_ngspice

EXTRACTED = pathlib.Path("build/extracted/tile_2x2.spice")
SIZE = (2, 2)
FREQUENCY = 100e3        # Hz, near the ramp's own time scale
TIMEOUT = 300            # s


def tile_netlist(folder, ports, cell="tile_2x2"):
    path = folder / f"{cell}.spice"
    path.write_text(f".subckt {cell} {' '.join(ports)}\n.ends {cell}\n")
    return path


# ---------------------------------------------------------------- names

@pytest.mark.parametrize("text, size", [("2x2", (2, 2)), ("tile_4x4", (4, 4)), ("2x8", (2, 8)), ("1x4", (1, 4))])
def test_tile_sizes_taken(text, size):
    assert characterise.tile_size(text) == size


@pytest.mark.parametrize("text, message", [
    ("0x2", "tile 0x2: a tile needs at least one of its columns"),
    ("2x0", "tile 2x0: a tile needs at least one of its synapses"),
    ("2.5x2", "tile 2.5x2: '2.5x2' names no tile"),
    ("nokit", "tile nokit: 'nokit' names no tile"),
    ("2x3", "tile 2x3: 8 LSB can't be shared equally over 3 synapses"),
    ("2x1", "tile 2x1: 8 LSB can't be shared equally over 1 synapses"),
    ("2x16", "tile 2x16: 8 LSB can't be shared equally over 16 synapses"),
])
def test_bad_tile_sizes_fail(text, message):
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.tile_size(text)


# ---------------------------------------------------------------- ports

def test_ports_in_order_taken(tmp_path):
    assert characterise.tile_ports(tile_netlist(tmp_path, tile.ports(*SIZE)), SIZE) is None


def test_missing_port_fails(tmp_path):
    ports = tile.ports(*SIZE)
    ports.remove("SPIKE_1")
    with pytest.raises(characterise.CharacteriseError, match="tile_2x2 lacks SPIKE_1 and has no other ports"):
        characterise.tile_ports(tile_netlist(tmp_path, ports), SIZE)


def test_renamed_port_fails(tmp_path):
    ports = [port.replace("VMEM_1", "VMEM1") for port in tile.ports(*SIZE)]
    with pytest.raises(characterise.CharacteriseError, match="tile_2x2 lacks VMEM_1 and has VMEM1 other ports"):
        characterise.tile_ports(tile_netlist(tmp_path, ports), SIZE)


@pytest.mark.parametrize("first, second, message", [
    (3, 10, r"has port SPIKE_0 where tile.ports\(\) has VMEM_0 \(port 4\)"),
    (11, 18, r"has port SPIKE_1 where tile.ports\(\) has VMEM_1 \(port 12\)"),
    (0, 1, r"has port VSS where tile.ports\(\) has VDD \(port 1\)"),
])
def test_ports_out_of_order_fail(tmp_path, first, second, message):
    ports = tile.ports(*SIZE)
    ports[first], ports[second] = ports[second], ports[first]
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.tile_ports(tile_netlist(tmp_path, ports), SIZE)


def test_port_listed_twice_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="tile_2x2"):
        characterise.tile_ports(tile_netlist(tmp_path, [*tile.ports(*SIZE), "VDD"]), SIZE)


def test_other_tile_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="holds no subcircuit tile_2x2"):
        characterise.tile_ports(tile_netlist(tmp_path, tile.ports(4, 4), "tile_4x4"), SIZE)


# ---------------------------------------------------------------- decks

PARAMETERS = {"vtrip0": 0.754, "vtrip1": 0.755, "iramp": 1e-7}


@pytest.mark.parametrize("kind", characterise.TILE_BENCHES)
def test_deck_writes_out_every_column(kind):
    deck = characterise.tile_deck_text(kind, SIZE, "/run/header.spice", "/run/tile_2x2.spice", PARAMETERS)
    _, name = characterise.TILE_BENCHES[kind]
    assert f"print {name}_0" in deck and f"print {name}_1" in deck
    assert f"{name}_2" not in deck
    assert "@" not in deck
    assert deck.splitlines()[1:4] == ['.include "/run/header.spice"', '.include "/run/tile_2x2.spice"',
                                      ".param vtrip0=0.754 vtrip1=0.755 iramp=1e-07"]


@pytest.mark.parametrize("kind, code", [("trip", "low low low"), ("ramp", "low low low"),
                                        ("ilsb", "low low high"), ("pulse", "low low high")])
def test_deck_codes(kind, code):
    deck = characterise.tile_deck_text(kind, SIZE, "h", "n", PARAMETERS)
    column = " ".join([code] * 2)
    assert f"Xdut  vdd vss en vmem0 {column} spike0 vmem1 {column} spike1 tile_2x2" in deck.splitlines()


# ---------------------------------------------------------------- command

@pytest.fixture
def stale_table(tmp_path):
    path = tmp_path / "datasheet" / "tile_2x2_corners.csv"
    path.parent.mkdir()
    path.write_text("stale\n")
    return path


def run_main(tmp_path, stale_table):
    netlist = tile_netlist(tmp_path, tile.ports(*SIZE))
    return characterise.main([str(netlist), "--out", str(stale_table), "--work", str(tmp_path / "work"),
                              "--tile", "2x2"])


def test_silent_ngspice_leaves_no_tile_table(tmp_path, monkeypatch, capsys, stale_table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo Circuit: x"))
    assert run_main(tmp_path, stale_table) == 1
    assert not stale_table.exists()
    message = capsys.readouterr().err
    assert "no table written" in message
    for name in corners.CORNERS:
        assert re.search(rf"^{name}: ngspice printed no vtrip_mv_0 in \S+/work/tile_2x2/{name}/tile_trip.log$",
                         message, re.M)


def test_failed_ngspice_leaves_no_tile_table(tmp_path, monkeypatch, capsys, stale_table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: no such model' >&2; exit 1"))
    assert run_main(tmp_path, stale_table) == 1
    assert not stale_table.exists()
    assert "tt: tile_trip: ngspice exited with 1:\nError: no such model; see" in capsys.readouterr().err
    assert (tmp_path / "work" / "tile_2x2" / "tt" / "tile_trip.log").read_text() == "Error: no such model\n"


def test_one_column_silent_leaves_no_tile_table(tmp_path, monkeypatch, capsys, stale_table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo vtrip_mv_0 = 7.54e2"))
    assert run_main(tmp_path, stale_table) == 1
    assert not stale_table.exists()
    assert re.search(r"^tt: ngspice printed no vtrip_mv_1 in ", capsys.readouterr().err, re.M)


def test_bad_tile_name_leaves_no_table(tmp_path, capsys, stale_table):
    netlist = tile_netlist(tmp_path, tile.ports(*SIZE))
    code = characterise.main([str(netlist), "--out", str(stale_table), "--work", str(tmp_path / "work"),
                              "--tile", "2x3"])
    assert code == 1
    assert not stale_table.exists()
    assert "tile 2x3: 8 LSB can't be shared" in capsys.readouterr().err


# ---------------------------------------------------------------- against second simulations

@pytest.fixture(scope="module")
def netlist():
    """The extracted tile, which make characterise also measured."""
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; make characterise extracts it")
    try:
        characterise.tile_ports(EXTRACTED.resolve(), SIZE)
    except (spice.SpiceError, characterise.CharacteriseError) as error:
        pytest.fail(f"{EXTRACTED} is not an extraction of the current tile ({error}); run make characterise")
    return EXTRACTED.resolve()


@pytest.fixture(scope="module")
def tile_rows():
    """The committed table's rows at tt, which [[rebuilt]] holds equal to the built one."""
    return corners.tile_rows("tt", corners.tile_table(tile.name(*SIZE)), SIZE[0])


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return characterise.fresh_folder(characterise.read_corners()["tt"], tmp_path_factory.mktemp("tile_characterise"))


def small_signal(netlist, folder, vmems):
    """Capacitance in F of every VMEM from AC runs, each VMEM in turn driven and the others held.

    EN is high and every code 0, as in the ramp bench.
    """
    columns = len(vmems)
    lines = ["* VMEM capacitance of every column, AC",
             f'.include "{folder / "header.spice"}"',
             f'.include "{netlist}"',
             "Vdd   vdd  0 {vdd}",
             "Vss   vss  0 0",
             "Ven   en   0 {vdd}",
             "Vlow  low  0 0",
             *(f"Vmem{column} vmem{column} 0 dc {vmem:.6g} ac 0" for column, vmem in enumerate(vmems)),
             f"Xdut  {' '.join(tile_deck.nodes(columns, SIZE[1], 0))} {tile.name(columns, SIZE[1])}",
             ".control"]
    for column in range(columns):
        lines += [f"alter @vmem{column}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let cap_f_{column} = imag(-i(vmem{column})) / (2 * pi * {FREQUENCY:g})",
                  f"print cap_f_{column}",
                  f"alter @vmem{column}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    log = spice.run_in(folder, "tile_ac", "\n".join(lines), TIMEOUT)
    return [spice.value(log, f"cap_f_{column}") for column in range(columns)]


def test_tile_rows_are_positive(tile_rows):
    assert len(tile_rows) == SIZE[0]
    for values in tile_rows:
        assert set(values) == set(corners.FIELDS[1:])
        assert all(math.isfinite(value) and value > 0 for value in values.values())


def test_unit_current_against_the_column(tile_rows):
    column = corners.row("tt")["i_lsb_na"]
    assert [values["i_lsb_na"] for values in tile_rows] == pytest.approx([column] * SIZE[0], rel=0.05)


def test_ramp_against_small_signal(tile_rows, netlist, folder):
    vmems = [values["v_trip_mv"] * 1e-3 / 2 for values in tile_rows]
    ac = [value * 1e15 for value in small_signal(netlist, folder, vmems)]
    assert [values["c_int_ff"] for values in tile_rows] == pytest.approx(ac, rel=0.05)
