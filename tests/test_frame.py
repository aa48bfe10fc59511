# ----------------------------------------------------------------------
# test_frame.py -- frame mean current and the whole-frame comparison
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import frame

DISABLED = 0.15       # nA
HEADER = "row,where,value,unit,netlist"


def waveform(points):
    """wrdata text through (time in us, current in uA) points."""
    lines = [" ".join(frame.COLUMNS)]
    lines += [f" {time * 1e-6:.12e}  {current * 1e-6:.8e}" for time, current in points]
    return "\n".join(lines) + "\n"


def log(window_us=300, disabled_na=DISABLED):
    return f"window_us = {window_us}\nNo. of Data Rows : 30001\nidd_disabled_na = {disabled_na}\n"


def mean(points, **options):
    return float(frame.figures(log(**options), waveform(points))["idd_mean_ua"])


# ---------------------------------------------------------------- unequal segments in both orders

def test_front_loaded_frame():
    # 1 uA for 250 us and 20 nA for 50 us: 251 pC, plus 0.15 nA for
    # 4.7 ms (0.705 pC), over 5 ms
    points = [(0, 1.0), (250, 1.0), (250, 0.02), (300, 0.02)]
    assert mean(points) == pytest.approx(0.050341, abs=1e-6)


def test_back_loaded_frame():
    # 20 nA for 250 us and 1 uA for 50 us: 55 pC + 0.705 pC over 5 ms
    points = [(0, 0.02), (250, 0.02), (250, 1.0), (300, 1.0)]
    assert mean(points) == pytest.approx(0.011141, abs=1e-6)


def test_charge_of_a_ramp():
    # 0 to 2 uA over the window: 300 pC
    found = frame.figures(log(), waveform([(0, 0.0), (300, 2.0)]))
    assert float(found["charge_nc"]) == pytest.approx(0.3, rel=1e-6)


def test_whole_frame_has_no_disabled_part():
    points = [(0, 1.0), (250, 1.0), (250, 0.0), (5000, 0.0)]
    assert mean(points, window_us=5000, disabled_na=1e6) == pytest.approx(0.05, rel=1e-6)


def test_disabled_current_counts():
    # 4.7 ms of 100 nA is 470 pC, 94 nA over the frame
    points = [(0, 0.0), (300, 0.0)]
    assert mean(points, disabled_na=100) == pytest.approx(0.094, rel=1e-6)


# ---------------------------------------------------------------- inputs

GOOD = waveform([(index, 1.0 if index < 250 else 0.0) for index in range(301)])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time i(vdd)\n0 0\n3e-4 0\n", "header"),
    (GOOD.replace(" 1.0000", " 1.0x00", 1), "garbled"),
    (GOOD.replace("e-04 ", "e-04 1 ", 1), "columns"),
    (GOOD.rsplit("\n", 3)[0] + "\n", "not from 0"),
    (waveform([(0, 1.0), (150, float("nan")), (300, 0.0)]), "not finite"),
    (waveform([(300, 0.0)]), "fewer than two"),
    (waveform([(0, 0.0), (200, 0.0), (100, 0.0), (300, 0.0)]), "backwards"),
])
def test_bad_waveform_fails(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.figures(log(), text)


@pytest.mark.parametrize("text, message", [
    ("", "window_us 0 times"),
    ("window_us = 300\n", "idd_disabled_na 0 times"),
    ("window_us = 3OO\nidd_disabled_na = 0.1\n", "garbled"),
    ("window_us = 300\nwindow_us = 300\nidd_disabled_na = 0.1\n", "2 times"),
    ("window_us = 300\nidd_disabled_na = nan\n", "not a finite"),
    ("window_us = 0\nidd_disabled_na = 0.1\n", "not within"),
    ("window_us = 6000\nidd_disabled_na = 0.1\n", "not within"),
    ("window_us = 250\nidd_disabled_na = 0.1\n", "not from 0 to the window"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.figures(text, GOOD)


# ---------------------------------------------------------------- whole frame against split

def values(mean_ua):
    return f"{HEADER}\nframe_current,tt,{mean_ua},uA,schematic\n"


@pytest.mark.parametrize("ratio, agreed", [(1.0201, False), (1.0199, True), (0.9801, True), (0.9799, False)])
def test_split_against_whole_frame(ratio, agreed):
    full = frame.frame_current(values(0.05), "full")
    split = frame.frame_current(values(0.05 * ratio), "split")
    difference, found = frame.agree(full, split)
    assert difference == pytest.approx(ratio - 1, abs=1e-9)
    assert found is agreed


@pytest.mark.parametrize("text, message", [
    ("", "0 times"),
    (f"{HEADER}\nbias_settle,tt,4.2,us,schematic\n", "0 times"),
    (values(0.05) + "frame_current,tt window=5m,0.05,uA,schematic\n", "2 times"),
    (values("0.O5"), "garbled"),
    (values(""), "garbled"),
    (values(-0.05), "not a positive"),
    ("name,figure\nframe_current,0.05\n", "no row and value"),
])
def test_bad_values_fail(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.frame_current(text, "values.csv")


# ---------------------------------------------------------------- command line

def test_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    (tmp_path / "frame.txt").write_text(GOOD)
    assert frame.main([str(tmp_path / "run.log"), str(tmp_path / "frame.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 249 pC, 0.5 pC of the fall at 250 us and 0.705 pC disabled
    assert float(printed["idd_mean_ua"]) == pytest.approx(250.205e-12 / 5e-3 * 1e6, abs=1e-5)


@pytest.mark.parametrize("broken", ["log", "waveform", "garbled log"])
def test_command_line_fails_without_input(tmp_path, capsys, broken):
    (tmp_path / "run.log").write_text("window_us = 300\nidd_disabled_na = 0.1e\n" if broken == "garbled log" else log())
    (tmp_path / "frame.txt").write_text(GOOD)
    paths = [str(tmp_path / "run.log"), str(tmp_path / "frame.txt")]
    if broken == "log":
        paths[0] = str(tmp_path / "none.log")
    elif broken == "waveform":
        paths[1] = str(tmp_path / "none.txt")
    assert frame.main(paths) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("Error: ")


@pytest.mark.parametrize("split, code", [(0.0509, 0), (0.0511, 1), (0.0489, 1)])
def test_compare_command(tmp_path, capsys, split, code):
    (tmp_path / "full.csv").write_text(values(0.05))
    (tmp_path / "split.csv").write_text(values(split))
    assert frame.main(["--compare", str(tmp_path / "full.csv"), str(tmp_path / "split.csv")]) == code
    output = capsys.readouterr()
    assert "full_ua = 0.050000" in output.out and f"split_ua = {split:.6f}" in output.out
    assert ("more than 2%" in output.err) is (code == 1)


def test_compare_fails_without_values(tmp_path, capsys):
    (tmp_path / "full.csv").write_text(values(0.05))
    assert frame.main(["--compare", str(tmp_path / "full.csv"), str(tmp_path / "none.csv")]) == 1
    assert capsys.readouterr().err.startswith("Error: ")
