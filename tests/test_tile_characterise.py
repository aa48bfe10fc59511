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


def test_trip_deck_ramps_the_columns_one_after_another():
    lines = characterise.tile_deck_text("trip", (3, 2), "h", "n", PARAMETERS).splitlines()
    assert ".csparam tstop = {7u + (3 - 1) * stagger}" in lines
    assert "tran 5n $&tstop 0 5n" in lines
    for column in range(3):
        assert (f"Vramp{column} ramp{column} 0 pwl(0 0.4 {{{column} * stagger}} 0.4 "
                f"{{7u + {column} * stagger}} 1.1)") in lines
        assert f"Sramp{column} vmem{column} ramp{column} pk{column} 0 cutswitch on" in lines
        assert f"Spk{column}   pk{column} 0 spike{column} 0 latchswitch" in lines
        assert f"meas tran t_fall_{column} when v(spike{column})=0.9 fall=1" in lines


def test_pulse_deck_releases_the_columns_one_after_another():
    lines = characterise.tile_deck_text("pulse", (3, 2), "h", "n", PARAMETERS).splitlines()
    assert ".csparam tstop = {6u + (3 - 1) * stagger}" in lines
    assert "tran 1n $&tstop 0 1n" in lines
    for column in range(3):
        assert f"Shold{column}  vmem{column}  hold{column} close{column} 0 holdswitch on" in lines
        assert (f"Vclose{column} close{column} 0 pwl(0 1 {{1n + {column} * stagger}} "
                f"1 {{2n + {column} * stagger}} 0)") in lines


# ---------------------------------------------------------------- pulses apart

NS = 1e-9
PERIOD = 3000 * NS


@pytest.mark.parametrize("gap, apart", [(99.9, False), (100.1, True)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pulses_just_past_the_gap(gap, apart, order):
    first, then = order
    rises, falls = [0.0, 0.0], [0.0, 0.0]
    rises[first], falls[first] = 1000 * NS, 1070 * NS
    rises[then], falls[then] = (1070 + gap) * NS, (1140 + gap) * NS
    if apart:
        assert characterise.pulses_apart(rises, falls) is None
    else:
        message = f"the pulse of column {then} begins 99.9 ns after that of column {first} ends"
        with pytest.raises(characterise.CharacteriseError, match=message):
            characterise.pulses_apart(rises, falls)


def test_pulse_inside_another_fails():
    rises, falls = [1000 * NS, 1010 * NS, 1400 * NS], [1300 * NS, 1080 * NS, 1470 * NS]
    with pytest.raises(characterise.CharacteriseError, match="column 1 begins -290.0 ns after that of column 0"):
        characterise.pulses_apart(rises, falls)


def test_pulse_that_falls_before_it_rises_fails():
    with pytest.raises(characterise.CharacteriseError, match="column 1: its pulse falls at 1100.000 ns, not after"):
        characterise.pulses_apart([1000 * NS, 1200 * NS], [1070 * NS, 1100 * NS])


def test_edges_of_unequal_counts_fail():
    with pytest.raises(characterise.CharacteriseError, match="2 rises and 1 falls"):
        characterise.pulses_apart([1000 * NS, 1200 * NS], [1070 * NS])
    with pytest.raises(characterise.CharacteriseError, match="2 rises, 2 falls and 1 periods"):
        characterise.fires_once([1000 * NS, 1200 * NS], [1070 * NS, 1270 * NS], [PERIOD])


@pytest.mark.parametrize("gap, apart", [(99.9, False), (100.1, True)])
@pytest.mark.parametrize("short", [0, 1])
def test_second_pulse_just_past_the_gap(gap, apart, short):
    rises, falls = [1000 * NS, 1200 * NS], [1070 * NS, 1270 * NS]
    periods = [PERIOD, PERIOD]
    periods[short] = 1270 * NS + gap * NS - rises[short]
    if apart:
        assert characterise.fires_once(rises, falls, periods) is None
    else:
        message = f"column {short} may fire again 99.9 ns after the pulse of column 1 ends"
        with pytest.raises(characterise.CharacteriseError, match=message):
            characterise.fires_once(rises, falls, periods)


def test_hand_period_against_a_hand_value():
    values = {"c_int_ff": 600, "v_trip_mv": 750, "i_lsb_na": 10, "t_reset_ns": 75}
    # 600 fF * 0.75 V / 80 nA = 5.625 us, plus 75 ns
    assert characterise.hand_period(values) == pytest.approx(5.7e-6, rel=1e-9)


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


def every_figure(trip1, pulse1):
    """An ngspice stand-in that prints every tile figure, column 1's pulse rising at trip1 ns in the trip
    bench and at pulse1 ns in the pulse bench, each 70 ns long."""
    names = {"vtrip_mv": 754, "cint_ff": 600, "i_lsb_na": 10, "t_reset_ns": 70}
    lines = [f"{name}_{column} = {value}" for name, value in names.items() for column in range(2)]
    lines += ["t_rise_0 = 1000e-9", "t_fall_0 = 1070e-9"]
    edges = [f"echo 't_rise_1 = {rise}e-9'; echo 't_fall_1 = {rise + 70}e-9'" for rise in (trip1, pulse1)]
    return "\n".join([*(f"echo '{line}'" for line in lines),
                      f'case "$*" in *tile_trip*) {edges[0]};; *) {edges[1]};; esac'])


def test_pulses_apart_give_a_tile_table(tmp_path, monkeypatch, capsys, stale_table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, every_figure(1300, 1300)))
    assert run_main(tmp_path, stale_table) == 0
    assert "tt,1,10,600,754,70" in stale_table.read_text().splitlines()


@pytest.mark.parametrize("trip1, pulse1, bench", [(1100, 1300, "tile_trip"), (1300, 1100, "tile_pulse")])
def test_pulses_that_meet_leave_no_tile_table(tmp_path, monkeypatch, capsys, stale_table, trip1, pulse1, bench):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, every_figure(trip1, pulse1)))
    assert run_main(tmp_path, stale_table) == 1
    assert not stale_table.exists()
    message = capsys.readouterr().err
    for name in corners.CORNERS:
        assert f"{name}: {bench}: the pulse of column 1 begins 30.0 ns after that of column 0 ends" in message


