# ============================================================================
# circuits/driver.py
# Crosspoint driver: follower, level shift, buffer, bias
# ============================================================================

from grats import layout
from grats.circuits import tswitch
from grats.layout import grown, nm, route, union
from grats.model import Box, Cell, Device, Instance, Net
from grats.sizes_file import load_sizes

PORTS = ["en", "mid", "drv1", "drv2", "vdd", "vhv", "vss", "ibias"]
SWITCH_PORTS = ["row", "col", "en", "vdd", "vhv", "vss", "ibias"]


class DriverError(ValueError):
    pass


# name, model role, drain, gate, source, bulk
STACK_PLACE = ("stack",)
TOPOLOGY = [
    # enable in the vdd domain
    ("Minvp",  "lv_p", "enb",    "en",     "vdd",  "vdd"),
    ("Minvn",  "lv_n", "enb",    "en",     "vss",  "vss"),
    ("Mdrv2p", "lv_p", "drv2",   "en",     "vdd",  "vdd"),
    ("Mdrv2n", "lv_n", "drv2",   "en",     "vss",  "vss"),

    # level shifter to vhv
    ("Mlsn1",  "hv_n", "off_hv", "en",     "vss",  "vss"),
    ("Mlsn2",  "hv_n", "on_hv",  "enb",    "vss",  "vss"),
    ("Mlsp1",  "hv_p", "off_hv", "on_hv",  "vhv",  "vhv"),
    ("Mlsp2",  "hv_p", "on_hv",  "off_hv", "vhv",  "vhv"),

    # bias: the cell's own mirror, switched and clamped
    ("Mbn0",   "hv_n", "ibias",  "ibias",  "vss",  "vss"),
    ("Mnpass", "hv_n", "ibias",  "on_hv",  "nbs",  "vss"),
    ("Mnclamp", "hv_n", "nbs",   "off_hv", "vss",  "vss"),
    ("Mbn1",   "hv_n", "pb",     "nbs",    "vss",  "vss"),
    ("Mbp0",   "hv_p", "pb",     "pb",     "vhv",  "vhv"),
    ("Mppass", "hv_p", "pbs",    "off_hv", "pb",   "vhv"),
    ("Mpclamp", "hv_p", "pbs",   "on_hv",  "vhv",  "vhv"),

    # follower: complementary pairs summed into one NMOS mirror
    ("Mtp",    "hv_p", "tp",     "pbs",    "vhv",  "vhv"),
    ("Mpc",    "hv_p", "x1",     "fb",     "tp",   "tp"),
    ("Mpm",    "hv_p", "g",      "mid",    "tp",   "tp"),
    ("Mtn",    "hv_n", "tn",     "nbs",    "vss",  "vss"),
    ("Mnc",    "hv_n", "dc",     "fb",     "tn",   "vss"),
    ("Mnm",    "hv_n", "dm",     "mid",    "tn",   "vss"),
    ("Mdc",    "hv_p", "dc",     "dc",     "vhv",  "vhv"),
    ("Mdm",    "hv_p", "dm",     "dm",     "vhv",  "vhv"),
    ("Mfc",    "hv_p", "g",      "dc",     "vhv",  "vhv"),
    ("Mfm",    "hv_p", "x1",     "dm",     "vhv",  "vhv"),
    ("Mn3",    "hv_n", "x1",     "x1",     "vss",  "vss"),
    ("Mn4",    "hv_n", "g",      "x1",     "vss",  "vss"),
    ("Mout",   "hv_n", "c",      "g",      "vss",  "vss"),
    ("Mext",   "hv_p", "c",      "pbs",    "vhv",  "vhv"),
    ("Mzero",  "hv_n", "g",      "vhv",    "z",    "vss"),
    ("Mcomp",  "hv_p", "c",      "z",      "c",    "c"),
    ("Mcomq",  "hv_p", "z",      "c",      "z",    "z"),

    # level shift: I_LS source above the stack, which topology() fills in
    ("Mils",   "hv_p", "a",      "pbs",    "vhv",  "vhv"),
    STACK_PLACE,

    # buffer on node a
    ("Mbufp",  "hv_p", "drv1",   "off_hv", "a",    "a"),
    ("Mbufn",  "hv_n", "drv1",   "off_hv", "vss",  "vss"),

    # OFF clamps
    ("Mclg",   "hv_n", "g",      "off_hv", "vss",  "vss"),
    ("Mclc",   "hv_n", "c",      "off_hv", "vss",  "vss"),
    ("Mcla",   "hv_n", "a",      "off_hv", "vss",  "vss"),
]

