# ----------------------------------------------------------------------
# datasheet.py -- generated datasheet of the 1x4 column
# ----------------------------------------------------------------------
"""python3 -m altaxon.handover.datasheet RUN [--commit COMMIT] --out RST --figures DIR

Reads spec/values.csv and the bench folders of one `signoff run` of the
column, the committed corner table and the locked limits, renders
datasheet.rst.j2 beside this file and draws the plots with matplotlib's
Agg backend. Nothing is simulated here.

The run's commit is read from the file commit in its folder, which make
signoff writes after the run, unless --commit gives it. A run made from
uncommitted changes is refused, as no commit names it.
"""

import argparse
import csv
import math
import pathlib
import re
import statistics
import sys
import tomllib

from . import lef
from .. import tech
from ..circuit import CircuitError
from ..measure import corners, dnl, frame, settle, spice
from ..measure.structure import StructureError, read as read_gds

COMMAND = "make datasheet"
CELL = "column_1x4"
TEMPLATE = "datasheet.rst.j2"
LIMITS = pathlib.Path("signoff/column.limits.toml")
TABLE = corners.TABLE
GDS = pathlib.Path("build/gds/column_1x4.gds")
BYTES = 100_000            # largest plot file
SYNAPSES = 4
EN_RISES = 10e-6           # s, startup bench
CODE = 8                   # LSB of the rate bench
BIN = 0.5e-6               # s, averaging of the frame's supply current
AREA = ".area_um2"

# function of each port, for the ports table
FUNCTIONS = {
    "VDD":   "supply, 1.8 V",
    "VSS":   "ground",
    "EN":    "enable, high while the node is awake and low while VDD comes up",
    "VMEM":  "summed synapse current and integration node, held at VSS while EN is low",
    "SPIKE": "one pulse per firing of the neuron",
}
CODE_PORT = re.compile(r"^S(\d+)_D(\d+)$")
BITS = {"1": " (LSB)", "3": " (MSB)"}

# colour of each corner in every plot
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}


class DatasheetError(ValueError):
    """A run, table or waveform that gives no datasheet."""


# ---------------------------------------------------------------- specification

def specification(path=LIMITS):
    """Every row of the limits file, in its order, as dicts."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read the limits {path}: {error}") from None
    rows = data.get("spec", [])
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] row")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row.get('name')} has neither min nor max")
    return rows


def bound(value):
    text = f"{value:g}"
    return text.replace("-", "−")


def sense(row):
    """The limit as the specification gives it: at most, at least or a band."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        low = bound(row["min"])
        high = ("+" if row["max"] > 0 else "") + bound(row["max"])
        return f"{low} to {high}{unit}"
    if "max" in row:
        return f"≤ {bound(row['max'])}{unit}"
    return f"≥ {bound(row['min'])}{unit}"


# ---------------------------------------------------------------- run

def run_folder(path):
    """The run's folder, with the parts the datasheet reads."""
    path = pathlib.Path(path)
    if not path.is_dir():
        raise DatasheetError(f"no run folder {path}; run `signoff run signoff/column.toml` first")
    for part in ("spec/values.csv", "spec/table.md"):
        if not (path / part).is_file():
            raise DatasheetError(f"the run folder {path} has no {part}")
    return path


def commit_of(run, given=None):
    """The commit that the run was made from."""
    if given is None:
        path = pathlib.Path(run) / "commit"
        try:
            given = path.read_text().strip()
        except (OSError, UnicodeDecodeError):
            raise DatasheetError(f"the run folder {run} has no file commit; make signoff writes it after the run, "
                                 f"or give --commit") from None
    if given.endswith("-dirty"):
        raise DatasheetError(f"the run was made from uncommitted changes to {given.removesuffix('-dirty')}, "
                             f"so no commit names it")
    if not re.fullmatch(r"[0-9a-f]{7,40}", given):
        raise DatasheetError(f"{given!r} is not a commit")
    return given


WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: (?P<at>[a-z]+=\S+))?(?:, (?P<statistic>.+))?$")


