# ----------------------------------------------------------------------
# test_model.py -- behavioural neuron and its cards
# ----------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from altaxon.handover import cards
from altaxon.measure import corners, spice

MODEL = pathlib.Path("models/neuron.va")
VDD = 1.8                # V
START = 1e-6             # s, EN low, so the model starts from reset
STEP = 1e-9              # s, largest time step
CURRENT = 80e-9          # A
CODE = 28                # LSB, the high end of the rate figure
HELD = 5e-6              # s, EN low with the current on
QUIET = 20e-6            # s, run without input current
TIMEOUT = 120            # s, one run
GOOD = """# column_corners.csv -- written by make characterise; do not edit
corner,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns
tt,10.23,611.8,753.7,75.67
ss_cold,6.283,693.7,729.9,81.4
ff_hot,14.94,536.9,781.1,68.44
"""


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The model compiled once per session."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so the model can't be compiled")
    path = tmp_path_factory.mktemp("osdi") / "neuron.osdi"
    result = subprocess.run(["openvaf", str(MODEL.resolve()), "-o", str(path)],
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"openvaf failed on {MODEL}:\n{result.stdout}{result.stderr}")
    return path


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """Cards of the committed corner table."""
    path = tmp_path_factory.mktemp("cards") / cards.NAME
    path.write_text(cards.text(corners.read()))
    return path


def tt():
    return corners.row("tt")


def hand_period(current):
    """c_int * v_trip / I + t_reset of the tt row, in s."""
    row = tt()
    return row["c_int_ff"] * 1e-15 * row["v_trip_mv"] * 1e-3 / current + row["t_reset_ns"] * 1e-9


def deck(osdi, library, current, enable, analyses):
    """A bench of the model at tt, fed current into VMEM, EN rising at enable or high throughout.

    With current in, EN must start low: with EN high the operating point
    passes the current through a half-on reset, and the model never fires.
    """
    source = f"Iin  0    vmem {current:.6g}" if current else "* no input current"
    en = f"pwl(0 0 {enable:.6g} 0 {enable + 10e-9:.6g} {VDD})" if enable else VDD
    lines = ["* model bench of the behavioural neuron",
             ".control",
             f"pre_osdi {osdi}",
             ".endc",
             f'.lib "{library}" tt',
             f"Vdd  vdd  0    {VDD}",
             "Vss  vss  0    0",
             f"Ven  en   0    {en}",
             source,
             "Nneuron vdd vss en vmem spike neuron_card",
             ".options method=gear",
             ".control",
             *analyses,
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def run(folder, name, text):
    log = spice.run_in(folder, name, text, TIMEOUT)
    for line in log.splitlines():
        if line.strip().lower().startswith(("error", "fatal")):
            pytest.fail(f"ngspice reported {line.strip()!r}; see {folder / name}.log")
    return log


def direct(log):
    """True when the operating point converged without gmin, source or transient stepping."""
    return not re.search(r"stepping|transient op", log, re.IGNORECASE)


def printed(log, name):
    """The one number that the log prints as NAME = VALUE, zero allowed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    return float(found[0])


# ---------------------------------------------------------------- rate

@pytest.mark.parametrize("lsb, tolerance", [(None, 0.02), (CODE, 0.05)])
def test_rate_against_hand(tmp_path, osdi, library, lsb, tolerance):
    current = CURRENT if lsb is None else lsb * tt()["i_lsb_na"] * 1e-9
    period = hand_period(current)
    analyses = [f"tran {STEP:g} {START + 7 * period:.6g} 0 {STEP:g}",
                f"meas tran second when v(spike)={VDD / 2} rise=2",
                f"meas tran sixth when v(spike)={VDD / 2} rise=6",
                f"meas tran width trig v(spike) val={VDD / 2} rise=2 targ v(spike) val={VDD / 2} fall=2",
                "let period = (sixth - second) / 4",
                "print period"]
    log = run(tmp_path, "rate", deck(osdi, library, current, START, analyses))

    # the first edge is left out, because the ramp before it starts without a reset
    assert 1 / printed(log, "period") == pytest.approx(1 / period, rel=tolerance)
    assert printed(log, "width") == pytest.approx(tt()["t_reset_ns"] * 1e-9, rel=0.05)


# ---------------------------------------------------------------- enable

def test_held_while_en_is_low(tmp_path, osdi, library):
    current = CODE * tt()["i_lsb_na"] * 1e-9
    period = hand_period(current)
    analyses = [f"tran {STEP:g} {HELD + 3 * period:.6g} 0 {STEP:g}",
                f"meas tran vmem_held max v(vmem) from=0 to={HELD:g}",
                f"meas tran spike_held max v(spike) from=0 to={HELD:g}",
                f"meas tran first when v(spike)={VDD / 2} rise=1"]
    log = run(tmp_path, "held", deck(osdi, library, current, HELD, analyses))

    assert HELD > 2 * period
    assert direct(log)
    assert printed(log, "vmem_held") <= 1e-3
    assert printed(log, "spike_held") < VDD / 2
    assert 0.9 * period < printed(log, "first") - HELD < 2 * period


def test_quiet_without_current(tmp_path, osdi, library):
    analyses = ["op",
                "let vmem_op = v(vmem)",
                "let spike_op = v(spike)",
                "print vmem_op spike_op",
                f"tran {STEP:g} {QUIET:g} 0 {STEP:g}",
                "meas tran vmem_max max v(vmem)",
                "meas tran spike_max max v(spike)"]
    log = run(tmp_path, "quiet", deck(osdi, library, None, None, analyses))

    assert direct(log)
    assert abs(printed(log, "vmem_op")) <= 1e-3
    assert abs(printed(log, "spike_op")) < VDD / 2
    assert printed(log, "vmem_max") <= 1e-3
    assert printed(log, "spike_max") < VDD / 2


# ---------------------------------------------------------------- cards

def table(tmp_path, text):
    path = tmp_path / "column_corners.csv"
    path.write_text(text)
    return path


def test_cards_in_si_units(tmp_path):
    out = tmp_path / "models" / cards.NAME
    assert cards.main([str(table(tmp_path, GOOD)), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()

    assert lines[0] == "* neuron_corners.spice -- written by make models; do not edit"
    assert lines[1:4] == [".lib tt",
                          ".model neuron_card neuron c_int=6.118e-13 v_trip=0.7537 t_reset=7.567e-08",
                          ".endl"]
    assert [line for line in lines if line.startswith(".lib")] == [".lib tt", ".lib ss_cold", ".lib ff_hot"]
    assert lines.count(".endl") == 3


@pytest.mark.parametrize("text", [
    GOOD.replace("611.8", "611.8fF"),
    GOOD.replace(",t_reset_ns", "").replace(",75.67", "").replace(",81.4", "").replace(",68.44", ""),
    GOOD.replace("ff_hot,14.94,536.9,781.1,68.44\n", ""),
    "",
])
def test_garbled_table_fails(tmp_path, capsys, text):
    out = tmp_path / cards.NAME
    out.write_text("stale\n")
    assert cards.main([str(table(tmp_path, text)), "--out", str(out)]) == 1
    assert "no cards written" in capsys.readouterr().err
    assert not out.exists()


def test_missing_table_fails(tmp_path):
    out = tmp_path / cards.NAME
    result = subprocess.run([sys.executable, "-m", "altaxon.handover.cards", str(tmp_path / "none.csv"),
                             "--out", str(out)], capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 1
    assert "can't read the corner table" in result.stderr
    assert not out.exists()
