# ----------------------------------------------------------------------
# tile.py -- N columns of M synapses side by side with one bias
# ----------------------------------------------------------------------
"""Tile NxM: the shared bias, then per column its PSYN cell, M synapses and a neuron.

Column k integrates on VMEM_k and fires on SPIKE_k. Synapse j of column
k takes its code on Sk_j_D1 to Sk_j_D3, bit 1 the LSB. The bias drives
only NREF, which every column's PSYN cell takes. All cells stand in one
row, so that every code pin and SPIKE_k leaves by a straight stub to the
tile's edge.

The start-up slows with the gate load on NREF and on each PSYN line, so
each PSYN assist takes one unit of the column's size for every four
synapses, and the bias's NREF branch one unit for every 4x4's worth of
gate area on NREF, the assist's units included. A tile of up to four
columns of four synapses keeps the column's cells.

python3 -m altaxon.cells.tile --time 1x4 2x2 4x4 8x8   compile times
"""

import argparse
import numbers
import pathlib
import sys
import time
import types

from .. import tiler
from ..circuit import Circuit
from ..layout import Drawing, LayoutError
from . import bias, column, neuron, psyn, synapse

BITS = 3
DRAWERS = {"synapse": synapse, "neuron": neuron}
SIZES = ((2, 2), (4, 4))    # the tiles of make tiles
COLUMNS_PER_BRANCH = 4      # columns of the column's PSYN cell on one NREF unit
SYNAPSES_PER_ASSIST = 4     # synapses on one PSYN assist unit
STRAPS = {"VDD": "left", "VSS": "right"}


# ---------------------------------------------------------------- counts