def values(run, rows, corner_names=corners.CORNERS):
    """{row: [(corner or None, condition, value, text)]} from spec/values.csv, every row present."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: the header must be row,where,value,unit,netlist")
    by_name = {row["name"]: row for row in rows}
    found = {}
    for number, line in enumerate(lines, 2):
        name, where = line["row"], line["where"] or ""
        if name not in by_name:
            raise DatasheetError(f"{path}, line {number}: {name!r} is no row of the specification")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}, line {number}: garbled value {line['value']!r} of {name}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: the value of {name} is {line['value']}")

        # an area holds for every corner; any other row names its corner first
        if by_name[name]["figure"].endswith(AREA):
            corner, condition = None, where
        else:
            match = WHERE.match(where)
            if not match:
                raise DatasheetError(f"{path}, line {number}: can't read the corner of {name} in {where!r}")
            corner = match["corner"]
            if corner not in corner_names:
                raise DatasheetError(f"{path}, line {number}: unknown corner {corner!r} of {name}; "
                                     f"the corners are {', '.join(corner_names)}")
            condition = match["at"] or match["statistic"] or ""
        found.setdefault(name, []).append((corner, condition, value, line["value"].strip()))
    missing = [row["name"] for row in rows if row["name"] not in found]
    if missing:
        raise DatasheetError(f"{path} has no value of row {', '.join(missing)}")
    for row in rows:
        wanted = _wanted(row, corner_names)
        have = {(corner, condition) for corner, condition, _, _ in found[row["name"]]}
        absent = [f"{corner} {condition}".strip() for corner, condition in wanted if (corner, condition) not in have]
        if absent:
            raise DatasheetError(f"{path} has no value of row {row['name']} at {', '.join(absent)}")
    return found


def _wanted(row, corner_names):
    """(corner, condition) of every value that a row must have."""
    if row["figure"].endswith(AREA):
        return []
    if "samples" in row:
        return [(corner_names[0], f"{row.get('statistic', 'every one')} of {row['samples']} samples")]
    temperatures = row.get("at", {}).get("temp")
    if temperatures:
        return [(corner, f"temp={temperature}") for corner in corner_names for temperature in temperatures]
    return [(corner, "") for corner in corner_names]


def status(run):
    """{about: status} from spec/table.md, as signoff judged each row."""
    path = pathlib.Path(run) / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    found = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: can't read the line {line!r}")
        found[cells[0]] = cells[7]
    if not found:
        raise DatasheetError(f"{path} holds no row")
    return found


def _text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None


def figures(path, names):
    """{name: value} of a bench log that prints each name once, as a positive number."""
    text = _text(path)
    try:
        return {name: spice.value(text, name) for name in names}
    except spice.SpiceError as error:
        raise DatasheetError(f"{path}: {error}") from None


def startup_waveform(folder):
    """Time and bias current of the startup bench, read and checked as settle.py reads them."""
    path = pathlib.Path(folder) / "startup.txt"
    try:
        times, _, current = settle.waveform(_text(path))
    except settle.SettleError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return times, current


def frame_waveform(folder):
    """(time, supply current, settling time) of the frame bench, over the transient that its log prints."""
    path = pathlib.Path(folder) / "frame.txt"
    logged = figures(pathlib.Path(folder) / "run.log", ["tstop", "settle_us"])
    try:
        times, _, _, current = frame.waveform(_text(path), frame.SPLIT_COLUMNS, logged["tstop"])
    except frame.FrameError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return times, current, 1e-6 * logged["settle_us"]


def samples(run, bench):
    """The sample folders of one bench, in sample order."""
    folder = pathlib.Path(run) / "spec" / bench
    found = []
    for path in folder.glob("*_sample_*"):
        match = re.match(r"^.+_sample_(\d+)$", path.name)
        if match:
            found.append((int(match[1]), path))
    if not found:
        raise DatasheetError(f"{folder} holds no mismatch sample")
    return [path for _, path in sorted(found)]


def mismatch(run):
    """Largest |DNL| per dnl sample and V_trip per trip sample.

    A sample that printed nothing is void, and a dnl sample whose full
    scale lies outside the band of its corner's fixed unit fails the row
    whatever its DNL; both are named apart and kept out of the histograms.
    """
    spread = {"dnl": [], "dnl_void": [], "dnl_full_scale": [], "trip": [], "trip_void": []}
    for path in samples(run, "dnl"):
        try:
            unit = dnl.unit_of(path.name.split("_sample_")[0])
        except dnl.DnlError as error:
            raise DatasheetError(f"{path}: {error}") from None
        try:
            synapses = dnl.read_synapses((path / "run.log").read_text(), SYNAPSES)
            worst, _ = dnl.column_dnl(synapses, unit)
        except (OSError, UnicodeDecodeError, dnl.DnlError):
            spread["dnl_void"].append(path.name)
            continue
        if worst == dnl.FAILED:
            spread["dnl_full_scale"].append(path.name)
        else:
            spread["dnl"].append(worst)
    for path in samples(run, "trip"):
        try:
            spread["trip"].append(figures(path / "run.log", ["vtrip_mv"])["vtrip_mv"])
        except DatasheetError:
            spread["trip_void"].append(path.name)
    if not spread["dnl"] or not spread["trip"]:
        raise DatasheetError(f"no mismatch sample of dnl or trip in {run} gives a figure")
    return spread


# ---------------------------------------------------------------- plots

def total_code_current(synapses, total):
    """Current into VMEM at a total code spread over the synapses as evenly as it goes.

    Each synapse's currents come from the dnl bench with the other three at
    code 0, and VMEM is held there, so the currents add: the all-zero
    current plus each synapse's rise above its own code 0.
    """
    count = len(synapses)
    if not 0 <= total <= count * (dnl.CODES - 1):
        raise DatasheetError(f"total code {total} is not within 0 to {count * (dnl.CODES - 1)}")
    codes = [total // count + (1 if index < total % count else 0) for index in range(count)]
    return synapses[0][0] + sum(currents[code] - currents[0] for currents, code in zip(synapses, codes))


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(figure, path, run_name):
    figure.text(0.99, 0.01, run_name, ha="right", va="bottom", fontsize=6, color="#555555")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    _pyplot().close(figure)
    size = path.stat().st_size
    if size >= BYTES:
        raise DatasheetError(f"{path} is {size} bytes, not under {BYTES}")
    return path


def plot_startup(curves, path, run_name):
    """curves: {corner: (time s, current nA)}, EN rising at EN_RISES."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4))
    top = 0
    for corner, (time, current) in curves.items():
        points = [(1e6 * (t - EN_RISES), i) for t, i in zip(time, current) if t >= EN_RISES - 2e-6]
        axes.plot([t for t, _ in points], [i for _, i in points], color=COLOURS.get(corner), label=corner, lw=1)
        top = max(top, max(i for _, i in points))
    axes.set_xlim(-2, 40)
    axes.set_ylim(-20, 1.1 * top)
    axes.set_xlabel("time after EN rises (µs)")
    axes.set_ylabel("bias current (nA)")
    axes.grid(alpha=0.3)
    axes.legend(frameon=False)
    figure.tight_layout()
    return _save(figure, path, run_name)


