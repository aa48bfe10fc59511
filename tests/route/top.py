# ----------------------------------------------------------------------
# top.py -- structural Verilog top around one block LEF
# ----------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from route import check

BUFFER   = "sky130_fd_sc_hd__buf_2"
FLOP     = "sky130_fd_sc_hd__dfxtp_1"
INSTANCE = "block"
NAME     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def only_macro(lef):
    macros = list(check.read_lef(lef).macros.values())
    if len(macros) != 1:
        raise check.CheckError(f"{lef} holds {len(macros)} macros, expected one")
    return macros[0]


def netlist(macro, module="route_top"):
    """The top's Verilog text and its ports, with every signal pin of the block driven or loaded."""
    ports, wires, cells, connections = [], [], [], []
    for pin_name, pin in macro.pins.items():
        if not NAME.match(pin_name):
            raise check.CheckError(f"pin {pin_name} of {macro.name} is no plain Verilog name")
        kind = (pin.direction, pin.use)
        if pin.use in check.SUPPLIES:
            continue
        if kind == ("INPUT", "SIGNAL"):
            ports.append(("input", pin_name))
            wires.append(f"block_{pin_name}")
            cells.append(f"  {BUFFER} buffer_{pin_name} (.A({pin_name}), .X(block_{pin_name}));")
            connections.append(f".{pin_name}(block_{pin_name})")
        elif kind == ("OUTPUT", "SIGNAL"):
            ports += [("input", f"{pin_name}_D"), ("output", f"{pin_name}_Q")]
            wires.append(f"block_{pin_name}")
            cells.append(f"  {FLOP} flop_{pin_name} (.CLK(block_{pin_name}), .D({pin_name}_D), .Q({pin_name}_Q));")
            connections.append(f".{pin_name}(block_{pin_name})")
        elif kind == ("INOUT", "ANALOG"):
            ports.append(("inout", pin_name))
            connections.append(f".{pin_name}({pin_name})")
        else:
            raise check.CheckError(f"pin {pin_name} of {macro.name} is {pin.direction} {pin.use}, "
                                   "which the top has no connection for")
    if not connections:
        raise check.CheckError(f"{macro.name} has no signal pins")
    lines = [f"module {module} ({', '.join(name for _, name in ports)});"]
    lines += [f"  {direction} {name};" for direction, name in ports]
    lines += [f"  wire {name};" for name in wires]
    lines += cells
    lines.append(f"  {macro.name} {INSTANCE} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", ports


def write(lef, out, module="route_top"):
    macro = only_macro(lef)
    text, ports = netlist(macro, module)
    pathlib.Path(out).write_text(text)
    return macro, ports


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a Verilog top around a block LEF")
    parser.add_argument("lef")
    parser.add_argument("--out", required=True)
    parser.add_argument("--module", default="route_top")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.lef, arguments.out, arguments.module)
    except check.CheckError as error:
        print(f"top: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
