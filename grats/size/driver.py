# ============================================================================
# size/driver.py
# Driver device sizes, currents and headroom checks
# ============================================================================

import math
from pathlib import Path

from grats.size.equations import SizeError, well_geometry


def mirror_entry(unit, count):
    """count units of a mirror; a unit is (W, L) in one finger or (W, L, fingers)."""
    width, length, fingers = (*unit, 1) if len(unit) == 2 else unit
    return {"w_um": round(width * count, 4), "l_um": length, "nf": count * fingers}


def stack_well(kit, stack):
    """Isolated p-well of the stack: all its replicas in one row, grown as the series pair's well is."""
    row = {"fingers": stack["count"] * stack["fingers"], "length_um": stack["length_um"],
           "finger_um": stack["width_um"] / stack["fingers"]}
    return well_geometry(kit, row)


def mirror_shape(name, unit, count, shape):
    """A mirror device drawn at its own W, L and fingers; its W/L must stay that of count units."""
    width, length, fingers = shape
    if not math.isclose(width / length, count * unit[0] / unit[1], rel_tol=1e-6):
        raise SizeError(f"{name} is drawn at W/L {width / length:g}, not the {count * unit[0] / unit[1]:g} "
                        f"of {count} units of {unit[0]:g}/{unit[1]:g} um")
    return {"w_um": width, "l_um": length, "nf": fingers}


def unit_currents(table, ibias):
    """Current of one NMOS and one PMOS unit: ibias in the NMOS diode, Mbn1's current in the PMOS diode."""
    mirrors = table["mirrors"]
    unit_n = ibias / mirrors["Mbn0"][1]
    return {"hv_n": unit_n, "hv_p": unit_n * mirrors["Mbn1"][1] / mirrors["Mbp0"][1]}


def solve_tails(kit, stack, share_a):
    """Unit counts of the tails Mtp and Mtn: what the current share leaves after I_LS, the output stage and the
    reference, at the kit's least counts or more. The NMOS tail's current flows twice from vhv (the fold's
    diodes and their mirror), so three tails are paid."""
    from grats.size.follower import tail_count

    table = kit.SIZE["driver"]
    unit = unit_currents(table, table["ibias_a"])
    mirrors = table["mirrors"]
    if not math.isclose(unit["hv_n"], unit["hv_p"], rel_tol=1e-9):
        raise SizeError("the tails are solved for equal NMOS and PMOS units only")
    fixed = (unit[mirrors["Mbn1"][0]] * mirrors["Mbn1"][1] + unit[mirrors["Mext"][0]] * mirrors["Mext"][1]
             + stack["i_ls_a"])
    count = tail_count(share_a, fixed, unit["hv_p"])
    least = max(mirrors["Mtp"][1], mirrors["Mtn"][1])
    if count < least:
        raise SizeError(f"the current share leaves {count} units for each tail, under the kit's least of {least}")
    return {"Mtp": count, "Mtn": count}


def solve_driver(kit, stack, share_a, stage, compensation):
    """Device table of the driver.

    The I_LS source is the PMOS unit repeated I_LS / (unit current) times, the tails take what the current share
    share_a leaves, and the follower's input stage (role to shape) and Miller capacitors (a shape) come from
    grats.size.follower; every other device is the kit's.
    """
    from grats.size import follower

    table = kit.SIZE["driver"]
    ibias = table["ibias_a"]
    unit = unit_currents(table, ibias)
    ratio = stack["i_ls_a"] / unit["hv_p"]
    count = round(ratio)
    if count < 1 or not math.isclose(ratio, count, rel_tol=1e-6):
        raise SizeError(f"I_LS {stack['i_ls_a'] * 1e6:g} uA is not a whole number of PMOS units of "
                        f"{unit['hv_p'] * 1e6:g} uA")

    counts = {name: fingers for name, (_, fingers) in table["mirrors"].items()}
    counts.update(solve_tails(kit, stack, share_a))
    devices = {name: {"w_um": w, "l_um": l, "nf": nf} for name, (w, l, nf) in table["devices"].items()}
    shapes = table.get("mirror_shapes", {})
    unit_shapes = table.get("unit_shapes", {})
    for name, (role, _) in table["mirrors"].items():
        if name in shapes:
            devices[name] = mirror_shape(name, table["units"][role], counts[name], shapes[name])
        elif name in unit_shapes:
            width, length, fingers = unit_shapes[name]
            devices[name] = mirror_shape(name, table["units"][role], counts[name],
                                         (width * counts[name], length, fingers * counts[name]))
        else:
            devices[name] = mirror_entry(table["units"][role], counts[name])
    devices["Mils"] = mirror_entry(table["units"]["hv_p"], count)
    devices.update(follower.stage_devices(kit, stage))
    devices.update(follower.compensation_devices(kit, compensation))

    currents = {name: unit[role] * counts[name] for name, (role, _) in table["mirrors"].items()}
    currents["Mils"] = stack["i_ls_a"]
    return {"ibias_a": ibias, "loop_gain_min_db": table["loop_gain_min_db"], "devices": devices,
            "currents_a": currents, "stack_well": stack_well(kit, stack),
            "static_vhv_a": currents["Mbn1"] + currents["Mtp"] + 2 * currents["Mtn"] + currents["Mext"]
            + currents["Mils"]}


