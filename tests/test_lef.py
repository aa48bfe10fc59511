# ----------------------------------------------------------------------
# test_lef.py -- LEF abstract of the drawn column
# ----------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from altaxon import build, tech
from altaxon.cells import column, tile
from altaxon.handover import lef

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "column_1x4"
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
PLACED_AT = (20000, 20000)      # nm, lower left of the instance in the floorplan
DIE = (300000, 100000)          # nm, larger than the column both ways

EXPECTED = {
    "VDD":   ("INOUT",  "POWER"),
    "VSS":   ("INOUT",  "GROUND"),
    "EN":    ("INPUT",  "SIGNAL"),
    "VMEM":  ("INOUT",  "ANALOG"),
    "SPIKE": ("OUTPUT", "SIGNAL"),
    **{port: ("INPUT", "SIGNAL") for port in column.code_ports()},
}


def run(gds, out, *options):
    return subprocess.run([sys.executable, "-m", "altaxon.handover.lef", str(gds), "--cell", CELL, "--out", str(out),
                           *options], cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The column's GDS, drawn afresh."""
    gds, _ = build.build(build.module(CELL), tmp_path_factory.mktemp("column"))
    return gds


@pytest.fixture(scope="module")
def written(drawn):
    out = drawn.parent.parent / "lef" / f"{CELL}.lef"
    result = run(drawn, out)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def layout(drawn):
    found = db.Layout()
    found.read(str(drawn))
    return found


def small_gds(path, pins, metal=True, name=CELL):
    """A cell with one met1 pin shape and label per port named in pins."""
    kit = tech.kit()
    found = db.Layout()
    found.dbu = kit.dbu
    cell = found.create_cell(name)
    for index, port in enumerate(pins):
        box = db.Box(0, index * 1000, 3000, index * 1000 + 260)
        if metal:
            cell.shapes(found.layer(*kit.layer("met1"))).insert(box)
        cell.shapes(found.layer(*kit.pins["met1"])).insert(box)
        cell.shapes(found.layer(*kit.labels["met1"])).insert(db.Text(port, db.Trans(box.center())))
    found.write(str(path))
    return path


def pins_of(text):
    """(name, direction, use) of every PIN, in the file's order."""
    return re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text, re.M)


# ---------------------------------------------------------------- the column

def test_block_of_the_bounding_box(written, layout):
    text = written.read_text()
    box = layout.cell(CELL).dbbox()
    assert text.startswith(f"# {CELL}.lef -- written by make views; do not edit\nVERSION 5.8 ;\n")
    assert "  CLASS BLOCK ;\n" in text
    assert f"  SIZE {box.width():.3f} BY {box.height():.3f} ;\n" in text
    origin = re.search(r"^  ORIGIN (\S+) (\S+) ;$", text, re.M)
    assert origin and (float(origin[1]), float(origin[2])) == pytest.approx((-box.left, -box.bottom), abs=1e-6)
    assert text.endswith(f"END {CELL}\n\nEND LIBRARY\n")


def test_one_pin_per_port_in_order(written):
    found = pins_of(written.read_text())
    assert [name for name, _, _ in found] == column.circuit().ports
    assert {name: (direction, use) for name, direction, use in found} == EXPECTED


def test_obstructions_on_metal_only(written):
    obstruction = written.read_text().split("  OBS\n")[1]
    layers = re.findall(r"^    LAYER (\S+) ;", obstruction, re.M)
    assert layers == ["li1", "met1", "met2", "met3", "met4", "met5"]


def obstructions(text):
    """{layer: Region} of the OBS rectangles, in database units."""
    found, layer = {}, None
    for line in text.split("  OBS\n")[1].splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = db.Box(*(round(float(word) * 1000) for word in words[1:5]))
            found.setdefault(layer, db.Region()).insert(box)
    return found


