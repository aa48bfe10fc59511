# ----------------------------------------------------------------------
# build.py -- draw and netlist a set of cells
# ----------------------------------------------------------------------
"""python3 -m altaxon.build primitives|column [--out build]"""

import argparse
import pathlib
import sys

from . import bank, guard_ring, synapse
from .circuit import CircuitError
from .layout import Drawing, LayoutError
from .tech import KitError

SETS = {
    "primitives": [bank, guard_ring],
    "column": [synapse],
}


def build(module, out, kit_name="sky130"):
    """GDS and SPICE of one cell, each from the same description."""
    description = module.circuit()
    drawing = Drawing(kit_name)
    cell = module.layout(drawing, description)
    gds = cell.write(out / "gds" / f"{description.name}.gds")
    spice = out / "spice" / f"{description.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(description.spice(f"altaxon/{pathlib.Path(module.__file__).name}"))
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.build", description="Draw and netlist cells.")
    parser.add_argument("set", choices=sorted(SETS))
    parser.add_argument("--out", default="build", type=pathlib.Path)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    for module in SETS[args.set]:
        try:
            paths = build(module, args.out, args.kit)
        except (CircuitError, KitError, LayoutError) as error:
            print(f"altaxon.build: {error}", file=sys.stderr)
            return 1
        for path in paths:
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
