# ----------------------------------------------------------------------
# test_rate.py -- spike rate, energy and guards of the rate bench
# ----------------------------------------------------------------------

import math
import pathlib
import subprocess

import pytest

from altaxon.cells import column
from altaxon.measure import corners, rate

VDD = 1.8
STEP = 100e-9         # s, spacing of the current samples
RAMP = 1e-9           # s, SPIKE edge ramp, centred on the edge time
HIGH = 70e-9          # s, SPIKE pulse
FIRST = 2.3e-6        # s, first rising edge
IDLE = 700e-9         # A, VDD current between pulses
PULSE = 30e-6         # A, extra VDD current while SPIKE is high
STOP = 40.34e-6       # s, seven periods of 80 nA at tt, as the bench prints it
ROOT = pathlib.Path(__file__).resolve().parent.parent

# a corner table row: 80 nA into 540 fF and 740 mV is 200.2 kHz
VALUES = {"i_lsb_na": 10.0, "c_int_ff": 540.0, "v_trip_mv": 740.0}
HAND = 80e-9 / (540e-15 * 0.74)


def waveform(rises, highs=None, idle=IDLE, pulse=PULSE, stop=STOP):
    """wrdata text of 0 to stop: SPIKE rising at rises and high for highs, idd following SPIKE."""
    highs = highs or [HIGH] * len(rises)
    edges = []
    for rise, high in zip(rises, highs):
        edges += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, 1.0),
                  (rise + high - RAMP / 2, 1.0), (rise + high + RAMP / 2, 0.0)]
    grid = [index * STEP for index in range(int(stop / STEP) + 1)]
    times = sorted(set(grid) | {time for time, _ in edges if 0 <= time < stop} | {stop})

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
    count = int((STOP - first - 2 * HIGH) / period) + 1
    return [first + index * period for index in range(count)]


def log(current_na=80.0, stop=STOP):
    return f"No. of Data Rows : 1\ni_na = {current_na}\ntstop = {stop:g}\nDoing analysis at TEMP = 27\n"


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
    assert found["periods"] == len(rises) - 1


def test_mostly_high_spike_reads_its_rising_edges():
    # high for 4 us of each 5 us from a rise at -2.5 us: SPIKE is high at
    # t = 0 and falls at 1.5 us, and the first rise is at 2.5 us
    rises = periodic(5e-6, first=-2.5e-6)
    times, spike, supply, _ = rate.waveform(waveform(rises, highs=[4e-6] * len(rises)), rate.COLUMNS, STOP)
    edges = rate.rising_edges(times, spike, supply)
    assert spike[0] == pytest.approx(VDD)
    assert edges[0] == pytest.approx(2.5e-6, abs=1e-12)
    assert len(edges) == len(rises) - 1
    assert all(edge - rise == pytest.approx(0, abs=1e-12) for edge, rise in zip(edges, rises[1:]))


@pytest.mark.parametrize("first", [RAMP, 500e-9])
def test_edges_count_from_time_zero(first):
    # the column starts enabled, so a spike just after t = 0 is the first edge
    rises = periodic(5e-6, first=first)
    times, spike, supply, _ = rate.waveform(waveform(rises), rate.COLUMNS, STOP)
    edges = rate.rising_edges(times, spike, supply)
    assert edges[0] == pytest.approx(first, abs=1e-12)
    found, _ = figures(rises)
    assert found["periods"] == len(rises) - 1
    assert found["rate_khz"] == pytest.approx(200.0, rel=1e-6)


# ---------------------------------------------------------------- too few spikes

@pytest.mark.parametrize("rises, highs", [([], None), ([30e-6], None), ([-1e-6, 30e-6], [2e-6, HIGH])])
def test_fewer_than_two_spikes_fails(rises, highs):
    # the last has SPIKE high at t = 0, which is no rising edge
    with pytest.raises(rate.RateError, match="1 rising|0 rising"):
        figures(rises, highs=highs)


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
    # SPIKE high from t = 0 to 1 us and a 3 us pulse after the last edge add nothing
    rises = periodic(5e-6)
    plain, _ = figures(rises)
    wide, _ = figures([-2e-6] + rises, highs=[3e-6] + [HIGH] * (len(rises) - 1) + [3e-6])
    assert wide["energy_pj"] == pytest.approx(plain["energy_pj"], rel=1e-9)
    assert wide["periods"] == plain["periods"]


# ---------------------------------------------------------------- inputs

GOOD = waveform(periodic(5e-6))
GOOD_LOG = log()


def replaced(text, line, fields):
    lines = text.splitlines()
    lines[line] = fields
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(spike) idd\n0 0 0\n1.4e-4 0 0\n", "header"),
    (replaced(GOOD, 200, " 2.0000x000e-05  0  1.8  7e-7"), "garbled"),
    (replaced(GOOD, 200, " 2.0e-05  0  1.8"), "columns"),
    (GOOD.rsplit("\n", 101)[0] + "\n", "not from 0"),
    (replaced(GOOD, 200, " 2.0e-05  0  1.8  nan"), "not finite"),
    (" ".join(rate.COLUMNS) + "\n 0 0 1.8 0\n", "fewer than two"),
    (" ".join(rate.COLUMNS) + "\n 0 0 1.8 0\n 2e-5 0 1.8 0\n 1e-5 0 1.8 0\n 4.034e-5 0 1.8 0\n", "backwards"),
])
def test_bad_waveform_fails(text, message):
    with pytest.raises(rate.RateError, match=message):
        rate.figures(GOOD_LOG, text, "tt", VALUES)


