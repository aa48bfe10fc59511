# ----------------------------------------------------------------------
# test_tile_report.py -- summary of the 8x8's sign-off run
# ----------------------------------------------------------------------

import json
import pathlib
import shutil

import pytest

from altaxon.handover import tile_report

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
LIMITS = ROOT / "signoff" / "tile.limits.toml"


@pytest.fixture
def runs(tmp_path):
    """Copies of the 8x8's run and of its schematic start-up, to be spoilt by a test."""
    run, schematic = tmp_path / "run", tmp_path / "schematic"
    shutil.copytree(FIXTURES / "tile_8x8_run", run)
    shutil.copytree(FIXTURES / "tile_8x8_schematic", schematic)
    return run, schematic


def summary(runs):
    return tile_report.summary(*runs, LIMITS)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path.name}"
    path.write_text(text.replace(old, new, 1))


def edit_report(run, change):
    path = run / "report.json"
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


# ---------------------------------------------------------------- figures

def test_the_8x8(runs):
    figures = summary(runs)
    assert figures["tile"] == "tile_8x8"
    assert figures["verdict"] == "PASS"
    assert figures["area_um2"] == pytest.approx(126169.0456)
    assert figures["area_max"] == 80000
    assert figures["status"] == {"tile_bias_settle": "met", "tile_spike_rate": "met",
                                 "area_8x8": "missed (stretch)"}
    assert [row["corner"] for row in figures["corners"]] == ["tt", "ss_cold", "ff_hot"]
    ss_cold = figures["corners"][1]
    assert (ss_cold["settle_us"], ss_cold["schematic_us"], ss_cold["rate_error_pct"]) == (13.9007, 12.6067, 1.5488)
    assert figures["corners"][0]["schematic_us"] is None
    assert tile_report.signed(figures)


def test_wiring_share_by_hand(runs):
    """13.9007 us extracted less 12.6067 us on the schematic is 1.294 us of wiring at ss_cold."""
    text = "\n".join(tile_report.lines(summary(runs)))
    (row,) = [line for line in text.splitlines() if line.startswith("ss_cold")]
    assert row.split() == ["ss_cold", "13.901", "12.607", "+1.294", "+1.549"]
    assert "area 126169 um2, stretch row area_8x8 at most 80000 um2: missed (stretch)" in text
    assert text.endswith("tile_8x8: drc, lvs, pex and both tile rows pass")


@pytest.mark.parametrize("check", ["drc", "lvs", "pex"])
def test_a_failed_drawn_check_is_no_pass(runs, check):
    edit_report(runs[0], lambda found: found["checks"][check].update(status="fail"))
    figures = summary(runs)
    assert not tile_report.signed(figures)
    assert tile_report.lines(figures)[-1] == "tile_8x8: drc, lvs, pex and both tile rows do not all pass"


@pytest.mark.parametrize("row", [
    "| bias current of every column of the tile within 5% of its final value after EN rises, the slowest printed "
    "| at most 20 | 13.901 | us | ss_cold | 5.5744 | 13.901 | met |",
    "| spike rate of every neuron of the tile at 8 LSB against I/(C_int*V_trip), the worst one printed "
    "| at least -30, at most 30 | 8.2302 | % | ff_hot | -2.8511 | 8.2302 | met |",
])
def test_a_missed_row_is_no_pass(runs, row):
    edit(runs[0] / "spec" / "table.md", row, row.replace("| met |", "| missed |"))
    assert not tile_report.signed(summary(runs))


# ---------------------------------------------------------------- refusals

def test_missing_report_refused(runs):
    (runs[0] / "report.json").unlink()
    with pytest.raises(tile_report.TileReportError, match="can't read"):
        summary(runs)


def test_garbled_report_refused(runs):
    (runs[0] / "report.json").write_text('{"verdict": "PASS", "checks": ')
    with pytest.raises(tile_report.TileReportError, match="can't read"):
        summary(runs)