# the stack between a and c: two replicas in one well on c, or an element in a well on its own source above one
# replica on c, whose deep n-well is on vhv because s1 rises above vdd at the top of the range
STACKS = {
    "replicas": [("Mrep1",  "lv_n",  "a",  "a",  "s1", "c"),
                 ("Mrep2",  "lv_n",  "s1", "s1", "c",  "c")],
    "element":  [("Mshift", "lvt_n", "a",  "a",  "s1", "s1"),
                 ("Mrep1",  "lv_n",  "s1", "s1", "c",  "c")],
}
REPLICAS = ("Mrep1", "Mrep2")
ELEMENT = "Mshift"
WELL_ISOLATION = {"c": "vdd", "s1": "vhv"}


def stack_form(stack):
    """'element' where the solved stack holds an element, else 'replicas'; the count must fit the form."""
    form = "element" if stack.get("element") else "replicas"
    if stack.get("count") != len(STACKS[form]) - (form == "element"):
        raise DriverError(f"a stack of {stack.get('count')} replicas does not fit the {form} form")
    return form


def topology(stack):
    rows = []
    for entry in TOPOLOGY:
        rows += STACKS[stack_form(stack)] if entry is STACK_PLACE else [entry]
    return rows


# where a loop bench opens the follower: the gates of its inverting inputs, and the drains of its two tails
FIXED = [entry for entry in TOPOLOGY if entry is not STACK_PLACE]
FOLLOWER_INPUTS = tuple(name for name, _, _, gate, _, _ in FIXED if gate == "fb")
FOLLOWER_TAILS = ("Mtp", "Mtn")


def models(kit):
    found = {"lv_n": kit.SWITCH, "lv_p": kit.PMOS, "hv_n": kit.HV_NMOS, "hv_p": kit.HV_PMOS}
    if hasattr(kit, "LVT_NMOS"):
        found["lvt_n"] = kit.LVT_NMOS
    return found


def ratings(kit):
    """Largest voltage across any terminal pair, per model."""
    found = {kit.SWITCH: kit.DRIVER_RATINGS["lv"], kit.PMOS: kit.DRIVER_RATINGS["lv"],
             kit.HV_NMOS: kit.DRIVER_RATINGS["hv"], kit.HV_PMOS: kit.DRIVER_RATINGS["hv"]}
    if hasattr(kit, "LVT_NMOS"):
        found[kit.LVT_NMOS] = kit.DRIVER_RATINGS["lv"]
    return found


def driver_sizes(kit, sizes=None):
    """(device table, replica stack) from a sizes document, the committed file by default."""
    if sizes is None:
        sizes = load_sizes(kit.NAME)
        if sizes is None:
            raise DriverError(f"{kit.NAME} has no sizes/{kit.NAME}.json; run grats size first")
    try:
        table, stack = sizes["driver"]["devices"], sizes["replica"]
    except (KeyError, TypeError):
        raise DriverError("the sizes hold no driver section; run grats size") from None
    return table, stack


# an input stage of one pair only, for the comparison of grats size: the other tail's gate on its rail
LONE_PAIR = {"np": {}, "p": {"Mtn": "vss"}, "n": {"Mtp": "vhv"}}


def describe(kit, sizes=None, name="driver", feedback="c", pairs="np"):
    """The driver cell; feedback names the net of the follower's inverting input (c, or a port for a loop bench)."""
    if pairs not in LONE_PAIR:
        raise DriverError(f"unknown input stage '{pairs}'")
    table, stack = driver_sizes(kit, sizes)
    by_role = models(kit)
    ports = list(PORTS) + (["c", feedback] if feedback != "c" else [])
    cell = Cell(name, ports)
    for device_name, role, *nets in topology(stack):
        nets = [feedback if net == "fb" else net for net in nets]
        if device_name in LONE_PAIR[pairs]:
            nets[1] = LONE_PAIR[pairs][device_name]
        if role not in by_role:
            raise DriverError(f"{kit.NAME} has no model for {device_name} ({role})")
        if device_name in REPLICAS:
            width, length, fingers = stack["width_um"], stack["length_um"], stack["fingers"]
        elif device_name == ELEMENT:
            element = stack["element"]
            width, length, fingers = element["width_um"], element["length_um"], element["fingers"]
        else:
            try:
                entry = table[device_name]
                width, length, fingers = float(entry["w_um"]), float(entry["l_um"]), int(entry["nf"])
            except (KeyError, TypeError, ValueError):
                raise DriverError(f"the driver sizes hold no usable entry for {device_name}") from None
        if width <= 0 or length <= 0 or fingers < 1:
            raise DriverError(f"{device_name} has a size that is not positive")
        cell.devices.append(Device(device_name, by_role[role], *(Net(net) for net in nets), width, length, fingers))
    return cell


