# ----------------------------------------------------------------------
# test_frame.py -- frame mean current, split and whole
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import frame

DISABLED = 0.15       # nA
HEADER = "row,where,value,unit,netlist"
VDD = 1.8


def waveform(points, columns=frame.SPLIT_COLUMNS):
    """wrdata text through (time in us, SPIKE in V, current in uA) points; VDD is constant."""
    lines = [" ".join(columns)]
    for time, spike, current in points:
        row = [time * 1e-6, spike, VDD, current * 1e-6] if len(columns) == 4 else [time * 1e-6, current * 1e-6]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines) + "\n"


def train(lengths, start=20.5, high=0.1, before=0.5, low=0.2, peak=1.0, settle=20.0):
    """Start-up current until settle, then periods of the given lengths in us, each opened by a SPIKE pulse."""
    points = [(0, 0, before), (settle, 0, before), (settle, 0, low)]
    edges = [start]
    for length in lengths:
        edges.append(edges[-1] + length)
    for edge in edges:
        points += [(edge, 0, low), (edge, VDD, peak), (edge + high, VDD, peak), (edge + high, 0, low)]
    points += [(edges[-1] + 1.0, 0, low)]
    return points


def log(settle_us=20.0, tstop_us=None, window_us=250, disabled_na=DISABLED):
    return (f"settle_us = {settle_us}\nwindow_us = {window_us}\ntstop = {tstop_us * 1e-6:.9e}\n"
            f"No. of Data Rows : 1\nidd_disabled_na = {disabled_na}\n")


def split(lengths, **options):
    points = train(lengths, **{name: value for name, value in options.items() if name in ("before", "low")})
    return frame.figures(log(tstop_us=points[-1][0]), waveform(points))


# ---------------------------------------------------------------- hand values

def test_periodic_charge_against_hand():
    # 10 pC of start-up to 20 us and 0.1 pC to the first edge at 20.5 us,
    # then 0.48 pC per 2 us period (0.1 us at 1 uA, 1.9 us at 0.2 uA) to
    # 250 us: 114.75 periods, 55.08 pC; 0.15 nA for 4.75 ms is 0.7125 pC
    found = split([2.0] * 9)
    assert float(found["charge_nc"]) == pytest.approx(65.18e-3, rel=1e-6)
    assert float(found["idd_mean_ua"]) == pytest.approx(65.8925e-12 / 5e-3 * 1e6, abs=1e-6)
    assert found["periods"] == "9"
    assert float(found["period_us"]) == pytest.approx(2.0)


def test_start_up_charge_counts():
    # 0.5 uA more for 20 us is 10 pC more, 2 nA over the frame
    low = float(split([2.0] * 9)["idd_mean_ua"])
    high = float(split([2.0] * 9, before=1.0)["idd_mean_ua"])
    assert high - low == pytest.approx(0.002, abs=1e-6)


def test_disabled_current_counts():
    points = train([2.0] * 9)
    base = float(frame.figures(log(tstop_us=points[-1][0]), waveform(points))["idd_mean_ua"])
    more = float(frame.figures(log(tstop_us=points[-1][0], disabled_na=100 + DISABLED), waveform(points))["idd_mean_ua"])
    # 100 nA for 4.75 ms over 5 ms
    assert more - base == pytest.approx(0.095, rel=1e-6)


# ---------------------------------------------------------------- settling and period count

@pytest.mark.parametrize("lengths, passes", [([2.0, 2.0], True), ([2.0], False), ([], False)])
def test_two_whole_periods_needed(lengths, passes):
    if passes:
        assert split(lengths)["periods"] == "2"
    else:
        with pytest.raises(frame.FrameError, match="at least 2 needed"):
            split(lengths)


@pytest.mark.parametrize("last, passes", [(2.0198, True), (2.0202, False), (1.9802, True), (1.9798, False)])
def test_length_spread_at_the_limit(last, passes):
    lengths = [2.0] * 6 + [last, 2.0]
    if passes:
        split(lengths)
    else:
        with pytest.raises(frame.FrameError, match="not settled"):
            split(lengths)


