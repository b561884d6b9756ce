# ============================================================================
# circuits/tswitch.py
# T-switch cell: series, shunt, series
# ============================================================================

from dataclasses import dataclass

from grats.model import Box, Cell, Device, Net

PORTS = ["row", "col", "mid", "drv1", "drv2", "vss"]


@dataclass(frozen=True)
class Sizes:
    series_width: float            # um per series device
    series_fingers: int
    series_length: float
    shunt_width: float
    shunt_fingers: int
    shunt_length: float


# kits that grats size does not solve yet
KIT_SIZES = {
    "ihp": Sizes(series_width=64.0, series_fingers=16, series_length=0.13,
                 shunt_width=8.0, shunt_fingers=2, shunt_length=0.13),
}


def kit_sizes(kit):
    """The committed sizes of grats size, or the fixed sizes of a kit that it does not solve yet."""
    from grats.size import load_sizes

    data = load_sizes(kit.NAME)
    if data is None:
        if kit.FAMILY not in KIT_SIZES:
            raise ValueError(f"{kit.NAME} has no sizes/{kit.NAME}.json; run grats size first")
        return KIT_SIZES[kit.FAMILY]
    series, shunt = data["series"], data["shunt"]
    return Sizes(series_width=series["width_um"], series_fingers=series["fingers"],
                 series_length=series["length_um"], shunt_width=shunt["width_um"],
                 shunt_fingers=shunt["fingers"], shunt_length=shunt["length_um"])


def describe(kit, sizes=None, name="tswitch"):
    sizes = sizes or kit_sizes(kit)
    if sizes.series_length < kit.SWITCH_LENGTH_MIN or sizes.shunt_length < kit.SWITCH_LENGTH_MIN:
        raise ValueError("a switch length is under the kit minimum")
    row, col, mid, drv1, drv2, vss = (Net(port) for port in PORTS)
    cell = Cell(name, list(PORTS))
    cell.devices = [
        Device("Ms1", kit.SWITCH, row, drv1, mid, vss, sizes.series_width, sizes.series_length, sizes.series_fingers),
        Device("Ms2", kit.SWITCH, col, drv1, mid, vss, sizes.series_width, sizes.series_length, sizes.series_fingers),
        Device("Msh", kit.SWITCH, mid, drv2, vss, vss, sizes.shunt_width, sizes.shunt_length, sizes.shunt_fingers),
    ]
    return cell


def build(kit, sizes=None, name="tswitch"):
    sizes = sizes or kit_sizes(kit)
    cell = describe(kit, sizes, name)
    {"sky130": draw_sky130, "ihp": draw_sg13g2}[kit.FAMILY](cell, sizes)
    return cell


def _nm(um):
    value = round(um * 1000)
    if abs(um * 1000 - value) > 1e-6 or value % 5:
        raise ValueError(f"{um} um is off the 5 nm grid")
    return value


# ----------------------------------------------------------------------------
# SKY130 layout
# ----------------------------------------------------------------------------

def draw_sky130(cell, sizes):
    from grats.layout.sky130 import Drawer

    row, col, mid, drv1, drv2, vss = (Net(port) for port in PORTS)
    draw = Drawer(cell)
    series_finger = _nm(sizes.series_width / sizes.series_fingers)
    shunt_finger = _nm(sizes.shunt_width / sizes.shunt_fingers)
    pad = 1400

    # series pair, interdigitated around the shared mid regions
    cycle = [row, mid, col, mid]
    nets = [cycle[k % 4] for k in range(2 * sizes.series_fingers + 1)]
    series = draw.nmos_row(0, 0, series_finger, nets, drv1, _nm(sizes.series_length), bar_left=pad)

    # shunt to the right, same bottom edge
    shunt_x = series.diffusion.x1 + 1000
    nets = [vss if k % 2 == 0 else mid for k in range(sizes.shunt_fingers + 1)]
    shunt = draw.nmos_row(shunt_x, 0, shunt_finger, nets, drv2, _nm(sizes.shunt_length), bar_right=pad)

    # buses in met2
    top = max(series.diffusion.y1, shunt.diffusion.y1)
    row_bus = cell.add("met2", Box(series.diffusion.x0, top + 400, series.diffusion.x1, top + 2400), row)
    mid_bus = cell.add("met2", Box(series.diffusion.x0, row_bus.y1 + 400, shunt.diffusion.x1, row_bus.y1 + 2400), mid)
    col_bus = cell.add("met2", Box(series.diffusion.x0, series.bar.y0 - 2500, series.diffusion.x1, series.bar.y0 - 500), col)

    # tie ring and its met1 rail
    left = series.bar.x0 - 700
    right = shunt.bar.x1 + 700
    ring = draw.tap_ring(Box(left, col_bus.y0 - 700, right, mid_bus.y1 + 700), vss)
    rail = draw.ring_rail(ring, vss)

    # straps from S/D regions to buses
    for xc, net in series.sources:
        bus = {"row": row_bus, "mid": mid_bus, "col": col_bus}[net.name]
        if bus is col_bus:
            draw.metal1_strap(xc, bus.y0, series.contact_top, net)
        else:
            draw.metal1_strap(xc, series.contact_bottom, bus.y1, net)
        draw.via_column(xc, bus.y0, bus.y1, net)
    for xc, net in shunt.sources:
        if net == mid:
            draw.metal1_strap(xc, shunt.contact_bottom, mid_bus.y1, net)
            draw.via_column(xc, mid_bus.y0, mid_bus.y1, net)
        else:
            draw.metal1_strap(xc, rail.y0, shunt.contact_top, net)

    # gate pads and pins
    drv1_pad = draw.gate_pad(series, "left", drv1)
    drv2_pad = draw.gate_pad(shunt, "right", drv2)
    width = 1000
    cell.pin(row, "met2", Box(row_bus.x0, row_bus.y0, row_bus.x0 + width, row_bus.y1))
    cell.pin(mid, "met2", Box(mid_bus.x0, mid_bus.y0, mid_bus.x0 + width, mid_bus.y1))
    cell.pin(col, "met2", Box(col_bus.x0, col_bus.y0, col_bus.x0 + width, col_bus.y1))
    cell.pin(drv1, "met1", drv1_pad)
    cell.pin(drv2, "met1", drv2_pad)
    cell.pin(vss, "met1", Box(rail.x0, rail.y0, rail.x0 + width, rail.y1))
    return cell


