# ----------------------------------------------------------------------
# capacitance.py -- port capacitance of a netlist by ngspice AC
# ----------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import tempfile

FREQUENCY = 1e6     # Hz
TIMEOUT = 300       # s
LINE = re.compile(r"^\s*cap_f\s*=\s*(.*?)\s*$")


class CapacitanceError(ValueError):
    """A netlist, run or log that gives no capacitance."""


def ports(netlist, cell):
    """Port names of the cell's .subckt line."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CapacitanceError(f"no netlist {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CapacitanceError(f"{path} has no .subckt {cell}")


def deck(netlist, cell, port, corner="tt", temperature=27):
    """AC deck that drives one port by 1 V and grounds every other."""
    names = ports(netlist, cell)
    if port not in names:
        raise CapacitanceError(f"{cell} has no port {port}; its ports are {', '.join(names)}")
    if not os.environ.get("PDK_ROOT"):
        raise CapacitanceError("PDK_ROOT is not set")
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    nets = " ".join("probe" if name == port else "0" for name in names)
    return "\n".join([
        f"* {cell} capacitance at {port}, AC at {FREQUENCY:g} Hz",
        f'.lib "{library}" {corner}',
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
    found = [match[1] for match in map(LINE.match, log.splitlines()) if match]
    if len(found) != 1:
        raise CapacitanceError(f"{len(found)} lines of cap_f in the ngspice log, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise CapacitanceError(f"garbled capacitance {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"capacitance {found[0]} is not a positive number")
    return value


def measure(netlist, cell, port, corner="tt"):
    """Capacitance at a port with every other port grounded, in F."""
    text = deck(netlist, cell, port, corner)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "capacitance.sp"
        path.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CapacitanceError(f"ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise CapacitanceError(f"ngspice exited with {result.returncode}: {log[-2000:]}")
    return parse(log)