def pin_regions(text):
    """{layer: Region} of every pin shape, in database units."""
    found = {}
    for _, shapes in pin_layers(text).items():
        for layer, values in shapes:
            box = db.Box(*(round(value * 1000) for value in values))
            found.setdefault(layer, db.Region()).insert(box)
    return found


SPACE = {"li1": 170, "met1": 280, "met2": 280, "met3": 400, "met4": 400}   # nm, the kit's spacings to wide metal


@pytest.mark.parametrize("cell", [CELL, "tile_2x2", "tile_4x4"])
def test_whole_outline_obstructed_but_for_the_pin_windows(cell, written, tiles):
    text = (written if cell == CELL else tiles[cell][1]).read_text()
    left, bottom, right, top = (round(value * 1000) for value in outline(text))
    block = db.Region(db.Box(left, bottom, right, top))
    covered, pins = obstructions(text), pin_regions(text)
    for layer, space in SPACE.items():
        pinned = pins.get(layer, db.Region())
        assert (block - covered[layer] - pinned.sized(space)).is_empty(), layer
        assert (covered[layer] & pinned).is_empty(), f"{layer}: an obstruction over a pin"
        assert (covered[layer] - block).is_empty(), layer
    assert pins.keys() == {"met2", "met4"}


def test_met5_over_the_bias_and_neuron_only(written, layout):
    covered = obstructions(written.read_text())["met5"]
    cell = layout.cell(CELL)
    boxes = {instance.cell.name: db.Region(instance.bbox()) for instance in cell.each_inst()}
    assert set(column.shielded()) == {"bias", "psyn", "neuron"} <= set(boxes)
    shielded = db.Region()
    for name in column.shielded():
        shielded += boxes[name]
    assert (covered ^ shielded).is_empty()
    synapses = db.Region([instance.bbox() for instance in cell.each_inst() if instance.cell.name == "synapse"])
    assert synapses.count() == column.SYNAPSES and (covered & synapses).is_empty()


def test_every_pin_on_the_outline(written):
    text = written.read_text()
    left, bottom, right, top = outline(text)
    for name, shapes in pin_layers(text).items():
        (layer, values), = shapes
        xs, ys = values[0::2], values[1::2]
        if name in ("VDD", "VSS"):
            assert layer == "met4" and (min(ys), max(ys)) == pytest.approx((bottom, top)), name
            assert (min(xs) == pytest.approx(left)) if name == "VDD" else (max(xs) == pytest.approx(right)), name
        else:
            assert layer == "met2", name
            assert min(ys) == pytest.approx(bottom, abs=5e-4) or max(ys) == pytest.approx(top, abs=5e-4), name


def test_code_pin_antenna_areas_by_hand(written):
    """S0_D1 drives the gates of its bit's inverter, 0.5 by 0.5 um each, and no diffusion."""
    pin = re.search(r"^  PIN S0_D1\n(.*?)^  END S0_D1$", written.read_text(), re.M | re.S)[1]
    gate = 0.5 * 0.5 + 0.5 * 0.5
    assert f"    ANTENNAGATEAREA {gate:.4f} ;\n" in pin
    assert "    ANTENNADIFFAREA 0.0000 ;\n" in pin


def test_spike_antenna_areas_by_hand(written):
    """SPIKE is the drain of the neuron's output inverter and the gate of nothing."""
    from altaxon.cells import neuron
    drains = [device for _, device, nets in neuron.circuit().flat() if getattr(device, "d", None) == "SPIKE"]
    assert drains, "no drain on SPIKE"
    diffusion = sum(device.w for device in drains) * 0.285
    pin = re.search(r"^  PIN SPIKE\n(.*?)^  END SPIKE$", written.read_text(), re.M | re.S)[1]
    assert f"    ANTENNADIFFAREA {diffusion / 1000:.4f} ;\n" in pin
    assert "    ANTENNAGATEAREA 0.0000 ;\n" in pin


