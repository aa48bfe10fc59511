# ----------------------------------------------------------------------
# test_tile.py -- tiles of N columns of M synapses
# ----------------------------------------------------------------------

import json
import pathlib

import pytest

from altaxon import tiler
from altaxon.cells import bias, column, psyn, tile
from altaxon.layout import Drawing, LayoutError


# ---------------------------------------------------------------- ports

def test_ports_of_a_2x2_in_order():
    assert tile.ports(2, 2) == [
        "VDD", "VSS", "EN",
        "VMEM_0", "S0_0_D1", "S0_0_D2", "S0_0_D3", "S0_1_D1", "S0_1_D2", "S0_1_D3", "SPIKE_0",
        "VMEM_1", "S1_0_D1", "S1_0_D2", "S1_0_D3", "S1_1_D1", "S1_1_D2", "S1_1_D3", "SPIKE_1"]


def test_port_counts_grow_with_the_counts_only():
    assert len(tile.ports(4, 4)) == 3 + 4 * (2 + 3 * 4)
    assert len(tile.ports(8, 8)) == 3 + 8 * (2 + 3 * 8)


def test_directions():
    found = tile.directions(2, 2)
    assert list(found) == ["VDD", "VSS", "EN", "VMEM_0", "SPIKE_0", *tile.code_ports(0, 2),
                           "VMEM_1", "SPIKE_1", *tile.code_ports(1, 2)]
    assert found["VDD"] == "power" and found["VSS"] == "ground" and found["EN"] == "input"
    assert found["VMEM_1"] == "inout" and found["SPIKE_1"] == "output" and found["S1_1_D3"] == "input"


# ---------------------------------------------------------------- counts

@pytest.mark.parametrize("columns, synapses, message", [
    (0, 2, "at least one of its columns"),
    (2, 0, "at least one of its synapses"),
    (-1, 2, "at least one of its columns"),
    (2.5, 2, "whole number"),
    (2, 1.5, "whole number"),
    (True, 2, "whole number"),
    ("2", 2, "whole number"),
    (None, 2, "whole number"),
])
def test_bad_counts_are_refused(columns, synapses, message):
    with pytest.raises(LayoutError, match=message):
        tile.circuit(columns, synapses)


def test_whole_float_counts_are_taken():
    assert tile.name(2.0, 4.0) == "tile_2x4"


@pytest.mark.parametrize("text", ["tile_0x2", "tile_2x0", "tile_2.5x2", "tile_2x", "2by2", "tile_x4", ""])
def test_bad_names_are_refused(text):
    with pytest.raises(LayoutError):
        tile.size(text)


@pytest.mark.parametrize("text", ["tile_02x2", "2x2", "tile_2x2 ", "tile_0x2"])
def test_other_spellings_of_a_name_refused(text):
    with pytest.raises(LayoutError):
        tile.named(text)
    assert tile.named("tile_2x4") == (2, 4)


def test_names_read_back():
    assert tile.size("tile_4x4") == (4, 4)
    assert tile.size("2x8") == (2, 8)


# ---------------------------------------------------------------- drive

def test_1x4_gets_the_column_s_sizes():
    assert tile.drive(1, 4) == (1, 1)
    description = tile.circuit(1, 4)
    cells = {instance.name: instance.circuit for instance in description.instances}
    assert cells["bias"].spice() == bias.circuit().spice()
    assert cells["psyn0"].spice() == psyn.circuit().spice()


@pytest.mark.parametrize("columns, synapses", [(2, 2), (4, 4)])
def test_ci_tiles_keep_the_column_s_cells(columns, synapses):
    assert tile.drive(columns, synapses) == (1, 1)
    names = {instance.circuit.name for instance in tile.circuit(columns, synapses).instances}
    assert {"bias", "psyn"} <= names


def test_8x8_by_hand():
    """Two assist units for eight synapses put 16 + 5 + 2 x 8 = 37 um2 on NREF per column, so eight
    columns carry 296 um2 against the 4 x 29 = 116 um2 of one unit: 2.55, three units."""
    assert tile.drive(8, 8) == (3, 2)
    names = {instance.circuit.name for instance in tile.circuit(8, 8).instances}
    assert {"bias_nref3", "psyn_assist2"} <= names


@pytest.mark.parametrize("columns, synapses, wanted", [
    (4, 4, (1, 1)),     # 116 um2, one unit exactly
    (5, 4, (2, 1)),     # 145 um2, just past it
    (4, 5, (2, 2)),     # a fifth synapse takes a second assist unit, 148 um2
    (3, 5, (1, 2)),     # 111 um2
    (12, 4, (3, 1)),    # 348 um2, three units exactly
    (13, 4, (4, 1)),
])
def test_units_around_each_step(columns, synapses, wanted):
    assert tile.drive(columns, synapses) == wanted


@pytest.mark.parametrize("columns, synapses, message", [
    (0, 4, "at least one of its columns"),
    (4, 0, "at least one of its synapses"),
    (2.5, 4, "whole number"),
    (4, 7.5, "whole number"),
    ("8", 8, "whole number"),
    (8, None, "whole number"),
])
def test_drive_refuses_bad_counts(columns, synapses, message):
    with pytest.raises(LayoutError, match=message):
        tile.drive(columns, synapses)


# ---------------------------------------------------------------- circuit

def test_one_bias_and_one_psyn_per_column():
    description = tile.circuit(4, 2)
    names = [instance.name for instance in description.instances]
    assert names.count("bias") == 1
    assert len(names) == 1 + 4 * (2 + 2)
    assert [name for name in names if name.startswith("psyn")] == ["psyn0", "psyn1", "psyn2", "psyn3"]


