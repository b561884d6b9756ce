# ============================================================================
# size/decks.py
# ngspice checks of the solved sizes
# ============================================================================

import math

from grats import ngspice

SD_LENGTH = 0.18    # half a shared source/drain region, um


def device(kit, name, nets, width, length, fingers, junctions=False):
    line = f"X{name} {nets} {kit.SWITCH} w={width} l={length:g} nf={fingers}"
    if junctions:
        area, perimeter = f"{{{width}*{SD_LENGTH}}}", f"{{{width}+{2 * SD_LENGTH * fingers}}}"
        line += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
    return line


def stack_lines(kit, stack, top="a", bottom="c"):
    lines = [f"Ils 0 {top} {stack['i_ls_a']:g}"]
    element = stack.get("element")
    if element:
        lines.append(f"XE {top} {top} e e {element['model']} w={element['width_um']:g} l={element['length_um']:g} "
                     f"nf={element['fingers']}")
        top = "e"
    nodes = [top] + [f"s{k}" for k in range(1, stack["count"])] + [bottom]
    if stack["trim_ohm"] > 0:
        lines.append(f"Rtrim {nodes[-1]}t {bottom} {stack['trim_ohm']:g}")
        nodes[-1] = f"{nodes[-1]}t"
    for k in range(stack["count"]):
        lines.append(device(kit, f"R{k}", f"{nodes[k]} {nodes[k]} {nodes[k + 1]} {bottom}", stack["width_um"],
                            stack["length_um"], stack["fingers"]))
    return lines


ELEMENT_STEP = 0.01     # current step either way for the element's slope


