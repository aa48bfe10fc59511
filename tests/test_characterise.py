# ----------------------------------------------------------------------
# test_characterise.py -- corner table runs against second simulations
# ----------------------------------------------------------------------

import math
import pathlib
import re

import pytest

from altaxon.cells import column, neuron
from altaxon.measure import characterise, corners, spice
from test_neuron import PULSE_MEASURES, extracted, transient

EXTRACTED = pathlib.Path("build/extracted/column_1x4.spice")
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT = {"pfet_01v8": "sky130_fd_pr__pfet_01v8", "nfet_01v8": "sky130_fd_pr__nfet_01v8"}
FIRST_INVERTER = ("MPS", "MP1", "MN1", "MNS")
FREQUENCY = 100e3        # Hz, near the ramp's own time scale
TIMEOUT = 300            # s
LIMITS = """kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.8
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.8
temp    = 85
res     = "low"
cap     = "low"
"""


def limits(tmp_path, text):
    path = tmp_path / "column.limits.toml"
    path.write_text(text)
    return path


def fake_ngspice(folder, body):
    """An ngspice stand-in, alone on the PATH it returns."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nPATH=/usr/bin:/bin\n{body}\n")
    script.chmod(0o755)
    return str(folder)


# ---------------------------------------------------------------- corners

def test_locked_corners_read():
    found = characterise.read_corners()
    assert list(found) == list(corners.CORNERS)
    assert found["tt"] == {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "res": None, "cap": None}
    assert found["ss_cold"]["process"] == "ss" and found["ss_cold"]["temp"] == -40
    assert (found["ff_hot"]["res"], found["ff_hot"]["cap"]) == ("low", "low")


@pytest.mark.parametrize("old, new, message", [
    ('name    = "ff_hot"', 'name    = "ss_cold"', "corner ss_cold is listed twice"),
    ('name    = "ff_hot"', 'name    = "ff_cold"', "lists corners tt, ss_cold, ff_cold"),
    ('temp    = 85\n', 'temp    = 85\nparams  = {vddio = 3.0}\n', "ff_hot: no header is written for params"),
    ('process = "ff"', 'process = "fast"', "process 'fast' is not one of"),
    ('res     = "low"', 'res     = "typ"', "res 'typ' is not one of low, high"),
    ('vdd     = 1.8\ntemp    = -40', 'vdd     = "1.8"\ntemp    = -40', "vdd = '1.8' is not a number"),
    ('vdd     = 1.8\ntemp    = -40', 'vdd     = 0\ntemp    = -40', "vdd = 0 is not positive"),
    ('temp    = 27', 'temp    = true', "temp = True is not a number"),
    ('name    = "tt"', 'title   = "tt"', "a corner without a name"),
    ('[[corner]]\nname    = "tt"', '[corner]\nname    = "tt"', "can't read the corners"),
    ('temp    = 27', 'temp    = 27 C', "can't read the corners"),
])
def test_bad_corners_fail(tmp_path, old, new, message):
    assert old in LIMITS
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_corners(limits(tmp_path, LIMITS.replace(old, new, 1)))


def test_missing_corner_fails(tmp_path):
    text = LIMITS[:LIMITS.index('[[corner]]\nname    = "ff_hot"')]
    with pytest.raises(characterise.CharacteriseError, match="lists corners tt, ss_cold; the table holds"):
        characterise.read_corners(limits(tmp_path, text))


def test_no_corners_or_no_file_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="lists no"):
        characterise.read_corners(limits(tmp_path, 'kind = "analog"\n'))
    with pytest.raises(characterise.CharacteriseError, match="can't read the corners"):
        characterise.read_corners(tmp_path / "none.toml")


# ---------------------------------------------------------------- header

def test_header_files_exist_at_every_corner():
    root = spice.library_path().parent
    for corner in characterise.read_corners().values():
        included = [line.split(maxsplit=1)[1] for line in characterise.header(corner, root).splitlines()
                    if line.startswith(".include")]
        assert len(included) == 13
        assert all(pathlib.Path(path).is_file() for path in included), included


def test_header_of_ss_cold():
    lines = characterise.header(characterise.read_corners()["ss_cold"], pathlib.Path("/kit")).splitlines()
    assert lines[0] == "* ss_cold"
    assert ".include /kit/continuous/parameters_fet_ss.spice" in lines
    assert ".include /kit/continuous/parameters_cap_high.spice" in lines
    assert ".include /kit/corners/ss/specialized_cells.spice" in lines
    assert ".include /kit/rescap/res_high__cap_high__lin.spice" in lines
    assert lines[-2:] == [".temp -40", ".param vdd=1.8"]
    assert ".options klu reltol=1e-06" in lines


# ---------------------------------------------------------------- decks and logs

BENCH = "* bench\n\nVdd vdd 0 {vdd}\n.end\n"


def test_deck_order():
    deck = characterise.compose(BENCH, "/run/header.spice", "/run/cells.spice", {"vtrip": 0.739, "iramp": 1e-7})
    assert deck.splitlines()[:4] == ["* bench", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                                     ".param vtrip=0.739 iramp=1e-07"]
    assert deck.endswith("Vdd vdd 0 {vdd}\n.end\n")


def test_deck_without_parameters():
    deck = characterise.compose(BENCH, "h", "n")
    assert deck.splitlines()[3] == ""


@pytest.mark.parametrize("bench, message", [
    ("", "no title line"),
    ("Vdd vdd 0 1\n.end\n", "no title line"),
    ("* bench\nVdd vdd 0 1\n", "no .end line"),
])
def test_bad_bench_fails(bench, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.compose(bench, "h", "n")


def test_figure_among_noise(tmp_path):
    log = tmp_path / "trip.log"
    log.write_text("Circuit: * trip\nvtrip               =  7.39e-01\nvtrip_mv = 7.389664e+02\nNote: done\n")
    assert characterise.figure(log, "vtrip_mv") == pytest.approx(738.9664)


@pytest.mark.parametrize("text, message", [
    ("", "printed no vtrip_mv"),
    ("vtrip_mv = 7.4e2\nvtrip_mv = 7.4e2\n", "2 times"),
    ("vtrip_mv = 7.4e2mV\n", "garbled"),
    ("vtrip_mv = -7.4e2\n", "not a positive"),
    ("vtrip_mv = 0\n", "not a positive"),
    ("Error: measure  vtrip  find(AT) : out of interval\nvtrip_mv = 7.4e2\n", "ngspice reported 'Error: measure"),
    ("fatal error: no convergence\nvtrip_mv = 7.4e2\n", "ngspice reported 'fatal"),
])
def test_bad_log_fails(tmp_path, text, message):
    log = tmp_path / "trip.log"
    log.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.figure(log, "vtrip_mv")


def test_missing_or_binary_log_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="can't read the ngspice log"):
        characterise.figure(tmp_path / "none.log", "vtrip_mv")
    log = tmp_path / "trip.log"
    log.write_bytes(b"\xff\xfevtrip_mv = 1\n")
    with pytest.raises(characterise.CharacteriseError, match="can't read the ngspice log"):
        characterise.figure(log, "vtrip_mv")


# ---------------------------------------------------------------- command

@pytest.fixture
def stale_table(tmp_path):
    path = tmp_path / "datasheet" / "column_corners.csv"
    path.parent.mkdir()
    path.write_text("stale\n")
    return path


def test_silent_ngspice_leaves_no_table(tmp_path, monkeypatch, capsys, netlist, stale_table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo Circuit: x"))
    code = characterise.main([str(netlist), "--out", str(stale_table), "--work", str(tmp_path / "work")])
    assert code == 1
    assert not stale_table.exists()
    message = capsys.readouterr().err
    assert "no table written" in message
    for name in corners.CORNERS:
        assert re.search(rf"^{name}: ngspice printed no vtrip_mv in \S+/work/{name}/trip.log$", message, re.M)


def test_failed_ngspice_leaves_no_table(tmp_path, monkeypatch, capsys, netlist, stale_table):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: no such model' >&2; exit 1"))
    code = characterise.main([str(netlist), "--out", str(stale_table), "--work", str(tmp_path / "work")])
    assert code == 1
    assert not stale_table.exists()
    message = capsys.readouterr().err
    assert "tt: trip: ngspice exited with 1:\nError: no such model; see" in message
    assert (tmp_path / "work" / "tt" / "trip.log").read_text() == "Error: no such model\n"


def test_netlist_without_spike_leaves_no_table(tmp_path, capsys, stale_table):
    netlist = tmp_path / "old.spice"
    netlist.write_text(".subckt column_1x4 VDD VSS EN VMEM S0_D1\n.ends column_1x4\n")
    code = characterise.main([str(netlist), "--out", str(stale_table), "--work", str(tmp_path / "work")])
    assert code == 1
    assert not stale_table.exists()
    assert "tt: subcircuit column_1x4 has no port SPIKE" in capsys.readouterr().err


def test_missing_netlist_leaves_no_table(tmp_path, capsys, stale_table):
    code = characterise.main([str(tmp_path / "none.spice"), "--out", str(stale_table),
                              "--work", str(tmp_path / "work")])
    assert code == 1
    assert not stale_table.exists()
    assert "can't read the netlist" in capsys.readouterr().err


# ---------------------------------------------------------------- against second simulations

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The extracted column once it exists, else its schematic."""
    if EXTRACTED.exists():
        try:
            spice.ports(spice.read(EXTRACTED), characterise.CELL, characterise.PORTS)
        except spice.SpiceError as error:
            pytest.fail(f"{EXTRACTED} is not an extraction of the current column ({error}); run make characterise")
        return EXTRACTED.resolve()
    path = tmp_path_factory.mktemp("spice") / "column_1x4.spice"
    path.write_text(column.circuit().spice("tests/test_characterise.py"))
    return path


