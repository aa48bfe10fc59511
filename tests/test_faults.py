# ----------------------------------------------------------------------
# test_faults.py -- planted fault patches: marked and applicable
# ----------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
MARK = "deliberate test bug"


def run(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        pytest.fail(f"{' '.join(map(str, command))} did not run: {error}")


def dry_run(patch, tree):
    """patch --dry-run -p1 in the tree, refusing fuzz; returns the finished process."""
    return run(["patch", "--dry-run", "--batch", "--forward", "--fuzz=0", "-p1", "-i", str(patch)], tree)


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    """A copy of the tracked files, so that no patch ever touches the working tree."""
    listed = run(["git", "ls-files", "-z"], ROOT)
    assert listed.returncode == 0, f"git ls-files failed in {ROOT}:\n{listed.stderr}"
    names = [name for name in listed.stdout.split("\0") if name]
    assert names, f"git lists no tracked file in {ROOT}"
    copy = tmp_path_factory.mktemp("sources")
    for name in names:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    return copy


def test_patches_present():
    assert FAULTS, f"no patch in {ROOT / 'tests' / 'faults'}"


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_first_line_marks_test_bug(patch):
    lines = patch.read_text().splitlines()
    assert lines, f"{patch.name} is empty"
    assert MARK in lines[0].lower(), f"{patch.name} starts with {lines[0]!r}, not a deliberate test bug"


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_applies_to_sources(patch, sources):
    result = dry_run(patch, sources)
    assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"


def test_stale_context_refused(sources, tmp_path):
    if not FAULTS:
        pytest.fail("no patch to make stale")
    patch = FAULTS[0]
    stale = tmp_path / patch.name
    text = patch.read_text()
    context = next(line for line in text.splitlines() if line.startswith(" ") and line.strip())
    stale.write_text(text.replace(context + "\n", " " + context + "\n", 1))
    assert dry_run(stale, sources).returncode != 0
