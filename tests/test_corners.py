# ----------------------------------------------------------------------
# test_corners.py -- reader and writer of the corner table
# ----------------------------------------------------------------------

import pytest

from altaxon.measure import corners

ROWS = {
    "tt":      {"i_lsb_na": 10.24, "c_int_ff": 530.7, "v_trip_mv": 739.0, "t_reset_ns": 73.1},
    "ss_cold": {"i_lsb_na": 6.288, "c_int_ff": 599.1, "v_trip_mv": 710.3, "t_reset_ns": 78.4},
    "ff_hot":  {"i_lsb_na": 14.95, "c_int_ff": 467.3, "v_trip_mv": 769.0, "t_reset_ns": 66.2},
}
GOOD = """# column_corners.csv -- written by make characterise; do not edit
corner,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns
tt,10.24,530.7,739,73.1
ss_cold,6.288,599.1,710.3,78.4
ff_hot,14.95,467.3,769,66.2
"""


def table(tmp_path, text):
    path = tmp_path / "column_corners.csv"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- round trip

def test_text_is_the_written_table():
    assert corners.text(ROWS, "make characterise") == GOOD


def test_round_trip(tmp_path):
    assert corners.read(table(tmp_path, corners.text(ROWS, "make characterise"))) == ROWS


def test_rows_in_corner_order_whatever_the_order_given():
    shuffled = {name: ROWS[name] for name in ("ff_hot", "tt", "ss_cold")}
    assert corners.text(shuffled, "make characterise") == GOOD


def test_four_significant_digits(tmp_path):
    rows = {name: dict(values) for name, values in ROWS.items()}
    rows["tt"]["c_int_ff"] = 530.74999
    assert corners.read(table(tmp_path, corners.text(rows, "x")))["tt"]["c_int_ff"] == 530.7


def test_one_row(tmp_path):
    assert corners.row("ss_cold", table(tmp_path, GOOD)) == ROWS["ss_cold"]


# ---------------------------------------------------------------- refusals

def test_missing_corner_not_written():
    rows = dict(ROWS)
    del rows["ff_hot"]
    with pytest.raises(corners.CornerError, match="no values for corner ff_hot"):
        corners.text(rows, "make characterise")


def test_missing_table_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="can't read the corner table"):
        corners.read(tmp_path / "none.csv")


def test_binary_table_fails(tmp_path):
    path = tmp_path / "column_corners.csv"
    path.write_bytes(b"\xff\xfe\x00corner")
    with pytest.raises(corners.CornerError, match="can't read the corner table"):
        corners.read(path)


@pytest.mark.parametrize("text, message", [
    ("", "first line after the comments"),
    ("# only a comment\n", "first line after the comments"),
    ("corner,i_lsb_na,v_trip_mv,c_int_ff,t_reset_ns\ntt,10,739,530,73\n", "first line after the comments"),
    ("corner,i_lsb_na,c_int_ff,v_trip_mv\ntt,10.24,530.7,739\n", "first line after the comments"),
    (GOOD.replace("tt,10.24,530.7,739,73.1", "tt,10.24,530.7,739"), "has 4 fields, not 5"),
    (GOOD.replace("tt,10.24,530.7,739,73.1", "tt,10.24,530.7,739,73.1,1"), "has 6 fields, not 5"),
    (GOOD + "tt,10.24,530.7,739,73.1\n", "corner tt is listed twice"),
    (GOOD.replace("530.7", "530.7fF"), "garbled c_int_ff"),
    (GOOD.replace("530.7", ""), "garbled c_int_ff"),
    (GOOD.replace("6.288", "0"), "i_lsb_na = 0 at ss_cold is not a positive"),
    (GOOD.replace("6.288", "-6.288"), "is not a positive"),
    (GOOD.replace("769", "nan"), "v_trip_mv = nan at ff_hot is not a positive"),
    (GOOD.replace("769", "inf"), "is not a positive"),
    (GOOD.replace("78.4", "78.4ns"), "garbled t_reset_ns"),
    (GOOD.replace("66.2", "0"), "t_reset_ns = 0 at ff_hot is not a positive"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.read(table(tmp_path, text))


def test_table_missing_a_corner_fails(tmp_path):
    path = table(tmp_path, GOOD.replace("ff_hot,14.95,467.3,769,66.2\n", ""))
    with pytest.raises(corners.CornerError, match="the corners are tt, ss_cold, not tt, ss_cold, ff_hot"):
        corners.read(path)
    with pytest.raises(corners.CornerError, match="the corners are"):
        corners.row("tt", path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no row for corner 'nocorner'"):
        corners.row("nocorner", table(tmp_path, GOOD))