def switch_cell(kit, sizes=None, name="switch_cell"):
    """T-switch and driver as two instances; mid and the gate drives run between them."""
    switch = tswitch.describe(kit, tswitch.kit_sizes(kit) if sizes is None else sizes_of_switch(sizes))
    driver = describe(kit, sizes)
    nets = {port: Net(port) for port in set(switch.ports) | set(driver.ports)}
    cell = Cell(name, list(SWITCH_PORTS))
    cell.instances = [Instance("switch", switch, tuple(nets[port] for port in switch.ports)),
                      Instance("driver", driver, tuple(nets[port] for port in driver.ports))]
    return cell


def sizes_of_switch(sizes):
    series, shunt = sizes["series"], sizes["shunt"]
    return tswitch.Sizes(series_width=series["width_um"], series_fingers=series["fingers"],
                         series_length=series["length_um"], shunt_width=shunt["width_um"],
                         shunt_fingers=shunt["fingers"], shunt_length=shunt["length_um"])


def netlist(cell, kit):
    """SPICE lines of a cell and every cell below it, each subcircuit once."""
    from grats.views import spice

    lines, seen = [], set()

    def add(one):
        for instance in one.instances:
            add(instance.cell)
        if one.name not in seen:
            seen.add(one.name)
            lines.extend(spice.subcircuit(one, kit))

    add(cell)
    return lines


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PAD = 1400          # gate bar run-out for the gate pad
GAP = 1500          # between rows of one well
MARGIN = 600        # rows to the ring round them
WELL_GAP = 2500     # between wells and substrate groups
DEEP_GAP = 5000     # deep n-well to any other n-well (nwell.7 asks 4.5 um)


def well_groups_of(devices, kit):
    """Devices grouped by the well they sit in, in drawing order: (kind, body net, thick, devices)."""
    groups = {}
    for device in devices:
        polarity, thick = kit.ROWS[device.model]
        if polarity == "n":
            kind = "substrate" if device.bulk.name == "vss" else "isolated"
        else:
            kind = "nwell"
        groups.setdefault((kind, device.bulk.name, thick), []).append(device)
    rank = {"substrate": 0, "nwell": 1, "isolated": 2}
    return [(kind, body, thick, devices) for (kind, body, thick), devices
            in sorted(groups.items(), key=lambda item: (item[0][2], rank[item[0][0]]))]


def place(draw, kit, devices, x):
    """Rows of devices from x rightwards, grouped in their wells; (terminals, rings with their nets, right edge)."""
    enclosure = kit.RULES["implant_enclosure"]
    ring_width = 340
    terminals, rings = [], []
    previous = None
    for kind, body, thick, group in well_groups_of(devices, kit):
        overhead = {"substrate": MARGIN + ring_width + enclosure,
                    "nwell": MARGIN + ring_width + kit.RULES["hv_nwell_enclosure" if thick else "nwell_tap_enclosure"],
                    "isolated": MARGIN + ring_width + kit.RULES["tap_to_nwell"] + kit.RULES["nwell_in_dnwell"]
                    + kit.RULES["nwell_out_dnwell"]}[kind]
        if previous is not None:
            x += DEEP_GAP if "isolated" in (kind, previous) else WELL_GAP
            # two deep n-wells keep dnwell.3 between them
            if kind == previous == "isolated":
                x += max(0, kit.RULES["dnwell_space"] - 2 * kit.RULES["nwell_out_dnwell"] - DEEP_GAP)
        x += overhead

        # rows, gate pad on the left
        rows = []
        for device in group:
            nets = [device.source if k % 2 == 0 else device.drain for k in range(device.fingers + 1)]
            row = draw.row(x + PAD - draw.sd_width, 0, nm(device.width / device.fingers), nets, device.gate,
                           nm(device.length), bar_left=PAD, model=device.model)
            rows.append(row)
            terminals += route.row_terminals(row)
            terminals.append(route.pad_terminal(draw.gate_pad(row, "left", device.gate), device.gate))
            x = row.extent.x1 + GAP
        inner = grown(union(*(row.extent for row in rows)), MARGIN)

        # the well round them
        if kind == "nwell":
            ring = draw.nwell(inner, Net(body), thick=thick, rail="left")
            rings.append((ring, Net(body)))
            edge = ring.well
        elif kind == "isolated":
            if body not in WELL_ISOLATION:
                raise DriverError(f"no isolation net for a p-well on {body}")
            isolation = Net(WELL_ISOLATION[body])
            well = draw.isolated_well(inner, Net(body), isolation)
            for row in rows:
                draw.body_tie(row, well.body, Net(body))
            rings.append((well.isolation, isolation))
            edge = well.outer
        else:
            # a p-tap ring round every substrate group, for the latch-up rule LU.2
            ring = draw.tap_ring(inner, Net("vss"), rail="left", width=ring_width)
            rings.append((ring, Net("vss")))
            edge = grown(ring.outer, enclosure)
        x = edge.x1
        previous = kind
    return terminals, rings, x


