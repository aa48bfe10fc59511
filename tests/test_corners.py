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


# ---------------------------------------------------------------- tile tables

TILE_ROWS = {
    "tt":      [{"i_lsb_na": 10.21, "c_int_ff": 601.9, "v_trip_mv": 753.8, "t_reset_ns": 76.02},
                {"i_lsb_na": 10.26, "c_int_ff": 604.2, "v_trip_mv": 754.1, "t_reset_ns": 76.11}],
    "ss_cold": [{"i_lsb_na": 6.271, "c_int_ff": 692.5, "v_trip_mv": 730.1, "t_reset_ns": 81.4},
                {"i_lsb_na": 6.295, "c_int_ff": 695.0, "v_trip_mv": 730.6, "t_reset_ns": 81.52}],
    "ff_hot":  [{"i_lsb_na": 14.92, "c_int_ff": 536.8, "v_trip_mv": 781.2, "t_reset_ns": 68.25},
                {"i_lsb_na": 14.97, "c_int_ff": 538.9, "v_trip_mv": 781.9, "t_reset_ns": 68.36}],
}
TILE_GOOD = """# tile_2x2_corners.csv -- written by make characterise; do not edit
corner,column,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns
tt,0,10.21,601.9,753.8,76.02
tt,1,10.26,604.2,754.1,76.11
ss_cold,0,6.271,692.5,730.1,81.4
ss_cold,1,6.295,695,730.6,81.52
ff_hot,0,14.92,536.8,781.2,68.25
ff_hot,1,14.97,538.9,781.9,68.36
"""


def tile_table(tmp_path, text):
    path = tmp_path / "tile_2x2_corners.csv"
    path.write_text(text)
    return path


def test_tile_table_path():
    assert str(corners.tile_table("tile_4x4")) == "datasheet/tile_4x4_corners.csv"


def test_tile_text_is_the_written_table():
    assert corners.tile_text(TILE_ROWS, "make characterise", "tile_2x2") == TILE_GOOD


def test_tile_round_trip(tmp_path):
    path = tile_table(tmp_path, corners.tile_text(TILE_ROWS, "make characterise", "tile_2x2"))
    assert corners.read_tile(path, 2) == TILE_ROWS


def test_tile_rows_in_any_order(tmp_path):
    lines = TILE_GOOD.splitlines(keepends=True)
    path = tile_table(tmp_path, "".join(lines[:2] + lines[:1:-1]))
    assert corners.read_tile(path, 2) == TILE_ROWS


def test_tile_rows_of_one_corner(tmp_path):
    assert corners.tile_rows("ff_hot", tile_table(tmp_path, TILE_GOOD), 2) == TILE_ROWS["ff_hot"]


def test_missing_tile_table_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="can't read the tile's corner table"):
        corners.read_tile(tmp_path / "none.csv", 2)


def test_binary_tile_table_fails(tmp_path):
    path = tmp_path / "tile_2x2_corners.csv"
    path.write_bytes(b"\xff\xfe\x00corner,column")
    with pytest.raises(corners.CornerError, match="can't read the tile's corner table"):
        corners.read_tile(path, 2)


@pytest.mark.parametrize("old, new, message", [
    ("corner,column,", "corner,", "first line after the comments"),
    ("corner,column,", "column,corner,", "first line after the comments"),
    ("c_int_ff,v_trip_mv", "v_trip_mv,c_int_ff", "first line after the comments"),
    ("corner,column,i_lsb_na,c_int_ff,v_trip_mv,t_reset_ns\n", "", "first line after the comments"),
    ("tt,0,10.21,601.9,753.8,76.02", "tt,0,10.21,601.9,753.8", "has 5 fields, not 6"),
    ("tt,0,10.21,601.9,753.8,76.02", "tt,0,10.21,601.9,753.8,76.02,1", "has 7 fields, not 6"),
    ("ss_cold,0,", "ss,0,", "unknown corner 'ss'"),
    ("ff_hot,1,", "ff_hot,2,", "column '2' at ff_hot is not one of 0 to 1"),
    ("ff_hot,1,", "ff_hot,-1,", "column '-1' at ff_hot is not one of 0 to 1"),
    ("tt,1,", "tt,1.0,", r"column '1\.0' at tt is not one of 0 to 1"),
    ("tt,1,", "tt,,", "column '' at tt is not one of 0 to 1"),
    ("tt,1,", "tt,0,", "column 0 at tt is listed twice"),
    ("601.9", "601.9fF", "garbled c_int_ff = '601.9fF' at tt column 0"),
    ("604.2", "", "garbled c_int_ff = '' at tt column 1"),
    ("6.295", "0", "i_lsb_na = 0 at ss_cold column 1 is not a positive"),
    ("6.295", "-6.295", "i_lsb_na = -6.295 at ss_cold column 1 is not a positive"),
    ("781.9", "nan", "v_trip_mv = nan at ff_hot column 1 is not a positive"),
    ("68.25", "inf", "t_reset_ns = inf at ff_hot column 0 is not a positive"),
    ("ss_cold,1,6.295,695,730.6,81.52\n", "", "no row for column 1 at ss_cold"),
    ("ff_hot,0,14.92,536.8,781.2,68.25\nff_hot,1,14.97,538.9,781.9,68.36\n", "",
     "no row for column 0, 1 at ff_hot"),
])
def test_garbled_tile_table_fails(tmp_path, old, new, message):
    assert old in TILE_GOOD
    with pytest.raises(corners.CornerError, match=message):
        corners.read_tile(tile_table(tmp_path, TILE_GOOD.replace(old, new, 1)), 2)


# int() of such a digit fails, and its ValueError is no CornerError
def test_superscript_column_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="column '²' at tt is not one of 0 to 1"):
        corners.read_tile(tile_table(tmp_path, TILE_GOOD.replace("tt,1,", "tt,²,")), 2)


def test_column_just_past_the_tile_fails(tmp_path):
    path = tile_table(tmp_path, TILE_GOOD)
    assert len(corners.read_tile(path, 2)["tt"]) == 2
    with pytest.raises(corners.CornerError, match="no row for column 2 at tt"):
        corners.read_tile(path, 3)
    with pytest.raises(corners.CornerError, match="column '1' at tt is not one of 0 to 0"):
        corners.read_tile(path, 1)


def test_tile_rows_of_unknown_corner_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="no rows for corner 'ss'"):
        corners.tile_rows("ss", tile_table(tmp_path, TILE_GOOD), 2)


def test_tile_missing_corner_not_written():
    rows = dict(TILE_ROWS)
    del rows["ss_cold"]
    with pytest.raises(corners.CornerError, match="no values for corner ss_cold"):
        corners.tile_text(rows, "make characterise", "tile_2x2")
