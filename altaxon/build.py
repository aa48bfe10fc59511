# ----------------------------------------------------------------------
# build.py -- draw and netlist a set of cells
# ----------------------------------------------------------------------
"""python3 -m altaxon.build primitives|column|tiles|CELL|tile_NxM ... [--out build]"""

import argparse
import importlib
import pathlib
import sys

from .circuit import CircuitError
from .layout import Drawing, LayoutError
from .tech import KitError

PRIMITIVES = ["mirror", "pair", "bank", "res_array", "mim_array", "pnp_centroid", "guard_ring"]
CELLS = ["synapse", "bias_control", "psyn", "neuron", "bias", "column_1x4"]
TILES = ["tile_2x2", "tile_4x4"]
SETS = {"primitives": PRIMITIVES, "column": CELLS, "tiles": TILES}
MODULES = {"column_1x4": "column"}    # cells whose drawer has another name


def module(name):
    """The drawer of one cell, from altaxon.primitives or altaxon.cells; a tile takes its size from its name."""
    if name.startswith("tile_"):
        from .cells import tile
        return tile.drawer(*tile.size(name))
    package = "primitives" if name in PRIMITIVES else "cells"
    return importlib.import_module(f"altaxon.{package}.{MODULES.get(name, name)}")


def build(drawer, out, kit_name="sky130"):
    """GDS and SPICE of one cell, each from the same description."""
    drawing = Drawing(kit_name)
    description = drawer.circuit()
    cell = drawer.layout(drawing, description)
    gds = cell.write(out / "gds" / f"{description.name}.gds")
    spice = out / "spice" / f"{description.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    source = pathlib.Path(drawer.__file__).relative_to(pathlib.Path(__file__).parents[1])
    spice.write_text(description.spice(source.as_posix()))
    return gds, spice


def names(targets):
    """The cells of each set or cell named, in order; a tile of any size is named as tile_NxM."""
    found = []
    for target in targets:
        if target in SETS:
            found += SETS[target]
        elif target in PRIMITIVES or target in CELLS:
            found.append(target)
        elif target.startswith("tile_"):
            from .cells import tile
            tile.named(target)
            found.append(target)
        else:
            raise LayoutError(f"{target!r} is no set or cell; name one of {', '.join([*SETS, *PRIMITIVES, *CELLS])} "
                              f"or a tile as tile_NxM")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.build", description="Draw and netlist cells.")
    parser.add_argument("targets", nargs="+", metavar="set", help="a set of cells, one cell or a tile_NxM")
    parser.add_argument("--out", default="build", type=pathlib.Path)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        for name in names(args.targets):
            for path in build(module(name), args.out, args.kit):
                print(f"wrote {path}")
    except (CircuitError, KitError, LayoutError) as error:
        print(f"altaxon.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