def finish(draw, cell, terminals, rings):
    """Tracks above everything drawn, then a substrate ring round it all; returns the tracks."""
    ring_width = 340
    everything = union(*(shape.box for shape in cell.shapes))
    for ring, net in rings:
        terminals.append(route.Terminal((ring.rail.x0 + ring.rail.x1) // 2, ring.rail.y1 - 300, net))
    left = everything.x0 - WELL_GAP - ring_width
    terminals.append(route.Terminal(left + ring_width // 2, everything.y1, Net("vss")))
    tracks = route.tracks(draw, terminals, everything.y1 + 1000)
    top = max(track.y1 for track in tracks.values())
    draw.tap_ring(Box(everything.x0 - WELL_GAP, everything.y0 - WELL_GAP, everything.x1 + WELL_GAP,
                      top + WELL_GAP), Net("vss"), rail="left", width=ring_width)
    return tracks


def pin_tracks(draw, cell, tracks, ports):
    for port in ports:
        track = tracks.get(Net(port))
        if track is None:
            raise ValueError(f"{cell.name}: port {port} reaches no device")
        draw.pin(Net(port), "m2", Box(track.x0, track.y0, track.x0 + 1000, track.y1))


def draw(cell, kit):
    draw = layout.drawer(kit, cell)
    terminals, rings, _ = place(draw, kit, cell.devices, 0)
    pin_tracks(draw, cell, finish(draw, cell, terminals, rings), cell.ports)
    return cell


def build(kit, sizes=None, name="driver"):
    cell = describe(kit, sizes, name)
    return draw(cell, kit)


def build_switch_cell(kit, sizes=None, name="switch_cell"):
    cell = switch_cell(kit, sizes, name)
    return draw_switch_cell(cell, kit, sizes)


def draw_switch_cell(cell, kit, sizes=None):
    """The T-switch with its driver to the right, wired on shared tracks above both."""
    draw = layout.drawer(kit, cell)
    switch, driver = (instance.cell for instance in cell.instances)
    switch_sizes = tswitch.kit_sizes(kit) if sizes is None else sizes_of_switch(sizes)
    handles = tswitch.draw(cell, kit, switch_sizes, draw=draw, pins=False)

    # where the T-switch meets the driver's nets
    mid, vss, vdd = Net("mid"), Net("vss"), Net("vdd")
    terminals = [route.pad_terminal(pad, net) for net, pad in handles["pads"].items()]
    xc = next(x for x, net in reversed(handles["shunt"].sources) if net == mid)
    terminals.append(route.Terminal(xc, handles["buses"][mid].y0, mid))
    rail = handles["ring"].rail
    terminals.append(route.Terminal(rail.x0 + draw.strap_width // 2, rail.y0, vss))
    isolation = handles["well"].isolation.rail
    terminals.append(route.Terminal((isolation.x0 + isolation.x1) // 2, isolation.y1 - 300, vdd))

    start = union(*(shape.box for shape in cell.shapes)).x1 + WELL_GAP
    more, rings, _ = place(draw, kit, driver.devices, start)
    tracks = finish(draw, cell, terminals + more, rings)

    # row and column on the T-switch's buses, the rest on the tracks
    for net in (Net("row"), Net("col")):
        bus = handles["buses"][net]
        draw.pin(net, "m2", Box(bus.x0, bus.y0, bus.x0 + tswitch.PIN, bus.y1))
    pin_tracks(draw, cell, tracks, [port for port in cell.ports if port not in ("row", "col")])
    return cell
