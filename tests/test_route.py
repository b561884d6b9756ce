# ============================================================================
# test_route.py
# Net tracks above a line of devices
# ============================================================================

import pytest

from grats import layout
from grats.layout import route
from grats.model import Box, Cell, Net

A, B = Net("a"), Net("b")


@pytest.fixture
def draw(sky130):
    return layout.drawer(sky130, Cell("probe", ["a", "b"]))


def test_one_track_per_net_in_order_of_first_terminal(draw):
    terminals = [route.Terminal(1000, 0, B), route.Terminal(2000, 0, A), route.Terminal(3000, 0, B)]
    found = route.tracks(draw, terminals, 5000)
    assert found[B] == Box(600, 5000, 3400, 5500)
    assert found[A] == Box(1600, 6000, 2400, 6500)

    # a strap and its vias per terminal, up to its own track only
    straps = [shape.box for shape in draw.cell.shapes if shape.layer == "met1"]
    assert sorted((box.x0, box.y0, box.y1) for box in straps) == [(870, 0, 5500), (1870, 0, 6500), (2870, 0, 5500)]
    vias = [shape for shape in draw.cell.shapes if shape.layer == "via"]
    assert {shape.net for shape in vias if 5000 <= shape.box.y0 < 5500} == {B}
    assert {shape.net for shape in vias if 6000 <= shape.box.y0 < 6500} == {A}


def test_nets_apart_share_a_track(draw):
    # b ends at 1400, a starts at 2600 with 500 to spare: one track; c reaches into a's span: the next
    c = Net("c")
    terminals = [route.Terminal(1000, 0, B), route.Terminal(3000, 0, A), route.Terminal(3899, 0, c)]
    found = route.tracks(draw, terminals, 5000)
    assert (found[B].y0, found[A].y0, found[c].y0) == (5000, 5000, 6000)
    terminals = [route.Terminal(1000, 0, B), route.Terminal(2299, 0, A)]
    found = route.tracks(draw, terminals, 5000)
    assert (found[B].y0, found[A].y0) == (5000, 6000)


@pytest.mark.parametrize("gap, fails", [(399, True), (400, False)])
def test_touching_straps_refused(draw, gap, fails):
    terminals = [route.Terminal(1000, 0, A), route.Terminal(1000 + gap, 0, B)]
    if fails:
        with pytest.raises(ValueError, match="touch"):
            route.tracks(draw, terminals, 5000)
    else:
        route.tracks(draw, terminals, 5000)


def test_terminal_above_its_track_refused(draw):
    with pytest.raises(ValueError, match="above its track"):
        route.tracks(draw, [route.Terminal(1000, 5200, A)], 5000)