def test_power_pins_carry_no_antenna_areas(written):
    for name in ("VDD", "VSS"):
        pin = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", written.read_text(), re.M | re.S)[1]
        assert "ANTENNA" not in pin, name


def test_antenna_of_an_unknown_element_refused():
    from altaxon.circuit import Circuit
    description = Circuit("part", ["A", "B"])
    description.element("Q1", "pnp_05v5", ("B", "A", "B"))
    with pytest.raises(lef.LefError, match=r"part: Q1 \(pnp_05v5\) is on A, and its antenna area is not known"):
        lef.antennas(description, ["A"])


def moved_pin(layout, port, step):
    """A copy of the column with one pin shape moved step nm up, its metal beneath it."""
    copy = db.Layout()
    copy.assign(layout)
    cell = copy.cell(CELL)
    kit = tech.kit()
    index = copy.find_layer(db.LayerInfo(*kit.pins["met2"]))
    labels = {text.text_string: text.text_pos for text in
              cell.shapes(copy.find_layer(db.LayerInfo(*kit.labels["met2"]))).each(db.Shapes.STexts)}
    shape, = [shape for shape in cell.shapes(index).each() if shape.bbox().contains(labels[port])]
    shape.transform(db.Trans(0, step))
    return copy


@pytest.mark.parametrize("step", [5, 0])
def test_a_pin_one_grid_step_inside_refused(layout, step):
    copy = moved_pin(layout, "S0_D1", step)
    if step == 0:
        assert "PIN S0_D1" in lef.abstract(copy, CELL, lef.ports(CELL))
        return
    with pytest.raises(lef.LefError, match=r"the met2 pin shape of S0_D1 at \(\S+, 0.005\) um does not reach "
                                           r"the outline; it lies 0.005 um inside"):
        lef.abstract(copy, CELL, lef.ports(CELL))


def test_missing_shielded_cell_refused(layout):
    with pytest.raises(lef.LefError, match="places no instance of nocell, which met5 should cover"):
        lef.abstract(layout, CELL, lef.ports(CELL), covered=["neuron", "nocell"])


def test_deterministic(drawn, written, tmp_path):
    again = tmp_path / "again.lef"
    assert run(drawn, again).returncode == 0
    assert again.read_bytes() == written.read_bytes()


# ---------------------------------------------------------------- refusals

def refused(result, out, message):
    assert result.returncode != 0
    assert "no LEF written" in result.stderr and message in result.stderr, result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_port_without_shape_refused(tmp_path):
    out = tmp_path / "stale.lef"
    out.write_text("stale\n")
    gds = small_gds(tmp_path / "part.gds", ["VDD", "VSS"])
    result = run(gds, out)
    refused(result, out, "port EN, VMEM, S0_D1")
    assert "so no shape on metal" in result.stderr


def test_pin_shape_off_metal_refused(tmp_path):
    gds = small_gds(tmp_path / "bare.gds", list(EXPECTED), metal=False)
    refused(run(gds, tmp_path / "out.lef"), tmp_path / "out.lef", "pin shape of VDD at (0, 0) um is not wholly on met1")


def test_pin_labelled_with_no_port_refused(tmp_path):
    gds = small_gds(tmp_path / "extra.gds", [*EXPECTED, "NOPORT"])
    refused(run(gds, tmp_path / "out.lef"), tmp_path / "out.lef", "labelled NOPORT, which is no port of column_1x4")


def test_missing_gds_refused(tmp_path):
    refused(run(tmp_path / "none.gds", tmp_path / "out.lef"), tmp_path / "out.lef", "none.gds: no such GDS file")


@pytest.mark.parametrize("content, message", [
    (b"\x01garbled bytes, not a stream", "not a GDS file"),
    (b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4, "unreadable GDS"),
])
def test_garbled_gds_refused(tmp_path, content, message):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    refused(run(gds, tmp_path / "out.lef"), tmp_path / "out.lef", message)


