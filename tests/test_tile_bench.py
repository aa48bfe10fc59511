# ----------------------------------------------------------------------
# test_tile_bench.py -- start-up and rate figures of the tile benches
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import corners, deck, rate, settle, tile_bench

VDD = 1.8
STEP = 100e-9         # s, sample spacing of the synthetic waveforms
ENABLE = 100          # last sample with EN low
RISE = 10.05e-6       # s, EN crosses half its level between the samples at 10 and 10.1 us
OP = 100.0            # nA, operating point at tt
RAMP = 1e-9           # s, SPIKE edge ramp, centred on the edge time
HIGH = 70e-9          # s, SPIKE pulse

# 500 fF and 800 mV: 80 nA gives 200 kHz, and six periods with t_reset are 30.42 us
ROW = {"i_lsb_na": 10.0, "c_int_ff": 500.0, "v_trip_mv": 800.0, "t_reset_ns": 70.0}
WINDOW = 30.42e-6
HAND = 80e-9 / (500e-15 * 0.8)


# ---------------------------------------------------------------- synthetic runs

def ramp(span_us, level=OP):
    """Bias current rising linearly from 0 at the EN rise to level span_us later, nA."""
    return lambda after: level * min(max(after / (span_us * 1e-6), 0.0), 1.0)


def startup_waveform(currents, header=None):
    """wrdata text of 0 to 100 us with EN rising at 10 us and one current per column."""
    names = header or ["time", "v(en)", *(f"bias_na_{column}" for column in range(len(currents)))]
    lines = [" ".join(names)]
    for index in range(round(settle.WINDOW / STEP) + 1):
        time = index * STEP
        values = [VDD if index > ENABLE else 0.0, *(current(time - RISE) for current in currents)]
        lines.append(f" {time:.12e}" + "".join(f"  {value:.8e}" for value in values))
    return "\n".join(lines) + "\n"


def startup_log(columns=2, op=OP):
    return "".join(f"op_na_{column} = {op}\n" for column in range(columns)) + "Doing analysis at TEMP = 27\n"


def periodic(period, window=WINDOW):
    count = int((window - period / 2 - HIGH - RAMP) / period) + 1
    return [period / 2 + index * period for index in range(count)]


def spike(rises, time):
    for rise in rises:
        if rise - RAMP / 2 <= time <= rise + HIGH + RAMP / 2:
            return VDD * min(1.0, (time - rise + RAMP / 2) / RAMP, (rise + HIGH + RAMP / 2 - time) / RAMP)
    return 0.0


def rate_waveform(neurons, window=WINDOW, header=None):
    """wrdata text of 0 to window; neurons holds the rising SPIKE edges of every column."""
    names = header or ["time", "v(vdd)", *(f"v(spike{column})" for column in range(len(neurons)))]
    edges = {rise + offset for rises in neurons for rise in rises
             for offset in (-RAMP / 2, RAMP / 2, HIGH - RAMP / 2, HIGH + RAMP / 2)}
    grid = {index * STEP for index in range(int(window / STEP) + 1)}
    lines = [" ".join(names)]
    for time in sorted(time for time in grid | edges | {window} if 0 <= time <= window):
        values = [VDD, *(spike(rises, time) for rises in neurons)]
        lines.append(f" {time:.12e}" + "".join(f"  {value:.8e}" for value in values))
    return "\n".join(lines) + "\n"


def rate_log(*currents):
    return "".join(f"i_na_{column} = {current}\n" for column, current in enumerate(currents))


def replaced(text, line, fields):
    lines = text.splitlines()
    lines[line] = fields
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- start-up

@pytest.mark.parametrize("spans", [(4, 8), (8, 4)])
def test_slowest_column_either_side(spans):
    # a linear ramp crosses 95 % of its level at 0.95 of its span
    found = tile_bench.startup_columns(startup_log(), startup_waveform([ramp(span) for span in spans]), 2, "tt")
    assert [figures["settle_us"] for figures in found] == pytest.approx([0.95 * span for span in spans], abs=1e-6)
    assert all(figures["reasons"] == [] and figures["op_na"] == OP for figures in found)
    assert tile_bench.slowest(found) == spans.index(8)