def count(value, what):
    """A whole, positive count of columns or synapses."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"a tile's {what} must be a whole number, not {value!r}")
    if value != int(value):
        raise LayoutError(f"a tile's {what} must be a whole number, not {value!r}")
    if value < 1:
        raise LayoutError(f"a tile needs at least one of its {what}, not {value!r}")
    return int(value)


def counts(columns, synapses):
    return count(columns, "columns"), count(synapses, "synapses")


def drive(columns, synapses):
    """Units of the bias's NREF branch and of each column's PSYN assist, each of the column's size."""
    columns, synapses = counts(columns, synapses)
    assists = -(-synapses // SYNAPSES_PER_ASSIST)
    load = columns * psyn.nref_gate_area(assists)
    return -(-load // (COLUMNS_PER_BRANCH * psyn.nref_gate_area())), assists


def name(columns, synapses):
    columns, synapses = counts(columns, synapses)
    return f"tile_{columns}x{synapses}"


def size(text):
    """(columns, synapses) of a name such as 4x4 or tile_4x4."""
    parts = text.removeprefix("tile_").split("x")
    if len(parts) != 2 or not all(part.isdigit() for part in parts):
        raise LayoutError(f"{text!r} names no tile; write NxM, such as 4x4")
    return counts(int(parts[0]), int(parts[1]))


def named(text):
    """(columns, synapses) of a tile's own name, such as tile_4x4; any other spelling is refused."""
    columns, synapses = size(text)
    if name(columns, synapses) != text:
        raise LayoutError(f"write it as {name(columns, synapses)}")
    return columns, synapses


# ---------------------------------------------------------------- ports

def code_ports(column, synapses):
    return [f"S{column}_{index}_D{bit}" for index in range(synapses) for bit in range(1, BITS + 1)]


def ports(columns, synapses):
    columns, synapses = counts(columns, synapses)
    found = ["VDD", "VSS", "EN"]
    for column in range(columns):
        found += [f"VMEM_{column}", *code_ports(column, synapses), f"SPIKE_{column}"]
    return found


def directions(columns, synapses):
    """Direction of every port for the hand-over views: input, output, inout, power or ground."""
    found = {"VDD": "power", "VSS": "ground", "EN": "input"}
    for column in range(count(columns, "columns")):
        found[f"VMEM_{column}"] = "inout"
        found[f"SPIKE_{column}"] = "output"
        found.update({port: "input" for port in code_ports(column, count(synapses, "synapses"))})
    return found


def shielded(columns, synapses):
    """Cells under met5 in the hand-over view: the bias nodes and each VMEM."""
    branches, assists = drive(columns, synapses)
    return [bias.name(branches), psyn.name(assists), neuron.circuit().name]


# ---------------------------------------------------------------- circuit

def circuit(columns, synapses, kit_name="sky130"):
    columns, synapses = counts(columns, synapses)
    branches, assists = drive(columns, synapses)
    description = Circuit(name(columns, synapses), ports(columns, synapses), kit_name)
    description.instance("bias", bias.circuit(kit_name, branches),
                         {"VDD": "VDD", "VSS": "VSS", "EN": "EN", "NREF": "NREF"})
    branch = psyn.circuit(kit_name, units=assists)
    unit, detector = synapse.circuit(kit_name), neuron.circuit(kit_name)
    for column in range(columns):
        description.instance(f"psyn{column}", branch, {"VDD": "VDD", "VSS": "VSS", "EN": "EN", "NREF": "NREF",
                                                       "PSYN": f"PSYN_{column}"})
        for index in range(synapses):
            nets = {"VDD": "VDD", "VSS": "VSS", "PSYN": f"PSYN_{column}", "OUT": f"VMEM_{column}"}
            nets.update({f"D{bit}": f"S{column}_{index}_D{bit}" for bit in range(1, BITS + 1)})
            description.instance(f"syn{column}_{index}", unit, nets)
        description.instance(f"neuron{column}", detector, {"VDD": "VDD", "VSS": "VSS", "EN": "EN",
                                                           "VMEM": f"VMEM_{column}", "SPIKE": f"SPIKE_{column}"})
    return description


def rows(columns, synapses):
    columns, synapses = counts(columns, synapses)
    row = ["bias"]
    for column in range(columns):
        row += [f"psyn{column}", *(f"syn{column}_{index}" for index in range(synapses)), f"neuron{column}"]
    return (tuple(row),)


# ---------------------------------------------------------------- layout

def drawers(columns, synapses):
    """The drawer of every cell of the tile, by the cell's name."""
    branches, assists = drive(columns, synapses)
    return DRAWERS | {bias.name(branches): bias, psyn.name(assists): psyn}


def placement(drawing, description, columns, synapses):
    """The tiler's placement of the tile, not yet routed."""
    cells = tiler.children(drawing, description, drawers(columns, synapses))
    return tiler.Tile(drawing, description, rows(columns, synapses), cells, beside=True, straps=STRAPS, rank=column.rank).place()


def layout(drawing, description, columns, synapses):
    cells = tiler.children(drawing, description, drawers(columns, synapses))
    router = tiler.Tile(drawing, description, rows(columns, synapses), cells, beside=True, straps=STRAPS, rank=column.rank)
    return router.route(router.place())


def drawer(columns, synapses):
    """The tile as build.py takes a cell's module: circuit(), layout() and the source file."""
    columns, synapses = counts(columns, synapses)
    return types.SimpleNamespace(
        circuit=lambda kit_name="sky130": circuit(columns, synapses, kit_name),
        layout=lambda drawing, description=None: layout(drawing, description or circuit(columns, synapses,
                                                                                          drawing.kit.name),
                                                         columns, synapses),
        __file__=__file__)


# ---------------------------------------------------------------- compile times

def compile_time(columns, synapses, kit_name="sky130"):
    """Seconds to describe, draw the cells, place, route and netlist one tile."""
    marks = [time.perf_counter()]
    drawing = Drawing(kit_name)
    description = circuit(columns, synapses, kit_name)
    cells = tiler.children(drawing, description, drawers(columns, synapses))
    marks.append(time.perf_counter())
    router = tiler.Tile(drawing, description, rows(columns, synapses), cells, beside=True, straps=STRAPS, rank=column.rank)
    placed = router.place()
    marks.append(time.perf_counter())
    cell = router.route(placed)
    marks.append(time.perf_counter())
    description.spice("altaxon/cells/tile.py")
    marks.append(time.perf_counter())
    steps = [later - earlier for earlier, later in zip(marks, marks[1:])]
    box = cell.bbox
    return {"instances": len(description.instances), "cells": steps[0], "place": steps[1], "route": steps[2],
            "netlist": steps[3], "total": marks[-1] - marks[0], "area_um2": box.width * box.height * 1e-6}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.cells.tile", description="Compile times of tiles.")
    parser.add_argument("--time", nargs="+", metavar="NxM", required=True)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        sizes = [size(text) for text in args.time]
        print(f"{'tile':<10} {'instances':>9} {'cells s':>8} {'place s':>8} {'route s':>8} {'netlist s':>9} "
              f"{'total s':>8} {'area um2':>10}")
        for columns, synapses in sizes:
            found = compile_time(columns, synapses, args.kit)
            print(f"{name(columns, synapses):<10} {found['instances']:>9} {found['cells']:>8.3f} "
                  f"{found['place']:>8.3f} {found['route']:>8.3f} {found['netlist']:>9.3f} "
                  f"{found['total']:>8.3f} {found['area_um2']:>10.0f}")
    except LayoutError as error:
        print(f"altaxon.cells.tile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