def element_deck(kit, element, point, currents):
    """Vgs of a diode-connected element with its body on its source at each current, and 1% either side."""
    lines = [f"* grats size element, {kit.NAME} {element['model']} {element['width_um']:g}/{element['length_um']:g}",
             ngspice.lib_line(kit, point["process"]), f".temp {point['temp']}", ".param current=1e-6",
             "Ie 0 a {current}",
             f"XE a a 0 0 {element['model']} w={element['width_um']:g} l={element['length_um']:g} "
             f"nf={element['fingers']}", ".control", "set numdgt=12"]
    for k, current in enumerate(currents):
        for tag, factor in (("lo", 1 - ELEMENT_STEP), ("mid", 1.0), ("hi", 1 + ELEMENT_STEP)):
            lines += [f"alterparam current={current * factor:.9g}", "reset", "op", f"let vgs_{k}_{tag} = v(a)",
                      f"print vgs_{k}_{tag}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def element_values(log, currents):
    """{current: (Vgs, slope per unit of ln I)} from the printed run of element_deck."""
    names = [f"vgs_{k}_{tag}" for k in range(len(currents)) for tag in ("lo", "mid", "hi")]
    found = ngspice.printed(log, names)
    values = {}
    for k, current in enumerate(currents):
        vgs = found[f"vgs_{k}_mid"]
        if not 0 < vgs < 2:
            raise ngspice.SimulationError(f"the element's Vgs at {current:g} A is {vgs:g} V")
        values[current] = (vgs, (found[f"vgs_{k}_hi"] - found[f"vgs_{k}_lo"]) / (2 * ELEMENT_STEP))
    return values


def gm_deck(kit, point, work):
    """gm of each device alone, diode-connected at its current with its body on its source, at one point.

    work holds (role, (W, L, fingers), model, current); an NMOS sits on vss, a PMOS under vhv.
    """
    lines = [f"* grats size follower gm, {kit.NAME}", ngspice.lib_line(kit, point["process"]),
             f".temp {point['temp']}", f"Vhv vhv 0 {point['vhv']:g}"]
    probes = []
    for k, (_, (width, length, fingers), model, current) in enumerate(work):
        if model == kit.HV_NMOS:
            lines += [f"I{k} 0 d{k} {current:g}", f"X{k} d{k} d{k} 0 0 {model} w={width:g} l={length:g} nf={fingers}"]
        elif model == kit.HV_PMOS:
            lines += [f"I{k} d{k} 0 {current:g}",
                      f"X{k} d{k} d{k} vhv vhv {model} w={width:g} l={length:g} nf={fingers}"]
        else:
            raise ValueError(f"the gm deck holds no model {model}")
        probes.append(f"@m.x{k}.m{model}[gm]")
    lines += [".control", "op"] + [f"let gm_{k} = {probe}\nprint gm_{k}" for k, probe in enumerate(probes)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gm_values(log, count):
    """The printed gm of gm_deck's devices in order, each positive."""
    found = ngspice.printed(log, [f"gm_{k}" for k in range(count)])
    values = [found[f"gm_{k}"] for k in range(count)]
    for k, value in enumerate(values):
        if not (math.isfinite(value) and value > 0):
            raise ngspice.SimulationError(f"device {k} of the gm deck has gm {value:g}")
    return values


def point_deck(kit, sizes, name, point, figures):
    """Stack drop, ON Ron at the top level, OFF isolation_mid and ON bandwidth at one point."""
    series, shunt, well = sizes["series"], sizes["shunt"], sizes["well"]
    size = kit.SIZE
    vdd, level = point["vdd"], 0.9 * point["vdd"]
    low = 0.1 * vdd
    width, length, fingers = series["width_um"], series["length_um"], series["fingers"]
    return "\n".join([
        f"* grats size check, {kit.NAME} {name}",
        ngspice.lib_line(kit, point["process"]),
        f".temp {point['temp']}",
        "",
        "* replica stack in one well on c, under any element",
        f"Vc c 0 {0.5 * vdd:g}",
        *stack_lines(kit, sizes["replica"]),
        "",
        "* ON pair, body on mid, drive at the top level",
        f"Vrow row 0 {level + 0.0025:g}",
        f"Vcol col 0 {level - 0.0025:g}",
        f"Bdrive drv1 0 v=v(mid)+{figures['drive_top_v']:.6f}",
        device(kit, "Ms1", "row drv1 mid mid", width, length, fingers),
        device(kit, "Ms2", "col drv1 mid mid", width, length, fingers),
        "",
        "* OFF cell, 50 ohm ports at 10% of vdd",
        f"Vvdd vdd 0 {vdd:g}",
        f"Vp1 p1 0 dc {low:g} ac 1",
        "Rp1 p1 orow 50",
        f"Vp2 p2 0 dc {low:g}",
        "Rp2 p2 ocol 50",
        device(kit, "Mo1", "orow 0 omid omid", width, length, fingers, True),
        device(kit, "Mo2", "ocol 0 omid omid", width, length, fingers, True),
        device(kit, "Mosh", "omid vdd 0 0", shunt["width_um"], shunt["length_um"], shunt["fingers"], True),
        f"Cwr1 orow omid {size['wiring_row_mid_f_per_um'] * width:g}",
        f"Cwr2 ocol omid {size['wiring_row_mid_f_per_um'] * width:g}",
        "",
        "* ON cell, 50 ohm ports at 50% of vdd, well junction on mid",
        f"Vq1 q1 0 dc {vdd / 2:g} ac 1",
        "Rq1 q1 nrow 50",
        f"Vq2 q2 0 dc {vdd / 2:g}",
        "Rq2 q2 ncol 50",
        f"Bndrive ndrv 0 v=v(nmid)+{figures['drive_top_v']:.6f}",
        device(kit, "Mn1", "nrow ndrv nmid nmid", width, length, fingers, True),
        device(kit, "Mn2", "ncol ndrv nmid nmid", width, length, fingers, True),
        device(kit, "Mnsh", "nmid 0 0 0", shunt["width_um"], shunt["length_um"], shunt["fingers"], True),
        f"Xwell nmid vdd {size['well_diode']} area={well['area_um2']:.4f} perim={well['perimeter_um']:.4f}",
        f"Cnr nrow 0 {figures['c_row_f']:g}",
        f"Cnc ncol 0 {figures['c_row_f']:g}",
        "",
        ".control",
        "op",
        "let v_ls = v(a) - v(c)",
        "let channel = 0.005 / abs(i(vrow))",
        "print v_ls channel",
        "ac lin 1 100e6 100e6",
        "let isolation_mid = db(v(orow)) - db(v(omid))",
        "print isolation_mid",
        "ac dec 40 1e6 50e9",
        "let gain = db(v(ncol))",
        "meas ac bandwidth when gain=gain[0]-3 fall=1",
        ".endc",
        ".end", ""])


def sweep_deck(kit, sizes, point, widths, drives):
    """Channel Ron of the ON pair at the top level over a grid of width and drive, printed as ron_I_J."""
    series = sizes["series"]
    level = 0.9 * point["vdd"]
    lines = [f"* grats size sweep, {kit.NAME}", ngspice.lib_line(kit, point["process"]), f".temp {point['temp']}",
             ".param width=100 drive=1", f"Vrow row 0 {level + 0.0025:g}", f"Vcol col 0 {level - 0.0025:g}",
             "Bdrive drv1 0 v=v(mid)+drive",
             f"XMs1 row drv1 mid mid {kit.SWITCH} w={{width}} l={series['length_um']:g} nf={series['fingers']}",
             f"XMs2 col drv1 mid mid {kit.SWITCH} w={{width}} l={series['length_um']:g} nf={series['fingers']}",
             ".control"]
    for i, width in enumerate(widths):
        for j, drive in enumerate(drives):
            lines += [f"alterparam width={width:.4f}", f"alterparam drive={drive:.4f}", "reset", "op",
                      f"let ron_{i}_{j} = 0.005 / abs(i(vrow))", f"print ron_{i}_{j}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def smallest_passing(widths, rons, limit):
    """Least width whose Ron meets limit, interpolated in 1/width between grid points; None if none passes."""
    pairs = sorted(zip(widths, rons))
    if any(not math.isfinite(r) or r <= 0 for _, r in pairs):
        raise ValueError("a swept Ron is not a positive number")
    if pairs[0][1] <= limit:
        return None
    for (w0, r0), (w1, r1) in zip(pairs, pairs[1:]):
        if r0 > limit >= r1:
            # Ron goes as 1/W, so interpolate linearly in conductance
            g0, g1, g = 1 / r0, 1 / r1, 1 / limit
            return w0 + (g - g0) / (g1 - g0) * (w1 - w0)
    return None
