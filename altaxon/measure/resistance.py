# ----------------------------------------------------------------------
# resistance.py -- two-terminal resistance from an ngspice operating point
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.resistance NETLIST [--cell res_array] [--section tt] [--res nom] [--temp 27]

Puts 1 V across A and B of the cell, with B and every other port at 0 V,
and prints r_kohm = V / I from the current into A.
"""

import argparse
import pathlib
import sys

from altaxon.measure import spice
from altaxon.measure.spice import LIBRARY, library_path
RES_CORNERS = ("nom", "high", "low")
VOLTS = 1.0
TIMEOUT = 120        # s, one operating point takes about 5 s

ResistanceError = spice.SpiceError


# ---------------------------------------------------------------- deck

def ports(netlist, cell):
    """Port names of the cell's .subckt line, in order."""
    return spice.ports(netlist, cell, ("A", "B"))


def deck(netlist_path, cell, port_names, library, section="tt", res="nom", temp=27):
    """The ngspice deck of one operating point."""
    if res not in RES_CORNERS:
        raise ResistanceError(f"resistor corner {res!r} is not one of {', '.join(RES_CORNERS)}")
    nets = ["a" if port == "A" else "0" for port in port_names]
    lines = [f"* {cell} resistance at {section}, res {res}, {temp} C", *spice.models(library, section, res)]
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
    return spice.value(text, "i_ab")


def resistance(text, volts=VOLTS):
    """Ohms from the printed current."""
    return volts / current(text)


# ---------------------------------------------------------------- run

def run(netlist_path, cell="res_array", section="tt", res="nom", temp=27, library=LIBRARY):
    """Resistance between A and B in ohms, from one ngspice run in a scratch folder."""
    netlist_path = pathlib.Path(netlist_path).resolve()
    netlist = spice.read(netlist_path)
    text = deck(netlist_path, cell, ports(netlist, cell), library_path(library), section, res, temp)
    return resistance(spice.run(text, TIMEOUT))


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
