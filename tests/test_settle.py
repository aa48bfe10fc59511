# ----------------------------------------------------------------------
# test_settle.py -- settle time and guards of the startup bench
# ----------------------------------------------------------------------

import math

import pytest

from altaxon.measure import settle

STEP = 10e-9          # s, sample spacing of the synthetic waveforms
RAMP = 1000           # sample at which EN is still low; high from the next
RISE = 10.005e-6      # s, EN crosses half its level in the middle of its ramp
OP = 100.0            # nA, operating point at tt


def waveform(current, enable_high=1.8):
    """wrdata text of 0 to 100 us, EN ramping at 10 us, current(t after the rise) in nA."""
    lines = [" ".join(settle.COLUMNS)]
    for index in range(round(settle.WINDOW / STEP) + 1):
        time = index * STEP
        enable = enable_high if index > RAMP else 0.0
        value = current(time - RISE) if time >= RISE else 0.0
        lines.append(f" {time:.8e}  {enable:.8e}  {value:.8e}")
    return "\n".join(lines) + "\n"


def replaced(text, line, fields):
    """The waveform text with one line put in place of another."""
    lines = text.splitlines()
    lines[line] = fields
    return "\n".join(lines) + "\n"


def log(op=OP):
    return f"Doing analysis at TEMP = 27\nop_na = {op}\nNo. of Data Rows : 2035\n"


def figures(current, op=OP, corner="tt"):
    return settle.figures(log(op), waveform(current), corner)


def approach(target, start, tau):
    return lambda after: target + (start - target) * math.exp(-after / tau)


def piecewise(points):
    """Linear through (us after the rise, nA) points, flat after the last."""
    def current(after):
        micro = after * 1e6
        for (t0, i0), (t1, i1) in zip(points, points[1:]):
            if micro <= t1:
                return i0 + (i1 - i0) * (micro - t0) / (t1 - t0)
        return points[-1][1]
    return current


# ---------------------------------------------------------------- around 20 us

@pytest.mark.parametrize("wanted", [19.9, 20.1])
def test_from_below_near_20_us(wanted):
    # 0 to OP with the 5 % band entered at the wanted time
    tau = wanted * 1e-6 / math.log(1 / settle.BAND)
    settle_us, final, reasons = figures(approach(OP, 0.0, tau))
    assert settle_us == pytest.approx(wanted, abs=0.01)
    assert (settle_us <= 20) is (wanted < 20)
    assert final == pytest.approx(OP, rel=1e-4) and reasons == []


@pytest.mark.parametrize("wanted", [19.9, 20.1])
def test_from_above_near_20_us(wanted):
    tau = wanted * 1e-6 / math.log(0.5 / settle.BAND)
    settle_us, _, reasons = figures(approach(OP, 1.5 * OP, tau))
    assert settle_us == pytest.approx(wanted, abs=0.01)
    assert (settle_us <= 20) is (wanted < 20)
    assert reasons == []


# ---------------------------------------------------------------- last excursion on either side

def test_over_then_under():
    # last out of the band below: 90 nA at 8 us, back to 100 at 12 us,
    # so it crosses 95 nA at 10 us
    current = piecewise([(0, 0), (2, 120), (8, 90), (12, 100)])
    assert figures(current)[0] == pytest.approx(10, abs=0.01)


def test_under_then_over():
    current = piecewise([(0, 0), (2, 80), (8, 110), (12, 100)])
    assert figures(current)[0] == pytest.approx(10, abs=0.01)


# ---------------------------------------------------------------- never settled

def test_stuck_low_reads_the_window():
    settle_us, final, reasons = figures(lambda after: 50.0)
    assert settle_us == settle.WINDOW_US
    assert final == pytest.approx(50)
    assert reasons


def test_ringing_reads_the_window():
    # 10 % above the operating point at the end of the window
    settle_us, _, reasons = figures(lambda after: OP * (1 + 0.1 * math.cos(2 * math.pi * after / 5e-6)))
    assert settle_us == settle.WINDOW_US
    assert any("outside 5%" in reason for reason in reasons)


def test_slow_tail_reads_the_window():
    # 3.3 % above the operating point at the end of the window; settling to
    # 5 % of the operating point takes 100 us * ln 1.6 = 47 us
    tail = lambda after: OP * (1 + 0.08 * math.exp(-after / 100e-6))
    settle_us, final, reasons = figures(tail)
    assert final == pytest.approx(OP * (1 + 0.08 * math.exp(-0.9)), rel=1e-3)
    assert settle_us == settle.WINDOW_US
    assert any("operating point" in reason for reason in reasons)
    times, enable, current = settle.waveform(waveform(tail))
    assert settle.settle_time(times, current, RISE, OP) * 1e6 == pytest.approx(100 * math.log(1.6), abs=0.05)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False),
                                           (0.9901, True), (0.9899, False)])
