# ----------------------------------------------------------------------
# characterise.py -- corner table of the column from its netlist
# ----------------------------------------------------------------------
"""python3 -m altaxon.measure.characterise NETLIST --out CSV [--tile NxM]

Runs the trip, ramp, ilsb and pulse benches on NETLIST at every corner of
the column's limits file, each corner in its own folder under --work, and
writes I_LSB, C_int, V_trip and t_reset as the corner table.

With --tile NxM the netlist is that tile's, the benches are tile_trip,
tile_ramp, tile_ilsb and tile_pulse expanded by tile_deck for its N
columns, every column measured in the same run, and the table holds one
row per corner and column. The corners run under --work/tile_NxM.
"""

import argparse
import concurrent.futures
import pathlib
import shutil
import sys
import tomllib

from ..cells import tile
from ..layout import LayoutError
from . import corners, spice, tile_deck

LIMITS = pathlib.Path("signoff/column.limits.toml")
BENCHES = pathlib.Path("benches")
WORK = pathlib.Path("build/characterise")
COMMAND = "make characterise"
CELL = "column_1x4"
PORTS = ("VDD", "VSS", "EN", "VMEM", "SPIKE")
RAMP_CURRENT = 100e-9    # A into VMEM
TIMEOUT = 1800           # s, one run on the extracted column

# Magic names and orders the pieces of an rc netlist differently from one
# extraction to the next, and at the default reltol that order alone moved
# V_trip at ff_hot by 0.3 mV and t_reset by 0.16 ns, enough to change the
# table's fourth digit. At 1e-5 two extractions of tile_2x2 still gave
# V_trip 753.9514 and 753.9491 mV, on either side of the fourth digit's
# step, and [[rebuilt]] failed in CI (doc/tiles.rst, section 4).
RELTOL = 1e-6

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = ("low", "high")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


class CharacteriseError(ValueError):
    """A limits file, netlist, run or log that gives no table."""


# ---------------------------------------------------------------- corners

def number(corner, key):
    value = corner.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharacteriseError(f"corner {corner.get('name')!r}: {key} = {value!r} is not a number")
    return float(value)


def checked(corner):
    """One [[corner]] table, refused unless every key is understood."""
    if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
        raise CharacteriseError(f"a corner without a name: {corner!r}")
    name = corner["name"]
    unknown = sorted(set(corner) - CORNER_KEYS)
    if unknown:
        raise CharacteriseError(f"corner {name}: no header is written for {', '.join(unknown)}")
    if corner.get("process") not in PROCESSES:
        raise CharacteriseError(f"corner {name}: process {corner.get('process')!r} is not one of "
                                f"{', '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if key in corner and corner[key] not in RESCAP:
            raise CharacteriseError(f"corner {name}: {key} {corner[key]!r} is not one of {', '.join(RESCAP)}")
    vdd = number(corner, "vdd")
    if vdd <= 0:
        raise CharacteriseError(f"corner {name}: vdd = {vdd:g} is not positive")
    return {"name": name, "process": corner["process"], "vdd": vdd, "temp": number(corner, "temp"),
            "res": corner.get("res"), "cap": corner.get("cap")}


def read_corners(path=LIMITS):
    """The corners of the table, by name, from the limits file."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"can't read the corners: {error}") from None
    listed = limits.get("corner")
    if not isinstance(listed, list):
        raise CharacteriseError(f"{path} lists no [[corner]]")
    found = {}
    for corner in map(checked, listed):
        if corner["name"] in found:
            raise CharacteriseError(f"{path}: corner {corner['name']} is listed twice")
        found[corner["name"]] = corner
    missing = [name for name in corners.CORNERS if name not in found]
    extra = [name for name in found if name not in corners.CORNERS]
    if missing or extra:
        raise CharacteriseError(f"{path} lists corners {', '.join(found)}; the table holds exactly "
                                f"{', '.join(corners.CORNERS)}")
    return {name: found[name] for name in corners.CORNERS}


def header(corner, root):
    """Model lines of one corner as signoff's header loads them, with the KLU solver and RELTOL.

    root is the kit's combined folder.
    """
    process = corner["process"]
    res = corner["res"] or "nom"
    cap = corner["cap"] or "nom"
    rescap = f"res_{corner['res'] or 'typical'}__cap_{corner['cap'] or 'typical'}"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             *(f"continuous/models_{kind}.spice" for kind in MODELS),
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    lines = [f"* {corner['name']}",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             *(f".include {pathlib.Path(root) / name}" for name in files),
             ".option seed=1",
             f".options klu reltol={RELTOL:g}",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- decks

def compose(bench, header_path, netlist_path, parameters=None, netlist_line=None):
    """Text of the deck to run: the bench's title, the header, the netlist, the parameters, the bench.

    netlist_line, when given, takes the place of the netlist's .include.
    """
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CharacteriseError("the bench has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise CharacteriseError("the bench has no .end line")
    values = []
    if parameters:
        values.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()))
    return "\n".join([lines[0],
                      f'.include "{header_path}"',
                      netlist_line or f'.include "{netlist_path}"',
                      *values,
                      *lines[1:],
                      ""])


def figure(log_path, name):
    """The one positive NAME = VALUE of a run's log, which must hold no ngspice error."""
    try:
        log = pathlib.Path(log_path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"can't read the ngspice log: {error}") from None
    for line in log.splitlines():
        if line.strip().lower().startswith(("error", "fatal")):
            raise CharacteriseError(f"ngspice reported {line.strip()!r} in {log_path}")
    try:
        return spice.value(log, name)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{error} in {log_path}") from None


def template(bench):
    """Text of benches/BENCH.sp."""
    try:
        return (BENCHES / f"{bench}.sp").read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"can't read the bench: {error}") from None


