# ----------------------------------------------------------------------
# test_mos.py -- transistor drawer limits and finger layout
# ----------------------------------------------------------------------

import pytest

from altaxon.primitives import mos
from altaxon.layout import Drawing, LayoutError


@pytest.mark.parametrize("w, l, fingers, message", [
    (415, 150, 1, "difftap.2"),
    (1000, 150, 0, "fingers"),
    (1000, 150, 1.5, "fingers"),
    (1000, 145, 1, "below 0.15 um"),
])
def test_bad_device_refused(w, l, fingers, message):
    drawing = Drawing()
    with pytest.raises(LayoutError, match=message):
        mos.draw(drawing, "nfet_01v8", w, l, fingers)
    assert drawing.cells == {}
    assert drawing.layout.cells() == 0


def test_at_the_limits():
    cell = mos.draw(Drawing(), "nfet_01v8", 420, 150)
    assert cell.terminal("diff", "diff")[0][1].height == 420


def test_two_fingers():
    l = 200
    cell = mos.draw(Drawing(), "nfet_01v8", 1000, l, fingers=2)

    sources = [rect for _, rect in cell.terminal("s", "li")]
    drains = [rect for _, rect in cell.terminal("d", "li")]
    assert len(sources) == 2 and len(drains) == 1
    assert sources[0].right < drains[0].left and drains[0].right < sources[1].left

    # end columns of 285 nm and one inner column of 280 nm
    diff = cell.terminal("diff", "diff")[0][1]
    assert diff.width == 2 * 285 + 2 * l + 280
    assert cell.shapes("diff") == [diff]


# ---------------------------------------------------------------- li clearance

def gap(cell, part):
    """Euclidean li gap from a source or drain strap to the gate contact strap."""
    strap, gate = cell.terminal(part, "li")[0][1], cell.terminal("g", "li")[0][1]
    across = max(0, gate.left - strap.right, strap.left - gate.right)
    up = max(0, gate.bottom - strap.top)
    return (across ** 2 + up ** 2) ** 0.5


def test_wide_short_nfet_keeps_li_apart():
    # w = 4 um with l = 2 um once put the drain strap 160 nm from the gate strap (li.3)
    cell = mos.draw(Drawing(), "nfet_01v8", 4000, 2000)
    assert gap(cell, "s") >= 170 and gap(cell, "d") >= 170


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_li_apart_at_every_width(kind):
    drawing = Drawing()
    for w in range(420, 4505, 5):
        cell = mos.draw(drawing, kind, w, 2000)
        assert min(gap(cell, "s"), gap(cell, "d")) >= 170, w


@pytest.mark.parametrize("w, contacts", [(500, 1), (1000, 3), (2000, 6)])
def test_contact_rows_kept(w, contacts):
    cell = mos.draw(Drawing(), "nfet_01v8", w, 500)
    strap = cell.terminal("s", "li")[0][1]
    licons = [rect for rect in cell.shapes("licon") if strap.encloses(rect)]
    assert len(licons) == contacts