# ----------------------------------------------------------------------------
# Headroom deck: the switch cell ON at nine levels and OFF at three
# ----------------------------------------------------------------------------

ON_LEVELS = tuple(range(1, 10))
OFF_LEVELS = (1, 5, 9)
SWITCH_NETS = {"mid", "drv1", "drv2"}
TOP_NETS = {"en": "en", "vdd": "vdd", "vhv": "vhv", "vss": "0", "ibias": "ibias"}
WATCHED = ("Mils", "Mpc", "Mpm", "Mtp", "Mnc", "Mnm", "Mtn")
PARAMETERS = ("id", "vds", "vdsat")


def node_of(net):
    """Name of a driver net in the headroom deck, where the switch cell is Xdut."""
    if net in TOP_NETS:
        return TOP_NETS[net]
    if net in SWITCH_NETS:
        return f"xdut.{net}"
    return f"xdut.xdriver.{net}"


def probe(kit, device, parameter):
    return f"@m.xdut.xdriver.x{device.name.lower()}.m{device.model}[{parameter}]"


def driver_nets(cell):
    nets = []
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net.name not in nets:
                nets.append(net.name)
    return nets


def headroom_deck(kit, sizes, name, fraction):
    from grats import ngspice
    from grats.circuits import driver
    from grats.driver_benches import wells_lines

    point = sizes["points"][name]
    cell = driver.describe(kit, sizes)
    devices = {device.name: device for device in cell.devices}
    voltages = " ".join(f"v({node_of(net)})" for net in driver_nets(cell) if net != "vss")
    probes = " ".join(probe(kit, devices[name], parameter) for name in WATCHED for parameter in PARAMETERS)
    source = devices["Mils"]
    lines = [f"* grats size driver headroom, {kit.NAME} {name}", ngspice.lib_line(kit, point["process"]),
             f".temp {point['temp']:g}", f".param vdd = {point['vdd']:g} vhv = {point['vhv']:g}",
             f".param ibias = {sizes['driver']['ibias_a']:g} step = 1 state = 1", ".param level = {vdd * step / 10}",
             *driver.netlist(driver.switch_cell(kit, sizes), kit), "",
             "Vvdd vdd 0 {vdd}", "Vvhv vhv 0 {vhv}", "Ven en 0 {vdd * state}", "Iibias 0 ibias {ibias}",
             "Vsrc src 0 {level + 0.005}", "Rsrc src row 50", "Rload col load 50", "Vload load 0 {level - 0.005}",
             "Xdut row col en vdd vhv 0 ibias switch_cell", *wells_lines(kit, sizes),
             "Xwells xdut.mid xdut.xdriver.c vdd 0 cell_wells", "",
             "* a copy of the I_LS source at the cell's gate bias, for its compliance",
             "Ecopy gcopy 0 xdut.xdriver.pbs 0 1",
             f"Xcopy dcopy gcopy vhv vhv {source.model} w={source.width:g} l={source.length:g} nf={source.fingers}",
             "Vcopy vhv dcopy 1", "", ".control"]
    for state, levels in ((1, ON_LEVELS), (0, OFF_LEVELS)):
        for level in levels:
            lines += [f"alterparam state = {state}", f"alterparam step = {level}", "reset", "op",
                      f"print v(row) v(col) {voltages}", f"print {probes}"]
    # the knee: where the current falls below the given part of the saturated line through 0.8 V and 1 V
    lines += ["alterparam state = 1", "alterparam step = 9", "reset", "dc vcopy 0.005 1 0.005",
              "let copy = abs(i(vcopy))", "let slope = (copy[199] - copy[159]) / 0.2",
              "let vsd = v(vhv) - v(dcopy)", "let line = copy[199] + slope * (vsd - 1)",
              "let ratio = copy / line",
              f"meas dc m_vsd when ratio={fraction:g} cross=1", "let source_vsd_v = m_vsd", "print source_vsd_v",
              ".endc", ".end", ""]
    return "\n".join(lines), cell