def test_end_against_operating_point(ratio, passes):
    # settled at OP * ratio, judged against an operating point of OP
    settle_us, _, _ = figures(approach(OP * ratio, 0.0, 1e-6))
    assert (settle_us < 20) is passes


# ---------------------------------------------------------------- fixed current per corner

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("scale, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_final_against_fixed_current(corner, scale, passes):
    level = settle.FIXED[corner] * scale
    settle_us, final, reasons = figures(approach(level, 0.0, 1e-6), op=level, corner=corner)
    assert final == pytest.approx(level, rel=1e-6)
    assert (settle_us < 20) is passes
    assert (reasons == []) is passes


@pytest.mark.parametrize("op", [0.0, -0.2])
def test_collapsed_reference_reads_the_window(op):
    settle_us, final, reasons = figures(lambda after: op, op=op)
    assert settle_us == settle.WINDOW_US
    assert final == pytest.approx(op)
    assert reasons == [f"the operating point {op:.4g} nA is not positive"]


@pytest.mark.parametrize("corner, message", [(None, "not set"), ("", "not set"),
                                             ("typical", "no fixed bias current")])
def test_unknown_corner_fails(corner, message):
    with pytest.raises(settle.SettleError, match=message):
        figures(approach(OP, 0.0, 1e-6), corner=corner)


# ---------------------------------------------------------------- inputs

GOOD = waveform(approach(OP, 0.0, 1e-6))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(en) i_na\n0 0 0\n1e-4 1.8 100\n", "header"),
    (replaced(GOOD, 5000, " 5.0000x000e-05  1.8  100"), "garbled"),
    (replaced(GOOD, 5000, " 5.0e-05  1.8"), "columns"),
    (GOOD.rsplit("\n", 1001)[0] + "\n", "not from 0"),
    (replaced(GOOD, 5000, " 4.999e-05  1.8  nan"), "not finite"),
    (" ".join(settle.COLUMNS) + "\n 0 0 0\n", "fewer than two"),
    (" ".join(settle.COLUMNS) + "\n 0 0 0\n 2e-5 0 0\n 1e-5 0 0\n 1e-4 1.8 100\n", "backwards"),
])
def test_bad_waveform_fails(text, message):
    with pytest.raises(settle.SettleError, match=message):
        settle.figures(log(), text, "tt")


def test_enable_that_never_rises_fails():
    text = waveform(approach(OP, 0.0, 1e-6), enable_high=0.0)
    with pytest.raises(settle.SettleError, match="EN does not rise"):
        settle.figures(log(), text, "tt")


@pytest.mark.parametrize("text, message", [
    ("", "0 times"),
    ("op_na = 1e2x\n", "garbled"),
    ("op_na = \n", "garbled"),
    ("op_na = 100\nop_na = 100\n", "2 times"),
    ("op_na = nan\n", "not a finite"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(settle.SettleError, match=message):
        settle.figures(text, GOOD, "tt")


# ---------------------------------------------------------------- command line

def files(tmp_path, log_text=log(), waveform_text=GOOD):
    (tmp_path / "run.log").write_text(log_text)
    (tmp_path / "startup.txt").write_text(waveform_text)
    return [str(tmp_path / "run.log"), str(tmp_path / "startup.txt")]


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert settle.main(files(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(math.log(20), abs=0.01)
    assert float(printed["final_na"]) == pytest.approx(OP, rel=1e-4)


def test_command_line_names_the_failing_guard(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert settle.main(files(tmp_path)) == 0
    output = capsys.readouterr()
    assert "settle_us = 100.0000" in output.out
    assert "not within 25% of 70 nA at ss_cold" in output.err


@pytest.mark.parametrize("broken", ["log", "waveform", "corner"])
def test_command_line_fails_without_input(tmp_path, capsys, monkeypatch, broken):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    paths = files(tmp_path)
    if broken == "log":
        paths[0] = str(tmp_path / "none.log")
    elif broken == "waveform":
        paths[1] = str(tmp_path / "none.txt")
    else:
        monkeypatch.delenv("SIGNOFF_CORNER")
    assert settle.main(paths) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("Error: ")