def test_row_holds_every_instance_once():
    description = tile.circuit(3, 2)
    (row,) = tile.rows(3, 2)
    assert sorted(row) == sorted(instance.name for instance in description.instances)
    assert row[:5] == ("bias", "psyn0", "syn0_0", "syn0_1", "neuron0")


def test_netlist_joins_each_column_to_its_own_nets():
    text = tile.circuit(2, 2).spice("tests/test_tile.py")
    lines = [line for line in text.splitlines() if line.startswith("X")]
    (psyn1,) = [line for line in lines if line.split()[0].lower() == "xpsyn1"]
    assert "PSYN_1" in psyn1.split() and "NREF" in psyn1.split()
    (unit,) = [line for line in lines if line.split()[0].lower() == "xsyn1_0"]
    assert {"S1_0_D1", "S1_0_D2", "S1_0_D3", "PSYN_1", "VMEM_1"} <= set(unit.split())


# ---------------------------------------------------------------- layout

@pytest.fixture(scope="module")
def drawn():
    return tile.drawer(2, 2).layout(Drawing())


def test_every_port_is_pinned_once(drawn):
    assert sorted(drawn.terminals) == sorted(tile.ports(2, 2))
    assert all(len(pins) == 1 for pins in drawn.terminals.values())


def test_every_pin_on_the_outline(drawn):
    box = drawn.bbox
    for port, ((layer, rect),) in drawn.terminals.items():
        if (port.startswith("S") and "_D" in port) or port.startswith("VMEM_"):
            assert layer == "met2" and rect.bottom == box.bottom, port
        elif port.startswith("SPIKE_") or port == "EN":
            assert layer == "met2" and rect.top == box.top, port
        else:
            assert layer == "met4" and (rect.bottom, rect.top) == (box.bottom, box.top), port
            assert rect.left == box.left if port == "VDD" else rect.right == box.right, port


def router_of(name):
    """The column's or a tile's router, set as its layout() sets it."""
    drawing = Drawing()
    if name == "column_1x4":
        description = column.circuit()
        cells = tiler.children(drawing, description, column.DRAWERS)
        return tiler.Tile(drawing, description, column.ROWS, cells, straps=column.STRAPS, rank=column.rank)
    columns, synapses = tile.size(name)
    description = tile.circuit(columns, synapses)
    cells = tiler.children(drawing, description, tile.drawers(columns, synapses))
    return tiler.Tile(drawing, description, tile.rows(columns, synapses), cells, beside=True,
                      straps=tile.STRAPS, rank=column.rank)


@pytest.mark.parametrize("name", ["column_1x4", "tile_2x2"])
def test_vmem_tracks_lie_between_supplies(name):
    """In each channel the tracks next to a VMEM track, where they run beside it, are VSS or VDD."""
    router = router_of(name)
    placement = router.place()
    router.route(placement)
    vmem = [(index, net, rect) for (index, net), rect in placement.tracks.items() if net.startswith("VMEM")]
    assert len(vmem) == 2 * (1 if name == "column_1x4" else tile.size(name)[0])
    for channel, net, rect in vmem:
        beside = sorted((other.bottom, found) for (index, found), other in placement.tracks.items()
                        if index == channel and found != net and other.left < rect.right and rect.left < other.right)
        below = [found for bottom, found in beside if bottom < rect.bottom][-1:]
        above = [found for bottom, found in beside if bottom > rect.bottom][:1]
        assert below + above and set(below + above) <= {"VSS", "VDD"}, (net, channel, beside)


def test_only_shared_nets_take_tracks():
    placement = tile.placement(Drawing(), tile.circuit(2, 2), 2, 2)
    nets = {net for channel in placement.channels for net in channel}
    assert nets == {"VDD", "VSS", "EN", "NREF", "PSYN_0", "PSYN_1", "VMEM_0", "VMEM_1"}
    assert len(placement.edges) == 2 * (2 * 3 + 1)


def test_8x8_takes_no_track_for_a_code_net():
    placement = tile.placement(Drawing(), tile.circuit(8, 8), 8, 8)
    assert max(len(channel) for channel in placement.channels) == 3 + 1 + 2 * 8
    assert len(placement.edges) == 8 * (8 * 3 + 1)


def test_a_column_s_tracks_end_before_the_next_column():
    drawing, description = Drawing(), tile.circuit(4, 4)
    cells = tiler.children(drawing, description, tile.drawers(4, 4))
    router = tiler.Tile(drawing, description, tile.rows(4, 4), cells, beside=True, straps=tile.STRAPS,
                        rank=column.rank)
    placement = router.place()
    router.route(placement)
    for index in range(3):
        following = placement.placed[f"psyn{index + 1}"][0] + cells["psyn"].bbox.left
        for net in (f"VMEM_{index}", f"PSYN_{index}"):
            ends = [rect.right for (_, found), rect in placement.tracks.items() if found == net]
            assert len(ends) == 2 and max(ends) < following, net


def test_8x8_area_against_signoff():
    """The tiler's bounding box of the 8x8 against the area that signoff's lvs gave in the committed run."""
    found = json.loads((pathlib.Path(__file__).parent / "fixtures" / "tile_8x8_run" / "report.json").read_text())
    assert tile.compile_time(8, 8)["area_um2"] == pytest.approx(found["figures"]["tile_8x8.area_um2"], abs=1)