# ----------------------------------------------------------------------------
# SG13G2 layout
# ----------------------------------------------------------------------------

def draw_sg13g2(cell, sizes):
    from grats.layout.sg13g2 import Drawer

    row, col, mid, drv1, drv2, vss = (Net(port) for port in PORTS)
    draw = Drawer(cell)
    gap = 1000

    # Ms1, Ms2 and the shunt side by side, mid strips down and the others up
    devices = {device.name: device for device in cell.devices}

    def place(name, x0, nets):
        device = devices[name]
        return draw.nmos(x0, 0, device.width, device.length, device.fingers, nets)

    ms1 = place("Ms1", 0, [row, mid])
    ms2 = place("Ms2", ms1.activ.x1 + gap, [col, mid])
    shunt = place("Msh", ms2.activ.x1 + gap, [vss, mid])

    # gate bars over the finger tops
    series_bar = draw.gate_bar(ms1.fingers + ms2.fingers, drv1, left=1000)
    shunt_bar = draw.gate_bar(shunt.fingers, drv2, right=1000)

    # buses in Metal2
    top = series_bar.y1 + 300
    row_bus = cell.add("metal2", Box(ms1.activ.x0, top, ms1.activ.x1, top + 2000), row)
    col_bus = cell.add("metal2", Box(ms2.activ.x0, top, ms2.activ.x1, top + 2000), col)
    bottom = min(f.y0 for f in ms1.fingers) - 300
    mid_bus = cell.add("metal2", Box(ms1.activ.x0, bottom - 2000, shunt.activ.x1, bottom), mid)

    # tie ring, Metal1 all round
    inner = Box(series_bar.x0 - 700, mid_bus.y0 - 700, shunt_bar.x1 + 700, row_bus.y1 + 700)
    ring, rail = draw.tap_ring(inner, vss)

    # straps from the S/D strips
    for device, bus, net in ((ms1, row_bus, row), (ms2, col_bus, col)):
        for k, (xc, strip) in enumerate(device.strips):
            if k % 2 == 0:
                draw.strap(xc, strip.y0, bus.y1, net)
                draw.via_column(xc, bus.y0, bus.y1, net)
            else:
                draw.strap(xc, mid_bus.y0, strip.y1, mid)
                draw.via_column(xc, mid_bus.y0, mid_bus.y1, mid)
    for k, (xc, strip) in enumerate(shunt.strips):
        if k % 2 == 0:
            draw.strap(xc, strip.y0, rail.y1, vss)
        else:
            draw.strap(xc, mid_bus.y0, strip.y1, mid)
            draw.via_column(xc, mid_bus.y0, mid_bus.y1, mid)

    # gate pads and pins
    drv1_pad = draw.gate_pad(series_bar, "left", drv1)
    drv2_pad = draw.gate_pad(shunt_bar, "right", drv2)
    width = 1000
    cell.pin(row, "metal2", Box(row_bus.x0, row_bus.y0, row_bus.x0 + width, row_bus.y1))
    cell.pin(col, "metal2", Box(col_bus.x1 - width, col_bus.y0, col_bus.x1, col_bus.y1))
    cell.pin(mid, "metal2", Box(mid_bus.x0, mid_bus.y0, mid_bus.x0 + width, mid_bus.y1))
    cell.pin(drv1, "metal1", drv1_pad)
    cell.pin(drv2, "metal1", drv2_pad)
    cell.pin(vss, "metal1", Box(rail.x0 + 1000, rail.y0, rail.x0 + 1000 + width, rail.y1))
    return cell