@pytest.mark.parametrize("stuck", [0, 1])
def test_column_that_never_settles_reads_the_window(stuck):
    currents = [ramp(4), ramp(4)]
    currents[stuck] = lambda after: 50.0
    found = tile_bench.startup_columns(startup_log(), startup_waveform(currents), 2, "tt")
    assert found[stuck]["settle_us"] == settle.WINDOW_US
    assert found[stuck]["final_na"] == pytest.approx(50.0)
    assert any("outside 5%" in reason for reason in found[stuck]["reasons"])
    assert found[1 - stuck]["settle_us"] == pytest.approx(3.8, abs=1e-6)
    assert tile_bench.slowest(found) == stuck


@pytest.mark.parametrize("log_text, message", [
    ("op_na_0 = 100\n", "op_na_1 0 times"),
    ("op_na_0 = 100\nop_na_1 = 100\nop_na_1 = 100\n", "op_na_1 2 times"),
    ("op_na_0 = 100\nop_na_1 = 1O0\n", "garbled op_na_1"),
    ("op_na_0 = 100\nop_na_1 = \n", "garbled op_na_1"),
    ("op_na_0 = nan\nop_na_1 = 100\n", "op_na_0 = nan is not a finite"),
])
def test_bad_startup_log_fails(log_text, message):
    with pytest.raises(tile_bench.TileBenchError, match=message):
        tile_bench.startup_columns(log_text, startup_waveform([ramp(4), ramp(4)]), 2, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_startup_summary(order):
    tiles = [("tile_2x2", [{"settle_us": 3.0}, {"settle_us": 7.5}]),
             ("tile_4x4", [{"settle_us": 1.0}, {"settle_us": 12.0}, {"settle_us": 4.0}, {"settle_us": 2.0}])]
    lines = tile_bench.summary("startup", dict(tiles[::order]))
    assert lines[0] == "settle_us = 12.0000"
    assert set(lines[1:]) == {"settle_us_2x2 = 7.5000", "slowest_column_2x2 = 1",
                              "settle_us_4x4 = 12.0000", "slowest_column_4x4 = 1"}


# ---------------------------------------------------------------- rate

def test_rate_by_hand_per_neuron():
    # 90 nA into 500 fF and 800 mV is 225 kHz, 70 nA into 540 fF and 740 mV 175.2 kHz
    rows = [ROW, {**ROW, "c_int_ff": 540.0, "v_trip_mv": 740.0}]
    periods = (4.6e-6, 5.5e-6)
    found = tile_bench.rate_neurons(rate_log(90.0, 70.0), rate_waveform([periodic(period) for period in periods]),
                                    rows, "tt", WINDOW)
    hands = (90e-9 / (500e-15 * 0.8), 70e-9 / (540e-15 * 0.74))
    for figures, period, hand in zip(found, periods, hands):
        assert figures["reasons"] == []
        assert figures["hand_khz"] == pytest.approx(hand * 1e-3, rel=1e-6)
        assert figures["rate_khz"] == pytest.approx(1e-3 / period, rel=1e-6)
        assert figures["error_pct"] == pytest.approx(100 * (1 / period / hand - 1), abs=1e-3)
    assert [figures["periods"] for figures in found] == [6, 5]
    assert found[0]["error_pct"] < 0 < found[1]["error_pct"]


@pytest.mark.parametrize("silent, rises", [(1, []), (1, [12e-6]), (0, []), (0, [12e-6])])
def test_neuron_that_never_fires_fails(silent, rises):
    neurons = [periodic(1 / HAND), periodic(1 / HAND)]
    neurons[silent] = rises
    with pytest.raises(tile_bench.TileBenchError, match=f"neuron {silent} fires {len(rises)} times"):
        tile_bench.rate_neurons(rate_log(80.0, 80.0), rate_waveform(neurons), [ROW, ROW], "tt", WINDOW)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("scale, passes", [(1.2501, False), (1.2499, True), (0.7501, True), (0.7499, False)])
def test_current_against_its_guard(corner, scale, passes):
    # the rate agrees with the current, so only the guard can fail it
    current = rate.FIXED[corner] * scale
    hand = current * 1e-9 / (500e-15 * 0.8)
    found = tile_bench.rate_neurons(rate_log(current), rate_waveform([periodic(1 / hand)]), [ROW], corner, WINDOW)
    if passes:
        assert found[0]["reasons"] == [] and found[0]["error_pct"] == pytest.approx(0, abs=1e-3)
    else:
        assert found[0]["error_pct"] == rate.FAILED
        assert f"not within 25% of {rate.FIXED[corner]:g} nA at {corner}" in found[0]["reasons"][0]


@pytest.mark.parametrize("errors, index", [((5.0, -7.0), 1), ((-7.0, 5.0), 0), ((7.0, -5.0), 0), ((-5.0, 7.0), 1)])
def test_worst_keeps_its_sign(errors, index):
    found = [{"error_pct": error} for error in errors]
    assert tile_bench.worst(found) == index

    # the other tile's worst is 6 % of the opposite sign
    other = [{"error_pct": 1.0}, {"error_pct": -6.0 if errors[index] > 0 else 6.0}, {"error_pct": 2.0}]
    tiles = [("tile_2x2", found), ("tile_3x4", other)]
    for order in (1, -1):
        lines = tile_bench.summary("rate", dict(tiles[::order]))
        assert lines[0] == f"worst_error_pct = {errors[index]:.4f}"
        assert f"worst_error_pct_2x2 = {errors[index]:.4f}" in lines and f"worst_neuron_2x2 = {index}" in lines
        assert f"worst_error_pct_3x4 = {other[1]['error_pct']:.4f}" in lines and "worst_neuron_3x4 = 1" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_rate_window_of_the_slowest_column(order):
    # 600 fF * 801 mV / 80 nA + 80 ns is 6.0875 us, six of them 36.525 us
    rows = [ROW, {**ROW, "c_int_ff": 600.0, "v_trip_mv": 801.0, "t_reset_ns": 80.0}][::order]
    assert tile_bench.rate_window(rows, "tt") == pytest.approx(36.53e-6, abs=1e-15)
    assert tile_bench.rate_window([ROW], "tt") == pytest.approx(WINDOW, abs=1e-15)
    with pytest.raises(tile_bench.TileBenchError, match="no fixed 8 LSB current"):
        tile_bench.rate_window(rows, "typical")


# ---------------------------------------------------------------- run folders

GOOD = {"startup": (startup_log(), startup_waveform([ramp(4), ramp(8)])),
        "rate": (rate_log(80.0, 80.0), rate_waveform([periodic(1 / HAND), periodic(1 / HAND)]))}


def written(folder, bench, log_text=None, waveform_text=None):
    (folder / "run.log").write_text(log_text or GOOD[bench][0])
    (folder / tile_bench.WAVEFORMS[bench]).write_text(waveform_text or GOOD[bench][1])
    return folder


def test_measure_reads_the_folder(tmp_path):
    startup = tile_bench.measure("startup", "tile_2x2", written(tmp_path, "startup"), [ROW, ROW], "tt")
    assert [figures["settle_us"] for figures in startup] == pytest.approx([3.8, 7.6], abs=1e-6)
    found = tile_bench.measure("rate", "tile_2x2", written(tmp_path, "rate"), [ROW, ROW], "tt")
    assert [figures["rate_khz"] for figures in found] == pytest.approx([HAND * 1e-3] * 2, rel=1e-6)


@pytest.mark.parametrize("bench", ["startup", "rate"])
@pytest.mark.parametrize("missing", ["run.log", "waveform"])
def test_missing_run_file_fails(tmp_path, bench, missing):
    written(tmp_path, bench)
    name = tile_bench.WAVEFORMS[bench] if missing == "waveform" else missing
    (tmp_path / name).unlink()
    with pytest.raises(tile_bench.TileBenchError, match=f"can't read {name}"):
        tile_bench.measure(bench, "tile_2x2", tmp_path, [ROW, ROW], "tt")


@pytest.mark.parametrize("bench, text, message", [
    ("startup", startup_waveform([ramp(4), ramp(8)], ["time", "v(en)", "bias_na_1", "bias_na_0"]), "header"),
    ("startup", startup_waveform([ramp(4)]), "header"),
    ("startup", replaced(GOOD["startup"][1], 500, " 4.99e-05  1.8  1O0  100"), "garbled"),
    ("startup", GOOD["startup"][1].rsplit("\n", 11)[0] + "\n", "not from 0"),
    ("rate", rate_waveform([periodic(1 / HAND)] * 2, header=["time", "v(spike0)", "v(vdd)", "v(spike1)"]), "header"),
    ("rate", replaced(GOOD["rate"][1], 100, " 9.9e-06  1.8  0  x"), "garbled"),
    ("rate", rate_waveform([periodic(1 / HAND)] * 2, window=WINDOW - 10e-9), "not from 0"),
    ("rate", rate_waveform([periodic(1 / HAND)] * 2, window=WINDOW + 10e-9), "not from 0"),
])
def test_garbled_waveform_fails(tmp_path, bench, text, message):
    with pytest.raises(tile_bench.TileBenchError, match=message):
        tile_bench.measure(bench, "tile_2x2", written(tmp_path, bench, waveform_text=text), [ROW, ROW], "tt")


# ---------------------------------------------------------------- tables and names

SLOW = {**ROW, "c_int_ff": 600.0}
TABLE = corners.tile_text({corner: [ROW, SLOW] for corner in corners.CORNERS}, "a test", "tile_2x2")


def test_table_rows_from_folder(tmp_path):
    (tmp_path / "tile_2x2_corners.csv").write_text(TABLE)
    assert tile_bench.table_rows("tile_2x2", "ss_cold", tmp_path) == [ROW, SLOW]


@pytest.mark.parametrize("text, message", [
    (None, "can't read"),
    (TABLE.replace("c_int_ff", "c_int"), "first line"),
    (TABLE.replace("ff_hot,1,10,600", "ff_hot,1,10,6OO"), "garbled c_int_ff"),
    (TABLE.replace("tt,1,", "tt,0,"), "listed twice"),
    (TABLE.replace("ss_cold,1,", "ss_cold,2,"), "not one of 0 to 1"),
    ("\n".join(line for line in TABLE.splitlines() if not line.startswith("ff_hot,1")), "no row for column 1"),
])
def test_bad_table_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "tile_2x2_corners.csv").write_text(text)
    with pytest.raises(tile_bench.TileBenchError, match=message):
        tile_bench.table_rows("tile_2x2", "tt", tmp_path)


