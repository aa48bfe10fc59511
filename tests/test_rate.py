# ----------------------------------------------------------------------
# test_rate.py -- spike rate, energy and guards of the rate bench
# ----------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from altaxon.cells import column
from altaxon.measure import rate

VDD = 1.8
STEP = 100e-9         # s, spacing of the current samples
RAMP = 1e-9           # s, SPIKE edge ramp, centred on the edge time
HIGH = 70e-9          # s, SPIKE pulse
FIRST = 2.3e-6        # s, first rising edge
IDLE = 700e-9         # A, VDD current between pulses
PULSE = 30e-6         # A, extra VDD current while SPIKE is high
ROOT = pathlib.Path(__file__).resolve().parent.parent

# a corner table row: 80 nA into 540 fF and 740 mV is 200.2 kHz
VALUES = {"i_lsb_na": 10.0, "c_int_ff": 540.0, "v_trip_mv": 740.0}
HAND = 80e-9 / (540e-15 * 0.74)


def waveform(rises, highs=None, idle=IDLE, pulse=PULSE):
    """wrdata text of 0 to WINDOW: SPIKE rising at rises and high for highs, idd following SPIKE."""
    highs = highs or [HIGH] * len(rises)
    edges = []
    for rise, high in zip(rises, highs):
        edges += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, 1.0),
                  (rise + high - RAMP / 2, 1.0), (rise + high + RAMP / 2, 0.0)]
    grid = [index * STEP for index in range(round(rate.WINDOW / STEP) + 1)]
    times = sorted(set(grid) | {time for time, _ in edges if time < rate.WINDOW})

    def level(time):
        for (t0, v0), (t1, v1) in zip(edges, edges[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return 0.0

    lines = [" ".join(rate.COLUMNS)]
    for time in times:
        share = level(time)
        lines.append(f" {time:.12e}  {VDD * share:.8e}  {VDD:.8e}  {idle + pulse * share:.8e}")
    return "\n".join(lines) + "\n"


def periodic(period, first=FIRST):
    count = int((rate.WINDOW - first - 2 * HIGH) / period) + 1
    return [first + index * period for index in range(count)]


def log(current_na=80.0):
    return f"No. of Data Rows : 1\ni_na = {current_na}\nDoing analysis at TEMP = 27\n"


def figures(rises, current_na=80.0, corner="tt", **options):
    found, reasons = rate.figures(log(current_na), waveform(rises, **options), corner, VALUES)
    return {name: float(value) for name, value in found.items()}, reasons


# ---------------------------------------------------------------- around -30 and +30 %

@pytest.mark.parametrize("ratio, passes", [(1.301, False), (1.299, True), (0.701, True), (0.699, False)])
def test_rate_near_thirty_percent(ratio, passes):
    found, reasons = figures(periodic(1 / (HAND * ratio)))
    assert reasons == []
    assert found["error_pct"] == pytest.approx(100 * (ratio - 1), abs=1e-3)
    assert found["rate_khz"] == pytest.approx(HAND * ratio * 1e-3, rel=1e-6)
    assert found["hand_khz"] == pytest.approx(HAND * 1e-3, rel=1e-6)
    assert (-30 <= found["error_pct"] <= 30) is passes


# ---------------------------------------------------------------- rising edges only

def test_periods_from_rising_edges():
    # the pulse widens by 100 ns each period, so falling edges would space
    # the spikes at 5.1 us and read 2 % slow
    rises = periodic(5e-6)
    highs = [HIGH + index * 100e-9 for index in range(len(rises))]
    found, _ = figures(rises, highs=highs)
    assert found["rate_khz"] == pytest.approx(200.0, rel=1e-6)
    assert found["periods"] == len([rise for rise in rises if rise >= rate.SETTLED]) - 1


def test_mostly_high_spike_reads_its_rising_edges():
    # high for 4 us of each 5 us: the first edge after 21 us is the fall at
    # 21.5 us, and the first rise is at 22.5 us
    rises = periodic(5e-6, first=2.5e-6)
    times, spike, supply, _ = rate.waveform(waveform(rises, highs=[4e-6] * len(rises)))
    edges = rate.rising_edges(times, spike, supply)
    assert edges[0] == pytest.approx(22.5e-6, abs=1e-12)
    assert all(edge - rise == pytest.approx(0, abs=1e-12)
               for edge, rise in zip(edges, [rise for rise in rises if rise >= rate.SETTLED]))


def test_edges_before_settling_do_not_count():
    # 2 us spacing before 21 us, 5 us after
    rises = [3e-6, 5e-6, 7e-6, 9e-6, 11e-6, 13e-6, 15e-6, 17e-6, 19e-6] + periodic(5e-6, first=22e-6)
    found, _ = figures(rises)
    assert found["rate_khz"] == pytest.approx(200.0, rel=1e-6)


# ---------------------------------------------------------------- too few spikes

@pytest.mark.parametrize("rises", [[], [30e-6], [5e-6, 10e-6, 15e-6, 40e-6]])
def test_fewer_than_two_spikes_fails(rises):
    with pytest.raises(rate.RateError, match="at least 2 needed"):
        figures(rises)


def test_two_spikes_give_one_period():
    found, _ = figures([30e-6, 35e-6])
    assert found["periods"] == 1
    assert found["rate_khz"] == pytest.approx(200.0, rel=1e-6)


# ---------------------------------------------------------------- current against the fixed value

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("scale, passes", [(1.2501, False), (1.2499, True), (0.7501, True), (0.7499, False)])
def test_current_against_fixed_value(corner, scale, passes):
    # the rate agrees with the current, so only the guard can fail it
    current = rate.FIXED[corner] * scale
    hand = current * 1e-9 / (540e-15 * 0.74)
    found, reasons = figures(periodic(1 / hand), current_na=current, corner=corner)
    assert found["i_na"] == pytest.approx(current, rel=1e-6)
    if passes:
        assert reasons == [] and found["error_pct"] == pytest.approx(0, abs=1e-3)
    else:
        assert found["error_pct"] == rate.FAILED
        assert f"not within 25% of {rate.FIXED[corner]:g} nA at {corner}" in reasons[0]


@pytest.mark.parametrize("current", [0.0, -3.0, 200.0])
def test_dead_or_inverted_column_fails(current):
    # 200 nA is 5 units per synapse at codes 2, with every switch inverted
    found, _ = figures(periodic(5e-6), current_na=current)
    assert found["error_pct"] == rate.FAILED


@pytest.mark.parametrize("corner, message", [(None, "not set"), ("", "not set"), ("typical", "no fixed 8 LSB")])
def test_unknown_corner_fails(corner, message):
    with pytest.raises(rate.RateError, match=message):
        figures(periodic(5e-6), corner=corner)


# ---------------------------------------------------------------- energy per spike

def test_energy_per_spike_by_hand():
    # 5 us period: 1.8 V * (700 nA * 5 us + 30 uA * 70 ns) = 6.3 pJ + 3.78 pJ
    found, _ = figures(periodic(5e-6))
    assert found["energy_pj"] == pytest.approx(10.08, rel=1e-6)


def test_energy_counts_whole_periods_only():
    # 3 us pulses before the first counted edge and after the last one add nothing
    rises = periodic(5e-6)
    plain, _ = figures(rises)
    wide, _ = figures(rises, highs=[3e-6] + [HIGH] * (len(rises) - 2) + [3e-6])
    assert wide["energy_pj"] == pytest.approx(plain["energy_pj"], rel=1e-9)
    assert wide["periods"] == plain["periods"]


# ---------------------------------------------------------------- inputs

GOOD = waveform(periodic(5e-6))


def replaced(text, line, fields):
    lines = text.splitlines()
    lines[line] = fields
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(spike) idd\n0 0 0\n1.4e-4 0 0\n", "header"),
    (replaced(GOOD, 500, " 5.0000x000e-05  0  1.8  7e-7"), "garbled"),
    (replaced(GOOD, 500, " 5.0e-05  0  1.8"), "columns"),
    (GOOD.rsplit("\n", 101)[0] + "\n", "not from 0"),
    (replaced(GOOD, 500, " 5.0e-05  0  1.8  nan"), "not finite"),
    (" ".join(rate.COLUMNS) + "\n 0 0 1.8 0\n", "fewer than two"),
    (" ".join(rate.COLUMNS) + "\n 0 0 1.8 0\n 2e-5 0 1.8 0\n 1e-5 0 1.8 0\n 1.4e-4 0 1.8 0\n", "backwards"),
])
def test_bad_waveform_fails(text, message):
    with pytest.raises(rate.RateError, match=message):
        rate.figures(log(), text, "tt", VALUES)


