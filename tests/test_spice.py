# ----------------------------------------------------------------------
# test_spice.py -- shared ngspice runner, port list and log parser
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import capacitance, resistance, spice

NETLIST = """* two segments
.SUBCKT pair_res A B VSS
X1 A N VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
X2 N B VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
.ends pair_res
"""
DIVIDER = """* divider
Vin in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def fake_ngspice(folder, body):
    """An ngspice stand-in, alone on the PATH it returns."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nPATH=/usr/bin:/bin\n{body}\n")
    script.chmod(0o755)
    return str(folder)


# ---------------------------------------------------------------- log

def test_reads_value_among_noise():
    log = "Circuit: * res\nNo. of Data Rows : 1\n  i_ab = 4.000000e-06\nNote: done\n"
    assert spice.value(log, "i_ab") == pytest.approx(4e-6)


def test_just_above_zero_read():
    assert spice.value("cap_f = 1e-30\n", "cap_f") == pytest.approx(1e-30)


def test_other_names_ignored():
    assert spice.value("i_abc = 1\ni_ab = 2\nxi_ab = 3\n", "i_ab") == 2


@pytest.mark.parametrize("log, message", [
    ("", "no cap_f"),
    ("Error: no such vector cap\n", "no cap_f"),
    ("cap_f = 5.1e-13\ncap_f = 5.1e-13\n", "2 times"),
    ("cap_f = 5.1e-13x\n", "garbled"),
    ("cap_f = \n", "garbled"),
    ("cap_f = 0\n", "not a positive"),
    ("cap_f = -5.1e-13\n", "not a positive"),
    ("cap_f = nan\n", "not a positive"),
    ("cap_f = inf\n", "not a positive"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.value(log, "cap_f")


@pytest.mark.parametrize("log, expected", [("x = -2.5\n", -2.5), ("  x =  0  \n", 0.0), ("x_1 = 7\nx = 3e-9\n", 3e-9)])
def test_logged_keeps_any_finite_value(log, expected):
    assert spice.logged(log, "x") == expected


@pytest.mark.parametrize("log, message", [
    ("", "prints x 0 times"),
    ("x = 1\nx = 1\n", "prints x 2 times"),
    ("x = 1.0.0\n", "garbled x"),
    ("x = \n", "garbled x"),
    ("x = nan\n", "not a finite"),
    ("x = -inf\n", "not a finite"),
])
def test_logged_refuses_a_bad_log(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.logged(log, "x")


def test_callers_catch_the_shared_error():
    with pytest.raises(resistance.ResistanceError, match="not a positive"):
        resistance.current("i_ab = -4e-6\n")
    with pytest.raises(capacitance.CapacitanceError, match="2 times"):
        capacitance.parse("cap_f = 1e-13\ncap_f = 1e-13\n")


# ---------------------------------------------------------------- netlist

def test_ports_in_order_any_case():
    assert spice.ports(NETLIST, "PAIR_RES", ("B",)) == ["A", "B", "VSS"]


@pytest.mark.parametrize("cell, required, message", [
    ("other", (), "no subcircuit other"),
    ("pair", (), "no subcircuit pair"),
    ("pair_res", ("TOP",), "no port TOP; its ports are A, B, VSS"),
])
def test_bad_ports_fail(cell, required, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.ports(NETLIST, cell, required)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="can't read the netlist"):
        spice.read(tmp_path / "none.spice")
    with pytest.raises(spice.SpiceError, match="can't read the netlist"):
        spice.read(tmp_path)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(spice.SpiceError, match="can't read the netlist"):
        spice.read(binary)


# ---------------------------------------------------------------- kit

def test_library_found():
    assert spice.library_path().name == "sky130.lib.spice"


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.library_path()


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.library_path()


# ---------------------------------------------------------------- run

def test_divider_run():
    assert spice.value(spice.run(DIVIDER, 60), "v(out)") == pytest.approx(0.75)


def test_one_thread_in_scratch_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'cat .spiceinit "$2"'))
    log = spice.run(DIVIDER, 60)
    assert log.startswith("set num_threads=1\n* divider\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(DIVIDER, 60)


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exec sleep 10"))
    with pytest.raises(spice.SpiceError, match="more than 0.5 s"):
        spice.run(DIVIDER, 0.5)


def test_failed_run_quotes_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo v = 1; echo 'Error: no such model' >&2; exit 1"))
    with pytest.raises(spice.SpiceError, match="exited with 1:\nv = 1\nError: no such model"):
        spice.run(DIVIDER, 60)


def test_ngspice_error_fails():
    with pytest.raises(spice.SpiceError, match="ngspice exited"):
        spice.run(".lib /no/such.lib tt\n" + DIVIDER, 60)


def test_run_in_keeps_deck_and_log(tmp_path):
    log = spice.run_in(tmp_path, "divider", DIVIDER, 60)
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "divider.log").read_text() == log
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_in_keeps_log_of_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: no such model'; exit 1"))
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run_in(folder, "trip", DIVIDER, 60)
    assert (folder / "trip.log").read_text() == "Error: no such model\n"


def test_run_in_leaves_the_start_up_file_to_signoff(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text('set num_threads=1\necho "signoff start-up"\n')
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text('echo "stale start-up"\n')
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    log = spice.run_in(folder, "divider", DIVIDER, 60, init=False)
    assert "signoff start-up" in log and "stale start-up" not in log
    assert not (folder / ".spiceinit").exists()


def test_run_in_without_any_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(spice.SpiceError, match="SPICE_USERINIT_DIR is not set"):
        spice.run_in(tmp_path, "divider", DIVIDER, 60, init=False)
