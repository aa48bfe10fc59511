# ----------------------------------------------------------------------
# test_false_state.py -- the bias core's false DC state and the settled start
# ----------------------------------------------------------------------

import pathlib

import pytest

from altaxon.measure import deck, spice

CORE = pathlib.Path(__file__).resolve().parent / "cases" / "false_state" / "core.spice"
NODES = ("pbias", "nbias", "rt", "e1", "e2", "n1", "n2", "n3")
TIMEOUT = 300           # s, one run takes about 6 s
FALSE = 1e6             # V, an inner node of the chain beyond this is the false state

# a start past the voltage, about 123 V across one segment, beyond which
# the segment's body resistance is negative, on the side of the state
# that sample 20 of R16 reached (doc/column.rst, section 6)
WILD = ".nodeset v(n1)=1e3 v(n2)=-1e3 v(n3)=-1e3"
OPERATING_POINT = ".control\nop\n" + "".join(f"print v({node})\n" for node in NODES) + ".endc\n"
START = ".control\ntran 10n 21u 0 10n\nwrnodev start.ic\n.endc\n"


def text(*lines):
    """The core under the kit's models with the given lines after it."""
    title, *circuit = CORE.read_text().splitlines()
    return "\n".join([title, *spice.models(spice.library_path()), *circuit, *lines, ".end", ""])


def run(folder, name, *lines):
    """Node voltages of the core's operating point, run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    log = spice.run_in(folder, name, text(*lines, OPERATING_POINT), TIMEOUT)
    assert not [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    return {node: spice.logged(log, f"v({node})") for node in NODES}


def test_shunted_chain_holds_a_false_state(tmp_path):
    found = run(tmp_path, "wild", WILD)
    assert max(abs(found[node]) for node in ("n1", "n2", "n3")) > FALSE
    assert found["rt"] < 0


def test_settled_start_reaches_the_bias(tmp_path):
    spice.run_in(tmp_path, "start", text(START), TIMEOUT)
    nodesets = deck.nodesets((tmp_path / "start.ic").read_text())
    assert ".nodeset v(n1)=" in nodesets
    found = run(tmp_path, "settled", nodesets)
    assert all(-0.01 < value < 1.81 for value in found.values()), found
    # UT ln 8 over 273 kOhm is 197 nA
    assert 0.5 < found["rt"] < 0.8
    assert found["rt"] - found["e2"] == pytest.approx(197e-9 * 273e3, rel=0.25)


def test_plain_start_reaches_the_bias(tmp_path):
    found = run(tmp_path, "plain")
    assert all(-0.01 < value < 1.81 for value in found.values()), found
