# ----------------------------------------------------------------------
# test_build.py -- command-line build of the primitives and cells
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from altaxon.build import CELLS, PRIMITIVES

ROOT = pathlib.Path(__file__).resolve().parents[1]


def build(*arguments):
    return subprocess.run([sys.executable, "-m", "altaxon.build", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_primitives(tmp_path):
    result = build("primitives", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in ("mirror", "pair", "bank", "res_array", "mim_array", "pnp_centroid", "guard_ring"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith(f"* {name}.spice")


def test_column(tmp_path):
    result = build("column", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (tmp_path / "spice" / f"{name}.spice").read_text()


@pytest.mark.parametrize("target", ["primitives", *PRIMITIVES, *CELLS])
def test_unknown_kit(tmp_path, target):
    result = build(target, "--out", str(tmp_path), "--kit", "nokit")
    assert result.returncode != 0
    assert "unknown process kit 'nokit'" in result.stderr
    assert "Traceback" not in result.stderr, "a bad kit should give a message, not a crash"
    assert list(tmp_path.rglob("*.gds")) == []


def test_a_tile_and_a_set_together(tmp_path):
    result = build("tile_3x2", "synapse", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert ".subckt tile_3x2 " in (tmp_path / "spice" / "tile_3x2.spice").read_text()
    assert (tmp_path / "gds" / "synapse.gds").stat().st_size > 0


@pytest.mark.parametrize("target, message", [
    ("tile_0x2", "at least one of its columns"),
    ("tile_2x", "names no tile"),
    ("tile_02x2", "write it as tile_2x2"),
    ("column", None),
    ("columns", "is no set or cell"),
])
def test_targets_are_checked_before_anything_is_drawn(tmp_path, target, message):
    result = build("synapse", target, "--out", str(tmp_path))
    if message is None:
        assert result.returncode == 0, result.stderr
        return
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.rglob("*.gds")) == []
