# ----------------------------------------------------------------------
# tile_report.py -- summary of a tile's sign-off run
# ----------------------------------------------------------------------
"""python3 -m altaxon.handover.tile_report RUN SCHEMATIC [--limits FILE]

Reads report.json and spec/values.csv of a `signoff run` of one tile
(make tile-8x8 runs it as the variant tile-8x8) and spec/values.csv of a
`signoff sim ... --schematic` of its start-up bench at ss_cold. Prints
the tile's drawn checks and its area against the stretch row, and per
corner the slowest column's settle time, extracted and on the schematic,
and the worst neuron's rate error. Exits 1 when a figure is missing or
can't be read; the run's own verdict is printed, not judged again.
Nothing is simulated here.
"""

import argparse
import csv
import json
import pathlib
import re
import sys

from ..measure import corners
from .datasheet import AREA, DatasheetError, specification, status, values

LIMITS = pathlib.Path("signoff/tile.limits.toml")
SETTLE = "tile_bias_settle"
RATE = "tile_spike_rate"
DRAWN = ("drc", "lvs", "pex")
SCHEMATIC_CORNER = "ss_cold"
TILE = re.compile(r"^(tile_\d+x\d+)\.area_um2$")


class TileReportError(ValueError):
    """A run or limits file that gives no summary."""


# ---------------------------------------------------------------- inputs

def report(run):
    """report.json of a signoff run."""
    path = pathlib.Path(run) / "report.json"
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise TileReportError(f"can't read {path}: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("checks"), dict) or "verdict" not in found:
        raise TileReportError(f"{path} has no verdict or checks")
    return found


def netlists(run):
    """The netlist column of every line of the run's spec/values.csv."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            return {line.get("netlist") for line in csv.DictReader(stream)}
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TileReportError(f"can't read {path}: {error}") from None


def area_row(rows, tile):
    """The stretch row whose figure is the tile's area."""
    found = [row for row in rows if row["figure"] == f"{tile}{AREA}"]
    if len(found) != 1:
        raise TileReportError(f"the limits hold {len(found)} rows of {tile}{AREA}, not one")
    return found[0]


def tile_of(found):
    """The one tile of a run, from its area figure."""
    names = sorted({match[1] for name in found.get("figures", {}) if (match := TILE.match(name))})
    if len(names) != 1:
        raise TileReportError(f"the run gives the area of {len(names)} tiles ({', '.join(names) or 'none'}), "
                              f"not of one")
    return names[0]


# ---------------------------------------------------------------- summary

def summary(run, schematic, limits=LIMITS):
    """Figures of one tile's run: its checks, area, and per corner the settle times and the rate error."""
    try:
        rows = specification(limits)
        by_name = {row["name"]: row for row in rows}
        if SETTLE not in by_name or RATE not in by_name:
            raise TileReportError(f"{limits} has no row {SETTLE} or {RATE}")
        found = report(run)
        tile = tile_of(found)
        stretch = area_row(rows, tile)
        if netlists(run) != {"layout"}:
            raise TileReportError(f"{run} holds figures of no layout or of a schematic; give the sign-off run first")
        if netlists(schematic) != {"schematic"}:
            raise TileReportError(f"{schematic} is not a run on the schematic alone")
        extracted = values(run, [by_name[SETTLE], by_name[RATE], stretch])
        drawn = values(schematic, [by_name[SETTLE]], (SCHEMATIC_CORNER,))
        judged = status(run)
    except DatasheetError as error:
        raise TileReportError(str(error)) from None
    unjudged = [name for name in (SETTLE, RATE, stretch["name"]) if by_name[name]["about"] not in judged]
    if unjudged:
        raise TileReportError(f"{run}/spec/table.md gives no status of row {', '.join(unjudged)}")

    checks = found["checks"]
    missing = [name for name in DRAWN if name not in checks]
    if missing:
        raise TileReportError(f"the run has no check {', '.join(missing)}; run it whole")
    (_, _, area, _), = extracted[stretch["name"]]
    settle = {corner: value for corner, _, value, _ in extracted[SETTLE]}
    rate = {corner: value for corner, _, value, _ in extracted[RATE]}
    corner_names = [name for name in corners.CORNERS if name in settle]
    return {
        "tile": tile, "verdict": found["verdict"], "checks": {name: checks[name].get("status") for name in checks},
        "area_um2": area, "area_max": stretch["max"], "area_row": stretch["name"],
        "status": {name: judged[by_name[name]["about"]] for name in (SETTLE, RATE, stretch["name"])},
        "corners": [{"corner": corner, "settle_us": settle[corner], "rate_error_pct": rate[corner],
                     "schematic_us": next((value for where, _, value, _ in drawn[SETTLE] if where == corner), None)}
                    for corner in corner_names],
    }


def signed(figures):
    """drc, lvs and pex passed and signoff judged both tile rows met."""
    return (all(figures["checks"].get(name) == "pass" for name in DRAWN)
            and all(figures["status"][name] == "met" for name in (SETTLE, RATE)))


def lines(figures):
    """The printed summary."""
    tile = figures["tile"]
    drawn = ", ".join(f"{name} {figures['checks'][name]}" for name in DRAWN)
    found = [f"{tile}: {drawn}; signoff verdict {figures['verdict']}",
             f"{tile}: area {figures['area_um2']:.0f} um2, stretch row {figures['area_row']} at most "
             f"{figures['area_max']:g} um2: {figures['status'][figures['area_row']]}",
             f"{tile}: {SETTLE} {figures['status'][SETTLE]}, {RATE} {figures['status'][RATE]}",
             f"{'corner':<8} {'settle us':>10} {'schematic us':>13} {'wiring us':>10} {'worst rate error %':>19}"]
    for row in figures["corners"]:
        schematic = row["schematic_us"]
        wiring = "" if schematic is None else f"{row['settle_us'] - schematic:+.3f}"
        schematic = "" if schematic is None else f"{schematic:.3f}"
        found.append(f"{row['corner']:<8} {row['settle_us']:>10.3f} {schematic:>13} {wiring:>10} "
                     f"{row['rate_error_pct']:>+19.3f}")
    found.append(f"{tile}: drc, lvs, pex and both tile rows " + ("pass" if signed(figures) else "do not all pass"))
    return found


# ---------------------------------------------------------------- command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="altaxon.handover.tile_report", description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path, help="folder of a signoff run of one tile")
    parser.add_argument("schematic", type=pathlib.Path, help="folder of its start-up bench on the schematic")
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    args = parser.parse_args(argv)
    try:
        figures = summary(args.run, args.schematic, args.limits)
    except TileReportError as error:
        print(f"altaxon.handover.tile_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