def test_report_without_checks_refused(runs):
    edit_report(runs[0], lambda found: found.pop("checks"))
    with pytest.raises(tile_report.TileReportError, match="no verdict or checks"):
        summary(runs)


def test_a_run_without_pex_refused(runs):
    edit_report(runs[0], lambda found: found["checks"].pop("pex"))
    with pytest.raises(tile_report.TileReportError, match="no check pex"):
        summary(runs)


def test_two_tiles_refused(runs):
    edit_report(runs[0], lambda found: found["figures"].update({"tile_4x4.area_um2": 36490.0}))
    with pytest.raises(tile_report.TileReportError, match="area of 2 tiles"):
        summary(runs)


def test_no_tile_refused(runs):
    edit_report(runs[0], lambda found: found["figures"].pop("tile_8x8.area_um2"))
    with pytest.raises(tile_report.TileReportError, match="area of 0 tiles"):
        summary(runs)


def test_a_missing_corner_refused(runs):
    edit(runs[0] / "spec" / "values.csv", "tile_spike_rate,ss_cold,1.5488,%,layout\n", "")
    with pytest.raises(tile_report.TileReportError, match="no value of row tile_spike_rate at ss_cold"):
        summary(runs)


def test_a_garbled_value_refused(runs):
    edit(runs[0] / "spec" / "values.csv", "tile_bias_settle,tt,8.3393", "tile_bias_settle,tt,8.33.93")
    with pytest.raises(tile_report.TileReportError, match="garbled value"):
        summary(runs)


def test_a_missing_status_refused(runs):
    path = runs[0] / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "8x8 array area" not in line))
    with pytest.raises(tile_report.TileReportError, match="no status of row area_8x8"):
        summary(runs)


def test_swapped_folders_refused(runs):
    with pytest.raises(tile_report.TileReportError, match="can't read .*report.json"):
        tile_report.summary(runs[1], runs[0], LIMITS)
    shutil.copy(runs[0] / "report.json", runs[1] / "report.json")
    with pytest.raises(tile_report.TileReportError, match="give the sign-off run first"):
        tile_report.summary(runs[1], runs[0], LIMITS)


def test_an_extracted_start_up_in_place_of_the_schematic_refused(runs):
    edit(runs[1] / "spec" / "values.csv", "us,schematic", "us,layout")
    with pytest.raises(tile_report.TileReportError, match="not a run on the schematic alone"):
        summary(runs)


def test_a_schematic_run_at_another_corner_refused(runs):
    edit(runs[1] / "spec" / "values.csv", "tile_bias_settle,ss_cold", "tile_bias_settle,tt")
    with pytest.raises(tile_report.TileReportError, match="unknown corner 'tt'"):
        summary(runs)


def test_limits_without_the_tile_s_area_row_refused(runs, tmp_path):
    limits = tmp_path / "tile.limits.toml"
    limits.write_text(LIMITS.read_text().replace('figure  = "tile_8x8.area_um2"', 'figure  = "tile_9x9.area_um2"'))
    with pytest.raises(tile_report.TileReportError, match="0 rows of tile_8x8.area_um2"):
        tile_report.summary(*runs, limits)


def test_limits_without_the_settle_row_refused(runs, tmp_path):
    limits = tmp_path / "tile.limits.toml"
    limits.write_text(LIMITS.read_text().replace('name   = "tile_bias_settle"', 'name   = "tile_settle"'))
    with pytest.raises(tile_report.TileReportError, match="no row tile_bias_settle"):
        tile_report.summary(*runs, limits)


# ---------------------------------------------------------------- command

def test_main_prints_the_summary(runs, capsys):
    assert tile_report.main([str(runs[0]), str(runs[1]), "--limits", str(LIMITS)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("tile_8x8: drc pass, lvs pass, pex pass; signoff verdict PASS")


def test_main_fails_on_a_missing_folder(runs, capsys):
    assert tile_report.main([str(runs[0]), str(runs[1] / "nothing"), "--limits", str(LIMITS)]) == 1
    assert "can't read" in capsys.readouterr().err
