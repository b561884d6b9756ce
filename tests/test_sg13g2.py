# ============================================================================
# test_sg13g2.py
# SG13G2 T-switch netlist, drawing and Ron points
# ============================================================================

import klayout.db as db
import pytest

import finger_decks
from grats import ngspice
from grats.circuits import tswitch

# 4 um finger, Vgs 1.1 V over the signal range (SG13G2 cell datasheet, section 3)
RON_W_TABLE = {
    ("ss", 125, 1.08): (939.0, 1036.2, 1134.9),
    ("tt", 27, 1.20): (740.1, 835.7, 934.0),
    ("ff", -40, 1.32): (657.0, 751.5, 848.8),
}
RON_W_SHUNT = 942.6   # ss, 125 C, Vgs 1.08 V


def test_netlist_sizes_equal_description(sg13g2, built_sg13g2):
    text = (built_sg13g2 / "spice" / "tswitch.spice").read_text()
    assert " m=" not in text
    lines = {line.split()[0][1:]: line.split() for line in text.splitlines() if line.startswith("X")}
    for device in tswitch.describe(sg13g2).devices:
        words = lines[device.name]
        assert words[1:5] == [device.drain.name, device.gate.name, device.source.name, device.bulk.name]
        assert words[5] == "sg13_lv_nmos"
        assert words[6:] == [f"w={device.width:g}u", f"l={device.length:g}u", f"ng={device.fingers}"]
    assert lines["Ms1"][6:] == ["w=64u", "l=0.13u", "ng=16"]


def test_drawn_gates_match_description(built_sg13g2):
    layout = db.Layout()
    layout.read(str(built_sg13g2 / "gds" / "tswitch.gds"))
    top = layout.top_cell()
    region = lambda spec: db.Region(top.begin_shapes_rec(layout.layer(*spec)))
    channels = (region((1, 0)) & region((5, 0))).merged()
    widths = sorted(round(polygon.bbox().height() * layout.dbu, 3) for polygon in channels.each())
    assert len(widths) == 16 + 16 + 2
    assert sum(widths) == pytest.approx(64 + 64 + 8)
    lengths = {round(polygon.bbox().width() * layout.dbu, 3) for polygon in channels.each()}
    assert lengths == {0.13}


def test_labels_on_metal(sg13g2, built_sg13g2):
    layout = db.Layout()
    layout.read(str(built_sg13g2 / "gds" / "tswitch.gds"))
    top = layout.top_cell()
    labels = {}
    for name, spec in sg13g2.LABELS.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {"row": "metal2", "col": "metal2", "mid": "metal2",
                      "drv1": "metal1", "drv2": "metal1", "vss": "metal1"}


def test_off_grid_finger_refused(sg13g2):
    with pytest.raises(ValueError):
        tswitch.build(sg13g2, tswitch.Sizes(series_width=64.005, series_fingers=16, series_length=0.13,
                                            shunt_width=8.0, shunt_fingers=2, shunt_length=0.13))


@pytest.mark.parametrize("corner", list(RON_W_TABLE))
def test_ron_w_table(sg13g2, tmp_path, needs_ngspice, corner):
    log = ngspice.run(finger_decks.ron_w_table(sg13g2, *corner, vgs=1.1, finger=4), tmp_path, sg13g2)
    values = ngspice.printed(log, ["ronw0", "ronw1", "ronw2"])
    assert [values[f"ronw{k}"] for k in range(3)] == pytest.approx(RON_W_TABLE[corner], rel=0.02)


def test_series_ron_against_hand_calculation(sg13g2, built_sg13g2, tmp_path, needs_ngspice):
    deck = finger_decks.cell_ron(sg13g2, built_sg13g2 / "spice" / "tswitch.spice", 0.6, 1.1)
    ron = ngspice.printed(ngspice.run(deck, tmp_path, sg13g2), ["ron"])["ron"]
    hand = 2 * RON_W_TABLE[("tt", 27, 1.20)][1] / 64
    assert ron == pytest.approx(hand, rel=0.10)


def test_shunt_ron_w(sg13g2, tmp_path, needs_ngspice):
    log = ngspice.run(finger_decks.shunt_ron_w(sg13g2, "ss", 125, 1.08, 4), tmp_path, sg13g2)
    assert ngspice.printed(log, ["ronw"])["ronw"] == pytest.approx(RON_W_SHUNT, rel=0.02)