def run_deck(folder, bench, deck):
    """Path of the log of one run of the deck as BENCH.sp in folder."""
    try:
        spice.run_in(folder, bench, deck, TIMEOUT)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{bench}: {error}; see {pathlib.Path(folder) / bench}.log") from None
    return pathlib.Path(folder) / f"{bench}.log"


def simulate(folder, bench, header_path, netlist_path, name, parameters=None):
    """Figure NAME of one run of benches/BENCH.sp in folder."""
    deck = compose(template(bench), header_path, netlist_path, parameters)
    return figure(run_deck(folder, bench, deck), name)


# ---------------------------------------------------------------- figures

def trip(folder, header_path, netlist_path):
    """V_trip in V, at the first rising edge of SPIKE."""
    return simulate(folder, "trip", header_path, netlist_path, "vtrip_mv") * 1e-3


def ramp(folder, header_path, netlist_path, vtrip, current=RAMP_CURRENT):
    """C_int in F, from VMEM charged by current."""
    parameters = {"vtrip": vtrip, "iramp": current}
    return simulate(folder, "ramp", header_path, netlist_path, "cint_ff", parameters) * 1e-15


def unit_current(folder, header_path, netlist_path, vtrip):
    """I_LSB in A, with VMEM held at V_trip/2."""
    return simulate(folder, "ilsb", header_path, netlist_path, "i_lsb_na", {"vtrip": vtrip}) * 1e-9


def reset_pulse(folder, header_path, netlist_path, vtrip):
    """t_reset in s, the width of the first SPIKE pulse at 8 LSB."""
    return simulate(folder, "pulse", header_path, netlist_path, "t_reset_ns", {"vtrip": vtrip}) * 1e-9


def fresh_folder(corner, work):
    """An empty run folder of the corner holding only its header."""
    folder = pathlib.Path(work).resolve() / corner["name"]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner, spice.library_path().parent))
    return folder


def prepare(netlist, corner, work):
    """A fresh run folder with the corner's header; the folder and the netlist's absolute path."""
    netlist_path = pathlib.Path(netlist).resolve()
    spice.ports(spice.read(netlist_path), CELL, PORTS)
    return fresh_folder(corner, work), netlist_path


def measure(netlist, corner, work=WORK):
    """The table row of one corner."""
    try:
        folder, netlist_path = prepare(netlist, corner, work)
        header_path = folder / "header.spice"
        vtrip = trip(folder, header_path, netlist_path)
        cint = ramp(folder, header_path, netlist_path, vtrip)
        ilsb = unit_current(folder, header_path, netlist_path, vtrip)
        treset = reset_pulse(folder, header_path, netlist_path, vtrip)
    except (spice.SpiceError, CharacteriseError, OSError) as error:
        raise CharacteriseError(f"{corner['name']}: {error}") from None
    return {"i_lsb_na": ilsb * 1e9, "c_int_ff": cint * 1e15, "v_trip_mv": vtrip * 1e3, "t_reset_ns": treset * 1e9}


# ---------------------------------------------------------------- tiles