@pytest.fixture(scope="module")
def typical():
    return characterise.read_corners()["tt"]


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("characterise")


@pytest.fixture(scope="module")
def table_row(netlist, typical, work):
    return characterise.measure(netlist, typical, work)


@pytest.fixture(scope="module")
def header_path(table_row, work):
    return work / "tt" / "header.spice"


def small_signal(netlist, header_path, vmem):
    """Capacitance of VMEM in F from an AC run, VMEM at vmem, EN high, codes 0."""
    deck = "\n".join([
        "* VMEM capacitance, AC",
        f'.include "{header_path}"',
        f'.include "{netlist}"',
        "Vdd   vdd  0 {vdd}",
        "Vss   vss  0 0",
        "Ven   en   0 {vdd}",
        "Vcode code 0 0",
        f"Vmem  vmem 0 dc {vmem:.6g} ac 1",
        "Xdut  vdd vss en vmem" + " code" * 12 + " spike column_1x4",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cap_f = imag(-i(vmem)) / (2 * pi * {FREQUENCY:g})",
        "print cap_f",
        ".endc",
        ".end",
        ""])
    return spice.value(spice.run(deck, TIMEOUT), "cap_f")


def scaled_mim(netlist, folder, factor):
    """A copy of the netlist with the length of every MiM times factor."""
    text, count = re.subn(rf"^(.*\b{MIM}\b.*\bl=)(\S+)", lambda match: f"{match.group(1)}"
                          f"{float(match.group(2)) * factor:.6g}", spice.read(netlist), flags=re.M | re.I)
    assert count > 0, f"{netlist} holds no {MIM}"
    path = folder / f"column_1x4_mim_{factor:g}.spice"
    path.write_text(text)
    return path


