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


def read(path=TABLE):
    """Values of every corner, as {corner: {field: float}}."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"can't read the corner table: {error}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != FIELDS:
        raise CornerError(f"{path}: the first line after the comments must be {','.join(FIELDS)}")
    table = {}
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(FIELDS):
            raise CornerError(f"{path}: {line!r} has {len(cells)} fields, not {len(FIELDS)}")
        corner = cells[0]
        if corner in table:
            raise CornerError(f"{path}: corner {corner} is listed twice")
        values = {}
        for field, cell in zip(FIELDS[1:], cells[1:]):
            try:
                value = float(cell)
            except ValueError:
                raise CornerError(f"{path}: garbled {field} = {cell!r} at {corner}") from None
            if not math.isfinite(value) or value <= 0:
                raise CornerError(f"{path}: {field} = {cell} at {corner} is not a positive number")
            values[field] = value
        table[corner] = values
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
