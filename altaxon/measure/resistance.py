# ----------------------------------------------------------------------
# resistance.py -- two-terminal resistance from an ngspice operating point
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.resistance NETLIST [--cell res_array] [--section tt] [--res nom] [--temp 27]

Puts 1 V across A and B of the cell, with B and every other port at 0 V,
and prints r_kohm = V / I from the current into A.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
RES_PARAMETERS = "continuous/parameters_res_{}.spice"
RES_CORNERS = ("nom", "high", "low")
VOLTS = 1.0
TIMEOUT = 120        # s, one operating point takes about 5 s
LINE = re.compile(r"^\s*i_ab\s*=\s*(.*?)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class ResistanceError(ValueError):
    """A resistance that can't be measured: missing tool, file or output."""


# ---------------------------------------------------------------- deck

def ports(netlist, cell):
    """Port names of the cell's .subckt line, in order."""
    for line in netlist.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == cell.lower():
            found = match.group(2).split()
            for port in ("A", "B"):
                if port not in found:
                    raise ResistanceError(f"subcircuit {cell} has no port {port}")
            return found
    raise ResistanceError(f"the netlist holds no subcircuit {cell}")


def deck(netlist_path, cell, port_names, library, section="tt", res="nom", temp=27):
    """The ngspice deck of one operating point."""
    if res not in RES_CORNERS:
        raise ResistanceError(f"resistor corner {res!r} is not one of {', '.join(RES_CORNERS)}")
    nets = ["a" if port == "A" else "0" for port in port_names]
    lines = [f"* {cell} resistance at {section}, res {res}, {temp} C",
             f'.lib "{library}" {section}']
    if res != "nom":
        lines.append(f'.include "{pathlib.Path(library).parent / RES_PARAMETERS.format(res)}"')
    lines += [f'.include "{netlist_path}"',
              f".temp {temp}",
              f"Vab a 0 {VOLTS}",
              f"Xdut {' '.join(nets)} {cell}",
              ".control",
              "set num_threads=1",
              "op",
              "let i_ab = -i(vab)",
              "print i_ab",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- output

def current(text):
    """The one current i_ab that the deck printed, in A."""
    found = []
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            found.append(float(match.group(1)))
        except ValueError:
            raise ResistanceError(f"garbled current in {line.strip()!r}") from None
    if not found:
        raise ResistanceError("ngspice printed no i_ab")
    if len(found) > 1:
        raise ResistanceError(f"ngspice printed i_ab {len(found)} times")
    if not math.isfinite(found[0]) or found[0] <= 0:
        raise ResistanceError(f"i_ab = {found[0]!r} A is not a positive current")
    return found[0]


def resistance(text, volts=VOLTS):
    """Ohms from the printed current."""
    return volts / current(text)


# ---------------------------------------------------------------- run

def library_path(library=LIBRARY):
    path = pathlib.Path(os.path.expandvars(library))
    if "$" in str(path):
        raise ResistanceError(f"{library}: PDK_ROOT is not set")
    if not path.is_file():
        raise ResistanceError(f"no model library at {path}")
    return path


def run(netlist_path, cell="res_array", section="tt", res="nom", temp=27, library=LIBRARY):
    """Resistance between A and B in ohms, from one ngspice run in a scratch folder."""
    netlist_path = pathlib.Path(netlist_path).resolve()
    try:
        netlist = netlist_path.read_text()
    except OSError as error:
        raise ResistanceError(f"can't read the netlist: {error}") from None
    text = deck(netlist_path, cell, ports(netlist, cell), library_path(library), section, res, temp)
    with tempfile.TemporaryDirectory(prefix="resistance_") as folder:
        pathlib.Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        pathlib.Path(folder, "deck.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise ResistanceError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ResistanceError(f"ngspice took more than {TIMEOUT} s") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise ResistanceError(f"ngspice exited with {result.returncode}:\n{tail}")
    return resistance(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.resistance")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="res_array")
    parser.add_argument("--section", default="tt", help="section of sky130.lib.spice")
    parser.add_argument("--res", default="nom", choices=RES_CORNERS)
    parser.add_argument("--temp", default=27.0, type=float)
    args = parser.parse_args(argv)
    try:
        ohms = run(args.netlist, args.cell, args.section, args.res, args.temp)
    except ResistanceError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"r_kohm = {ohms / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
