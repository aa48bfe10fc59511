# ----------------------------------------------------------------------
# test_dnl.py -- DNL arithmetic of the bank and synapse benches
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import dnl

UNIT = 10e-9
IDEAL = [code * UNIT for code in range(8)]


def log(currents):
    return "".join(f"i_code{code} = {value:.6e}\n" for code, value in enumerate(currents))


def with_step(code, extra):
    """Ideal currents with one step k to k+1 made larger by extra LSB."""
    currents = list(IDEAL)
    for later in range(code + 1, 8):
        currents[later] += extra * UNIT
    # keep the full scale at 7 units, so the LSB stays 10 nA
    currents[7] = 7 * UNIT
    return currents


# ---------------------------------------------------------------- hand example

def test_hand_example():
    # 0, 10, 20, 30, 45, 50, 60, 70 nA: LSB 10 nA, step 3 to 4 is 15 nA
    # and step 4 to 5 is 5 nA, so DNL(3) = +0.5 and DNL(4) = -0.5
    currents = [value * 1e-9 for value in (0, 10, 20, 30, 45, 50, 60, 70)]
    found = dnl.steps(currents)
    assert found[3] == pytest.approx(0.5)
    assert found[4] == pytest.approx(-0.5)
    assert [found[k] for k in (0, 1, 2, 5, 6)] == pytest.approx([0] * 5, abs=1e-12)
    assert dnl.max_dnl(currents, UNIT) == pytest.approx(0.5)


def test_offset_does_not_count():
    currents = [value + 4e-12 for value in IDEAL]
    assert dnl.max_dnl(currents, UNIT) == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------- around 0.5 LSB

def test_just_past_half_lsb():
    currents = [value * 1e-9 for value in (0, 10, 20, 30, 45.1, 50, 60, 70)]
    assert dnl.max_dnl(currents, UNIT) == pytest.approx(0.51)
    assert dnl.max_dnl(currents, UNIT) > 0.5


def test_just_inside_half_lsb():
    currents = [value * 1e-9 for value in (0, 10, 20, 30, 44.9, 50, 60, 70)]
    assert dnl.max_dnl(currents, UNIT) < 0.5


# ---------------------------------------------------------------- worst step in both orders

def from_steps(nanoamps):
    currents = [0.0]
    for step in nanoamps:
        currents.append(currents[-1] + step * 1e-9)
    return currents


def test_three_to_four_larger_than_one_to_two():
    found = dnl.steps(from_steps([10, 14, 7, 16, 7, 6, 10]))
    assert found == pytest.approx([0, 0.4, -0.3, 0.6, -0.3, -0.4, 0])
    assert dnl.max_dnl(from_steps([10, 14, 7, 16, 7, 6, 10]), UNIT) == pytest.approx(0.6)


def test_one_to_two_larger_than_three_to_four():
    found = dnl.steps(from_steps([10, 16, 7, 14, 7, 6, 10]))
    assert found == pytest.approx([0, 0.6, -0.3, 0.4, -0.3, -0.4, 0])
    assert dnl.max_dnl(from_steps([10, 16, 7, 14, 7, 6, 10]), UNIT) == pytest.approx(0.6)


def test_negative_step_counts():
    # a step of 2 nA is DNL -0.8, and must win over a positive +0.3
    currents = from_steps([10, 10, 10, 2, 13, 13, 12])
    assert dnl.max_dnl(currents, UNIT) == pytest.approx(0.8)


# ---------------------------------------------------------------- full scale

def test_inverted_bank_fails():
    # every switch inverted gives I(k) = 7 - k units, DNL 0 but wrong sign
    currents = [(7 - code) * UNIT for code in range(8)]
    assert dnl.steps(currents) == pytest.approx([0] * 7, abs=1e-12)
    assert dnl.max_dnl(currents, UNIT) == dnl.FAILED


@pytest.mark.parametrize("scale, passes", [(1.249, True), (1.251, False),
                                            (0.751, True), (0.749, False)])
def test_full_scale_band(scale, passes):
    currents = [value * scale for value in IDEAL]
    assert dnl.full_scale_ok(currents, UNIT) is passes
    assert (dnl.max_dnl(currents, UNIT) == dnl.FAILED) is not passes


def test_band_uses_fixed_unit():
    # a bank at 2 LSB of 10 nA per step is regular, yet twice the reference
    currents = [2 * value for value in IDEAL]
    assert dnl.max_dnl(currents, UNIT) == dnl.FAILED


# ---------------------------------------------------------------- reading the log

def test_read_in_any_order():
    text = "".join(reversed(log(IDEAL).splitlines(keepends=True)))
    assert dnl.read_codes("ngspice noise\n" + text) == pytest.approx(IDEAL)


@pytest.mark.parametrize("text", [
    log(IDEAL[:7]),                                     # code 7 missing
    log(IDEAL) + "i_code3 = 3e-8\n",                    # printed twice
    log(IDEAL).replace("i_code5 = ", "i_code5 = abc"),  # garbled value
    log(IDEAL) + "i_code8 = 8e-8\n",                    # no such code
    "",                                                 # empty log
])
def test_bad_log_fails(text):
    with pytest.raises(dnl.DnlError):
        dnl.read_codes(text)


@pytest.mark.parametrize("currents", [
    [0.0] * 8,
    IDEAL[:7],
    IDEAL[:7] + [float("nan")],
])
def test_bad_currents_fail(currents):
    with pytest.raises(dnl.DnlError):
        dnl.steps(currents)


# ---------------------------------------------------------------- command line

def test_command_line(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(with_step(3, 0.2)))
    assert dnl.main([str(path), "--unit", "10e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(printed["full_scale_na"]) == pytest.approx(70, abs=1e-3)


def test_command_line_missing_log(tmp_path, capsys):
    assert dnl.main([str(tmp_path / "none.log"), "--unit", "10e-9"]) == 1
    assert "Error" in capsys.readouterr().err