@pytest.mark.parametrize("name", ["tile_02x2", "tile_0x2", "tile_2x", "nokit", "2x2", "tile_2x2x2"])
def test_bad_tile_name_refused(name):
    with pytest.raises(tile_bench.TileBenchError):
        tile_bench.size(name)
    assert tile_bench.size("tile_4x2") == (4, 2)


# ---------------------------------------------------------------- command

def environment(monkeypatch, tmp_path):
    for name in deck.ENVIRONMENT:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


@pytest.mark.parametrize("unset", [deck.ENVIRONMENT, ("SIGNOFF_CORNER",)])
def test_command_needs_signoff(monkeypatch, tmp_path, capsys, unset):
    environment(monkeypatch, tmp_path)
    for name in unset:
        monkeypatch.delenv(name)
    assert tile_bench.main(["startup", "tile_2x2", "--tables", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{', '.join(unset)} not set" in output.err


def test_tile_named_twice_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    assert tile_bench.main(["rate", "tile_2x2", "tile_4x4", "tile_2x2"]) == 1
    assert "a tile is named twice" in capsys.readouterr().err


def test_command_prints_the_summary(monkeypatch, tmp_path, capsys):
    # each run writes the synthetic log and waveform in place of ngspice
    environment(monkeypatch, tmp_path)
    (tmp_path / "tile_2x2_corners.csv").write_text(TABLE.replace(",600,", ",500,"))
    runs = []

    def simulate(bench, name, rows, corner, header, netlist, folder):
        runs.append((name, rows))
        folder.mkdir(parents=True)
        written(folder, bench)

    monkeypatch.setattr(tile_bench, "simulate", simulate)
    assert tile_bench.main(["startup", "tile_2x2", "--tables", str(tmp_path)]) == 0
    assert runs == [("tile_2x2", [ROW, ROW])]
    assert capsys.readouterr().out.splitlines() == ["settle_us = 7.6000", "settle_us_2x2 = 7.6000",
                                                    "slowest_column_2x2 = 1"]
