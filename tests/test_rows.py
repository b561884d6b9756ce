# ============================================================================
# test_rows.py
# SKY130 device rows, n-wells and their sign-off
# ============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from grats import kits, layout
from grats.layout import grown, union
from grats.model import Box, Cell, Device, Net
from grats.views import gds, spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/rows/rows.toml"
OUT = ROOT / "build" / "rows"
GENERATOR = "tests/test_rows.py"

FINGER = 1000       # nm per finger
PAD = 1400          # gate bar run-out for the gate pads
BUS = 600
BUS_ROOM = 400      # row to bus
VIA_ROOM = 300      # bus to ring

SKY130 = kits.load("sky130A")
MIRRORS = {
    "rows_nfet_01v8":      SKY130.NMOS,
    "rows_pfet_01v8":      SKY130.PMOS,
    "rows_nfet_g5v0d10v5": SKY130.HV_NMOS,
    "rows_pfet_g5v0d10v5": SKY130.HV_PMOS,
}
CELLS = list(MIRRORS) + ["rows_wells"]


# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------

def minimum_length(kit, model):
    return kit.RULES["hv_gate_length_min" if kit.ROWS[model][1] else "gate_length_min"]


def tap_margin(kit, model):
    """Row extent to the inner edge of its tap ring."""
    polarity, thick = kit.ROWS[model]
    return kit.RULES["hv_diff_to_tap"] if thick and polarity == "n" else kit.RULES["diff_to_tap"]


def well_to_tap(kit, thick):
    return kit.RULES["hv_nwell_to_tap"] if thick else kit.RULES["tap_to_nwell"]


def mirror(kit, name, model):
    """Diode-connected reference round the first output in one row, second output on the same bar above."""
    polarity, thick = kit.ROWS[model]
    o1, o2, g, vss = Net("o1"), Net("o2"), Net("g"), Net("vss")
    source = vss if polarity == "n" else Net("s")
    ports = ["o1", "o2", "g", "vss"] if polarity == "n" else ["o1", "o2", "g", "s", "vss"]
    cell = Cell(name, ports)
    length = minimum_length(kit, model)
    um = length / 1000
    cell.devices = [
        Device("M1", model, o1, g, source, source, 2 * FINGER / 1000, um, 2),
        Device("M2", model, g, g, source, source, 2 * FINGER / 1000, um, 2),
        Device("M3", model, o2, g, source, source, 2 * FINGER / 1000, um, 2),
    ]
    draw = layout.drawer(kit, cell)

    # rows on one gate bar, the reference strapped to it
    lower = draw.row(0, 0, FINGER, [g, source, o1, source, g], g, length, bar_left=PAD, model=model, bar="above")
    # the second row runs past the end of the bar, which is lengthened under it
    upper = draw.row(lower.sources[2][0], lower.bar.y1 + draw.bar_gap, FINGER, [o2, source, o2], g, length,
                     model=model, bar=lower.bar)
    draw.gate_strap(lower, g)

    # output buses below and above
    bottom = lower.diffusion.y0 - BUS_ROOM
    o1_bus = draw.bus(Box(lower.diffusion.x0, bottom - BUS, lower.diffusion.x1, bottom), o1)
    top = upper.diffusion.y1 + BUS_ROOM
    o2_bus = draw.bus(Box(upper.diffusion.x0, top, upper.diffusion.x1, top + BUS), o2)

    # source ring: the substrate tap, or the n-tap of the well with a substrate tap round it
    margin = tap_margin(kit, model)
    inner = union(grown(lower.extent, margin), grown(upper.extent, margin),
                  grown(o1_bus, VIA_ROOM), grown(o2_bus, VIA_ROOM))
    if polarity == "n":
        ring = substrate = draw.tap_ring(inner, vss)
    else:
        ring = draw.nwell(inner, source, thick=thick)
        substrate = draw.tap_ring(grown(ring.well, well_to_tap(kit, thick)), vss)

    # straps
    for xc, net in lower.sources:
        if net == o1:
            draw.strap(xc, o1_bus.y0, lower.contact_top, net)
            draw.via_column(xc, o1_bus.y0, o1_bus.y1, net)
        elif net == source:
            draw.strap(xc, ring.rail.y0, lower.contact_top, net)
        else:
            draw.strap(xc, lower.contact_bottom, lower.contact_top, net)
    for xc, net in upper.sources:
        if net == o2:
            draw.strap(xc, upper.contact_bottom, o2_bus.y1, net)
            draw.via_column(xc, o2_bus.y0, o2_bus.y1, net)
        else:
            draw.strap(xc, upper.contact_bottom, upper.contact_top, net)
    draw.body_tie(upper, ring, source)

    # pins
    draw.pin(g, "m1", draw.gate_pad(lower, "left", g))
    draw.pin(o1, "m2", o1_bus)
    draw.pin(o2, "m2", o2_bus)
    draw.pin(vss, "m1", substrate.rail)
    if polarity == "p":
        draw.pin(source, "m1", ring.rail)
    return cell, [(lower, g), (upper, g)]