def headroom(kit, sizes, name, log, cell, loop):
    """H1 to H6 of one point from the headroom run and the loop bench's figures."""
    from grats.circuits import driver
    from grats.driver_benches import printed_series

    point = sizes["points"][name]
    table = kit.SIZE["driver"]
    budget = sizes["budget"]
    devices = {device.name: device for device in cell.devices}
    nets = [net for net in driver_nets(cell) if net != "vss"]
    names = ["v(row)", "v(col)"] + [f"v({node_of(net)})" for net in nets]
    probes = [probe(kit, devices[device], parameter) for device in WATCHED for parameter in PARAMETERS]
    states = len(ON_LEVELS) + len(OFF_LEVELS)
    series = printed_series(log, [(tuple(names + probes), states), (("source_vsd_v",), 1)])

    def volts(net, k):
        return 0.0 if net == "vss" else series[f"v({node_of(net)})"][k]

    def parameter(device, key, k):
        return abs(series[probe(kit, devices[device], key)][k])

    on = range(len(ON_LEVELS))
    off = range(len(ON_LEVELS), states)
    vsig_max, vsig_min = 0.9 * point["vdd"], 0.1 * point["vdd"]
    top, bottom = len(ON_LEVELS) - 1, 0

    # H1: node a below the source's compliance at the top of the range
    offset_top = abs(volts("c", top) - volts("mid", top))
    v_ls = [volts("a", k) - volts("c", k) for k in on]
    vsd = series["source_vsd_v"][0]
    h1 = vsig_max + offset_top + max(v_ls) + vsd
    i_ls = [parameter("Mils", "id", k) for k in on]

    # H2: the pairs that serve each level, with their devices saturated
    def saturation(devices_of_pair, k):
        return min(parameter(device, "vds", k) - parameter(device, "vdsat", k) for device in devices_of_pair)

    pairs = {"p": ("Mtp", "Mpc", "Mpm"), "n": ("Mtn", "Mnc", "Mnm")}
    served, h2_margin = [], math.inf
    for k in on:
        margins = {pair: saturation(members, k) for pair, members in pairs.items()}
        serving = [pair for pair, margin in margins.items() if margin > 0]
        served.append("".join(sorted(serving)) or "-")
        h2_margin = min(h2_margin, max(margins.values()))

    # H3: the output reaches the bottom while sinking I_LS, and the loop gain
    offset_bottom = abs(volts("c", bottom) - volts("mid", bottom))

    # H4: gate stress of the series pair; H5: an OFF cell holds drv1 at vss
    stress = [volts("drv1", k) - min(series["v(row)"][k], volts("mid", k), series["v(col)"][k]) for k in on]
    off_drv1 = max(abs(volts("drv1", k)) for k in off)

    # H6: every terminal pair of every driver device, ON and OFF
    rating = driver.ratings(kit)
    classes = {"lv": (kit.SWITCH, kit.PMOS, getattr(kit, "LVT_NMOS", kit.SWITCH)), "hv": (kit.HV_NMOS, kit.HV_PMOS)}
    worst = {label: (math.inf, None, None) for label in classes}
    for device in cell.devices:
        label = next(label for label, models in classes.items() if device.model in models)
        terminals = [device.drain.name, device.gate.name, device.source.name, device.bulk.name]
        for k in range(states):
            values = [volts(net, k) for net in terminals]
            margin = rating[device.model] - (max(values) - min(values))
            if margin < worst[label][0]:
                worst[label] = (margin, device.name, "ON" if k in on else "OFF")

    return {
        "h1_v": h1, "h1_margin_v": point["vhv"] - h1, "h1_required": bool(point["h1"]),
        "offset_top_v": offset_top, "v_ls_max_v": max(v_ls), "v_ls_v": v_ls, "source_vsd_v": vsd,
        "i_ls_a": i_ls, "i_ls_sag": (max(i_ls) - min(i_ls)) / max(i_ls),
        "node_a_v": [volts("a", k) for k in on],
        "h2_served": served, "h2_margin_v": h2_margin, "h2_covered": "-" not in served,
        "h3_offset_bottom_v": offset_bottom, "h3_offset_margin_v": budget["follower_offset_v"] - offset_bottom,
        "h3_gain_min_db": loop["gain_min_db"], "h3_gain_margin_db": loop["gain_margin_db"],
        "h3_handover_v": list(loop["handover_v"]), "h3_handover_gain_db": loop["handover_gain_min_db"],
        "phase_margin_min_deg": loop["margin_min_deg"], "unity_max_hz": loop["unity_max_hz"],
        "h4_v": max(stress), "h4_margin_v": budget["h4_v"] - max(stress),
        "h5_v": off_drv1, "h5_margin_v": table["off_drv1_max_v"] - off_drv1,
        "loop_disagreements": loop["disagreements"],
        "h6_margin_v": min(worst["lv"][0], worst["hv"][0]),
        "h6_lv_margin_v": worst["lv"][0], "h6_lv_device": f"{worst['lv'][1]} {worst['lv'][2]}",
        "h6_hv_margin_v": worst["hv"][0], "h6_hv_device": f"{worst['hv'][1]} {worst['hv'][2]}",
    }


