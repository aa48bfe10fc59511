# ----------------------------------------------------------------------
# test_ci.py -- tool check at the start of .ci/run
# ----------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOLS = ["python3", "make", "signoff", "ngspice", "magic", "netgen", "klayout", "openvaf", "openroad", "xschem"]


def tool_bin(tmp_path, leave_out):
    """A PATH folder with every tool of .ci/run but one, and what the script itself calls."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in [*TOOLS, "dirname"]:
        if tool == leave_out:
            continue
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on PATH here, so the check can't be tried")
        (folder / tool).symlink_to(found)
    return folder


@pytest.mark.parametrize("missing", ["xschem", "openvaf"])
def test_a_missing_tool_stops_ci_by_name(tmp_path, missing):
    folder = tool_bin(tmp_path, missing)
    result = subprocess.run([shutil.which("bash"), str(ROOT / ".ci" / "run")], capture_output=True, text=True,
                            env={"PATH": str(folder), "HOME": str(tmp_path)}, timeout=60)
    assert result.returncode == 1
    assert f"CI: {missing} is not on PATH" in result.stdout
