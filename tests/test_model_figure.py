# ----------------------------------------------------------------------
# test_model_figure.py -- rates and windows of the model bench
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import model

VDD = 1.8
RAMP = 1e-9              # s, SPIKE edge ramp
COLUMN_WINDOW = 40e-6    # s
NEURON_WINDOW = 45e-6    # s
VALUES = {"i_lsb_na": 10.23, "c_int_ff": 611.8, "v_trip_mv": 753.7, "t_reset_ns": 75.67}


def waveform(rises, window, high=75e-9, low_first=True):
    """wrdata text of SPIKE rising at rises, high for high each time, on a 10 ns grid."""
    points = [(0.0, 0.0 if low_first else VDD)]
    for rise in rises:
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD), (rise + high - RAMP / 2, VDD),
                   (rise + high + RAMP / 2, 0.0)]
    points.append((window, 0.0))
    lines = [" ".join(model.COLUMNS)]
    lines += [f" {time:.12e}  {level:.8e}  {VDD:.8e}" for time, level in points]
    return "\n".join(lines) + "\n"


def periodic(period, first, window):
    count = int((window - first - 200e-9) / period) + 1
    return [first + index * period for index in range(count)]


def error(model_period, column_period=5.7e-6):
    column = waveform(periodic(column_period, 2.9e-6, COLUMN_WINDOW), COLUMN_WINDOW)
    neuron = waveform(periodic(model_period, 6.7e-6, NEURON_WINDOW), NEURON_WINDOW)
    found = model.figures(neuron, column, COLUMN_WINDOW, NEURON_WINDOW, 81.85)
    return float(found["error_pct"]), found


# ---------------------------------------------------------------- error and its sense

@pytest.mark.parametrize("ratio, least, greatest", [(1.301, 30.05, 30.15), (1.299, 29.85, 29.95),
                                                    (0.701, -29.95, -29.85), (0.699, -30.15, -30.05)])
def test_error_around_thirty_percent(ratio, least, greatest):
    found, _ = error(5.7e-6 / ratio)
    assert least < found < greatest


def test_faster_model_reads_positive():
    faster, figures = error(5.0e-6)
    slower, _ = error(6.5e-6)
    assert faster > 0 > slower
    assert float(figures["rate_khz"]) == pytest.approx(200.0, rel=1e-6)
    assert float(figures["extracted_khz"]) == pytest.approx(1e3 / 5.7, rel=1e-6)


def test_periods_from_rising_edges():
    # high 4 us and low 1 us: the falling edges are as far apart as the rising ones,
    # but only the rising ones start at the first edge and hold six periods
    rises = [2e-6 + 5e-6 * index for index in range(7)]
    rate, periods = model.spike_rate(waveform(rises, 40e-6, high=4e-6), 40e-6)
    assert periods == 6
    assert rate == pytest.approx(2e5, rel=1e-6)


def test_spike_high_at_the_start_is_no_edge():
    rises = [3e-6 + 5e-6 * index for index in range(3)]
    text = waveform(rises, 20e-6, low_first=False)
    _, periods = model.spike_rate(text, 20e-6)
    assert periods == 2


@pytest.mark.parametrize("rises", [[], [3e-6]])
def test_fewer_than_two_spikes_fails(rises):
    with pytest.raises(model.ModelError, match=f"{len(rises)} rising SPIKE edges"):
        model.spike_rate(waveform(rises, 20e-6), 20e-6)


def test_which_run_failed_is_named():
    column = waveform(periodic(5.7e-6, 2.9e-6, COLUMN_WINDOW), COLUMN_WINDOW)
    neuron = waveform(periodic(5.7e-6, 6.7e-6, NEURON_WINDOW), NEURON_WINDOW)
    with pytest.raises(model.ModelError, match="behavioural neuron: 0 rising"):
        model.figures(waveform([], NEURON_WINDOW), column, COLUMN_WINDOW, NEURON_WINDOW, 81.85)
    with pytest.raises(model.ModelError, match="extracted column: 0 rising"):
        model.figures(neuron, waveform([], COLUMN_WINDOW), COLUMN_WINDOW, NEURON_WINDOW, 81.85)


# ---------------------------------------------------------------- windows

def test_window_by_hand():
    # tt: 611.8 fF * 753.7 mV / 81.85 nA = 5.6336 us, plus 75.67 ns, 5.7093 us a period
    window = model.neuron_window(VALUES, 81.85)
    assert window == pytest.approx(1e-6 + 7.5 * 5.7093e-6, abs=10e-9)
    assert round(window / model.STEP, 6).is_integer()


def test_window_follows_the_current():
    assert model.neuron_window(VALUES, 40.0) > 1.9 * model.neuron_window(VALUES, 80.0) - 1e-6


@pytest.mark.parametrize("current", [0.0, -81.85, float("nan")])
def test_no_current_fails(current):
    with pytest.raises(model.ModelError, match="no current into VMEM"):
        model.neuron_window(VALUES, current)


