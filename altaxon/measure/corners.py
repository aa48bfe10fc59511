# ----------------------------------------------------------------------
# corners.py -- the column's corner table
# ----------------------------------------------------------------------
"""datasheet/column_corners.csv: I_LSB, C_int, V_trip and t_reset per corner.

The table is written by make characterise from the extracted column and
read by the benches that hold VMEM at V_trip/2, by the rate figure and
by the card writer of the behavioural neuron.
"""

import math
import pathlib

TABLE = pathlib.Path("datasheet/column_corners.csv")
FIELDS = ("corner", "i_lsb_na", "c_int_ff", "v_trip_mv", "t_reset_ns")
CORNERS = ("tt", "ss_cold", "ff_hot")
DIGITS = 4          # significant digits written


class CornerError(ValueError):
    """A table or a corner that gives no values."""


def _rows(path, fields, what):
    """The fields of every line after the header, each line checked for its count."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"can't read {what}: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != fields:
        raise CornerError(f"{path}: the first line after the comments must be {','.join(fields)}")
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(fields):
            raise CornerError(f"{path}: {line!r} has {len(cells)} fields, not {len(fields)}")
        rows.append(cells)
    return rows


def _values(path, cells, where):
    """I_LSB, C_int, V_trip and t_reset of one line, each a positive number."""
    values = {}
    for field, cell in zip(FIELDS[1:], cells):
        try:
            value = float(cell)
        except ValueError:
            raise CornerError(f"{path}: garbled {field} = {cell!r} at {where}") from None
        if not math.isfinite(value) or value <= 0:
            raise CornerError(f"{path}: {field} = {cell} at {where} is not a positive number")
        values[field] = value
    return values


def read(path=TABLE):
    """Values of every corner, as {corner: {field: float}}."""
    table = {}
    for cells in _rows(path, FIELDS, "the corner table"):
        corner = cells[0]
        if corner in table:
            raise CornerError(f"{path}: corner {corner} is listed twice")
        table[corner] = _values(path, cells[1:], corner)
    if set(table) != set(CORNERS):
        raise CornerError(f"{path}: the corners are {', '.join(table) or 'none'}, not {', '.join(CORNERS)}")
    return table


def row(corner, path=TABLE):
    """Values of one corner."""
    table = read(path)
    if corner not in table:
        raise CornerError(f"{path} has no row for corner {corner!r}; it holds {', '.join(CORNERS)}")
    return table[corner]


def text(rows, command):
    """The table as written, rows in the order of CORNERS."""
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise CornerError(f"no values for corner {', '.join(missing)}")
    lines = [f"# column_corners.csv -- written by {command}; do not edit", ",".join(FIELDS)]
    for corner in CORNERS:
        lines.append(",".join([corner, *(f"{rows[corner][field]:.{DIGITS}g}" for field in FIELDS[1:])]))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- tile tables

TILE_FIELDS = ("corner", "column", *FIELDS[1:])


def tile_table(name):
    """The committed corner table of a tile, such as datasheet/tile_4x4_corners.csv."""
    return pathlib.Path("datasheet") / f"{name}_corners.csv"


def read_tile(path, columns):
    """Values of every column at every corner, as {corner: [{field: float} of column 0, 1, ...]}."""
    table = {}
    for cells in _rows(path, TILE_FIELDS, "the tile's corner table"):
        corner, column = cells[0], cells[1]
        if corner not in CORNERS:
            raise CornerError(f"{path}: unknown corner {corner!r}; the table holds {', '.join(CORNERS)}")
        if not (column.isascii() and column.isdecimal()) or int(column) >= columns:
            raise CornerError(f"{path}: column {column!r} at {corner} is not one of 0 to {columns - 1}")
        if int(column) in table.setdefault(corner, {}):
            raise CornerError(f"{path}: column {column} at {corner} is listed twice")
        table[corner][int(column)] = _values(path, cells[2:], f"{corner} column {column}")
    for corner in CORNERS:
        missing = [str(column) for column in range(columns) if column not in table.get(corner, {})]
        if missing:
            raise CornerError(f"{path}: no row for column {', '.join(missing)} at {corner}")
    return {corner: [table[corner][column] for column in range(columns)] for corner in CORNERS}


def tile_rows(corner, path, columns):
    """Values of every column at one corner."""
    if corner not in CORNERS:
        raise CornerError(f"{path} has no rows for corner {corner!r}; it holds {', '.join(CORNERS)}")
    return read_tile(path, columns)[corner]


def tile_text(rows, command, name):
    """A tile's table as written; rows is {corner: [values of column 0, 1, ...]}."""
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise CornerError(f"no values for corner {', '.join(missing)}")
    lines = [f"# {name}_corners.csv -- written by {command}; do not edit", ",".join(TILE_FIELDS)]
    for corner in CORNERS:
        for column, values in enumerate(rows[corner]):
            lines.append(",".join([corner, str(column), *(f"{values[field]:.{DIGITS}g}" for field in FIELDS[1:])]))
    return "\n".join(lines) + "\n"
