# ----------------------------------------------------------------------
# spice.py -- ngspice batch runs for the measure helpers
# ----------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import tempfile

LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
RES_PARAMETERS = "continuous/parameters_res_{}.spice"
TAIL = 5             # log lines quoted when ngspice fails
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class SpiceError(ValueError):
    """A netlist, kit, run or log that gives no figure."""


# ---------------------------------------------------------------- inputs

def read(netlist):
    """Text of a netlist file."""
    try:
        return pathlib.Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"can't read the netlist: {error}") from None


def ports(text, cell, required=()):
    """Port names of the cell's .subckt line, in order."""
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == cell.lower():
            found = match.group(2).split()
            for port in required:
                if port not in found:
                    raise SpiceError(f"subcircuit {cell} has no port {port}; its ports are {', '.join(found)}")
            return found
    raise SpiceError(f"the netlist holds no subcircuit {cell}")


def library_path(library=LIBRARY):
    """The kit's combined model library, which must exist."""
    path = pathlib.Path(os.path.expandvars(library))
    if "$" in str(path):
        raise SpiceError(f"{library}: PDK_ROOT is not set")
    if not path.is_file():
        raise SpiceError(f"no model library at {path}")
    return path


def models(library, section="tt", res="nom"):
    """Deck lines that load the kit's section, with resistors moved to a corner other than nom."""
    lines = [f'.lib "{library}" {section}']
    if res != "nom":
        lines.append(f'.include "{pathlib.Path(library).parent / RES_PARAMETERS.format(res)}"')
    return lines


# ---------------------------------------------------------------- run

def run(deck, timeout):
    """Log of one batch run of the deck in a scratch folder."""
    with tempfile.TemporaryDirectory(prefix="spice_") as folder:
        return run_in(folder, "deck", deck, timeout)


def run_in(folder, name, deck, timeout, init=True):
    """Log of one batch run of NAME.sp written in folder; the log is kept there as NAME.log.

    With init False the folder gets no start-up file of its own, so ngspice
    reads the one in SPICE_USERINIT_DIR, which must be set.
    """
    folder = pathlib.Path(folder)
    local = folder / ".spiceinit"
    if init:
        local.write_text("set num_threads=1\n")
    elif not os.environ.get("SPICE_USERINIT_DIR"):
        raise SpiceError("SPICE_USERINIT_DIR is not set, so ngspice would read no start-up file")
    else:
        local.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice took more than {timeout} s") from None
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-TAIL:])
        raise SpiceError(f"ngspice exited with {result.returncode}:\n{tail}")
    return log


# ---------------------------------------------------------------- output

def logged(text, name):
    """The one finite number that a run log prints as NAME = VALUE; its sign is left to the caller."""
    line = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    found = [match.group(1) for match in map(line.match, text.splitlines()) if match]
    if len(found) != 1:
        raise SpiceError(f"the run log prints {name} {len(found)} times, not once")
    try:
        number = float(found[0])
    except ValueError:
        raise SpiceError(f"garbled {name} = {found[0]!r} in the run log") from None
    if not math.isfinite(number):
        raise SpiceError(f"{name} = {found[0]} is not a finite number")
    return number


def value(log, name):
    """The one positive number that the log prints as NAME = VALUE."""
    line = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    found = [match.group(1) for match in map(line.match, log.splitlines()) if match]
    if not found:
        raise SpiceError(f"ngspice printed no {name}")
    if len(found) > 1:
        raise SpiceError(f"ngspice printed {name} {len(found)} times")
    try:
        number = float(found[0])
    except ValueError:
        raise SpiceError(f"garbled {name} = {found[0]!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SpiceError(f"{name} = {found[0]} is not a positive number")
    return number
