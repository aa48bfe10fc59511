# ----------------------------------------------------------------------
# test_datasheet.py -- datasheet renderer on a small run folder
# ----------------------------------------------------------------------

import csv
import math
import pathlib
import re
import shutil

import pytest

from altaxon.handover import datasheet
from altaxon.measure import corners, frame

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "column_run"
CORNERS = corners.CORNERS
PNG = b"\x89PNG\r\n\x1a\n"


def write_waveform(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(header)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sample_log(scale_code=None):
    """The tt dnl log of the fixture, with one code of synapse 0 scaled when asked."""
    lines = (FIXTURE / "spec" / "dnl" / "tt" / "run.log").read_text().splitlines()
    if scale_code is not None:
        code, factor = scale_code
        for index, line in enumerate(lines):
            name, value = line.split(" = ")
            if name == f"i_syn0_code{code}":
                lines[index] = f"{name} = {float(value) * factor:.6E}"
    return "\n".join(lines) + "\n"


@pytest.fixture
def run(tmp_path):
    """The committed figures of a column run with short made-up waveforms and three samples."""
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    (folder / "commit").write_text("abcdef1\n")
    spec = folder / "spec"
    for corner in CORNERS:
        write_waveform(spec / "startup" / corner / "startup.txt", ["time", "v(en)", "bias_na"],
                       [(t * 1e-6, 0.0 if t < 10 else 1.8, 0.0 if t < 10 else 100 * (1 - math.exp(-(t - 10) / 2)))
                        for t in range(0, 101)])
        write_waveform(spec / "frame" / corner / "frame.txt", ["time", "v(spike)", "v(vdd)", "idd"],
                       [(t * 1e-6, 1.8 * (t % 2), 1.8, 1e-6 if t >= 1 else 1e-10) for t in range(0, 31)])
        (spec / "frame" / corner / "run.log").write_text("settle_us = 20.05\ntstop = 3e-05\n")
    for sample, scale in ((1, None), (2, (1, 1.5)), (3, (6, 1.03))):
        path = spec / "dnl" / f"tt_sample_{sample}" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(sample_log(scale))
        trip = spec / "trip" / f"tt_sample_{sample}" / "run.log"
        trip.parent.mkdir(parents=True)
        trip.write_text(f"vtrip_mv = {750 + sample:.4f}\n")
    return folder


def render(run, tmp_path):
    out = tmp_path / "doc" / "datasheet.rst"
    written = datasheet.render(datasheet.gather(run), out, tmp_path / "doc" / "figures")
    return out.read_text(), written


def table_rows(text, title):
    """Rows of the list-table after a section title, as lists of cells."""
    section = text.split(title, 1)[1]
    rows = []
    for line in section.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        elif re.match(r"^\d+\. ", line):
            break
    return rows


def values_lines():
    with open(FIXTURE / "spec" / "values.csv", newline="") as stream:
        return list(csv.DictReader(stream))


def edit_values(run, change):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    changed = change(text)
    assert changed != text, "the edit found nothing to change in values.csv"
    path.write_text(changed)


# ---------------------------------------------------------------- rendering

def test_every_plot_is_a_small_png(run, tmp_path):
    _, written = render(run, tmp_path)
    plots = [path for path in written if path.suffix == ".png"]
    assert len(plots) == 5
    for path in plots:
        assert path.read_bytes()[:8] == PNG, path
        assert 0 < path.stat().st_size < datasheet.BYTES, path


@pytest.mark.parametrize("margin", [0, -1])
def test_a_plot_of_the_limit_or_more_fails(run, tmp_path, monkeypatch, margin):
    _, written = render(run, tmp_path / "first")
    size = max(path.stat().st_size for path in written if path.suffix == ".png")
    monkeypatch.setattr(datasheet, "BYTES", size + margin)
    with pytest.raises(datasheet.DatasheetError, match=f".png is {size} bytes, not under {size + margin}"):
        render(run, tmp_path / "second")


def test_a_plot_just_under_the_limit_passes(run, tmp_path, monkeypatch):
    _, written = render(run, tmp_path / "first")
    size = max(path.stat().st_size for path in written if path.suffix == ".png")
    monkeypatch.setattr(datasheet, "BYTES", size + 1)
    render(run, tmp_path / "second")


def test_first_line_names_the_command_and_the_run(run, tmp_path):
    text, _ = render(run, tmp_path)
    first = text.splitlines()[0]
    assert first.startswith(".. datasheet.rst -- written by make datasheet")
    assert "signoff run signoff/column.toml at commit abcdef1" in first


def test_every_figure_names_its_run(run, tmp_path):
    text, _ = render(run, tmp_path)
    captions = re.findall(r"\.\. figure:: .*\n\n((?:   .*\n)+)", text)
    assert len(captions) == 5
    for caption in captions:
        assert "signoff run signoff/column.toml at commit abcdef1" in " ".join(caption.split())


def test_printed_figures_equal_values_csv(run, tmp_path):
    text, _ = render(run, tmp_path)
    rows = table_rows(text, "2. Rows of the specification")
    header = rows[0]
    seen = set()
    for line in values_lines():
        if line["row"] in seen:
            continue
        seen.add(line["row"])
        printed = [row for row in rows[1:] if row[0].split()[0] == line["row"]]
        assert printed, line["row"]
        where = line["where"]
        corner = where.split(",")[0].split()[0]
        column = header.index(corner) if corner in header else header.index(CORNERS[0])
        cell = printed[0][column].removesuffix(" (every corner)")
        assert float(cell) == pytest.approx(float(line["value"]), rel=5e-5), (line["row"], cell, line["value"])


def test_limit_sense_is_the_specification_s(run, tmp_path):
    text, _ = render(run, tmp_path)
    rows = {row[0].split()[0]: row[2] for row in table_rows(text, "2. Rows of the specification")[1:]}
    for row in datasheet.specification(ROOT / datasheet.LIMITS):
        limit = rows[row["name"]]
        if "min" in row and "max" in row:
            assert " to " in limit and not limit.startswith(("≤", "≥")), row["name"]
        elif "max" in row:
            assert limit.startswith("≤ "), row["name"]
        else:
            assert limit.startswith("≥ "), row["name"]
    assert rows["bias_settle"] == "≤ 20 us"
    assert rows["dnl_yield"] == "≥ 0.95"
    assert rows["spike_rate"] == "−30 to +30 %"


def test_sense_of_a_lone_bound():
    assert datasheet.sense({"max": 5, "unit": "mV"}) == "≤ 5 mV"
    assert datasheet.sense({"min": 5, "unit": "mV"}) == "≥ 5 mV"
    assert datasheet.sense({"min": -1.5, "max": 2.5}) == "−1.5 to +2.5"


def test_status_comes_from_the_run(run, tmp_path):
    text, _ = render(run, tmp_path)
    rows = {row[0].split()[0]: row[-1] for row in table_rows(text, "2. Rows of the specification")[1:]}
    assert rows["energy_per_spike"] == "missed (stretch)"
    assert rows["dnl"] == "met"


# ---------------------------------------------------------------- refusals

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.gather(tmp_path / "absent")


def test_run_folder_without_values_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="has no spec/values.csv"):
        datasheet.gather(run)