# the waveform must end within 1 ns of the tstop that the log prints
@pytest.mark.parametrize("end, passes", [(STOP - 1.5e-9, False), (STOP - 0.5e-9, True),
                                         (STOP + 0.5e-9, True), (STOP + 1.5e-9, False),
                                         (STOP / 2, False), (140e-6, False)])
def test_waveform_against_tstop(end, passes):
    text = waveform(periodic(5e-6), stop=end)
    if passes:
        found, _ = rate.figures(GOOD_LOG, text, "tt", VALUES)
        assert float(found["rate_khz"]) == pytest.approx(200.0, rel=1e-6)
    else:
        with pytest.raises(rate.RateError, match="not from 0 to 4.034e-05 s"):
            rate.figures(GOOD_LOG, text, "tt", VALUES)


def test_waveform_starting_late_fails():
    lines = GOOD.splitlines()
    with pytest.raises(rate.RateError, match="runs from 1e-07 s"):
        rate.figures(GOOD_LOG, "\n".join(lines[:1] + lines[2:]) + "\n", "tt", VALUES)


@pytest.mark.parametrize("text, message", [
    ("tstop = 4.034e-05\n", "i_na 0 times"),
    ("i_na = 8e1x\ntstop = 4.034e-05\n", "garbled i_na"),
    ("i_na = \ntstop = 4.034e-05\n", "garbled i_na"),
    ("i_na = 80\ni_na = 80\ntstop = 4.034e-05\n", "i_na 2 times"),
    ("i_na = inf\ntstop = 4.034e-05\n", "not a finite"),
    ("", "i_na 0 times"),
    ("i_na = 80\n", "tstop 0 times"),
    ("i_na = 80\ntstop = 4.034e-05\ntstop = 4.034e-05\n", "tstop 2 times"),
    ("tstop = 4.034e-05\ni_na = 80\ntstop = 8.068e-05\n", "tstop 2 times"),
    ("i_na = 80\ntstop = 4.03x4e-05\n", "garbled tstop"),
    ("i_na = 80\ntstop = \n", "garbled tstop"),
    ("i_na = 80\ntstop = 0\n", "not a positive"),
    ("i_na = 80\ntstop = -4.034e-05\n", "not a positive"),
    ("i_na = 80\ntstop = inf\n", "not a finite"),
    ("i_na = 80\ntstop = nan\n", "not a finite"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(rate.RateError, match=message):
        rate.figures(text, GOOD, "tt", VALUES)


@pytest.mark.parametrize("text, passes", [("tstop = 1e-300\n", True), ("tstop = 0.0\n", False),
                                          ("tstop = -1e-300\n", False), ("  tstop =  4.034e-05  \n", True)])
def test_tstop_just_either_side_of_zero(text, passes):
    if passes:
        assert rate.stop_time(text) == float(text.split("=")[1])
    else:
        with pytest.raises(rate.RateError, match="not a positive"):
            rate.stop_time(text)


# ---------------------------------------------------------------- command line

TABLE = "corner,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns\ntt,10,540,740,72\nss_cold,7,540,710,78\nff_hot,14.5,540,770,66\n"


def files(tmp_path, log_text=GOOD_LOG, waveform_text=GOOD, table=TABLE):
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


@pytest.mark.parametrize("broken", ["log", "waveform", "garbled log", "no tstop", "garbled tstop", "short waveform",
                                    "garbled waveform", "corner", "table", "table row", "one spike"])
def test_command_line_fails_without_input(tmp_path, capsys, monkeypatch, broken):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    paths = files(tmp_path)
    if broken == "log":
        paths[0] = str(tmp_path / "none.log")
    elif broken == "waveform":
        paths[1] = str(tmp_path / "none.txt")
    elif broken == "garbled log":
        files(tmp_path, log_text="i_na = 8O\ntstop = 4.034e-05\n")
    elif broken == "no tstop":
        files(tmp_path, log_text="i_na = 80\n")
    elif broken == "garbled tstop":
        files(tmp_path, log_text="i_na = 80\ntstop = 4.O34e-05\n")
    elif broken == "short waveform":
        files(tmp_path, waveform_text=waveform(periodic(5e-6), stop=STOP - 10e-9))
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
    folder = tmp_path / "out" / "spec" / "rate" / "tt"
    printed = (folder / "command.log").read_text()
    found = {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}
    assert -30 <= found["error_pct"] <= 30
    assert found["i_na"] == pytest.approx(rate.FIXED["tt"], rel=rate.GUARD)
    assert found["periods"] >= 5
    assert 1 < found["energy_pj"] < 20

    # seven periods of the fixed 80 nA, rounded up to the 10 ns step
    row = corners.row("tt", ROOT / corners.TABLE)
    period = row["c_int_ff"] * 1e-15 * row["v_trip_mv"] * 1e-3 / (rate.FIXED["tt"] * 1e-9) + row["t_reset_ns"] * 1e-9
    assert rate.stop_time((folder / "run.log").read_text()) == pytest.approx(math.ceil(7 * period / 10e-9) * 10e-9)