def check_driver(kit, sizes, folder, jobs):
    """H table at every point: the headroom deck and the loop bench, at most three ngspice runs at once."""
    from concurrent.futures import ThreadPoolExecutor

    from grats import driver_benches, ngspice

    folder = Path(folder)
    limit = kit.SIZE["driver"]["loop_gain_min_db"]
    fraction = kit.SIZE["driver"]["source_fraction"]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, driver_benches.JOBS))) as pool:
        runs = {}
        for name in sizes["points"]:
            deck, cell = headroom_deck(kit, sizes, name, fraction)
            runs[name] = (pool.submit(ngspice.run, deck, folder / f"headroom_{name}", kit, 900), cell,
                          pool.submit(driver_benches.run_point, "loop", kit, sizes, name, folder / f"loop_{name}"))
        found = {}
        for name, (headroom_run, cell, loop_run) in runs.items():
            loop = driver_benches.loop_figures(loop_run.result(), limit)
            found[name] = headroom(kit, sizes, name, headroom_run.result(), cell, loop)
    return found


# input stages compared where each lone pair is weakest: the top at vhv minimum, the bottom when hot
STAGE_POINTS = ("hv_cold", "ss_hot")


def compare_stages(kit, sizes, folder, jobs):
    """Loop gain and offset over the range for a lone PMOS pair, a lone NMOS pair and both."""
    from concurrent.futures import ThreadPoolExecutor

    from grats import driver_benches

    folder = Path(folder)
    names = [name for name in STAGE_POINTS if name in sizes["points"]]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, driver_benches.JOBS))) as pool:
        runs = {(name, pairs): pool.submit(driver_benches.run_point, "loop", kit, sizes, name,
                                           folder / f"stage_{pairs}_{name}", pairs)
                for name in names for pairs in ("p", "n")}
        found = {}
        for (name, pairs), run in runs.items():
            series = run.result()
            found.setdefault(name, {})[pairs] = {
                "loop_gain_db": series["loop_gain_db"], "offset_v": series["offset_v"],
                "saturation_v": series[f"pair_{pairs}_sat_v"], "h2_margin_v": min(series[f"pair_{pairs}_sat_v"]),
                "gain_min_db": min(series["sweep_gain_db"] + series["loop_gain_db"]),
                "offset_max_v": max(abs(value) for value in series["offset_v"])}
    return found