# ---------------------------------------------------------------- inputs

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(spike)\n0 0\n4e-5 0\n", "header"),
    (" ".join(model.COLUMNS) + "\n 0 0 1.8\n 2e-5 0x 1.8\n 4e-5 0 1.8\n", "garbled"),
    (" ".join(model.COLUMNS) + "\n 0 0 1.8\n 3e-5 0 1.8\n", "not from 0"),
])
def test_bad_waveform_fails(text, message):
    with pytest.raises(Exception, match=message):
        model.spike_rate(text, 40e-6)


def test_missing_or_garbled_osdi_fails(tmp_path):
    with pytest.raises(model.ModelError, match="can't read the compiled model"):
        model.compiled(tmp_path / "none.osdi")
    garbled = tmp_path / "neuron.osdi"
    garbled.write_text("module neuron\n")
    with pytest.raises(model.ModelError, match="not a compiled model"):
        model.compiled(garbled)


def test_cards_without_the_corner_fail(tmp_path):
    cards = tmp_path / "neuron_corners.spice"
    cards.write_text("* cards\n.lib tt\n.model neuron_card neuron c_int=6e-13\n.endl\n")
    assert model.card_file(cards, "tt") == cards.resolve()
    with pytest.raises(model.ModelError, match="no section .lib ff_hot"):
        model.card_file(cards, "ff_hot")
    with pytest.raises(model.ModelError, match="can't read the model cards"):
        model.card_file(tmp_path / "none.spice", "tt")


def test_deck_order():
    text = model.neuron_deck("* bench\nVdd vdd 0 {vdd}\n.end\n", "/run/header.spice", "/run/cards.spice", "ss_cold",
                             {"iin": 5.026e-08, "tstop": 6.3e-05})
    assert text.splitlines()[:5] == ["* bench", '.include "/run/header.spice"', '.lib "/run/cards.spice" ss_cold',
                                     ".param iin=5.026e-08 tstop=6.3e-05", "Vdd vdd 0 {vdd}"]


@pytest.mark.parametrize("bench, message", [("Vdd vdd 0 1\n.end\n", "title"), ("* bench\nVdd vdd 0 1\n", ".end")])
def test_bad_bench_refused(bench, message):
    with pytest.raises(model.ModelError, match=message):
        model.neuron_deck(bench, "h", "c", "tt", {"iin": 1e-7})


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"])
def test_missing_setting_fails(monkeypatch, capsys, tmp_path, missing):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv(missing)
    assert model.main([]) == 1
    assert f"{missing} not set" in capsys.readouterr().err


# ---------------------------------------------------------------- runs, with ngspice stood in for

@pytest.fixture
def inputs(tmp_path):
    """A compiled model stand-in, the cards and the folder of a run."""
    osdi = tmp_path / "neuron.osdi"
    osdi.write_bytes(model.ELF + b"\0" * 60)
    cards = tmp_path / "neuron_corners.spice"
    cards.write_text("* cards\n.lib tt\n.model neuron_card neuron c_int=6e-13\n.endl\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder, cards, osdi


def stand_in(folder, column_log, written):
    """deck.run that writes the named waveforms and returns column_log for the column's deck."""
    def run(where, text, name="run", init=True):
        for file, content in written.items():
            (folder / file).write_text(content)
        return column_log if name == "column" else "neuron done\n"
    return run


@pytest.mark.parametrize("log, message", [
    ("tstop = 4e-05\n", "i_na 0 times"),
    ("i_na = 8l.85\ntstop = 4e-05\n", "garbled i_na"),
    ("i_na = 81.85\n", "printed no tstop"),
    ("i_na = -3\ntstop = 4e-05\n", "no current into VMEM"),
])
def test_bad_column_log_fails(inputs, monkeypatch, log, message):
    folder, cards, osdi = inputs
    monkeypatch.setattr(model.deck, "run", stand_in(folder, log, {}))
    with pytest.raises(model.ModelError, match=message):
        model.run("tt", VALUES, folder, "h", "n", cards, osdi)


def test_missing_waveform_fails(inputs, monkeypatch):
    folder, cards, osdi = inputs
    column = waveform(periodic(5.7e-6, 2.9e-6, COLUMN_WINDOW), COLUMN_WINDOW)
    monkeypatch.setattr(model.deck, "run", stand_in(folder, "i_na = 81.85\ntstop = 4e-05\n", {"column.txt": column}))
    with pytest.raises(model.ModelError, match="can't read .*neuron.txt"):
        model.run("tt", VALUES, folder, "h", "n", cards, osdi)


def test_figures_of_a_whole_run(inputs, monkeypatch):
    folder, cards, osdi = inputs
    window = model.neuron_window(VALUES, 81.85)
    written = {"column.txt": waveform(periodic(5.7e-6, 2.9e-6, COLUMN_WINDOW), COLUMN_WINDOW),
               "neuron.txt": waveform(periodic(5.0e-6, 6.7e-6, window), window)}
    monkeypatch.setattr(model.deck, "run", stand_in(folder, "i_na = 81.85\ntstop = 4e-05\n", written))
    found = model.run("tt", VALUES, folder, "h", "n", cards, osdi)
    assert float(found["error_pct"]) == pytest.approx(100 * (5.7 / 5.0 - 1), abs=1e-3)