def plot_synapses(currents, path, run_name):
    """currents: {corner: [eight currents in A per synapse]}."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4))
    markers = "osD^"
    for corner, synapses in currents.items():
        for index, codes in enumerate(synapses):
            axes.plot(range(dnl.CODES), [1e9 * value for value in codes], color=COLOURS.get(corner),
                      marker=markers[index % len(markers)], markersize=4, lw=0.8, fillstyle="none",
                      label=f"{corner}" if index == 0 else None)
    axes.set_xlabel("code")
    axes.set_ylabel("current into VMEM (nA)")
    axes.grid(alpha=0.3)
    axes.legend(frameon=False, title="synapses 0 to 3 (o s D ^)", title_fontsize=7)
    figure.tight_layout()
    return _save(figure, path, run_name)


def plot_rate(lines, points, path, run_name):
    """lines: {corner: (codes, kHz)}; points: {corner: (code, kHz)} of the rate bench."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4))
    for corner, (codes, rates) in lines.items():
        axes.plot(codes, rates, color=COLOURS.get(corner), lw=1, label=f"{corner}, I/(C_int·V_trip)")
    for corner, (code, rate) in points.items():
        axes.plot([code], [rate], color=COLOURS.get(corner), marker="o", ls="none",
                  label=f"{corner}, transient")
    axes.set_xlabel("total code (LSB)")
    axes.set_ylabel("spike rate (kHz)")
    axes.grid(alpha=0.3)
    axes.legend(frameon=False, fontsize=7)
    figure.tight_layout()
    return _save(figure, path, run_name)


def binned(time, current, width):
    """Mean of a waveform over consecutive bins of the given width, by the trapezoidal rule."""
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DatasheetError("a waveform's time points must rise")
    edges, means = [], []
    start = time[0]
    charge = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        low, high = current[index - 1], current[index]
        while right > start + width:
            cut = start + width
            if cut > left:
                middle = low + (high - low) * (cut - left) / (right - left)
                charge += 0.5 * (low + middle) * (cut - left)
                left, low = cut, middle
            edges.append(start)
            means.append(charge / width)
            start, charge = cut, 0.0
        charge += 0.5 * (low + high) * (right - left)
    if time[-1] - start > 0.5 * width:
        edges.append(start)
        means.append(charge / (time[-1] - start))
    return edges, means


