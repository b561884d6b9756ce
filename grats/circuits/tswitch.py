# ============================================================================
# circuits/tswitch.py
# T-switch cell: series, shunt, series
# ============================================================================

from dataclasses import dataclass

from grats import layout
from grats.layout import nm
from grats.model import Box, Cell, Device, Net
from grats.sizes_file import load_sizes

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
    data = load_sizes(kit.NAME)
    if data is None:
        if kit.FAMILY not in KIT_SIZES:
            raise ValueError(f"{kit.NAME} has no sizes/{kit.NAME}.json; run grats size first")
        return KIT_SIZES[kit.FAMILY]
    series, shunt = data["series"], data["shunt"]
    return Sizes(series_width=series["width_um"], series_fingers=series["fingers"],
                 series_length=series["length_um"], shunt_width=shunt["width_um"],
                 shunt_fingers=shunt["fingers"], shunt_length=shunt["length_um"])


def ports(kit):
    """The cell's ports; a body-tied pair adds vdd, the isolation of its well."""
    return PORTS + ["vdd"] if kit.SWITCH_BODY_TIED else list(PORTS)


def describe(kit, sizes=None, name="tswitch"):
    sizes = sizes or kit_sizes(kit)
    if sizes.series_length < kit.SWITCH_LENGTH_MIN or sizes.shunt_length < kit.SWITCH_LENGTH_MIN:
        raise ValueError("a switch length is under the kit minimum")
    row, col, mid, drv1, drv2, vss = (Net(port) for port in PORTS)
    body = mid if kit.SWITCH_BODY_TIED else vss
    cell = Cell(name, ports(kit))
    cell.devices = [
        Device("Ms1", kit.SWITCH, row, drv1, mid, body, sizes.series_width, sizes.series_length, sizes.series_fingers),
        Device("Ms2", kit.SWITCH, col, drv1, mid, body, sizes.series_width, sizes.series_length, sizes.series_fingers),
        Device("Msh", kit.SWITCH, mid, drv2, vss, vss, sizes.shunt_width, sizes.shunt_length, sizes.shunt_fingers),
    ]
    return cell


def build(kit, sizes=None, name="tswitch"):
    sizes = sizes or kit_sizes(kit)
    cell = describe(kit, sizes, name)
    draw(cell, kit, sizes)
    return cell


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PAD = 1400          # gate bar run-out for the gate pads
GAP = 1000          # between devices and wells
BUS = 2000          # bus width
BUS_SPACE = 400
PIN = 1000


def draw(cell, kit, sizes, draw=None, pins=True):
    """The T-switch into cell, or into another cell's drawer; returns the boxes that a cell above it wires to."""
    row, col, mid, drv1, drv2, vss = (Net(port) for port in PORTS)
    draw = draw or layout.drawer(kit, cell)
    series_finger = nm(sizes.series_width / sizes.series_fingers)
    shunt_finger = nm(sizes.shunt_width / sizes.shunt_fingers)

    # series pair, interdigitated around the shared mid regions
    cycle = [row, mid, col, mid]
    nets = [cycle[k % 4] for k in range(2 * sizes.series_fingers + 1)]
    series = draw.row(0, 0, series_finger, nets, drv1, nm(sizes.series_length), bar_left=PAD)
    edge = series.extent

    # isolated p-well with the body on mid, isolation on vdd
    well = None
    if kit.SWITCH_BODY_TIED:
        margin = kit.RULES["diff_to_tap"]
        inner = Box(series.bar.x0 - 2 * margin, series.bar.y0 - 2 * margin,
                    series.diffusion.x1 + margin, series.diffusion.y1 + margin)
        well = draw.isolated_well(inner, mid, Net("vdd"))
        draw.body_tie(series, well.body, mid)
        edge = well.outer

    # shunt to the right, same bottom edge
    nets = [vss if k % 2 == 0 else mid for k in range(sizes.shunt_fingers + 1)]
    shunt = draw.row(edge.x1 + GAP, 0, shunt_finger, nets, drv2, nm(sizes.shunt_length), bar_right=PAD)

    # buses in the second metal
    top = max(series.diffusion.y1, shunt.diffusion.y1) + BUS_SPACE
    row_bus = draw.bus(Box(series.diffusion.x0, top, series.diffusion.x1, top + BUS), row)
    mid_bus = draw.bus(Box(series.diffusion.x0, row_bus.y1 + BUS_SPACE, shunt.diffusion.x1,
                           row_bus.y1 + BUS_SPACE + BUS), mid)
    bottom = series.bar.y0 - BUS_SPACE
    col_bus = draw.bus(Box(series.diffusion.x0, bottom - BUS, series.diffusion.x1, bottom), col)

    # substrate tie ring round everything
    left = min(edge.x0, series.bar.x0) - GAP
    right = shunt.bar.x1 + GAP
    ring = draw.tap_ring(Box(left, min(edge.y0, col_bus.y0) - GAP, right, max(edge.y1, mid_bus.y1) + GAP), vss)

    # straps from the S/D regions to the buses
    for xc, net in series.sources:
        bus = {"row": row_bus, "mid": mid_bus, "col": col_bus}[net.name]
        if bus is col_bus:
            draw.strap(xc, bus.y0, series.contact_top, net)
        else:
            draw.strap(xc, series.contact_bottom, bus.y1, net)
        draw.via_column(xc, bus.y0, bus.y1, net)
    for xc, net in shunt.sources:
        if net == mid:
            draw.strap(xc, shunt.contact_bottom, mid_bus.y1, net)
            draw.via_column(xc, mid_bus.y0, mid_bus.y1, net)
        else:
            draw.strap(xc, ring.rail.y0, shunt.contact_top, net)

    # gate pads and pins
    pads = {drv1: draw.gate_pad(series, "left", drv1), drv2: draw.gate_pad(shunt, "right", drv2)}
    handles = {"pads": pads, "ring": ring, "well": well, "shunt": shunt,
               "buses": {row: row_bus, mid: mid_bus, col: col_bus}}
    if not pins:
        return handles
    draw.pin(drv1, "m1", pads[drv1])
    draw.pin(drv2, "m1", pads[drv2])
    draw.pin(row, "m2", Box(row_bus.x0, row_bus.y0, row_bus.x0 + PIN, row_bus.y1))
    draw.pin(mid, "m2", Box(mid_bus.x0, mid_bus.y0, mid_bus.x0 + PIN, mid_bus.y1))
    draw.pin(col, "m2", Box(col_bus.x0, col_bus.y0, col_bus.x0 + PIN, col_bus.y1))
    draw.pin(vss, "m1", Box(ring.rail.x0, ring.rail.y0, ring.rail.x0 + PIN, ring.rail.y1))
    if well is not None:
        rail = well.isolation.rail
        draw.pin(Net("vdd"), "m1", Box(rail.x0, rail.y1 - PIN, rail.x1, rail.y1))
    return handles