# benches of a tile, the figure that each prints per column, and its code
TILE_BENCHES = {"trip":  ("tile_trip",  "vtrip_mv"),
                "ramp":  ("tile_ramp",  "cint_ff"),
                "ilsb":  ("tile_ilsb",  "i_lsb_na"),
                "pulse": ("tile_pulse", "t_reset_ns")}
EIGHT_LSB = ("ilsb", "pulse")

# Least time from one column's SPIKE pulse to an edge of another's in the
# trip and pulse benches. With every column released at once, the first
# pulses of tile_4x4 at ff_hot began within 16 ns of one another, and that
# of column 1 came out at 66.33 ns, against 68.25 ns with the other columns
# held (doc/tiles.rst, section 4). Both benches start the columns 300 ns
# apart.
PULSE_GAP = 100e-9       # s


def tile_size(text):
    """(columns, synapses) of a tile name such as 2x2, refused unless its benches can drive it."""
    try:
        columns, synapses = tile.size(str(text))
        tile_deck.eight_lsb(synapses)
    except (LayoutError, tile_deck.TileDeckError) as error:
        raise CharacteriseError(f"tile {text}: {error}") from None
    return columns, synapses


def tile_code(kind, synapses):
    """The code on every synapse of a tile bench: 0, or the code that gives 8 LSB per column."""
    return tile_deck.eight_lsb(synapses) if kind in EIGHT_LSB else 0


def tile_ports(netlist_path, size):
    """Refuses a netlist whose tile subcircuit has other ports than tile.ports(), or in another order."""
    cell = tile.name(*size)
    found = spice.ports(spice.read(netlist_path), cell)
    expected = tile.ports(*size)
    if found == expected:
        return
    missing = [port for port in expected if port not in found]
    extra = [port for port in found if port not in expected]
    if missing or extra:
        raise CharacteriseError(f"subcircuit {cell} lacks {', '.join(missing) or 'no port'} "
                                f"and has {', '.join(extra) or 'no'} other ports")
    if len(found) != len(expected):
        raise CharacteriseError(f"subcircuit {cell} has {len(found)} ports, not the {len(expected)} of tile.ports()")
    place = next(index for index, (port, wanted) in enumerate(zip(found, expected)) if port != wanted)
    raise CharacteriseError(f"subcircuit {cell} has port {found[place]} where tile.ports() has "
                            f"{expected[place]} (port {place + 1})")


def tile_deck_text(kind, size, header_path, netlist_path, parameters):
    """The deck of one tile bench, every column written out."""
    bench, _ = TILE_BENCHES[kind]
    text = template(bench)
    try:
        expanded = tile_deck.expand(text, *size, tile_code(kind, size[1]))
    except (LayoutError, tile_deck.TileDeckError) as error:
        raise CharacteriseError(f"{bench}: {error}") from None
    return compose(expanded, header_path, netlist_path, parameters)


def column_figures(log_path, name, columns):
    """NAME_0, NAME_1 ... of a run's log, one positive figure per column."""
    return [figure(log_path, f"{name}_{column}") for column in range(columns)]


def tile_simulate(folder, kind, size, header_path, netlist_path, parameters):
    """Figures of every column from one run of a tile bench in folder."""
    bench, name = TILE_BENCHES[kind]
    deck = tile_deck_text(kind, size, header_path, netlist_path, parameters)
    return column_figures(run_deck(folder, bench, deck), name, size[0])


def hand_period(values):
    """Period in s of one column at 8 LSB from its figures: C_int·V_trip/(8·I_LSB) plus t_reset."""
    return (values["c_int_ff"] * 1e-15 * values["v_trip_mv"] * 1e-3 / (8 * values["i_lsb_na"] * 1e-9)
            + values["t_reset_ns"] * 1e-9)


def pulses_apart(rises, falls):
    """Refuses first SPIKE pulses of two columns within PULSE_GAP of each other; rises and falls in s."""
    if len(rises) != len(falls):
        raise CharacteriseError(f"{len(rises)} rises and {len(falls)} falls")
    for column, (rise, fall) in enumerate(zip(rises, falls)):
        if not fall > rise:
            raise CharacteriseError(f"column {column}: its pulse falls at {fall * 1e9:.3f} ns, "
                                    f"not after it rises at {rise * 1e9:.3f} ns")
    order = sorted(range(len(rises)), key=lambda column: rises[column])
    for first, then in zip(order, order[1:]):
        gap = rises[then] - falls[first]
        if gap < PULSE_GAP:
            raise CharacteriseError(f"the pulse of column {then} begins {gap * 1e9:.1f} ns after that of "
                                    f"column {first} ends, less than {PULSE_GAP * 1e9:g} ns")


