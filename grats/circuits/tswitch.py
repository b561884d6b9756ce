# ============================================================================
# circuits/tswitch.py
# T-switch cell: series, shunt, series
# ============================================================================

from dataclasses import dataclass

from grats.model import Box, Cell, Device, Net

PORTS = ["row", "col", "mid", "drv1", "drv2", "vss"]


@dataclass(frozen=True)
class Sizes:
    series_width: float = 110.0    # um per series device
    series_fingers: int = 20
    series_length: float = 0.15
    shunt_width: float = 10.0
    shunt_fingers: int = 2
    shunt_length: float = 0.15


def describe(kit, sizes=Sizes(), name="tswitch"):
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


def build(kit, sizes=Sizes(), name="tswitch"):
    cell = describe(kit, sizes, name)
    if kit.FAMILY == "sky130":
        draw_sky130(cell, sizes)
    else:
        raise NotImplementedError(f"the {kit.NAME} T-switch is not drawn yet")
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
