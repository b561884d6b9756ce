# ============================================================================
# test_wells.py
# Well junction view and footprint of the drawn cells
# ============================================================================

import re

import klayout.db as db
import pytest

from grats.model import Box, Cell, Device, Net
from grats.views import wells


def well_cell(bodies=("mid",), isolation=("vdd",)):
    """A 10 x 10 um deep n-well with an n-well ring from 0.4 um outside to 1.03 um inside its edge."""
    cell = Cell("probe", ["mid", "other", "vss", "vdd"])
    cell.add("dnwell", Box(0, 0, 10000, 10000))
    cell.add("nwell", Box(-400, -400, 10400, 1030))
    cell.add("nwell", Box(-400, 8970, 10400, 10400))
    cell.add("nwell", Box(-400, 1030, 1030, 8970))
    cell.add("nwell", Box(8970, 1030, 10400, 8970))
    for k, net in enumerate(isolation):
        cell.add("tap", Box(200 + 2000 * k, 200, 1200 + 2000 * k, 600), Net(net))
    for k, body in enumerate(bodies):
        cell.add("tap", Box(2000 + 2000 * k, 2000, 3000 + 2000 * k, 2400), Net(body))
    return cell


def test_junctions_of_a_drawn_well(sky130):
    lines = wells.subcircuit(well_cell(), sky130)
    assert lines[0] == ".subckt probe_wells mid vss vdd"
    # p-well 7.94 um square inside the ring, deep n-well 10 um square
    assert lines[1] == "Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=63.0436 perim=31.7600"
    assert lines[2] == "Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=100.0000 perim=40.0000"
    assert lines[3] == ".ends probe_wells"


@pytest.mark.parametrize("bodies, isolation", [(("mid", "other"), ("vdd",)), (("other", "mid"), ("vdd",)),
                                               ((), ("vdd",)), (("mid",), ()), (("mid",), ("vdd", "vhv"))])
def test_one_body_and_one_isolation_net_per_well(sky130, bodies, isolation):
    with pytest.raises(ValueError, match="one body and one isolation net"):
        wells.subcircuit(well_cell(bodies, isolation), sky130)


def test_two_wells_left_to_right(sky130):
    cell = well_cell()
    for shape in list(cell.shapes):
        box = shape.box
        cell.add(shape.layer, Box(box.x0 + 20000, box.y0, box.x1 + 20000, box.y1),
                 Net("other") if shape.net == Net("mid") else shape.net)
    lines = wells.subcircuit(cell, sky130)
    assert [line.split()[:3] for line in lines[1:5]] == [["Xpw1", "mid", "vdd"], ["Xdn1", "vss", "vdd"],
                                                         ["Xpw2", "other", "vdd"], ["Xdn2", "vss", "vdd"]]


def test_footprint_keeps_half_the_deep_well_spacing(sky130):
    room = wells.footprint(well_cell(), sky130)
    assert (room.x0, room.y0, room.x1, room.y1) == (-3150, -3150, 13150, 13150)


def test_footprint_is_the_cell_without_a_deep_well(sg13g2):
    cell = Cell("probe", ["vss"])
    cell.add("metal1", Box(0, 0, 5000, 2000))
    assert wells.footprint(cell, sg13g2) == Box(0, 0, 5000, 2000)
    assert wells.subcircuit(cell, sg13g2) == [".subckt probe_wells vss", ".ends probe_wells"]


def test_built_well_against_its_gds(sky130, built_sky130):
    layout = db.Layout()
    layout.read(str(built_sky130 / "gds" / "tswitch.gds"))
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS[layer]))).merged()
    deep = region("dnwell")
    pwell = deep - region("nwell")
    text = (built_sky130 / "spice" / "tswitch_wells.spice").read_text()
    um2, um = layout.dbu ** 2, layout.dbu
    # the file gives four decimals, so a value on a rounding edge may differ in the last one
    for name, nets, model, shape in (("Xpw", "mid vdd", "pw2dn", pwell), ("Xdn", "vss vdd", "ps2dn", deep)):
        found = re.search(rf"^{name} {nets} sky130_fd_pr__model__parasitic__diode_{model} "
                          r"area=(\S+) perim=(\S+)$", text, re.M)
        assert found, name
        assert float(found[1]) == pytest.approx(shape.area() * um2, abs=2e-4)
        assert float(found[2]) == pytest.approx(shape.perimeter() * um, abs=2e-4)
    assert deep.count() == 1 and pwell.count() == 1


# ----------------------------------------------------------------------------
# isolated p-well junction in ngspice
# ----------------------------------------------------------------------------

JUNCTION_DECK = """* isolated p-well junction, reverse biased
{libs}
Vsource source 0 1.616
Rsource source anode 1k
Vanode  anode well 0
Vdeep   deep 0 1.8
Xpw well deep sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim=72.04
.control
op
print i(vanode) i(vdeep)
.endc
.end
"""


# The kit's pw2dn rs over the area in um2 leaves about 4e-12 ohm in series, so a rounding step of the anode voltage
# is tens of uA in it: at 211.1505 um2 the solution loses about 48 uA from the anode, at 211.15 um2 none. The switch
# cell of the series_quarter_width fault draws its p-well at that area, so its ron bench stops on the lost current.
@pytest.mark.parametrize("area", [211.15, pytest.param(211.1505, marks=pytest.mark.xfail(
    strict=True, reason="ngspice-45 with the kit's pw2dn model sinks about 48 uA from the anode at this area"))])
def test_reverse_biased_well_junction_carries_no_current(sky130, tmp_path, area):
    from grats import ngspice
    libs = "\n".join(ngspice.lib_lines(sky130, "tt"))
    log = ngspice.run(JUNCTION_DECK.format(libs=libs, area=area), tmp_path, sky130)
    currents = ngspice.printed(log, ["i(vanode)", "i(vdeep)"])
    assert abs(currents["i(vanode)"]) < 1e-9
    assert abs(currents["i(vanode)"] + currents["i(vdeep)"]) < 1e-9


@pytest.mark.parametrize("area", [211.15, 211.1505])
def test_junction_with_the_benches_series_resistance_carries_no_current(sky130, tmp_path, area):
    """The same junction with the series resistance that the benches give the kit's model (the kit's WELL_RS)."""
    from grats import ngspice
    libs = "\n".join(ngspice.lib_lines(sky130, "tt"))
    deck = JUNCTION_DECK.format(libs=libs, area=area).replace(
        ".control\n", f".control\naltermod xpw:diodeint rs = {sky130.WELL_RS:g}\n")
    log = ngspice.run(deck, tmp_path, sky130)
    currents = ngspice.printed(log, ["i(vanode)", "i(vdeep)"])
    assert abs(currents["i(vanode)"]) < 1e-9
    assert abs(currents["i(vanode)"] + currents["i(vdeep)"]) < 1e-9