def stages_report(found, headroom, limit_db, offset_v):
    lines = [f"  input stages compared (loop gain against {limit_db:g} dB, |V(c) - V(mid)| against "
             f"{offset_v * 1e3:g} mV, over the nine levels and the fine sweep)",
             f"  {'point':<8} {'stage':<14} {'H2 m (V)':>9} {'gain min':>9} {'offset max':>11}  verdict"]
    for name, stages in found.items():
        for pairs, label in (("p", "PMOS pair"), ("n", "NMOS pair")):
            row = stages[pairs]
            misses = [label for label, missed in (("H2", row["h2_margin_v"] < 0),
                                                  ("H3", row["gain_min_db"] < limit_db
                                                   or row["offset_max_v"] > offset_v)) if missed]
            verdict = f"misses {', '.join(misses)}" if misses else "meets H2, H3"
            lines.append(f"  {name:<8} {label:<14} {row['h2_margin_v']:9.3f} {row['gain_min_db']:8.1f}  "
                         f"{row['offset_max_v'] * 1e3:9.1f}m  {verdict}")
        both = headroom[name]
        met = both["h3_gain_margin_db"] >= 0 and both["h2_covered"] and both["h2_margin_v"] >= 0
        lines.append(f"  {name:<8} {'complementary':<14} {both['h2_margin_v']:9.3f} {both['h3_gain_min_db']:8.1f}  "
                     f"{max(both['offset_top_v'], both['h3_offset_bottom_v']) * 1e3:9.1f}m  "
                     f"{'meets H2, H3' if met else 'misses'}")
    return lines


def h_failures(table):
    """Lines for every H inequality that a point misses; H1 only where the point requires it."""
    lines = []
    for name, row in table.items():
        checks = [("H1", row["h1_margin_v"], row["h1_required"]), ("H2", row["h2_margin_v"], True),
                  ("H3 offset", row["h3_offset_margin_v"], True), ("H3 gain", row["h3_gain_margin_db"], True),
                  ("H4", row["h4_margin_v"], True), ("H5", row["h5_margin_v"], True),
                  ("H6", row["h6_margin_v"], True)]
        lines += [f"{name} {label}: margin {margin:.4g}" for label, margin, required in checks
                  if required and margin < 0]
        if not row["h2_covered"]:
            lines.append(f"{name} H2: a level that no input pair serves")
        lines += [f"{name} loop bench: {line}" for line in row["loop_disagreements"]]
    return lines


def h_report(table):
    lines = ["  driver headroom with the real devices: sums (V) and margins; H3 in dB",
             f"  {'point':<8} {'H1':>6} {'H1 m':>7} {'V_os':>6} {'V_LS':>6} {'Vsd':>6} {'H2 m':>6} {'H3 dB':>6} "
             f"{'H3 m':>6} {'os 10%':>7} {'H4':>6} {'H4 m':>6} {'H5':>8} {'H6 m lv':>8} {'H6 m hv':>8}"]
    for name, row in table.items():
        mark = "" if row["h1_required"] else "*"
        lines.append(f"  {name:<8} {row['h1_v']:6.3f} {row['h1_margin_v']:6.3f}{mark:1} "
                     f"{row['offset_top_v'] * 1e3:5.2f}m {row['v_ls_max_v']:6.3f} {row['source_vsd_v']:6.3f} "
                     f"{row['h2_margin_v']:6.3f} {row['h3_gain_min_db']:6.1f} {row['h3_gain_margin_db']:6.1f} "
                     f"{row['h3_offset_bottom_v'] * 1e3:6.2f}m {row['h4_v']:6.3f} {row['h4_margin_v']:6.3f} "
                     f"{row['h5_v']:8.1e} {row['h6_lv_margin_v']:8.3f} {row['h6_hv_margin_v']:8.3f}")
    lines += ["  * H1 not required at this point: V_LS may fall at the top levels", "",
              "  input pairs serving each level (p, n, np both), the hand-over and the worst H6 devices"]
    for name, row in table.items():
        low, high = row["h3_handover_v"]
        lines.append(f"  {name:<8} {' '.join(f'{s:>2}' for s in row['h2_served'])}   hand-over {low:.3f} to "
                     f"{high:.3f} V at {row['h3_handover_gain_db']:.1f} dB or more   {row['h6_lv_device']}, "
                     f"{row['h6_hv_device']}")
    return lines


def driver_report(section):
    currents = section["currents_a"]
    devices = section["devices"]
    lines = [f"  driver          ibias {section['ibias_a'] * 1e6:g} uA into the cell; follower tails "
             f"{currents['Mtp'] * 1e6:g} uA (PMOS pair) and {currents['Mtn'] * 1e6:g} uA (NMOS pair), "
             f"output stage {currents['Mext'] * 1e6:g} uA + I_LS, I_LS {currents['Mils'] * 1e6:g} uA",
             f"  {'':<15} I_LS source {devices['Mils']['w_um']:g}/{devices['Mils']['l_um']:g} um "
             f"({devices['Mils']['nf']} fingers), static vhv current by design "
             f"{section['static_vhv_a'] * 1e6:.1f} uA"]
    return lines
