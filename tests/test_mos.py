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
