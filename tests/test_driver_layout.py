# ============================================================================
# test_driver_layout.py
# Drawn driver and switch cell against their description
# ============================================================================

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from grats.circuits import driver

ROOT = Path(__file__).resolve().parents[1]


def channels(gds):
    """(finger width, length) in nm of every drawn gate."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda spec: db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
    gates = region((65, 20)) & region((66, 20))
    return Counter((box.height(), box.width()) for box in (polygon.bbox() for polygon in gates.each())), top, layout


def described(devices):
    found = Counter()
    for device in devices:
        found[(round(device.width / device.fingers * 1000), round(device.length * 1000))] += device.fingers
    return found


def flat_devices(cell):
    return list(cell.devices) + [device for instance in cell.instances for device in flat_devices(instance.cell)]


@pytest.mark.parametrize("name", ["driver", "switch_cell"])
def test_drawn_gates_match_description(sky130, built_sky130, name):
    cell = driver.describe(sky130) if name == "driver" else driver.switch_cell(sky130)
    found, _, _ = channels(built_sky130 / "gds" / f"{name}.gds")
    assert found == described(flat_devices(cell))


@pytest.mark.parametrize("name", ["driver", "switch_cell"])
def test_every_port_labelled_once_on_metal(sky130, built_sky130, name):
    cell = driver.describe(sky130) if name == "driver" else driver.switch_cell(sky130)
    _, top, layout = channels(built_sky130 / "gds" / f"{name}.gds")
    labels = Counter()
    for metal, spec in sky130.LABELS.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                labels[shape.text.string] += 1
    assert labels == Counter(cell.ports)


def test_committed_views_are_current(built_sky130):
    for folder, pattern in (("netlists/sky130A", "spice/*.spice"), ("lef/sky130A", "lef/*.lef")):
        built = {path.name: path.read_text() for path in built_sky130.glob(pattern)}
        committed = {path.name: path.read_text() for path in (ROOT / folder).iterdir()}
        assert committed == built