@pytest.mark.parametrize("text, message", [
    ("", "0 times"),
    ("i_na = 8e1x\n", "garbled"),
    ("i_na = \n", "garbled"),
    ("i_na = 80\ni_na = 80\n", "2 times"),
    ("i_na = inf\n", "not a finite"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(rate.RateError, match=message):
        rate.figures(text, GOOD, "tt", VALUES)


# ---------------------------------------------------------------- command line

TABLE = "corner,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns\ntt,10,540,740,72\nss_cold,7,540,710,78\nff_hot,14.5,540,770,66\n"


def files(tmp_path, log_text=log(), waveform_text=GOOD, table=TABLE):
    (tmp_path / "run.log").write_text(log_text)
    (tmp_path / "rate.txt").write_text(waveform_text)
    (tmp_path / "corners.csv").write_text(table)
    return [str(tmp_path / "run.log"), str(tmp_path / "rate.txt"), "--table", str(tmp_path / "corners.csv")]


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert rate.main(files(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rate_khz"]) == pytest.approx(200.0, rel=1e-6)
    assert float(printed["error_pct"]) == pytest.approx(100 * (200e3 / HAND - 1), abs=1e-3)
    assert float(printed["energy_pj"]) == pytest.approx(10.08, rel=1e-6)


def test_command_line_names_the_failing_guard(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert rate.main(files(tmp_path)) == 0
    output = capsys.readouterr()
    assert "error_pct = 99.0000" in output.out
    assert "not within 25% of 56 nA at ss_cold" in output.err


@pytest.mark.parametrize("broken", ["log", "waveform", "garbled log", "garbled waveform", "corner",
                                    "table", "table row", "one spike"])
def test_command_line_fails_without_input(tmp_path, capsys, monkeypatch, broken):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    paths = files(tmp_path)
    if broken == "log":
        paths[0] = str(tmp_path / "none.log")
    elif broken == "waveform":
        paths[1] = str(tmp_path / "none.txt")
    elif broken == "garbled log":
        files(tmp_path, log_text="i_na = 8O\n")
    elif broken == "garbled waveform":
        files(tmp_path, waveform_text=GOOD.replace("e-", "x-", 1))
    elif broken == "corner":
        monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    elif broken == "table":
        paths[3] = str(tmp_path / "none.csv")
    elif broken == "table row":
        files(tmp_path, table=TABLE.replace("ff_hot,14.5,540,770,66\n", ""))
    else:
        files(tmp_path, waveform_text=waveform([40e-6]))
    assert rate.main(paths) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("Error: ")


# ---------------------------------------------------------------- the bench on the schematic

def test_rate_bench_on_the_schematic_at_tt(tmp_path):
    # about 15 s; deck.py reads the committed corner table
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "column_1x4.spice").write_text(column.circuit().spice())
    result = subprocess.run(["signoff", "sim", "signoff/column.toml", "rate", "--schematic", "--corner", "tt",
                             "-D", f"spice={spice}", "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = (tmp_path / "out" / "spec" / "rate" / "tt" / "command.log").read_text()
    found = {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}
    assert -30 <= found["error_pct"] <= 30
    assert found["i_na"] == pytest.approx(rate.FIXED["tt"], rel=rate.GUARD)
    assert found["periods"] >= 10
    assert 1 < found["energy_pj"] < 20
