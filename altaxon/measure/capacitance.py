# ----------------------------------------------------------------------
# capacitance.py -- port capacitance of a netlist by ngspice AC
# ----------------------------------------------------------------------

import pathlib

from altaxon.measure import spice

FREQUENCY = 1e6     # Hz
TIMEOUT = 300       # s

CapacitanceError = spice.SpiceError


def ports(netlist, cell):
    """Port names of the cell's .subckt line."""
    return spice.ports(spice.read(netlist), cell)


def deck(netlist, cell, port, corner="tt", temperature=27):
    """AC deck that drives one port by 1 V and grounds every other."""
    names = spice.ports(spice.read(netlist), cell, (port,))
    library = spice.library_path()
    nets = " ".join("probe" if name == port else "0" for name in names)
    return "\n".join([
        f"* {cell} capacitance at {port}, AC at {FREQUENCY:g} Hz",
        *spice.models(library, corner),
        f'.include "{pathlib.Path(netlist).resolve()}"',
        f".temp {temperature}",
        f"Xdut {nets} {cell}",
        "Vprobe probe 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cap = imag(-i(vprobe)) / (2 * pi * {FREQUENCY:g})",
        'echo "cap_f = $&cap"',
        ".endc",
        ".end",
        ""])


def parse(log):
    """The one capacitance that the deck echoed, in F."""
    return spice.value(log, "cap_f")


def measure(netlist, cell, port, corner="tt"):
    """Capacitance at a port with every other port grounded, in F."""
    return parse(spice.run(deck(netlist, cell, port, corner), TIMEOUT))