def test_a_missing_corner_of_a_row_fails(run):
    edit_values(run, lambda text: "\n".join(line for line in text.splitlines()
                                            if not line.startswith("dnl,ss_cold")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="has no value of row dnl at ss_cold"):
        datasheet.gather(run)


def test_a_missing_row_fails(run):
    edit_values(run, lambda text: "\n".join(line for line in text.splitlines()
                                            if not line.startswith("frame_current,")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="has no value of row frame_current$"):
        datasheet.gather(run)


def test_a_garbled_number_fails(run):
    edit_values(run, lambda text: text.replace("bias_settle,tt,5.2669", "bias_settle,tt,5.26l9"))
    with pytest.raises(datasheet.DatasheetError, match="garbled value '5.26l9' of bias_settle"):
        datasheet.gather(run)


def test_an_unknown_corner_fails(run):
    edit_values(run, lambda text: text.replace("bias_settle,ff_hot,", "bias_settle,ss_hot,"))
    with pytest.raises(datasheet.DatasheetError, match="unknown corner 'ss_hot' of bias_settle"):
        datasheet.gather(run)


def test_an_unreadable_where_fails(run):
    edit_values(run, lambda text: text.replace("dnl,tt,0.0022", "dnl,(tt),0.0022"))
    with pytest.raises(datasheet.DatasheetError, match=r"can't read the corner of dnl in '\(tt\)'"):
        datasheet.gather(run)


def test_an_unknown_row_fails(run):
    edit_values(run, lambda text: text + "gain,tt,40,dB,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="'gain' is no row of the specification"):
        datasheet.gather(run)


def test_a_row_absent_from_table_md_fails(run):
    path = run / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "1x4 column area" not in line) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="spec/table.md has no row '1x4 column area'"):
        datasheet.gather(run)


def test_a_garbled_table_md_line_fails(run):
    path = run / "spec" / "table.md"
    path.write_text(path.read_text() + "| half a row |\n")
    with pytest.raises(datasheet.DatasheetError, match="can't read the line"):
        datasheet.gather(run)


def test_a_missing_waveform_fails(run):
    (run / "spec" / "frame" / "ss_cold" / "frame.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="frame.txt"):
        datasheet.gather(run)


def test_a_garbled_waveform_line_fails(run):
    path = run / "spec" / "startup" / "tt" / "startup.txt"
    path.write_text(path.read_text() + "1e-4 1.8 nan? \n")
    with pytest.raises(datasheet.DatasheetError, match="startup.txt: garbled waveform line 103"):
        datasheet.gather(run)


def test_a_waveform_short_of_its_window_fails(run):
    path = run / "spec" / "frame" / "tt" / "frame.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-10]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="not from 0 to 3e-05 s"):
        datasheet.gather(run)


def test_a_figure_printed_twice_fails(run):
    path = run / "spec" / "startup" / "ss_cold" / "command.log"
    path.write_text(path.read_text() + "final_na = 1.0\n")
    with pytest.raises(datasheet.DatasheetError, match="printed final_na 2 times"):
        datasheet.gather(run)


def test_a_log_without_its_figure_fails(run):
    (run / "spec" / "rate" / "ff_hot" / "command.log").write_text("error_pct = 1.0\n")
    with pytest.raises(datasheet.DatasheetError, match="ngspice printed no rate_khz"):
        datasheet.gather(run)


@pytest.mark.parametrize("commit, message", [
    ("abcdef1-dirty", "uncommitted changes to abcdef1"),
    ("main", "'main' is not a commit"),
])
def test_a_run_without_a_commit_fails(run, commit, message):
    (run / "commit").write_text(commit + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.gather(run)


def test_a_run_folder_without_its_commit_file_fails(run):
    (run / "commit").unlink()
    with pytest.raises(datasheet.DatasheetError, match="has no file commit"):
        datasheet.gather(run)


def test_command_writes_nothing_on_error(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    assert datasheet.main([str(tmp_path / "absent"), "--out", str(out), "--figures", str(tmp_path / "figures")]) == 1
    assert not out.exists()
    assert not (tmp_path / "figures").exists()
    assert "no run folder" in capsys.readouterr().err


# ---------------------------------------------------------------- figures against hand values

def test_rate_line_against_the_rate_bench_at_8_lsb():
    # the line takes the dnl bench's currents; the rate bench's hand_khz its own operating point
    table = corners.read(ROOT / corners.TABLE)["tt"]
    from altaxon.measure import dnl
    synapses = dnl.read_synapses((FIXTURE / "spec" / "dnl" / "tt" / "run.log").read_text(), 4)
    current = datasheet.total_code_current(synapses, 8)
    line_khz = 1e-3 * current / (table["c_int_ff"] * 1e-15 * table["v_trip_mv"] * 1e-3)
    hand_khz = datasheet.figures(FIXTURE / "spec" / "rate" / "tt" / "command.log", ["hand_khz"])["hand_khz"]
    assert line_khz == pytest.approx(hand_khz, rel=0.01)


def test_total_code_is_spread_evenly():
    unit = [[code * 10e-9 + 1e-12 * (index + 1) for code in range(8)] for index in range(4)]
    assert datasheet.total_code_current(unit, 0) == pytest.approx(1e-12)
    assert datasheet.total_code_current(unit, 8) == pytest.approx(80e-9 + 1e-12)
    # codes 2, 1, 1, 1 with synapse 0 weighted twice
    weighted = [[code * 20e-9 for code in range(8)]] + unit[1:]
    assert datasheet.total_code_current(weighted, 5) == pytest.approx(2 * 20e-9 + 3 * 10e-9)
    with pytest.raises(datasheet.DatasheetError, match="total code 29"):
        datasheet.total_code_current(unit, 29)


def test_binned_mean_of_a_ramp():
    time = [index * 1e-7 for index in range(41)]
    current = [t * 1e3 for t in time]         # 1 mA per us
    edges, means = datasheet.binned(time, current, 1e-6)
    assert edges == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert means == pytest.approx([0.5e-3, 1.5e-3, 2.5e-3, 3.5e-3])


def test_binned_cuts_a_step_between_points():
    time = [0.0, 0.5e-6, 1.5e-6, 2e-6]
    current = [1.0, 1.0, 3.0, 3.0]
    _, means = datasheet.binned(time, current, 1e-6)
    # the segment from 0.5 to 1.5 us rises from 1 to 3, so it reads 2 at the cut
    assert means == pytest.approx([(0.5 * 1 + 0.5 * 1.5) / 1, (0.5 * 2.5 + 0.5 * 3) / 1])


def test_binned_refuses_time_that_does_not_rise():
    with pytest.raises(datasheet.DatasheetError, match="must rise"):
        datasheet.binned([0.0, 1e-6, 1e-6], [1, 1, 1], 1e-6)


def test_frame_plot_mean_agrees_with_the_charge(run, tmp_path):
    time, current, settled = datasheet.frame_waveform(run / "spec" / "frame" / "tt")
    assert settled == pytest.approx(20.05e-6)
    edges, means = datasheet.binned(time, current, 2e-6)
    assert sum(means) * 2e-6 == pytest.approx(frame.charge(time, current), rel=1e-6)


# ---------------------------------------------------------------- mismatch

def test_worst_dnl_of_a_sample_found_first_or_last(run):
    spread = datasheet.mismatch(run)
    # sample 2 moves the first step of synapse 0 and sample 3 its last but one
    assert spread["dnl"][0] < 0.01
    assert spread["dnl"][1] == pytest.approx(0.5, rel=0.02)
    assert spread["dnl"][2] == pytest.approx(0.03 * 61.4 / 10.23, rel=0.02)
    assert spread["dnl_void"] == [] and spread["trip_void"] == []
    assert spread["trip"] == [751.0, 752.0, 753.0]


def test_negative_dnl_counts_by_its_magnitude(run):
    path = run / "spec" / "dnl" / "tt_sample_1" / "run.log"
    path.write_text(sample_log((4, 0.90)))
    spread = datasheet.mismatch(run)
    assert spread["dnl"][0] > 0.3


def test_a_void_sample_is_named_never_dropped(run, tmp_path):
    (run / "spec" / "trip" / "tt_sample_2" / "run.log").write_text("Error: measure vtrip failed\n")
    (run / "spec" / "dnl" / "tt_sample_3" / "run.log").write_text("")
    spread = datasheet.mismatch(run)
    assert spread["trip_void"] == ["tt_sample_2"]
    assert spread["dnl_void"] == ["tt_sample_3"]
    assert len(spread["dnl"]) == 2 and len(spread["trip"]) == 2
    text, _ = render(run, tmp_path)
    assert "printed no figure and fail their rows: tt_sample_3, tt_sample_2." in " ".join(text.split())


def test_a_sample_off_its_full_scale_is_named_as_failing(run, tmp_path):
    # every current of synapse 0 halved: smooth steps, but a full scale of 3.6 LSB
    lines = []
    for line in sample_log().splitlines():
        name, value = line.split(" = ")
        lines.append(f"{name} = {float(value) * (0.5 if name.startswith('i_syn0_') else 1):.6E}")
    (run / "spec" / "dnl" / "tt_sample_2" / "run.log").write_text("\n".join(lines) + "\n")
    spread = datasheet.mismatch(run)
    assert spread["dnl_full_scale"] == ["tt_sample_2"]
    assert len(spread["dnl"]) == 2
    text, _ = render(run, tmp_path)
    assert "left out of the histogram: tt_sample_2." in " ".join(text.split())


def test_a_sample_of_an_unknown_corner_fails(run):
    (run / "spec" / "dnl" / "tt_sample_2").rename(run / "spec" / "dnl" / "nokit_sample_2")
    with pytest.raises(datasheet.DatasheetError, match="no fixed unit current for corner 'nokit'"):
        datasheet.mismatch(run)


def test_every_sample_void_fails(run):
    for path in (run / "spec" / "trip").glob("tt_sample_*"):
        (path / "run.log").write_text("")
    with pytest.raises(datasheet.DatasheetError, match="no mismatch sample of dnl or trip"):
        datasheet.mismatch(run)


@pytest.mark.parametrize("value, text", [
    (2.2755967275949973, "2.2756"), (11117.109, "11117"), (123456.7, "123457"), (0.0022, "0.0022"),
    (1.23456e-5, "0.000012346"), (-2.4317, "-2.4317"), (1.0, "1"), (0.0, "0"), (603.4, "603.4"),
])
def test_numbers_keep_five_digits(value, text):
    assert datasheet.number(value) == text


@pytest.mark.parametrize("samples", [[748.0, 756.0, 751.0], [756.0, 751.0, 748.0]])
def test_least_and_greatest_in_either_order(samples):
    found = datasheet._statistics(samples)
    assert (found["least"], found["greatest"]) == ("748", "756")
    assert found["sigma"] == "4.0415"