def test_gds_without_the_cell_refused(tmp_path):
    gds = small_gds(tmp_path / "other.gds", ["VDD"], name="other")
    refused(run(gds, tmp_path / "out.lef"), tmp_path / "out.lef", "has no cell column_1x4; its top cells are other")


def test_unknown_kit_refused(drawn, tmp_path):
    out = tmp_path / "out.lef"
    refused(run(drawn, out, "--kit", "nokit"), out, "unknown process kit 'nokit'")


def test_drawer_without_directions_refused():
    with pytest.raises(lef.LefError, match=r"altaxon.cells.synapse has no directions\(\)"):
        lef.ports("synapse")


def test_unknown_direction_refused(layout):
    pins = [(port, "supply" if port == "VDD" else direction) for port, direction in lef.ports(CELL)]
    with pytest.raises(lef.LefError, match=r"unknown direction of VDD \(supply\)"):
        lef.abstract(layout, CELL, pins)


def test_directions_and_ports_must_agree(monkeypatch):
    drawn = column.directions()
    monkeypatch.setattr(column, "directions", lambda: {**drawn, "NOPORT": "input"})
    with pytest.raises(lef.LefError, match="names NOPORT, which column_1x4 has no port of"):
        lef.ports(CELL)
    monkeypatch.setattr(column, "directions", lambda: {"VDD": "power"})
    with pytest.raises(lef.LefError, match="gives no direction to VSS, EN"):
        lef.ports(CELL)


# ---------------------------------------------------------------- OpenROAD

PLACE = """\
read_lef {{{tech}}}
read_lef {{{lef}}}
read_verilog {{{verilog}}}
link_design top
initialize_floorplan -die_area {{0 0 {die_x} {die_y}}} -core_area {{10 10 {core_x} {core_y}}} -site unithd
set block [ord::get_db_block]
set inst [$block findInst column]
$inst setLocation {x} {y}
$inst setPlacementStatus FIRM
set die [$block getDieArea]
puts "die [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
set box [$inst getBBox]
puts "instance [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
foreach iterm [$inst getITerms] {{
  set mterm [$iterm getMTerm]
  foreach mpin [$mterm getMPins] {{
    foreach shape [$mpin getGeometry] {{
      puts "pin [$mterm getName] [$mterm getIoType] [$mterm getSigType] [[$shape getTechLayer] getName]"
    }}
  }}
  set placed [$iterm getBBox]
  puts "placed [$mterm getName] [$placed xMin] [$placed yMin] [$placed xMax] [$placed yMax]"
}}
"""