def wells(kit, name="rows_wells"):
    """PMOS follower with its n-well on its source a, PMOS source on vhv, and an NMOS beside them."""
    a, y, z, vin, bias, nb, vhv, vss = (Net(port) for port in ("a", "y", "z", "vin", "bias", "nb", "vhv", "vss"))
    cell = Cell(name, ["a", "y", "z", "vin", "bias", "nb", "vhv", "vss"])
    pmos, nmos = kit.HV_PMOS, kit.HV_NMOS
    width = 2 * FINGER / 1000
    length = minimum_length(kit, pmos)
    cell.devices = [
        Device("P1", pmos, y, vin, a, a, width, length / 1000, 2),
        Device("P2", pmos, a, bias, vhv, vhv, width, length / 1000, 2),
        Device("N1", nmos, z, nb, vss, vss, width, minimum_length(kit, nmos) / 1000, 2),
    ]
    draw = layout.drawer(kit, cell)
    margin = kit.RULES["diff_to_tap"]

    # follower in the well on a
    follower = draw.row(0, 0, FINGER, [y, a, y], vin, length, bar_left=PAD, model=pmos)
    top = follower.diffusion.y1 + BUS_ROOM
    y_bus = draw.bus(Box(follower.diffusion.x0, top, follower.diffusion.x1, top + BUS), y)
    first = draw.nwell(union(grown(follower.extent, margin), grown(y_bus, VIA_ROOM)), a, thick=True, rail="left")
    draw.body_tie(follower, first, a)

    # source in the well on vhv, one n-well spacing to the right
    overhang = first.well.x1 - first.inner.x1
    x0 = first.well.x1 + first.space + overhang + margin + PAD - draw.sd_width
    source = draw.row(x0, 0, FINGER, [a, vhv, a], bias, length, bar_left=PAD, model=pmos)
    second = draw.nwell(grown(source.extent, margin), vhv, thick=True)
    draw.body_tie(source, second, vhv)

    # NMOS at the n-well spacing of n+ diffusion, its thick oxide joined to the well's
    x0 = second.well.x1 + kit.RULES["hv_nwell_to_diff"]
    sink = draw.row(x0, 0, FINGER, [z, vss, z], nb, minimum_length(kit, nmos), bar_right=PAD, model=nmos)
    oxide = grown(sink.extent, kit.RULES["hvi_enclosure"])
    draw.thick_oxide(Box(second.well.x0, oxide.y0, oxide.x1, oxide.y1))
    top = sink.diffusion.y1 + BUS_ROOM
    z_bus = draw.bus(Box(sink.diffusion.x0, top, sink.diffusion.x1, top + BUS), z)

    # a bus over both wells
    top = max(first.outer.y1, second.outer.y1) + BUS_ROOM
    a_bus = draw.bus(Box(first.rail.x0, top, source.diffusion.x1, top + BUS), a)

    # substrate ring
    inner = union(grown(first.well, well_to_tap(kit, True)), grown(second.well, well_to_tap(kit, True)),
                  grown(sink.extent, kit.RULES["hv_diff_to_tap"]), grown(a_bus, VIA_ROOM), grown(z_bus, VIA_ROOM))
    ring = draw.tap_ring(inner, vss)

    # straps
    for row, net, bus in ((follower, y, y_bus), (source, a, a_bus)):
        for xc, region in row.sources:
            if region == net:
                draw.strap(xc, row.contact_bottom, bus.y1, net)
                draw.via_column(xc, bus.y0, bus.y1, net)
            else:
                draw.strap(xc, row.contact_bottom, row.contact_top, region)
    rail = first.rail
    draw.strap((rail.x0 + rail.x1) // 2, rail.y0, a_bus.y1, a)
    draw.via_column((rail.x0 + rail.x1) // 2, a_bus.y0, a_bus.y1, a)
    for xc, net in sink.sources:
        if net == z:
            draw.strap(xc, sink.contact_bottom, z_bus.y1, net)
            draw.via_column(xc, z_bus.y0, z_bus.y1, net)
        else:
            draw.strap(xc, ring.rail.y0, sink.contact_top, net)

    # pins
    draw.pin(vin, "m1", draw.gate_pad(follower, "left", vin))
    draw.pin(bias, "m1", draw.gate_pad(source, "left", bias))
    draw.pin(nb, "m1", draw.gate_pad(sink, "right", nb))
    draw.pin(a, "m2", Box(a_bus.x0, a_bus.y0, a_bus.x0 + 1000, a_bus.y1))
    draw.pin(y, "m2", y_bus)
    draw.pin(z, "m2", z_bus)
    draw.pin(vhv, "m1", second.rail)
    draw.pin(vss, "m1", ring.rail)
    return cell, [(follower, vin), (source, bias), (sink, nb)]


def build(kit, name):
    if name in MIRRORS:
        return mirror(kit, name, MIRRORS[name])
    return wells(kit, name)


@pytest.fixture(scope="module")
def built():
    """Each test cell with its rows, written as GDS and SPICE under build/rows."""
    for folder in ("gds", "spice"):
        (OUT / folder).mkdir(parents=True, exist_ok=True)
    found = {}
    for name in CELLS:
        cell, rows = build(SKY130, name)
        gds.write(cell, OUT / "gds" / f"{name}.gds", SKY130)
        spice.write(cell, OUT / "spice" / f"{name}.spice", SKY130, generator=GENERATOR)
        found[name] = (cell, rows)
    return found


def read(name):
    target = db.Layout()
    target.read(str(OUT / "gds" / f"{name}.gds"))
    top = target.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(target.layer(*SKY130.LAYERS[layer]))).merged()
    return target, top, region


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_layers_present(built, name):
    cell, _ = built[name]
    _, _, region = read(name)
    models = {device.model for device in cell.devices}
    thick = any(SKY130.ROWS[model][1] for model in models)
    pmos = any(SKY130.ROWS[model][0] == "p" for model in models)
    thick_nmos = any(SKY130.ROWS[model] == ("n", True) for model in models)
    for layer in ("diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1", "via", "met2", "psdm", "nsdm"):
        assert not region(layer).is_empty(), layer
    assert region("nwell").is_empty() != pmos
    assert region("hvi").is_empty() != thick
    assert region("hvntm").is_empty() != thick_nmos
    assert region("dnwell").is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_gates_per_device(built, name):
    """Width, length, finger count and kind of every device, read from the channels in the GDS."""
    cell, rows = built[name]
    target, _, region = read(name)
    um = target.dbu
    nwell, hvi = region("nwell"), region("hvi")
    channels = region("diff") & region("poly")
    found = {device.name: [] for device in cell.devices}
    for polygon in channels.each():
        box = polygon.bbox()
        row, gate = next((row, gate) for row, gate in rows
                         if row.diffusion.x0 <= box.left and box.right <= row.diffusion.x1
                         and row.diffusion.y0 <= box.bottom and box.top <= row.diffusion.y1)
        left = max((xc, net) for xc, net in row.sources if xc < box.left)[1]
        right = min((xc, net) for xc, net in row.sources if xc > box.right)[1]
        device = next(d for d in cell.devices if d.gate == gate and {d.drain, d.source} == {left, right})
        probe = db.Region(box)
        kind = ("p" if (probe - nwell).is_empty() else "n", (probe - hvi).is_empty())
        found[device.name].append((round(box.height() * um, 3), round(box.width() * um, 3), kind))
    for device in cell.devices:
        gates = found[device.name]
        assert len(gates) == device.fingers, device.name
        assert sum(width for width, _, _ in gates) == pytest.approx(device.width), device.name
        assert {length for _, length, _ in gates} == {device.length}, device.name
        assert {kind for _, _, kind in gates} == {SKY130.ROWS[device.model]}, device.name


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled_on_their_metal(built, name):
    cell, _ = built[name]
    target, top, _ = read(name)
    labels = {}
    for metal, spec in SKY130.LABELS.items():
        drawn = db.Region(top.begin_shapes_rec(target.layer(*SKY130.LAYERS[metal])))
        for shape in top.shapes(target.layer(*spec)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, shape.text.string
                labels[shape.text.string] = metal
    assert sorted(labels) == sorted(cell.ports)

    # every shape on a port's metal carries a described net
    nets = {net.name for device in cell.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    for shape in cell.shapes:
        if shape.layer in ("met1", "met2"):
            assert shape.net is not None and shape.net.name in nets | {"vss"}, shape


def test_netlists_name_their_generator(built):
    for name in CELLS:
        text = (OUT / "spice" / f"{name}.spice").read_text()
        assert f"written by {GENERATOR}" in text
        assert re.search(rf"^\.subckt {name} ", text, re.M)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def probe(kit):
    cell = Cell("probe", ["d", "g", "s"])
    return cell, layout.drawer(kit, cell)


def test_rows_refuse_what_the_kit_forbids():
    d, g, s = Net("d"), Net("g"), Net("s")
    _, draw = probe(SKY130)
    with pytest.raises(ValueError):
        draw.row(0, 0, FINGER, [d, s], g, 450, model=SKY130.HV_NMOS)
    with pytest.raises(ValueError):
        draw.row(0, 0, FINGER, [d, s], g, 150, model="sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(ValueError):
        draw.row(0, 0, 400, [d, s], g, 150)
    with pytest.raises(ValueError):
        draw.row(0, 0, FINGER, [d, s], g, 150, bar="left")
    lower = draw.row(0, 0, FINGER, [d, s], g, 150, bar_left=PAD, bar="above")
    with pytest.raises(ValueError):
        draw.row(0, lower.bar.y1 + 100, FINGER, [d, s], g, 150, bar=lower.bar)
    with pytest.raises(ValueError):
        draw.gate_strap(lower, Net("other"))


def test_shared_bar_grows_to_the_new_row():
    d, g, s = Net("d"), Net("g"), Net("s")
    _, draw = probe(SKY130)
    lower = draw.row(0, 0, FINGER, [d, s], g, 150, bar_left=PAD, bar="above")
    upper = draw.row(-2000, lower.bar.y1 + 270, FINGER, [d, s, d], g, 150, bar=lower.bar)
    assert upper.bar.x0 == -2000 + 360 and upper.bar.x1 == lower.bar.x1 == 510
    assert (upper.bar.y0, upper.bar.y1) == (lower.bar.y0, lower.bar.y1)


def test_nwell_spacing_by_oxide():
    _, draw = probe(SKY130)
    thin = draw.nwell(Box(0, 0, 2000, 2000), Net("s"))
    thick = draw.nwell(Box(0, 0, 2000, 2000), Net("s"), thick=True)
    assert (thin.space, thick.space) == (1270, 2000)
    assert thin.well == grown(thin.outer, 180) and thick.well == grown(thick.outer, 330)


def test_sg13g2_refuses_the_new_calls(sg13g2):
    d, g, s = Net("d"), Net("g"), Net("s")
    _, draw = probe(sg13g2)
    with pytest.raises(NotImplementedError):
        draw.row(0, 0, 1000, [d, s], g, 130, model=sg13g2.PMOS)
    with pytest.raises(NotImplementedError):
        draw.row(0, 0, 1000, [d, s], g, 130, bar="above")
    with pytest.raises(NotImplementedError):
        draw.nwell(Box(0, 0, 2000, 2000), s)
    with pytest.raises(NotImplementedError):
        draw.thick_oxide(Box(0, 0, 2000, 2000))


# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

def test_signoff_drc_and_lvs(built, needs_signoff):
    done = subprocess.run(["signoff", "run", CONFIG, "--only", "drc,lvs"], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    print(done.stdout)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    count = len(CELLS)
    assert re.search(rf"^PASS +drc +{count} of {count} items passed", done.stdout, re.M), output
    assert re.search(rf"^PASS +lvs +{count} of {count} items passed", done.stdout, re.M), output
    assert re.search(r"^SIGNOFF PARTIAL", done.stdout, re.M), output


# The sign-off deck (sky130A_mr.drc) has no thick-oxide diffusion rules. The kit's
# full deck has them (hvdifftap, hvntm.3 to 6a, hvpoly) but keeps its front-end
# checks off, so a copy with them on is run as well.
FULL_DECK = "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc"


def run_full_deck(deck, name, folder):
    report, log = folder / f"{name}.lyrdb", folder / f"{name}.log"
    with log.open("w") as stream:
        done = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={OUT / 'gds' / f'{name}.gds'}",
                               "-rd", f"report={report}"], stdout=stream, stderr=subprocess.STDOUT, timeout=300)
    text = log.read_text()
    assert done.returncode == 0, text[-2000:]
    assert text.count("FEOL section") >= 1 and "BEOL section" in text, f"{name}: the deck skipped a section"
    found = rdb.ReportDatabase("")
    found.load(str(report))
    return sorted(found.category_by_id(item.category_id()).name() for item in found.each_item())


def test_full_kit_deck(built, tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    source = Path(os.path.expandvars(FULL_DECK))
    text = source.read_text()
    switch = re.compile(r"^FEOL *= *false", re.M)
    assert len(switch.findall(text)) == 1, f"the front-end switch of {source.name} has moved"
    deck = tmp_path / "full.lydrc"
    deck.write_text(switch.sub("FEOL = true", text).replace("threads(4)", "threads(1)"))
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = dict(zip(CELLS, pool.map(lambda name: run_full_deck(deck, name, tmp_path), CELLS)))
    assert found == {name: [] for name in CELLS}
