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


# ---------------------------------------------------------------- column of four synapses

def column_log(synapses):
    return "".join(f"i_syn{synapse}_code{code} = {value:.6e}\n"
                   for synapse, currents in enumerate(synapses) for code, value in enumerate(currents))


def column(worst_at=None, extra=0.3, unit=UNIT):
    """Four ideal synapses, with one step of one synapse larger by extra LSB."""
    synapses = [[code * unit for code in range(8)] for _ in range(4)]
    if worst_at is not None:
        synapses[worst_at] = [value * unit / UNIT for value in with_step(3, extra)]
    return synapses


@pytest.mark.parametrize("worst_at", [0, 3])
def test_worst_synapse_first_or_last(worst_at):
    synapses = column(worst_at)
    for other in {0, 3} - {worst_at}:
        synapses[other] = with_step(1, 0.1)
    worst, passed = dnl.column_dnl(synapses, UNIT)
    assert worst == pytest.approx(0.3)
    assert passed == 1


@pytest.mark.parametrize("extra, passed", [(0.499, 1), (0.501, 0)])
def test_column_pass_at_half_lsb(extra, passed):
    worst, found = dnl.column_dnl(column(2, extra), UNIT)
    assert worst == pytest.approx(extra)
    assert found == passed


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("scale, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_column_full_scale_band(corner, scale, passes):
    unit = dnl.unit_of(corner)
    synapses = column(unit=unit)
    synapses[1] = [value * scale for value in synapses[1]]
    worst, passed = dnl.column_dnl(synapses, unit)
    if passes:
        assert worst == pytest.approx(0, abs=1e-9) and passed == 1
    else:
        assert (worst, passed) == (dnl.FAILED, 0)


def test_column_inverted_switches_fail():
    synapses = column()
    synapses[3] = [(7 - code) * UNIT for code in range(8)]
    assert dnl.column_dnl(synapses, UNIT) == (dnl.FAILED, 0)


def test_column_dead_synapse_fails():
    synapses = column()
    synapses[0] = [0.0] * 8
    assert dnl.column_dnl(synapses, UNIT) == (dnl.FAILED, 0)


def test_column_read_in_any_order():
    text = "".join(reversed(column_log(column(1)).splitlines(keepends=True)))
    found = dnl.read_synapses("ngspice noise\ni_code3 = 1\n" + text, 4)
    assert len(found) == 4
    for currents, wanted in zip(found, column(1)):
        assert currents == pytest.approx(wanted)


@pytest.mark.parametrize("text, message", [
    (column_log(column()).replace("i_syn2_code5 = 5.000000e-08\n", ""), "synapse 2 has no current for code 5"),
    (column_log(column()[:3]), "synapse 3 has no current for code 0, 1"),
    (column_log(column()) + "i_syn1_code3 = 3e-8\n", "printed twice"),
    (column_log(column()).replace("i_syn0_code4 = ", "i_syn0_code4 = x"), "garbled"),
    (column_log(column()) + "i_syn4_code0 = 0\n", "no such synapse"),
    (column_log(column()) + "i_synA_code0 = 0\n", "no such synapse"),
    (column_log(column()) + "i_syn0_code8 = 0\n", "no such code"),
    ("", "synapse 0 has no current"),
])
def test_column_bad_log_fails(text, message):
    with pytest.raises(dnl.DnlError, match=message):
        dnl.read_synapses(text, 4)


def test_column_nan_fails():
    synapses = column()
    synapses[2][4] = float("nan")
    with pytest.raises(dnl.DnlError, match="synapse 2 is not a finite"):
        dnl.column_dnl(synapses, UNIT)


@pytest.mark.parametrize("corner, message", [(None, "not set"), ("typical", "no fixed unit current")])
def test_column_unknown_corner_fails(corner, message):
    with pytest.raises(dnl.DnlError, match=message):
        dnl.unit_of(corner)


def test_column_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    path = tmp_path / "run.log"
    path.write_text(column_log(column(3, 0.2, unit=7e-9)))
    assert dnl.main([str(path), "--synapses", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"max_lsb": "0.2000", "pass": "1", "full_scale_fails": "0", "dnl_fails": "0"}


def test_column_command_line_names_the_full_scale(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    path = tmp_path / "run.log"
    path.write_text(column_log(column()))
    assert dnl.main([str(path), "--synapses", "4"]) == 0
    output = capsys.readouterr()
    assert output.out == "max_lsb = 99.0000\npass = 0\nfull_scale_fails = 4\ndnl_fails = 0\n"
    assert "synapse 0 full scale 70 nA is not within 25% of 101.5 nA at ff_hot" in output.err


# ---------------------------------------------------------------- failure counts

def gain_error(synapses, scale=1.3):
    """The column with synapse 0's currents scaled out of the band, every |DNL| unchanged."""
    synapses[0] = [value * scale for value in synapses[0]]
    return synapses


def dnl_error(synapses, at):
    synapses[at] = with_step(3, 0.6)
    return synapses


@pytest.mark.parametrize("dnl_at", [1, 3])
def test_counts_in_both_orders(dnl_at):
    synapses = dnl_error(gain_error(column()), dnl_at)
    assert dnl.failures(synapses, UNIT) == (1, 1)
    assert dnl.failures(list(reversed(synapses)), UNIT) == (1, 1)
    assert dnl.column_dnl(synapses, UNIT) == (dnl.FAILED, 0)


def test_gain_error_alone_counts_on_the_band():
    synapses = gain_error(column())
    synapses[2] = with_step(2, 0.07)
    assert dnl.failures(synapses, UNIT) == (1, 0)
    assert dnl.column_dnl(synapses, UNIT) == (dnl.FAILED, 0)


@pytest.mark.parametrize("extra, counted", [(0.499, 0), (0.501, 1)])
def test_dnl_error_alone_counts_on_dnl(extra, counted):
    synapses = column(2, extra)
    assert dnl.failures(synapses, UNIT) == (0, counted)
    assert dnl.column_dnl(synapses, UNIT)[1] == 1 - counted


def test_dead_synapse_counts_in_both():
    synapses = column()
    synapses[1] = [0.0] * 8
    assert dnl.failures(synapses, UNIT) == (1, 1)


def test_counts_on_the_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    path = tmp_path / "run.log"
    path.write_text(column_log(dnl_error(gain_error(column(), scale=0.7), 2)))
    assert dnl.main([str(path), "--synapses", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"max_lsb": "99.0000", "pass": "0", "full_scale_fails": "1", "dnl_fails": "1"}


@pytest.mark.parametrize("broken", ["code", "log", "corner"])
def test_column_command_line_fails(tmp_path, capsys, monkeypatch, broken):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    path = tmp_path / "run.log"
    text = column_log(column())
    if broken == "code":
        text = text.replace("i_syn1_code7", "i_syn1_code 7")
    if broken == "corner":
        monkeypatch.delenv("SIGNOFF_CORNER")
    if broken != "log":
        path.write_text(text)
    assert dnl.main([str(path), "--synapses", "4"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("Error: ")


@pytest.mark.parametrize("arguments", [[], ["--unit", "1e-8", "--synapses", "4"], ["--synapses", "0"]])
def test_one_mode_needed(tmp_path, arguments):
    with pytest.raises(SystemExit):
        dnl.main([str(tmp_path / "run.log"), *arguments])