def test_openroad_places_the_column(written, layout, tmp_path):
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH, so the LEF can't be read into OpenROAD")
    technology = pathlib.Path(os.environ.get("PDK_ROOT", "")) / TECH_LEF
    if not os.environ.get("PDK_ROOT") or not technology.is_file():
        pytest.fail(f"the kit's technology LEF {TECH_LEF} is not under PDK_ROOT ({os.environ.get('PDK_ROOT')!r})")

    verilog = tmp_path / "top.v"
    verilog.write_text(f"module top ();\n  {CELL} column ();\nendmodule\n")
    script = tmp_path / "place.tcl"
    script.write_text(PLACE.format(tech=technology, lef=written.resolve(), verilog=verilog,
                                   die_x=DIE[0] / 1000, die_y=DIE[1] / 1000,
                                   core_x=DIE[0] / 1000 - 10, core_y=DIE[1] / 1000 - 10,
                                   x=PLACED_AT[0], y=PLACED_AT[1]))
    result = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", str(script)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "[ERROR" not in log, log
    lines = [line.split() for line in result.stdout.splitlines()]
    die = next((line[1:] for line in lines if line[0:1] == ["die"]), None)
    instance = next((line[1:] for line in lines if line[0:1] == ["instance"]), None)
    assert die and instance, f"OpenROAD printed no floorplan:\n{log}"

    # the instance is the size of the cell and lies in the die
    cell = layout.cell(CELL)
    box = cell.bbox()
    left, bottom, right, top = map(int, instance)
    assert (left, bottom, right - left, top - bottom) == (*PLACED_AT, box.width(), box.height())
    assert list(map(int, die)) == [0, 0, *DIE] and right < DIE[0] and top < DIE[1]

    # every port a pin of the master, on the layer the writer meant, where the GDS has it
    meant = lef.pin_shapes(layout, cell, tech.kit(), list(EXPECTED))
    layers = {}
    for line in lines:
        if line[0:1] == ["pin"]:
            name, direction, use, layer = line[1:]
            assert (direction, use) == EXPECTED[name], name
            layers.setdefault(name, set()).add(layer)
    assert list(layers) == column.circuit().ports
    assert layers == {port: {lef.METALS[layer] for layer, _ in found} for port, found in meant.items()}
    placed = {line[1]: tuple(map(int, line[2:])) for line in lines if line[0:1] == ["placed"]}
    for port, found in meant.items():
        expected = db.Box()
        for _, polygon in found:
            expected += polygon.bbox().moved(PLACED_AT[0] - box.left, PLACED_AT[1] - box.bottom)
        assert placed[port] == (expected.left, expected.bottom, expected.right, expected.top), port


# ---------------------------------------------------------------- tiles

TILES = ["tile_2x2", "tile_4x4"]

TILE_2X2 = ["VDD", "VSS", "EN",
            "VMEM_0", "S0_0_D1", "S0_0_D2", "S0_0_D3", "S0_1_D1", "S0_1_D2", "S0_1_D3", "SPIKE_0",
            "VMEM_1", "S1_0_D1", "S1_0_D2", "S1_0_D3", "S1_1_D1", "S1_1_D2", "S1_1_D3", "SPIKE_1"]


def tile_expected(port):
    if port in ("VDD", "VSS", "EN"):
        return {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "EN": ("INPUT", "SIGNAL")}[port]
    if port.startswith("VMEM_"):
        return ("INOUT", "ANALOG")
    if port.startswith("SPIKE_"):
        return ("OUTPUT", "SIGNAL")
    assert re.fullmatch(r"S\d+_\d+_D[123]", port), port
    return ("INPUT", "SIGNAL")


def run_cell(cell, gds, out):
    return subprocess.run([sys.executable, "-m", "altaxon.handover.lef", str(gds), "--cell", cell, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    """{tile: (GDS drawn afresh, LEF written from it)}."""
    root = tmp_path_factory.mktemp("tiles")
    found = {}
    for cell in TILES:
        gds, _ = build.build(build.module(cell), root)
        out = root / "lef" / f"{cell}.lef"
        result = run_cell(cell, gds, out)
        assert result.returncode == 0, result.stderr
        found[cell] = (gds, out)
    return found


def outline(text):
    """(left, bottom, right, top) in um of the block that ORIGIN and SIZE give."""
    origin = re.search(r"^  ORIGIN (\S+) (\S+) ;$", text, re.M)
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert origin and size, "no ORIGIN or SIZE"
    left, bottom = -float(origin[1]), -float(origin[2])
    return left, bottom, left + float(size[1]), bottom + float(size[2])


def pin_layers(text):
    """{pin: [(layer, [x, y, ...])]} of every PIN's shapes."""
    found = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] in (["RECT"], ["POLYGON"]):
                found.setdefault(name, []).append((layer, [float(word) for word in words[1:-1]]))
    return found


def outside(text):
    """Pins with a corner off the block's outline."""
    left, bottom, right, top = outline(text)
    found = []
    for name, shapes in pin_layers(text).items():
        for _, values in shapes:
            xs, ys = values[0::2], values[1::2]
            if min(xs) < left - 5e-4 or max(xs) > right + 5e-4 or min(ys) < bottom - 5e-4 or max(ys) > top + 5e-4:
                found.append(name)
                break
    return found


def test_tile_2x2_ports_in_order():
    assert [port for port, _ in lef.ports("tile_2x2")] == TILE_2X2


@pytest.mark.parametrize("cell", TILES)
def test_tile_pins_in_port_order_with_their_directions(tiles, cell):
    found = pins_of(tiles[cell][1].read_text())
    columns, synapses = tile.size(cell)
    assert [name for name, _, _ in found] == tile.ports(columns, synapses) == tile.circuit(columns, synapses).ports
    assert len(found) == 3 + columns * (2 + 3 * synapses)
    assert {name: (direction, use) for name, direction, use in found} == {
        name: tile_expected(name) for name, _, _ in found}


@pytest.mark.parametrize("cell", TILES)
def test_every_tile_pin_inside_the_outline(tiles, cell):
    text = tiles[cell][1].read_text()
    assert set(pin_layers(text)) == set(tile.ports(*tile.size(cell)))
    assert outside(text) == []


@pytest.mark.parametrize("step, expected", [(0.001, ["VDD"]), (0.0, [])])
def test_a_pin_just_past_the_outline_is_found(tiles, step, expected):
    text = tiles["tile_2x2"][1].read_text()
    left, bottom, right, top = outline(text)
    rect = re.search(r"^  PIN VDD\n.*?^        RECT (\S+) (\S+) (\S+) (\S+) ;$", text, re.M | re.S)
    moved = text[:rect.start(3)] + f"{right + step:.3f}" + text[rect.end(3):]
    assert outside(moved) == expected


@pytest.mark.parametrize("cell", TILES)
def test_tile_codes_and_spikes_leave_on_met2_at_an_edge(tiles, cell):
    text = tiles[cell][1].read_text()
    _, bottom, _, top = outline(text)
    columns, synapses = tile.size(cell)
    leaving = [name for name in pin_layers(text) if re.fullmatch(r"S\d+_\d+_D\d|SPIKE_\d+", name)]
    assert len(leaving) == columns * (1 + 3 * synapses)
    for name, shapes in pin_layers(text).items():
        if name in leaving:
            assert [layer for layer, _ in shapes] == ["met2"], name
            ys = shapes[0][1][1::2]
            assert min(ys) == pytest.approx(bottom, abs=5e-4) or max(ys) == pytest.approx(top, abs=5e-4), name


@pytest.mark.parametrize("cell", TILES)
def test_committed_tile_lef_is_a_fresh_generation(tiles, cell):
    committed = ROOT / "lef" / f"{cell}.lef"
    assert committed.is_file(), f"{committed} is missing"
    assert committed.read_bytes() == tiles[cell][1].read_bytes()
    assert committed.read_text().startswith(f"# {cell}.lef -- written by make views; do not edit\n")


@pytest.mark.parametrize("cell, message", [
    ("tile_0x2",   "no tile tile_0x2: a tile needs at least one of its columns, not 0"),
    ("tile_2x0",   "no tile tile_2x0: a tile needs at least one of its synapses, not 0"),
    ("tile_2.5x2", "no tile tile_2.5x2: 'tile_2.5x2' names no tile"),
    ("tile_2x",    "no tile tile_2x: 'tile_2x' names no tile"),
    ("tile_02x2",  "no tile tile_02x2: write it as tile_2x2"),
])
def test_wrong_tile_name_refused(tiles, tmp_path, cell, message):
    out = tmp_path / "out.lef"
    out.write_text("stale\n")
    refused(run_cell(cell, tiles["tile_2x2"][0], out), out, message)


def test_smallest_tile_has_ports():
    assert [port for port, _ in lef.ports("tile_1x1")] == ["VDD", "VSS", "EN", "VMEM_0", "S0_0_D1", "S0_0_D2",
                                                           "S0_0_D3", "SPIKE_0"]