def test_table_values_are_positive(table_row):
    assert set(table_row) == set(corners.FIELDS[1:])
    assert all(math.isfinite(value) and value > 0 for value in table_row.values())


def test_ramp_against_small_signal(table_row, netlist, header_path):
    vtrip = table_row["v_trip_mv"] * 1e-3
    ac = small_signal(netlist, header_path, vtrip / 2) * 1e15
    assert table_row["c_int_ff"] == pytest.approx(ac, rel=0.05)


@pytest.mark.parametrize("factor, least, greatest", [(0.5, 0.45, 0.65), (2, 1.6, 2.2)])
def test_scaled_mim_moves_the_ramp(table_row, netlist, header_path, tmp_path, factor, least, greatest):
    vtrip = table_row["v_trip_mv"] * 1e-3
    scaled = scaled_mim(netlist, tmp_path, factor)
    ramp = characterise.ramp(tmp_path, header_path, scaled, vtrip) * 1e15
    assert least < ramp / table_row["c_int_ff"] < greatest
    assert ramp == pytest.approx(small_signal(scaled, header_path, vtrip / 2) * 1e15, rel=0.05)


def test_current_drawn_out_of_vmem_fails(table_row, netlist, header_path, tmp_path):
    vtrip = table_row["v_trip_mv"] * 1e-3
    with pytest.raises(characterise.CharacteriseError, match="t_ramp  trig.*out of interval"):
        characterise.ramp(tmp_path, header_path, netlist, vtrip, -characterise.RAMP_CURRENT)


def test_trip_against_first_inverter(table_row, typical, header_path):
    devices = {device[0]: device for device in neuron.DEVICES}
    lines = ["* first inverter of the neuron, DC", f'.include "{header_path}"',
             "Vdd  VDD  0 {vdd}", "Vss  VSS  0 0", "Ven  EN   0 {vdd}", "Vmem VMEM 0 0"]
    for name in FIRST_INVERTER:
        _, kind, drain, gate, source, width, length = devices[name]
        body = "VDD" if kind.startswith("pfet") else "VSS"
        lines.append(f"X{name} {drain} {gate} {source} {body} {KIT[kind]} w={width / 1e3:g} l={length / 1e3:g}")
    lines += [".control",
              f"dc vmem 0 {typical['vdd']:g} 1m",
              f"meas dc vx when v(X)={typical['vdd'] / 2:g} fall=1",
              "let vx_mv = 1e3 * vx",
              "print vx_mv",
              ".endc",
              ".end",
              ""]
    inverter = spice.value(spice.run("\n".join(lines), TIMEOUT), "vx_mv")
    assert abs(table_row["v_trip_mv"] - inverter) < 50


# the SPIKE pulse of the column is R of the neuron buffered twice, so it
# lies within a few ns of the reset pulse of the neuron alone
def test_pulse_against_neuron_reset(table_row, tmp_path):
    reset = spice.value(transient(tmp_path, "tt", True, PULSE_MEASURES, extracted()), "pulse_s") * 1e9
    assert table_row["t_reset_ns"] == pytest.approx(reset, rel=0.10)
