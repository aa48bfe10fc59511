# ----------------------------------------------------------------------
# test_route.py -- OpenROAD route and power grid around the blocks
# ----------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import dataclass

import pytest

from route import check, top

ROOT     = pathlib.Path(__file__).resolve().parents[1]
SCRIPTS  = ROOT / "tests" / "route"
CASES    = ROOT / "tests" / "cases"
KIT      = "sky130A/libs.ref/sky130_fd_sc_hd"
TECH_LEF = f"{KIT}/techlef/sky130_fd_sc_hd__nom.tlef"
CELL_LEF = f"{KIT}/lef/sky130_fd_sc_hd.lef"
BLOCKS   = [ROOT / "lef" / "column_1x4.lef", ROOT / "lef" / "tile_2x2.lef"]
TIMEOUT  = 240          # s, one OpenROAD run
INWARD   = 3.0          # um, how far the negative case moves its pin off the edge


def blocks():
    """Block LEFs under test; ROUTE_LEF (paths joined by os.pathsep) replaces the committed ones."""
    given = os.environ.get("ROUTE_LEF")
    if given:
        return [pathlib.Path(path).resolve() for path in given.split(os.pathsep) if path]
    return BLOCKS


def block_id(path):
    return path.stem


# ---------------------------------------------------------------- OpenROAD runs

@dataclass
class Run:
    macro:     str
    lef:       pathlib.Path
    log:       pathlib.Path
    routed:    pathlib.Path
    code:      int
    libraries: list


@pytest.fixture(scope="session")
def kit():
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH, so the route can't be run")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's LEFs can't be found")
    libraries = [pathlib.Path(root) / TECH_LEF, pathlib.Path(root) / CELL_LEF]
    for path in libraries:
        if not path.is_file():
            pytest.fail(f"{path} is missing from the kit")
    return openroad, libraries