def fires_once(rises, falls, periods):
    """Refuses a column that may fire again within PULSE_GAP of the last first pulse's end.

    A column fires again about one hand period after its first rise.
    """
    if not len(rises) == len(falls) == len(periods):
        raise CharacteriseError(f"{len(rises)} rises, {len(falls)} falls and {len(periods)} periods")
    again = min(range(len(rises)), key=lambda column: rises[column] + periods[column])
    last = max(range(len(falls)), key=lambda column: falls[column])
    gap = rises[again] + periods[again] - falls[last]
    if gap < PULSE_GAP:
        raise CharacteriseError(f"column {again} may fire again {gap * 1e9:.1f} ns after the pulse of "
                                f"column {last} ends, less than {PULSE_GAP * 1e9:g} ns")


def edges(folder, kind, columns):
    """Rises and falls of every column's first SPIKE pulse in a tile bench's log, in s."""
    bench, _ = TILE_BENCHES[kind]
    log = folder / f"{bench}.log"
    rises, falls = column_figures(log, "t_rise", columns), column_figures(log, "t_fall", columns)
    try:
        pulses_apart(rises, falls)
    except CharacteriseError as error:
        raise CharacteriseError(f"{bench}: {error}") from None
    return rises, falls


def measure_tile(netlist, size, corner, work):
    """Table rows of every column of the tile at one corner."""
    try:
        netlist_path = pathlib.Path(netlist).resolve()
        tile_ports(netlist_path, size)
        folder = fresh_folder(corner, work)
        header_path = folder / "header.spice"

        def run(kind, parameters=None):
            return tile_simulate(folder, kind, size, header_path, netlist_path, parameters)

        vtrips = run("trip")
        edges(folder, "trip", size[0])
        held = {f"vtrip{column}": value * 1e-3 for column, value in enumerate(vtrips)}
        cints = run("ramp", {**held, "iramp": RAMP_CURRENT})
        ilsbs = run("ilsb", held)
        tresets = run("pulse", held)
        rows = [{"i_lsb_na": ilsb, "c_int_ff": cint, "v_trip_mv": vtrip, "t_reset_ns": treset}
                for ilsb, cint, vtrip, treset in zip(ilsbs, cints, vtrips, tresets)]
        fires_once(*edges(folder, "pulse", size[0]), [hand_period(values) for values in rows])
    except (spice.SpiceError, CharacteriseError, OSError) as error:
        raise CharacteriseError(f"{corner['name']}: {error}") from None
    return rows


# ---------------------------------------------------------------- command

def side_by_side(job, listed):
    """job(corner) of every corner, run in threads; every failure is reported together."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(listed)) as pool:
        futures = {name: pool.submit(job, corner) for name, corner in listed.items()}
    rows, failures = {}, []
    for name, future in futures.items():
        try:
            rows[name] = future.result()
        except CharacteriseError as error:
            failures.append(str(error))
    if failures:
        raise CharacteriseError("\n".join(failures))
    return rows


def characterise(netlist, limits=LIMITS, work=WORK):
    """Rows of every corner, the corners run side by side."""
    return side_by_side(lambda corner: measure(netlist, corner, work), read_corners(limits))


def characterise_tile(netlist, size, limits=LIMITS, work=WORK):
    """Rows of every column at every corner of a tile, the corners run side by side under work/tile_NxM."""
    folder = pathlib.Path(work) / tile.name(*size)
    return side_by_side(lambda corner: measure_tile(netlist, size, corner, folder), read_corners(limits))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.measure.characterise", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    parser.add_argument("--work", type=pathlib.Path, default=WORK)
    parser.add_argument("--tile", metavar="NxM", help="the netlist is tile_NxM's")
    args = parser.parse_args(argv)
    try:
        args.out.unlink(missing_ok=True)
        if args.tile is None:
            table = corners.text(characterise(args.netlist, args.limits, args.work), COMMAND)
        else:
            size = tile_size(args.tile)
            rows = characterise_tile(args.netlist, size, args.limits, args.work)
            table = corners.tile_text(rows, COMMAND, tile.name(*size))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(table)
    except (CharacteriseError, corners.CornerError, OSError) as error:
        print(f"altaxon.measure.characterise: no table written\n{error}", file=sys.stderr)
        return 1
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
