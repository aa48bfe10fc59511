# ----------------------------------------------------------------------
# test_deck.py -- bench decks composed for signoff's commands
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import deck

TABLE = """# column_corners.csv -- written by make characterise; do not edit
corner,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns
tt,10.23,623.5,753.9,72.8
ss_cold,6.283,707.4,730.1,77.8
ff_hot,14.94,547.5,780.9,66.0
"""
BENCH = "* probe.sp -- a bench\n\nVa a 0 {vtrip / 2}\nRa a 0 1k\n.control\nop\nprint v(a)\n.endc\n\n.end\n"


@pytest.fixture
def setting(tmp_path, monkeypatch):
    """A run folder, a header, a netlist and the table, as signoff sets them for a command."""
    table = tmp_path / "column_corners.csv"
    table.write_text(TABLE)
    bench = tmp_path / "probe.sp"
    bench.write_text(BENCH)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    return tmp_path, bench, table


# ---------------------------------------------------------------- composition

ROW = {"i_lsb_na": 6.283, "c_int_ff": 707.4, "v_trip_mv": 730.1, "t_reset_ns": 77.8}


def test_order_and_parameters():
    text = deck.compose(BENCH, "/run/header.spice", "/run/cells.spice", ROW, "ss_cold")
    lines = text.splitlines()
    assert lines[:4] == ["* probe.sp -- a bench", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                         ".param vtrip=0.7301 cint=7.074e-13 ilsb=6.283e-09 treset=7.78e-08 ifixed=5.6e-08"]
    assert lines[4:] == BENCH.splitlines()[1:]


@pytest.mark.parametrize("corner, ifixed", [("tt", "8e-08"), ("ss_cold", "5.6e-08"), ("ff_hot", "1.16e-07")])
def test_fixed_current_of_each_corner(corner, ifixed):
    text = deck.compose(BENCH, "h", "n", ROW, corner)
    assert f" ifixed={ifixed}" in text.splitlines()[3]


@pytest.mark.parametrize("corner", [None, "", "typical"])
def test_corner_without_fixed_current_refused(corner):
    with pytest.raises(deck.DeckError, match="not set|no fixed 8 LSB current"):
        deck.compose(BENCH, "h", "n", ROW, corner)


@pytest.mark.parametrize("bench, message", [
    ("", "no title line"),
    ("Va a 0 1\n.end\n", "no title line"),
    ("* title\nVa a 0 1\n", "no .end line"),
])
def test_bad_bench_refused(bench, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.compose(bench, "h", "n", {"i_lsb_na": 1, "c_int_ff": 1, "v_trip_mv": 1, "t_reset_ns": 1}, "tt")


# ---------------------------------------------------------------- runs

def test_run_at_the_corner(setting):
    folder, bench, table = setting
    assert deck.main([str(bench), "--table", str(table)]) == 0
    assert ".param vtrip=0.7301 cint=7.074e-13 ilsb=6.283e-09 treset=7.78e-08 ifixed=5.6e-08" in \
        (folder / "run.sp").read_text().splitlines()
    (line,) = [line for line in (folder / "run.log").read_text().splitlines() if line.startswith("v(a) =")]
    assert float(line.split("=")[1]) == pytest.approx(0.73010 / 2)


@pytest.mark.parametrize("name", deck.ENVIRONMENT)
def test_missing_setting_fails(setting, monkeypatch, capsys, name):
    _, bench, table = setting
    monkeypatch.delenv(name)
    assert deck.main([str(bench), "--table", str(table)]) == 1
    assert f"{name} not set" in capsys.readouterr().err


def test_unknown_corner_fails(setting, monkeypatch, capsys):
    folder, bench, table = setting
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert deck.main([str(bench), "--table", str(table)]) == 1
    assert "no row for corner 'nocorner'" in capsys.readouterr().err
    assert not (folder / "run.sp").exists()


def test_missing_bench_or_table_fails(setting, capsys):
    folder, bench, table = setting
    assert deck.main([str(folder / "absent.sp"), "--table", str(table)]) == 1
    assert "can't read the bench" in capsys.readouterr().err
    assert deck.main([str(bench), "--table", str(folder / "absent.csv")]) == 1
    assert "can't read the corner table" in capsys.readouterr().err


def test_ngspice_error_fails(setting, capsys):
    folder, bench, table = setting
    bench.write_text("* broken\nXa a 0 no_such_cell\n.end\n")
    assert deck.main([str(bench), "--table", str(table)]) == 1
    assert "see" in capsys.readouterr().err
    assert (folder / "run.log").exists()


# ---------------------------------------------------------------- start state

STATE = """* Intermediate Transient Solution
* Circuit: * start
* Recorded at simulation time: 2.1e-05
.ic v(vdd) = 1.8
.ic v(xdut.xbias.xres.n1) = 0.412
.ic v(net__7) = -1.5e-06
"""


def test_nodesets_from_the_state():
    assert deck.nodesets(STATE) == (".nodeset v(vdd)=1.8\n.nodeset v(xdut.xbias.xres.n1)=0.412\n"
                                    ".nodeset v(net__7)=-1.5e-06\n")


@pytest.mark.parametrize("text, message", [
    ("", "no node voltage"),
    ("* Intermediate Transient Solution\n", "no node voltage"),
    (STATE + ".ic v(a) = 1.2x\n", "garbled voltage on line 7"),
    (STATE + ".ic v(a) = nan\n", "holds nan V on node a"),
    (STATE + ".ic i(va) = 1\n", "garbled line 7"),
    (STATE + "v(a) = 1\n", "garbled line 7"),
])
def test_bad_state_fails(text, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.nodesets(text)


START = ("* start.sp -- a start\n\nVa a 0 dc 0 pwl(0 0 1u {vtrip})\nRa a b 1k\nRb b 0 1k\n"
         ".control\ntran 10n 2u 0 10n\nwrnodev start.ic\n.endc\n\n.end\n")
STARTED = "* probe.sp -- a bench\n\nVa a 0 1\nRa a 0 1k\n.include start.nodeset\n.control\nop\nprint v(a)\n.endc\n\n.end\n"


def test_start_runs_first(setting):
    folder, bench, table = setting
    bench.write_text(STARTED)
    start = folder / "start_bench.sp"
    start.write_text(START)
    assert deck.main([str(bench), "--table", str(table), "--start", str(start)]) == 0
    # b at half of vtrip at the end of the start deck's ramp
    lines = (folder / "start.nodeset").read_text().splitlines()
    (node_b,) = [line for line in lines if line.startswith(".nodeset v(b)=")]
    assert float(node_b.split("=")[1]) == pytest.approx(0.7301 / 2, rel=1e-3)
    assert (folder / "run.log").exists()


def test_start_without_state_fails(setting, capsys):
    folder, bench, table = setting
    bench.write_text(STARTED)
    start = folder / "start_bench.sp"
    start.write_text(START.replace("wrnodev start.ic\n", ""))
    (folder / "start.ic").write_text(STATE)
    assert deck.main([str(bench), "--table", str(table), "--start", str(start)]) == 1
    assert "the start deck left no state" in capsys.readouterr().err
    assert not (folder / "run.sp").exists()


def test_bench_without_its_start_fails(setting, capsys):
    folder, bench, table = setting
    bench.write_text(STARTED)
    assert deck.main([str(bench), "--table", str(table)]) == 1
    assert "see" in capsys.readouterr().err
