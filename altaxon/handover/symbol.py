# ----------------------------------------------------------------------
# symbol.py -- xschem symbol of a cell
# ----------------------------------------------------------------------
"""python3 -m altaxon.handover.symbol --cell CELL --out SYM

The pins are written in the order of the cell's subcircuit ports, which
is the order in which xschem lists an instance's nets. Power is drawn on
top, ground below, inputs on the left and outputs and analog nodes on
the right. The pins of a tile's column k are drawn as one group, its
codes on the left and VMEM_k and SPIKE_k on the right, level with them,
and a blank row stands between the groups.

The symbol carries a comment as its spice_sym_def, so that xschem writes
no empty .subckt for a cell that has no schematic of its own, which
would stand beside the library's netlist of the same name.
"""

import argparse
import pathlib
import sys

from .. import tech
from ..cells import tile
from ..circuit import CircuitError
from .lef import LefError, ports, tile_size

COMMAND = "make views"
VERSION = "xschem version=3.4.7 file_version=1.2"

# xschem pin direction of each direction that a drawer gives
DIRECTIONS = {
    "input":  "in",
    "output": "out",
    "inout":  "inout",
    "power":  "inout",
    "ground": "inout",
}

# side of the body of each direction
SIDES = {
    "input":  "left",
    "output": "right",
    "inout":  "right",
    "power":  "top",
    "ground": "bottom",
}

PITCH = 20       # between pins, xschem units
STUB = 20        # pin line outside the body
HALF = 2.5       # half side of a pin box
PIN_TEXT = 10    # width of one character at the pins' text size 0.2
NAME_TEXT = 15   # width of one character at the cell name's size 0.3


class SymbolError(ValueError):
    """A cell whose ports give no symbol."""


def _groups(name):
    """Ports of each column of a tile, none for any other cell."""
    if not name.startswith("tile_"):
        return []
    try:
        columns, synapses = tile_size(name)
    except LefError as error:
        raise SymbolError(str(error)) from None
    return [{f"VMEM_{column}", f"SPIKE_{column}", *tile.code_ports(column, synapses)} for column in range(columns)]


def _centred(ports, rows):
    before = (rows - len(ports)) // 2
    return [None] * before + ports + [None] * (rows - len(ports) - before)


def _sides(pins, groups=()):
    """Ports of each side in drawing order; None holds a blank row."""
    sides = {side: [] for side in ("left", "right", "top", "bottom")}
    grouped = set().union(*groups)
    for port, direction in pins:
        if port not in grouped:
            sides[SIDES[direction]].append(port)
    if not groups:
        return sides

    # left and right rows kept level, so that a column's outputs face its codes
    rows = max(len(sides["left"]), len(sides["right"]))
    sides["left"], sides["right"] = _centred(sides["left"], rows), _centred(sides["right"], rows)
    for group in groups:
        found = {side: [] for side in sides}
        for port, direction in pins:
            if port in group:
                found[SIDES[direction]].append(port)
        rows = max(len(found["left"]), len(found["right"]))
        gap = [None] if sides["left"] else []
        sides["left"] += [*gap, *_centred(found["left"], rows)]
        sides["right"] += [*gap, *_centred(found["right"], rows)]
        sides["top"] += found["top"]
        sides["bottom"] += found["bottom"]
    return sides


def _grid(value):
    return -(-value // 10) * 10


def _body(name, sides):
    """Half width and half height of the body, with room for the pin names and the cell name between them."""
    longest = max((len(port) for port in sides["left"] + sides["right"] if port), default=0)
    across = max(len(sides["top"]), len(sides["bottom"]), 1)
    width = max(longest * PIN_TEXT + len(name) * NAME_TEXT // 2 + PITCH, across * PITCH)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    height = (rows + 3) * PITCH // 2
    return _grid(width), _grid(height)


def _number(value):
    return f"{value:g}"


def positions(name, pins):
    """{port: (x, y)} of every pin's connection point."""
    sides = _sides(pins, _groups(name))
    width, height = _body(name, sides)
    found = {}
    for side in ("left", "right"):
        x = -width - STUB if side == "left" else width + STUB
        top = -(len(sides[side]) - 1) * PITCH // 2
        for row, port in enumerate(sides[side]):
            if port:
                found[port] = (x, top + row * PITCH)
    for side in ("top", "bottom"):
        y = -height - STUB if side == "top" else height + STUB
        left = -(len(sides[side]) - 1) * PITCH
        for column, port in enumerate(sides[side]):
            found[port] = (left + column * 2 * PITCH, y)
    return found


def text(name, pins, command=COMMAND):
    """The symbol of one cell; pins holds (port, direction) in port order."""
    if not pins:
        raise SymbolError(f"{name} has no ports, so it gives no symbol")
    unknown = [f"{port} ({direction})" for port, direction in pins if direction not in DIRECTIONS]
    if unknown:
        raise SymbolError(f"unknown direction of {', '.join(unknown)}; known: {', '.join(DIRECTIONS)}")
    names = [port for port, _ in pins]
    twice = sorted({port for port in names if names.count(port) > 1})
    if twice:
        raise SymbolError(f"{name}: port {', '.join(twice)} is given twice")

    width, height = _body(name, _sides(pins, _groups(name)))
    where = positions(name, pins)
    lines = [
        f"v {{{VERSION} -- {name}.sym written by {command}; do not edit}}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        "template=\"name=x1\"",
        f"spice_sym_def=\"* {name} is defined by the netlist that make build writes, build/spice/{name}.spice\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    lines += [
        f"L 4 {-width} {-height} {width} {-height} {{}}",
        f"L 4 {width} {-height} {width} {height} {{}}",
        f"L 4 {width} {height} {-width} {height} {{}}",
        f"L 4 {-width} {height} {-width} {-height} {{}}",
        "T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}",
        f"T {{@name}} {-width} {-height - 16} 0 0 0.2 0.2 {{}}",
    ]

    # pins
    for port, direction in pins:
        x, y = where[port]
        side = SIDES[direction]
        if side == "left":
            stub = (x, y, -width, y)
            label = (-width + 4, y - 4, 0, 0)
        elif side == "right":
            stub = (width, y, x, y)
            label = (width - 4, y - 4, 0, 1)
        elif side == "top":
            stub = (x, y, x, -height)
            label = (x + 2, -height + 4, 0, 0)
        else:
            stub = (x, height, x, y)
            label = (x + 2, height - 14, 0, 0)
        lines.append(f"B 5 {_number(x - HALF)} {_number(y - HALF)} {_number(x + HALF)} {_number(y + HALF)} "
                     f"{{name={port} dir={DIRECTIONS[direction]}}}")
        lines.append("L 4 " + " ".join(_number(value) for value in stub) + " {}")
        lines.append(f"T {{{port}}} {_number(label[0])} {_number(label[1])} 0 {label[3]} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def write(name, out, kit_name="sky130"):
    """Take the ports from the cell's drawer and write the symbol."""
    tech.kit(kit_name)
    try:
        pins = ports(name)
    except LefError as error:
        raise SymbolError(str(error)) from None
    out = pathlib.Path(out)
    symbol = text(name, pins)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(symbol)
    return out


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.handover.symbol", description="Write the xschem symbol of a cell.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        args.out.unlink(missing_ok=True)
        path = write(args.cell, args.out, args.kit)
    except (SymbolError, CircuitError, tech.KitError, OSError) as error:
        print(f"altaxon.handover.symbol: no symbol written\n{error}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