def test_second_pulse_leaves_no_tile_table(tmp_path, monkeypatch, capsys, stale_table):
    # column 0 fires again 600 fF * 0.754 V / 80 nA + 70 ns = 5725 ns after 1000 ns, at 6725 ns,
    # 55 ns after column 1's pulse ends at 6670 ns
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, every_figure(1300, 6600)))
    assert run_main(tmp_path, stale_table) == 1
    assert "tt: column 0 may fire again 55.0 ns after the pulse of column 1 ends" in capsys.readouterr().err


def test_missing_pulse_edge_leaves_no_tile_table(tmp_path, monkeypatch, capsys, stale_table):
    body = every_figure(1300, 1300).replace("echo 't_fall_1 = 1370e-9';", "echo 't_fall_1 = garbled';", 1)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, body))
    assert run_main(tmp_path, stale_table) == 1
    assert not stale_table.exists()
    assert "tt: garbled t_fall_1 = 'garbled' in" in capsys.readouterr().err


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


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_trip_and_reset_against_the_column(corner):
    """Each column's V_trip and t_reset against the 1x4 column's, measured on its own netlist.

    The neurons are one cell, so a swapped edge, a lost factor or a pulse cut short by a neighbour shows:
    the tables of T12 gave column 1 of tile_4x4 66.33 ns at ff_hot, 2.9 % below the column's 68.33 ns.
    """
    column = corners.row(corner)
    for size in ((2, 2), (4, 4)):
        for values in corners.tile_rows(corner, corners.tile_table(tile.name(*size)), size[0]):
            assert values["v_trip_mv"] == pytest.approx(column["v_trip_mv"], rel=0.01)
            assert values["t_reset_ns"] == pytest.approx(column["t_reset_ns"], rel=0.01)


def test_ramp_against_small_signal(tile_rows, netlist, folder):
    vmems = [values["v_trip_mv"] * 1e-3 / 2 for values in tile_rows]
    ac = [value * 1e15 for value in small_signal(netlist, folder, vmems)]
    assert [values["c_int_ff"] for values in tile_rows] == pytest.approx(ac, rel=0.05)