def run_openroad(script, lef, out, kit):
    """The top written from lef, run through script in out."""
    openroad, libraries = kit
    out.mkdir(parents=True, exist_ok=True)
    try:
        macro, _ = top.write(lef, out / "top.v")
    except check.CheckError as error:
        pytest.fail(f"no top for {lef}: {error}")
    environment = {**os.environ,
                   "ROUTE_TECH_LEF":  str(libraries[0]),
                   "ROUTE_CELL_LEF":  str(libraries[1]),
                   "ROUTE_BLOCK_LEF": str(lef),
                   "ROUTE_VERILOG":   str(out / "top.v"),
                   "ROUTE_TOP":       "route_top",
                   "ROUTE_BLOCK":     macro.name,
                   "ROUTE_DEF":       str(out / "routed.def"),
                   "ROUTE_DRC":       str(out / "drc.rpt")}
    log = out / "openroad.log"
    try:
        result = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(SCRIPTS / script)],
                                cwd=out, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{script} on {lef.name} ran past {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    return Run(macro.name, lef, log, out / "routed.def", result.returncode, [*libraries, lef])


def read(run):
    """Library and design of a run, or a failure saying why they can't be read."""
    try:
        library = check.Library()
        for path in run.libraries:
            check.read_lef(path, library)
        return library, check.read_def(run.routed)
    except check.CheckError as error:
        pytest.fail(f"{run.lef.name}: {error}\n{tail(run.log)}")


def tail(log, lines=15):
    return "\n".join(log.read_text().splitlines()[-lines:]) if log.is_file() else f"{log} is missing"


def verdict(run):
    """Every problem of a routed run; a check that can't run raises CheckError."""
    problems = [] if run.code == 0 else [f"openroad exited with {run.code}"]
    return problems + check.route_problems(run.log, run.routed, run.libraries, run.macro)


def moved_pin_copy(lef, out):
    """A copy of lef with one input pin moved INWARD um off the edge it touches, and that pin's name."""
    macro = top.only_macro(lef)
    bottom = -macro.origin[1]
    top_edge = bottom + macro.size[1]
    inputs = [(name, pin) for name, pin in macro.pins.items() if (pin.direction, pin.use) == ("INPUT", "SIGNAL")]
    if not inputs:
        pytest.fail(f"{lef.name} has no input pin to move")
    touching = [(name, pin) for name, pin in inputs
                if any(rect[1] == bottom or rect[3] == top_edge for _, rect in pin.shapes)]
    name, pin = (touching or inputs)[0]
    low = min(rect[1] for _, rect in pin.shapes)
    high = max(rect[3] for _, rect in pin.shapes)
    step = INWARD if low - bottom <= top_edge - high else -INWARD

    text = lef.read_text()
    block = re.search(rf"^  PIN {re.escape(name)}\n.*?^  END {re.escape(name)}\n", text, re.M | re.S)

    def shift(match):
        x1, y1, x2, y2 = map(float, match.group(1, 2, 3, 4))
        return f"RECT {x1:.3f} {y1 + step:.3f} {x2:.3f} {y2 + step:.3f} ;"

    number = r"(-?[\d.]+)"
    moved, count = re.subn(rf"RECT {number} {number} {number} {number} ;", shift, block.group())
    if count == 0:
        pytest.fail(f"pin {name} of {lef.name} has no RECT to move")
    out.write_text(text[:block.start()] + moved + text[block.end():])
    return out, name


# ---------------------------------------------------------------- route

@pytest.fixture(scope="module", params=blocks(), ids=block_id)
def routed(request, kit, tmp_path_factory):
    return run_openroad("route.tcl", request.param, tmp_path_factory.mktemp(f"route_{request.param.stem}"), kit)


def test_detailed_route_clean(routed):
    try:
        problems = check.log_problems(routed.log)
    except check.CheckError as error:
        pytest.fail(f"{routed.lef.name}: {error}")
    if routed.code:
        problems.append(f"openroad exited with {routed.code}")
    if "route: done" not in routed.log.read_text():
        problems.append("route.tcl stopped before writing the DEF")
    assert not problems, "\n".join(problems) + "\n" + tail(routed.log)


def test_block_nets_connected(routed):
    library, design = read(routed)
    problems = check.connection_problems(design, library, routed.macro)
    assert not problems, "\n".join(problems)


def test_no_wire_inside_block(routed):
    library, design = read(routed)
    problems = check.keep_out_problems(design, library, routed.macro)
    assert not problems, f"{len(problems)} shapes inside the block:\n" + "\n".join(problems[:20])


@pytest.mark.parametrize("lef", blocks(), ids=block_id)
def test_pin_moved_inside_is_caught(lef, kit, tmp_path):
    moved, pin = moved_pin_copy(lef, tmp_path / lef.name)
    run = run_openroad("route.tcl", moved, tmp_path / "run", kit)
    try:
        problems = verdict(run)
    except check.CheckError as error:
        if "DRT-0073" not in str(error):
            pytest.fail(f"the moved-pin route could not be checked: {error}\n{tail(run.log)}")
        problems = [str(error)]
    caught = [problem for problem in problems
              if "DRT-0073" in problem or " is open" in problem or "on no routed net" in problem
              or "lies inside" in problem]
    assert caught, f"{pin} moved {INWARD} um inside {lef.name} passed the route check:\n" + "\n".join(problems)


# ---------------------------------------------------------------- power grid

@pytest.fixture(scope="module", params=blocks(), ids=block_id)
def powered(request, kit, tmp_path_factory):
    run = run_openroad("power.tcl", request.param, tmp_path_factory.mktemp(f"power_{request.param.stem}"), kit)
    text = run.log.read_text()
    if run.code or "[ERROR" in text or "power: done" not in text:
        pytest.fail(f"pdngen on {run.lef.name} did not finish (exit {run.code}):\n{tail(run.log)}")
    return run


def test_block_supply_pins_reached(powered):
    library, design = read(powered)
    problems = check.supply_problems(design, library, powered.macro)
    assert not problems, "\n".join(problems)


def test_core_grid_clear_of_block_obstructions(powered):
    library, design = read(powered)
    problems = check.obstruction_problems(design, library, powered.macro)
    assert not problems, f"{len(problems)} grid shapes across obstructions:\n" + "\n".join(problems[:20])


# ---------------------------------------------------------------- checks without OpenROAD

def case_library():
    library = check.Library()
    for name in ("route_tech.lef", "route_cells.lef", "route_block.lef"):
        check.read_lef(CASES / name, library)
    return library


def variant(tmp_path, name, *changes, scale=1):
    """A copy of a case file with its coordinates scaled, then each (old, new) replaced once."""
    text = (CASES / name).read_text()
    if scale != 1:
        text = re.sub(r"\(([^()]*)\)", lambda match: "(" + re.sub(
            r"-?\d+", lambda number: str(int(number.group()) * scale), match.group(1)) + ")", text)
        text = text.replace("MICRONS 1000", f"MICRONS {1000 * scale}")
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not once in {name}"
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def case_design(tmp_path, *changes, scale=1):
    return check.read_def(variant(tmp_path, "route_small.def", *changes, scale=scale))


def test_case_route_passes(tmp_path):
    library, design = case_library(), case_design(tmp_path)
    assert check.connection_problems(design, library, "route_block") == []
    assert check.keep_out_problems(design, library, "route_block") == []


@pytest.mark.parametrize("scale", [1, 2], ids=["1000-per-um", "2000-per-um"])
@pytest.mark.parametrize("x, dx, dy, kept", [
    (15130, 0, 0, True),
    (15130, 0, 1, False),
    (15130, 0, "grid", False),
    (15190, 0, 0, True),
    (15190, 1, 0, False),
    (15070, 0, 0, True),
    (15070, -1, 0, False),
], ids=["on-pin", "1-unit-past-end", "grid-step-past-end", "flush-right", "1-unit-past-right", "flush-left",
        "1-unit-past-left"])
def test_wire_past_its_pin(tmp_path, scale, x, dx, dy, kept):
    """The met2 wire landing on pin IN (5.000 to 5.260 um, 1 um deep) may not reach one unit past it."""
    dy = 5 * scale if dy == "grid" else dy
    landing = f"( {15130 * scale} {5350 * scale} ) ( * {11000 * scale} 0 )"
    moved = f"( {x * scale + dx} {5350 * scale} ) ( * {11000 * scale + dy} 0 )"
    design = case_design(tmp_path, (landing, moved), scale=scale)
    problems = check.keep_out_problems(design, case_library(), "route_block")
    assert (problems == []) == kept, problems


@pytest.mark.parametrize("scale", [1, 2], ids=["1000-per-um", "2000-per-um"])
@pytest.mark.parametrize("layer, y, dy, kept", [
    ("met3", 20150, 0, True),
    ("met3", 20150, -1, False),
    ("met3", 19850, 0, False),
    ("met1", 9930, 0, True),
    ("met1", 9930, 1, False),
    ("met5", 15000, 0, True),
    ("met4", 15000, 0, False),
], ids=["met3-on-top-edge", "met3-1-unit-inside", "met3-inside", "met1-on-bottom-edge", "met1-1-unit-inside",
        "met5-over-block", "met4-over-block"])
def test_shape_near_the_outline(tmp_path, scale, layer, y, dy, kept):
    """A shape of net OUT away from its pin passes ending on the outline and fails one unit inside."""
    edge = f"+ ROUTED met2 ( {20130 * scale} {20000 * scale} 0 ) ( * {29760 * scale} ) ;"
    extra = f"{edge[:-2]}\n      NEW {layer} ( {21000 * scale} {y * scale + dy} ) ( {24000 * scale} * ) ;"
    design = case_design(tmp_path, (edge, extra), scale=scale)
    problems = check.keep_out_problems(design, case_library(), "route_block")
    assert (problems == []) == kept, problems


@pytest.mark.parametrize("second, joined", [(8140, True), (8141, False), (8300, False)],
                         ids=["touching", "1-unit-gap", "gap"])
def test_net_in_two_pieces(tmp_path, second, joined):
    """block_IN cut at 8 um: the first piece ends at 8.070 um, the second starts 0.070 um below second."""
    pieces = f"( 15130 5350 ) ( * 8000 )\n      NEW met2 ( 15130 {second} ) ( * 11000 0 )"
    design = case_design(tmp_path, ("( 15130 5350 ) ( * 11000 0 )", pieces))
    problems = check.connection_problems(design, case_library(), "route_block")
    assert problems == ([] if joined else ["net block_IN is open: buffer/X | block/IN"])


def test_unrouted_and_missing_nets_fail(tmp_path):
    routing = "\n      + ROUTED met2 ( 25130 240 ) ( * 10000 0 ) ;"
    design = case_design(tmp_path, (routing, " ;"))
    assert check.connection_problems(design, case_library(), "route_block") == ["net VMEM is not routed"]
    net = "    - VMEM ( PIN VMEM ) ( block VMEM ) + USE SIGNAL" + routing + "\n"
    design = case_design(tmp_path, (net, ""), ("NETS 4 ;", "NETS 3 ;"))
    assert check.connection_problems(design, case_library(), "route_block") == [
        "pin VMEM of block is on no routed net"]


def test_supply_pins_and_obstructions(tmp_path):
    library = case_library()
    design = check.read_def(CASES / "route_power.def")
    assert check.supply_problems(design, library, "route_block") == [
        "VSS shape on met4 (28.000 10.000 30.000 20.000) gets no shape of VSS"]
    assert check.obstruction_problems(design, library, "route_block") == [
        "VSS met4 shape (21.200 5.000 22.800 25.000) crosses 1 obstructions of block"]


def test_top_netlist():
    text, ports = top.netlist(top.only_macro(CASES / "route_block.lef"))
    assert ports == [("input", "IN"), ("inout", "VMEM"), ("input", "OUT_D"), ("output", "OUT_Q")]
    assert f"{top.BUFFER} buffer_IN (.A(IN), .X(block_IN));" in text
    assert f"{top.FLOP} flop_OUT (.CLK(block_OUT), .D(OUT_D), .Q(OUT_Q));" in text
    assert "route_block block (.IN(block_IN), .VMEM(VMEM), .OUT(block_OUT));" in text
    assert "VDD" not in text and "VSS" not in text


# ---------------------------------------------------------------- logs and files

@pytest.mark.parametrize("counts, left", [((3, 0), 0), ((0, 3), 3), ((5, 2), 2), ((2, 5), 5)])
def test_final_violation_count_is_the_last(tmp_path, counts, left):
    text = (CASES / "route_violations.log").read_text()
    text = text.replace("violations = 3.", "violations = {first}.").replace("violations = 0.", "violations = {last}.")
    log = tmp_path / "route.log"
    log.write_text(text.format(first=counts[0], last=counts[1]))
    expected = [f"{left} violations left after detailed routing"] if left else []
    assert check.log_problems(log) == expected


@pytest.mark.parametrize("line, found", [
    ("[ERROR DRT-0073] No access point for block/EN (column_1x4).", "DRT-0073"),
    ("[WARNING DRT-0073] No access point for block/EN.", "DRT-0073"),
    ("[ERROR GRT-0118] Routing congestion too high.", "GRT-0118"),
])
def test_access_and_error_lines_fail(tmp_path, line, found):
    log = variant(tmp_path, "route_violations.log", ("[INFO DRT-0166] Complete pin access.\n",
                                                     f"[INFO DRT-0166] Complete pin access.\n{line}\n"))
    problems = check.log_problems(log)
    assert len(problems) == 1 and found in problems[0]


@pytest.mark.parametrize("old, new, expected", [
    ("[INFO DRT-0199]   Number of violations = 3.\n", "", []),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "", ["3 violations left after detailed routing"]),
    ("[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("violations = 0.", "violations = none.", "not understood"),
], ids=["first-count-gone", "last-count-gone", "no-completion", "garbled-count"])
def test_log_counts_read_strictly(tmp_path, old, new, expected):
    log = variant(tmp_path, "route_violations.log", (old, new))
    if isinstance(expected, list):
        assert check.log_problems(log) == expected
        return
    with pytest.raises(check.CheckError, match=expected):
        check.log_problems(log)


def test_log_without_any_count_refused(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0165] Start pin access.\n[ERROR DRT-0073] No access point for block/EN.\n")
    with pytest.raises(check.CheckError, match="no final violation count.*DRT-0073"):
        check.log_problems(log)


def test_missing_files_refused(tmp_path):
    with pytest.raises(check.CheckError, match="missing"):
        check.log_problems(tmp_path / "absent.log")
    with pytest.raises(check.CheckError, match="missing"):
        check.read_def(tmp_path / "absent.def")
    with pytest.raises(check.CheckError, match="missing"):
        check.route_problems(CASES / "route_violations.log", tmp_path / "absent.def",
                             [CASES / "route_tech.lef"], "route_block")


@pytest.mark.parametrize("old, new, message", [
    ("( * 11000 0 )", "( * 11O00 0 )", "not understood"),
    ("+ PLACED ( 14000 4000 ) N ;", "+ PLACED ( 14000 4000 ) Q ;", "not understood"),
    ("DIEAREA ( 0 0 ) ( 40000 30000 ) ;", "DIEAREA ( 0 0 ) ( 40000 ) ;", "not understood"),
    ("NETS 4 ;", "NETS 5 ;", "declares 5 entries and holds 4"),
    ("END DESIGN\n", "", "cut short"),
    ("UNITS DISTANCE MICRONS 1000 ;", "UNITS DISTANCE MICRONS ten ;", "expected a number"),
    ("DIEAREA", "DIEAREAS", "not understood"),
    ('BUSBITCHARS "[]" ;', 'BUSBITCHARS "[] ;', "unterminated"),
], ids=["coordinate", "orientation", "odd-point", "count", "truncated", "units", "statement", "quote"])
def test_garbled_def_refused(tmp_path, old, new, message):
    with pytest.raises(check.CheckError, match=message):
        check.read_def(variant(tmp_path, "route_small.def", (old, new)))


def test_garbled_lef_refused(tmp_path):
    path = variant(tmp_path, "route_block.lef", ("RECT 5.000 0.000 5.260 1.000 ;", "RECT 5.000 0.000 5.260 ;"))
    with pytest.raises(check.CheckError, match="not understood"):
        check.read_lef(path)
    path = variant(tmp_path, "route_block.lef", ("      RECT 10.000 0.000 20.000 5.000 ;\n",
                                                 "      POLYGON 10.000 0.000 20.000 5.000 10.000 5.000 ;\n"))
    with pytest.raises(check.CheckError, match="POLYGON not understood"):
        check.read_lef(path)