def plot_frame(curves, path, run_name, width=BIN):
    """curves: {corner: (time s, supply current A, settling time s)}, drawn as means over bins of the given width."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4))
    for corner, (time, current, settled) in curves.items():
        edges, means = binned(time, current, width)
        axes.step([1e6 * edge for edge in edges], [1e9 * mean for mean in means], where="post",
                  color=COLOURS.get(corner), lw=1, label=corner)
        axes.axvline(1e6 * settled, color="#555555", lw=0.8, ls="--")
    axes.set_yscale("log")
    axes.set_xlabel("time after the frame starts (µs)")
    axes.set_ylabel(f"supply current, mean over {width * 1e6:g} µs (nA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(frameon=False, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=len(curves))
    figure.tight_layout()
    return _save(figure, path, run_name)


def plot_mismatch(spread, path, run_name):
    """Histograms of the largest |DNL| and of V_trip over the samples."""
    pyplot = _pyplot()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 3.0))
    left.hist(spread["dnl"], bins=12, color=COLOURS["tt"])
    left.set_xlabel("largest |DNL| of the column (LSB)")
    left.set_ylabel("samples")
    right.hist(spread["trip"], bins=12, color=COLOURS["tt"])
    right.set_xlabel("V_trip (mV)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return _save(figure, path, run_name)


# ---------------------------------------------------------------- datasheet

def number(value):
    """Five significant digits, never in exponent form."""
    if value == 0:
        return "0"
    if abs(value) >= 1e5:
        return f"{value:.0f}"
    decimals = max(0, 4 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def pins(gds=GDS, kit_name="sky130"):
    """(port, direction, layer, centre in um, function) of every port of the column."""
    try:
        layout = read_gds(gds)
    except StructureError as error:
        raise DatasheetError(str(error)) from None
    if not layout.has_cell(CELL):
        raise DatasheetError(f"{gds} has no cell {CELL}")
    order = lef.ports(CELL)
    shapes = lef.pin_shapes(layout, layout.cell(CELL), tech.kit(kit_name), [port for port, _ in order])
    found = []
    for port, direction in order:
        if port not in shapes:
            raise DatasheetError(f"{gds}: port {port} has no labelled pin shape")
        layer, polygon = min(shapes[port], key=lambda item: (item[0], item[1].bbox().left, item[1].bbox().bottom))
        centre = polygon.bbox().center()
        code = CODE_PORT.match(port)
        function = FUNCTIONS.get(port) or (f"code bit {code[2]}{BITS.get(code[2], '')} of synapse {code[1]}"
                                           if code else "")
        found.append({"port": port, "direction": direction, "layer": lef.METALS[layer],
                      "x": f"{centre.x * layout.dbu:.3f}", "y": f"{centre.y * layout.dbu:.3f}",
                      "function": function})
    return found


def row_lines(rows, found, judged, corner_names=corners.CORNERS):
    """One line of the rows table per row and condition, with a value per corner."""
    lines = []
    for row in rows:
        entries = found[row["name"]]
        conditions = []
        for _, condition, _, _ in entries:
            if condition not in conditions:
                conditions.append(condition)
        for condition in conditions:
            cells = {corner: "—" for corner in corner_names}
            every = None
            for corner, at, value, _ in entries:
                if at != condition:
                    continue
                if corner is None:
                    every = number(value)
                else:
                    cells[corner] = number(value)
            about = row.get("about", "")
            if about not in judged:
                raise DatasheetError(f"spec/table.md has no row {about!r} ({row['name']})")
            lines.append({
                "name": row["name"], "figure": row["figure"], "condition": condition.replace("temp=", "") +
                (" °C" if condition.startswith("temp=") else ""), "limit": sense(row),
                "stretch": bool(row.get("stretch")), "values": [cells[corner] for corner in corner_names],
                "every": every, "status": judged[about]})
    return lines


def gather(run, commit=None, table=TABLE, limits=LIMITS, gds=GDS):
    """Everything the template and the plots take, read and checked."""
    run = run_folder(run)
    commit = commit_of(run, commit)
    rows = specification(limits)
    try:
        corner_table = corners.read(table)
    except corners.CornerError as error:
        raise DatasheetError(str(error)) from None
    names = list(corner_table)
    found = values(run, rows, names)
    judged = row_lines(rows, found, status(run), names)
    spec = run / "spec"

    startup = {corner: startup_waveform(spec / "startup" / corner) for corner in names}
    settled = {corner: figures(spec / "startup" / corner / "command.log", ["final_na"])["final_na"] for corner in names}
    synapses = {}
    for corner in names:
        try:
            synapses[corner] = dnl.read_synapses((spec / "dnl" / corner / "run.log").read_text(), SYNAPSES)
        except (OSError, UnicodeDecodeError, dnl.DnlError) as error:
            raise DatasheetError(f"{spec / 'dnl' / corner / 'run.log'}: {error}") from None
    rate = {corner: figures(spec / "rate" / corner / "command.log", ["rate_khz", "hand_khz", "i_na", "periods"])
            for corner in names}
    frames = {corner: frame_waveform(spec / "frame" / corner) for corner in names}
    spread = mismatch(run)

    lines, transient = {}, {}
    for corner in names:
        scale = 1e-3 / (corner_table[corner]["c_int_ff"] * 1e-15 * corner_table[corner]["v_trip_mv"] * 1e-3)
        codes = list(range(SYNAPSES * (dnl.CODES - 1) + 1))
        lines[corner] = (codes, [scale * total_code_current(synapses[corner], code) for code in codes])
        transient[corner] = (CODE, rate[corner]["rate_khz"])

    return {
        "run": run, "commit": commit, "names": names, "rows": judged,
        "table": corner_table, "startup": startup, "settled": settled, "synapses": synapses, "rate": rate,
        "frame": frames, "spread": spread, "lines": lines, "transient": transient,
        "pins": pins(gds),
    }


def _statistics(samples):
    return {"count": len(samples), "mean": number(statistics.mean(samples)),
            "sigma": number(statistics.stdev(samples)) if len(samples) > 1 else "0",
            "least": number(min(samples)), "greatest": number(max(samples))}


def render(data, out, figures_folder):
    """Draw the plots and write the datasheet; returns the paths written."""
    import jinja2

    out = pathlib.Path(out)
    figures_folder = pathlib.Path(figures_folder)
    run_name = f"signoff run signoff/column.toml at commit {data['commit']}"
    plots = {
        "startup":  plot_startup(data["startup"], figures_folder / "startup.png", run_name),
        "synapses": plot_synapses(data["synapses"], figures_folder / "synapse_codes.png", run_name),
        "rate":     plot_rate(data["lines"], data["transient"], figures_folder / "rate_code.png", run_name),
        "frame":    plot_frame(data["frame"], figures_folder / "frame_current.png", run_name),
        "mismatch": plot_mismatch(data["spread"], figures_folder / "mismatch.png", run_name),
    }
    names = data["names"]
    context = {
        "command": COMMAND,
        "run_name": run_name,
        "commit": data["commit"],
        "corners": names,
        "pins": data["pins"],
        "rows": data["rows"],
        "table": [{"corner": corner, **{field: number(value) for field, value in data["table"][corner].items()}}
                  for corner in names],
        "startup": [{"corner": corner, "final_na": number(data["settled"][corner])} for corner in names],
        "rate": [{"corner": corner, **{field: number(value) for field, value in data["rate"][corner].items()},
                  "line_khz": number(data["lines"][corner][1][CODE])} for corner in names],
        "dnl": _statistics(data["spread"]["dnl"]),
        "dnl_void": data["spread"]["dnl_void"],
        "dnl_full_scale": data["spread"]["dnl_full_scale"],
        "trip": _statistics(data["spread"]["trip"]),
        "trip_void": data["spread"]["trip_void"],
        "figures": {key: path.relative_to(out.parent).as_posix() if path.is_relative_to(out.parent) else str(path)
                    for key, path in plots.items()},
    }
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(pathlib.Path(__file__).parent),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    text = environment.get_template(TEMPLATE).render(context)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return [out, *plots.values()]


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.handover.datasheet", description="Write the column's datasheet.")
    parser.add_argument("run", type=pathlib.Path, help="folder of a signoff run of signoff/column.toml")
    parser.add_argument("--commit", help="commit of the run, in place of the run folder's file commit")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/datasheet.rst"))
    parser.add_argument("--figures", type=pathlib.Path, default=pathlib.Path("doc/figures"))
    parser.add_argument("--table", type=pathlib.Path, default=TABLE)
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    args = parser.parse_args(argv)
    try:
        data = gather(args.run, args.commit, args.table, args.limits, args.gds)
        written = render(data, args.out, args.figures)
    except (DatasheetError, lef.LefError, CircuitError, OSError) as error:
        print(f"altaxon.handover.datasheet: no datasheet written\n{error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
