# ============================================================================
# test_tswitch.py
# T-switch netlist, drawing and one Ron point
# ============================================================================

import re
from dataclasses import replace

import klayout.db as db
import pytest

import finger_decks
from grats import ngspice
from grats.circuits import tswitch

# unit finger Ron*W at Vgs = 1.34 V over the signal range (SKY130 cell datasheet, section 3)
RON_W_TABLE = {
    ("ss", 125, 1.62): (1547.7, 1782.7, 1982.5),
    ("tt", 27, 1.80): (1117.5, 1286.4, 1419.4),
    ("ff", -40, 1.98): (803.5, 919.1, 1007.6),
}

# the same finger with its body on its source, equal at every level
RON_W_TIED = {
    ("ss", 125, 1.62): 1482.9,
    ("tt", 27, 1.80): 1069.7,
    ("ff", -40, 1.98): 770.2,
}


def devices_of(spice_text):
    found = {}
    for line in spice_text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[words[0][1:]] = (words[1:5], words[5], float(values["w"]), float(values["l"]), int(values["nf"]))
    return found


def test_netlist_sizes_equal_description(sky130, built_sky130):
    text = (built_sky130 / "spice" / "tswitch.spice").read_text()
    assert re.search(r"^\.subckt tswitch row col mid drv1 drv2 vss vdd$", text, re.M)
    assert " m=" not in text
    found = devices_of(text)
    described = tswitch.describe(sky130).devices
    assert set(found) == {device.name for device in described}
    for device in described:
        nets, model, width, length, fingers = found[device.name]
        assert nets == [device.drain.name, device.gate.name, device.source.name, device.bulk.name]
        assert (model, width, length, fingers) == (device.model, device.width, device.length, device.fingers)
    sizes = tswitch.kit_sizes(sky130)
    assert found["Ms1"][2:] == (sizes.series_width, 0.15, sizes.series_fingers)
    assert found["Ms1"][0] == ["row", "drv1", "mid", "mid"]
    assert found["Msh"][0] == ["mid", "drv2", "vss", "vss"]


def test_committed_views_are_current(built_sky130):
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    assert (root / "netlists/sky130A/tswitch.spice").read_text() == (built_sky130 / "spice/tswitch.spice").read_text()
    assert (root / "lef/sky130A/tswitch.lef").read_text() == (built_sky130 / "lef/tswitch.lef").read_text()
    assert (root / "netlists/sky130A/tswitch_wells.spice").read_text() == \
        (built_sky130 / "spice/tswitch_wells.spice").read_text()


def gate_widths(gds):
    """Drawn channel widths per gate region, um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda spec: db.Region(top.begin_shapes_rec(layout.layer(*spec)))
    channels = region((65, 20)) & region((66, 20))
    return sorted(round(box.height() * layout.dbu, 3) for box in (poly.bbox() for poly in channels.each()))


def test_drawn_gates_match_description(sky130, built_sky130):
    widths = gate_widths(built_sky130 / "gds" / "tswitch.gds")
    sizes = tswitch.kit_sizes(sky130)
    assert len(widths) == 2 * sizes.series_fingers + sizes.shunt_fingers
    assert sum(widths) == pytest.approx(2 * sizes.series_width + sizes.shunt_width)


def test_labels_on_metal(sky130, built_sky130):
    layout = db.Layout()
    layout.read(str(built_sky130 / "gds" / "tswitch.gds"))
    top = layout.top_cell()
    labels = {}
    for name, spec in sky130.LABELS.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                labels[shape.text.string] = name
    assert labels == {"row": "met2", "col": "met2", "mid": "met2", "drv1": "met1", "drv2": "met1", "vss": "met1",
                      "vdd": "met1"}


def test_off_grid_width_refused(sky130):
    with pytest.raises(ValueError):
        tswitch.build(sky130, replace(tswitch.kit_sizes(sky130), series_width=110.003))
    with pytest.raises(ValueError):
        tswitch.describe(sky130, replace(tswitch.kit_sizes(sky130), series_length=0.1))


def test_series_ron_against_hand_calculation(sky130, built_sky130, tmp_path, needs_ngspice):
    sizes = tswitch.kit_sizes(sky130)
    hand = 2 * RON_W_TIED[("tt", 27, 1.80)] / sizes.series_width
    log = ngspice.run(finger_decks.cell_ron(sky130, built_sky130 / "spice" / "tswitch.spice", 0.9, 1.34), tmp_path, sky130)
    ron = ngspice.printed(log, ["ron"])["ron"]
    assert ron == pytest.approx(hand, rel=0.03)


# 110 um device at tt, at 10%, 50% and 90% of vdd (SKY130 cell datasheet, section 4)
CHANNEL_COUPLING_FF = (0.0103, 0.0136, 0.0147)


def test_off_channel_coupling(sky130, tmp_path, needs_ngspice):
    deck = finger_decks.channel_coupling(sky130, "tt", 27, 110, 20, [0.18, 0.9, 1.62])
    values = ngspice.printed(ngspice.run(deck, tmp_path, sky130), ["cds0", "cds1", "cds2"])
    coupling = [values[f"cds{k}"] * 1e15 for k in range(3)]
    print("OFF channel coupling, 110 um at tt, fF at 10/50/90% of vdd:", " ".join(f"{c:.4f}" for c in coupling))
    assert coupling == pytest.approx(CHANNEL_COUPLING_FF, rel=0.05)


@pytest.mark.parametrize("corner", list(RON_W_TABLE))
def test_ron_w_table(sky130, tmp_path, needs_ngspice, corner):
    log = ngspice.run(finger_decks.ron_w_table(sky130, *corner, vgs=1.34, finger=5), tmp_path, sky130)
    values = ngspice.printed(log, ["ronw0", "ronw1", "ronw2"])
    assert [values[f"ronw{k}"] for k in range(3)] == pytest.approx(RON_W_TABLE[corner], rel=0.02)


@pytest.mark.parametrize("corner", list(RON_W_TIED))
def test_ron_w_body_tied(sky130, tmp_path, needs_ngspice, corner):
    log = ngspice.run(finger_decks.ron_w_table(sky130, *corner, vgs=1.34, finger=5, bulk="s"), tmp_path, sky130)
    values = ngspice.printed(log, ["ronw0", "ronw1", "ronw2"])
    assert [values[f"ronw{k}"] for k in range(3)] == pytest.approx([RON_W_TIED[corner]] * 3, rel=0.02)


def test_shunt_ron_w(sky130, tmp_path, needs_ngspice):
    log = ngspice.run(finger_decks.shunt_ron_w(sky130, "ss", 125, 1.62, 5), tmp_path, sky130)
    assert ngspice.printed(log, ["ronw"])["ronw"] == pytest.approx(1166, rel=0.02)