@pytest.mark.parametrize("step", [1.02, 1 / 1.02])
def test_drifting_periods_fail_in_both_orders(step):
    with pytest.raises(frame.FrameError, match="not settled after 20 us"):
        split([2.0 * step ** index for index in range(8)])


@pytest.mark.parametrize("low, peak", [(0.0, 0.0), (-0.2, 0.1)])
def test_period_without_charge_fails(low, peak):
    points = train([2.0] * 4)
    points = [(time, spike, peak if spike else low) if time > 20 else (time, spike, current)
              for time, spike, current in points]
    with pytest.raises(frame.FrameError, match="draws no charge"):
        frame.figures(log(tstop_us=points[-1][0]), waveform(points))


def test_no_spike_fails():
    points = [(0, 0, 0.5), (40, 0, 0.5)]
    with pytest.raises(frame.FrameError, match="0 whole periods"):
        frame.figures(log(tstop_us=40), waveform(points))


# ---------------------------------------------------------------- inputs

POINTS = train([2.0] * 9)
STOP = POINTS[-1][0]
GOOD = waveform(POINTS)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time idd\n0 0\n3e-5 0\n", "header"),
    (GOOD.replace(" 1.800000000000e+00", " 1.8x0000000000e+00", 1), "garbled"),
    (GOOD.replace("\n0.0", "\n1 0.0", 1), "columns"),
    (GOOD.rsplit("\n", 3)[0] + "\n", "not from 0"),
    (waveform(POINTS[:3] + [(25, 0, float("nan"))] + POINTS[3:]), "not finite"),
    (waveform([(STOP, 0, 0.1)]), "fewer than two"),
    (waveform([(0, 0, 0), (30, 0, 0), (10, 0, 0), (STOP, 0, 0)]), "backwards"),
])
def test_bad_waveform_fails(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.figures(log(tstop_us=STOP), text)


@pytest.mark.parametrize("text, message", [
    ("", "settle_us 0 times"),
    (log(tstop_us=STOP).replace("window_us = 250\n", ""), "window_us 0 times"),
    (log(tstop_us=STOP) + "tstop = 1e-5\n", "tstop 2 times"),
    (log(tstop_us=STOP, disabled_na="nan"), "not a finite"),
    (log(tstop_us=STOP, settle_us=0), "do not rise"),
    (log(tstop_us=STOP, settle_us=40), "do not rise"),
    (log(tstop_us=STOP, window_us=30), "do not rise"),
    (log(tstop_us=STOP, window_us=6000), "do not rise"),
    (log(tstop_us=30), "not from 0 to"),
])
def test_bad_log_fails(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.figures(text, GOOD)


# ---------------------------------------------------------------- whole frame

def full_log(frame_us=5000):
    return f"frame_us = {frame_us}\n"


def test_whole_frame_mean():
    # 1 uA for 250 us over 5 ms
    points = [(0, 0, 1.0), (250, 0, 1.0), (250, 0, 0.0), (5000, 0, 0.0)]
    found = frame.full_figures(full_log(), waveform(points, frame.FULL_COLUMNS))
    assert float(found["idd_mean_ua"]) == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("frame_us", [300, 4999])
def test_whole_frame_must_be_the_frame(frame_us):
    points = [(0, 0, 1.0), (frame_us, 0, 1.0)]
    with pytest.raises(frame.FrameError, match="not the 5 ms frame"):
        frame.full_figures(full_log(frame_us), waveform(points, frame.FULL_COLUMNS))


CELLS = """.subckt column_1x4 vdd vss en vmem a1 a2 a3 b1 b2 b3 c1 c2 c3 d1 d2 d3 spike
* 1 uA from VDD while EN is high
Gload vdd vss en vss {1e-6 / 1.8}
Rspike spike vss 1k
Rmem vmem vss 1k
.ends
"""


def split_run(tmp_path, cells=CELLS):
    folder = tmp_path / "split"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder


def test_whole_frame_bench_against_hand(tmp_path):
    # 1 uA over the 250 us that EN is high, with half of each 50 ns edge
    found = frame.run_full(split_run(tmp_path), tmp_path / "full")
    assert float(found["idd_mean_ua"]) == pytest.approx(250.05e-6 / 5e-3, rel=1e-3)
    assert (tmp_path / "full" / frame.MEAN_LOG).read_text() == f"idd_mean_ua = {found['idd_mean_ua']}\n"


def test_whole_frame_without_the_split_netlist_fails(tmp_path):
    with pytest.raises(frame.FrameError, match="holds no cells.spice"):
        frame.run_full(split_run(tmp_path, cells=None), tmp_path / "full")


# ---------------------------------------------------------------- whole frame against split

def values(mean_ua):
    return f"{HEADER}\nframe_current,tt,{mean_ua},uA,schematic\n"


@pytest.mark.parametrize("ratio, agreed", [(1.0201, False), (1.0199, True), (0.9801, True), (0.9799, False)])
def test_split_against_whole_frame(ratio, agreed):
    full = frame.full_mean("idd_mean_ua = 0.05\n", "full")
    split_mean = frame.frame_current(values(0.05 * ratio), "split")
    difference, found = frame.agree(full, split_mean)
    assert difference == pytest.approx(ratio - 1, abs=1e-9)
    assert found is agreed


@pytest.mark.parametrize("text, message", [
    ("", "0 times"),
    (f"{HEADER}\nbias_settle,tt,4.2,us,schematic\n", "0 times"),
    (values(0.05) + "frame_current,tt,0.05,uA,layout\n", "2 times"),
    (values("0.O5"), "garbled"),
    (values(""), "garbled"),
    (values(-0.05), "not a positive"),
    ("name,figure\nframe_current,0.05\n", "no row and value"),
])
def test_bad_values_fail(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.frame_current(text, "values.csv")


@pytest.mark.parametrize("text, message", [("", "0 times"), ("idd_mean_ua = 0\n", "not a positive"),
                                           ("idd_mean_ua = x\n", "garbled")])
def test_bad_full_log_fails(text, message):
    with pytest.raises(frame.FrameError, match=message):
        frame.full_mean(text, "mean.log")


# ---------------------------------------------------------------- command line

def test_command_line(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log(tstop_us=STOP))
    (tmp_path / "frame.txt").write_text(GOOD)
    assert frame.main([str(tmp_path / "run.log"), str(tmp_path / "frame.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["idd_mean_ua"]) == pytest.approx(65.8925e-12 / 5e-3 * 1e6, abs=1e-6)


@pytest.mark.parametrize("broken", ["log", "waveform", "garbled log"])
def test_command_line_fails_without_input(tmp_path, capsys, broken):
    text = log(tstop_us=STOP)
    (tmp_path / "run.log").write_text(text.replace("= 0.15", "= 0.15e") if broken == "garbled log" else text)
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


@pytest.mark.parametrize("split_mean, code", [(0.0509, 0), (0.0511, 1), (0.0489, 1)])
def test_compare_command(tmp_path, capsys, split_mean, code):
    (tmp_path / "mean.log").write_text("idd_mean_ua = 0.05\n")
    (tmp_path / "split.csv").write_text(values(split_mean))
    assert frame.main(["--compare", str(tmp_path / "mean.log"), str(tmp_path / "split.csv")]) == code
    output = capsys.readouterr()
    assert "full_ua = 0.050000" in output.out and f"split_ua = {split_mean:.6f}" in output.out
    assert ("more than 2%" in output.err) is (code == 1)


def test_compare_fails_without_values(tmp_path, capsys):
    (tmp_path / "mean.log").write_text("idd_mean_ua = 0.05\n")
    assert frame.main(["--compare", str(tmp_path / "mean.log"), str(tmp_path / "none.csv")]) == 1
    assert capsys.readouterr().err.startswith("Error: ")


@pytest.mark.parametrize("arguments", [[], ["a"], ["a", "b", "--compare", "c", "d"], ["--full", "a", "b", "--compare", "c", "d"]])
def test_one_mode_needed(arguments):
    with pytest.raises(SystemExit):
        frame.main(arguments)
