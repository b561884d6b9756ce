# ============================================================================
# size/__init__.py
# grats size: series, shunt and level-shift sizes from the fits
# ============================================================================

import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from grats import kits
from grats.fit.equations import REPLICA_KEYS, replica_vgs
from grats.size import driver as driver_size
from grats.size import follower as follower_size
from grats.size import equations as eq
from grats.size import mismatch
from grats.size.equations import SizeError, well_geometry
from grats.sizes_file import GENERATOR, ROOT, load_sizes, read_json  # noqa: F401



# ----------------------------------------------------------------------------
# Specification on the command line
# ----------------------------------------------------------------------------

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
NUMBER = r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)"


def frequency(text, option):
    match = re.fullmatch(NUMBER + r"\s*([kKmMgG]?[hH][zZ])", text or "")
    if not match or float(match[1]) <= 0:
        raise SizeError(f"malformed {option} '{text}' (expected a positive frequency such as 400MHz)")
    return float(match[1]) * UNITS[match[2].lower()]


def parse_spec(ron, flat, iso, bw):
    match = re.fullmatch(NUMBER + r"\s*(ohm)?", ron or "")
    if not match or float(match[1]) <= 0:
        raise SizeError(f"malformed --ron '{ron}' (expected a positive resistance in ohm such as 50)")
    ron_ohm = float(match[1])
    match = re.fullmatch(NUMBER + r"%", flat or "")
    if not match or not 0 < float(match[1]) < 100:
        raise SizeError(f"malformed --flat '{flat}' (expected a percentage such as 10%)")
    flat_pct = float(match[1])
    match = re.fullmatch(NUMBER + r"dB@(.+)", iso or "")
    if not match or float(match[1]) <= 0:
        raise SizeError(f"malformed --iso '{iso}' (expected dB at a frequency such as 50dB@100MHz)")
    return {"ron_ohm": ron_ohm, "flatness_pct": flat_pct, "isolation_db": float(match[1]),
            "isolation_hz": frequency(match[2], "--iso"), "bandwidth_hz": frequency(bw, "--bw")}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_kit(kit_name):
    try:
        kit = kits.load(kit_name)
    except kits.KitError as error:
        raise SizeError(str(error)) from None
    if not hasattr(kit, "SIZE"):
        raise SizeError(f"{kit_name}: grats size is not built for this kit yet")
    return kit




def read_limits(kit):
    path = ROOT / kit.LIMITS
    if not path.is_file():
        raise SizeError(f"no limits file {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path} is not readable TOML ({error})") from None
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if "isolation_mid" not in rows or not limits.get("corner"):
        raise SizeError(f"{path} has no corners or no isolation_mid row")
    return limits, rows


def fit_corner_of(fits, process, temp):
    for name, condition in fits["conditions"]["corners"].items():
        if condition["process"] == process and condition["temp_c"] == temp:
            return name
    raise SizeError(f"the fits hold no corner at {process} {temp} C")


def sizing_points(kit, fits, limits):
    """Sign-off corners of the limits file, then the kit's crossings."""
    points = {}
    for corner in limits["corner"]:
        points[corner["name"]] = {"process": corner["process"], "temp": corner["temp"], "vdd": corner["vdd"],
                                  "vhv": corner["params"]["vhv"], "res": corner.get("res"), "h1": True,
                                  "signoff": True}
    for name, crossing in kit.SIZE["crossings"].items():
        points[name] = dict(crossing, res=None, signoff=False)
    for point in points.values():
        point["fit"] = fit_corner_of(fits, point["process"], point["temp"])
    return points


def lines_ohm(kit):
    lines = kit.SIZE["lines"]
    return lines["pitches"] * lines["pitch_um"] / lines["width_um"] * lines["sheet_ohm"]


# ----------------------------------------------------------------------------
# Replica stack
# ----------------------------------------------------------------------------

def pelgrom_sigma(pelgrom, width_um, length_um, fingers, key):
    """Single-device sigma: the single-finger pairs at the finger width, over sqrt(fingers).

    The kit draws one mismatch per instance and scales it with the finger, so
    a wide device of many fingers does not follow A / sqrt(W L) of its total
    area. The single-finger sigma sqrt(W L) is taken along log(W L) and held
    flat past the ends of the table.
    """
    rows = sorted((row for row in pelgrom["sizes"] if row["nf"] == 1), key=lambda row: row["w"] * row["l"])
    if len(rows) < 2:
        raise SizeError("the Pelgrom table holds fewer than two single-finger sizes")
    finger = width_um / fingers
    areas = np.log([row["w"] * row["l"] for row in rows])
    products = [row[key] * math.sqrt(row["w"] * row["l"]) for row in rows]
    product = float(np.interp(math.log(finger * length_um), areas, products))
    return product / math.sqrt(finger * length_um) / math.sqrt(fingers)


def stack_sigma(pelgrom, stack, replica=None, temp_c=27):
    """Vgs sigma of the stack (V). The well on c lets each replica's error raise the Vsb, and so the Vgs, of those
    above; an element sits on its own source, so its error adds alone."""
    single = pelgrom_sigma(pelgrom, stack["width_um"], stack["length_um"], stack["fingers"], "sigma_vgs_mv") * 1e-3
    element = stack.get("element")
    lift = 0.0
    if replica is not None and stack["count"] > 1:
        density = stack["i_ls_a"] / stack["width_um"]
        below = eq.v_ls(replica, dict(stack, count=1, trim_ohm=0.0), temp_c)
        step = 1e-3
        parameters = [replica[k] for k in REPLICA_KEYS]
        lift = float((replica_vgs(density, below + step, temp_c, *parameters)
                      - replica_vgs(density, below - step, temp_c, *parameters)) / (2 * step))
    weights = [(1 + lift) ** (stack["count"] - 1 - k) for k in range(stack["count"])]
    replicas = single * math.sqrt(sum(w * w for w in weights))
    return math.hypot(replicas, element["sigma_v"]) if element else replicas


def tied_replica(fits, points):
    tt = "tt" if "tt" in points else sorted(points)[0]
    return fits["corners"][points[tt]["fit"]]["body_tied"]["replica"]


def element_drop(stack, name):
    """The element's simulated Vgs at a sizing point, 0 for a stack of replicas alone."""
    element = stack.get("element")
    if not element:
        return 0.0
    if name not in element.get("vgs_v", {}):
        raise SizeError(f"the stack's element has no simulated Vgs at {name}")
    return element["vgs_v"][name]


def stack_range(kit, fits, point, stack, name=None):
    """(least, greatest) V_LS over the trim's resistor corners at one point."""
    tied = fits["corners"][point["fit"]]["body_tied"]["replica"]
    tolerance = kit.SIZE["replica"]["trim_tolerance"]
    above = element_drop(stack, name)
    values = [eq.v_ls(tied, stack, point["temp"], factor) + above for factor in (1 - tolerance, 1, 1 + tolerance)]
    return min(values), max(values)


def stack_slope(fits, point, stack, name=None, step=0.01):
    """d V_LS / d ln I_LS of the devices of the stack at one point (V), the trim left out."""
    tied = fits["corners"][point["fit"]]["body_tied"]["replica"]
    bare = dict(stack, trim_ohm=0.0)
    up = eq.v_ls(tied, dict(bare, i_ls_a=stack["i_ls_a"] * (1 + step)), point["temp"])
    down = eq.v_ls(tied, dict(bare, i_ls_a=stack["i_ls_a"] * (1 - step)), point["temp"])
    slope = (up - down) / (2 * step)
    if stack.get("element"):
        if name not in stack["element"].get("slope_v", {}):
            raise SizeError(f"the stack's element has no simulated slope at {name}")
        slope += stack["element"]["slope_v"][name]
    return slope


def judge_stack(kit, fits, points, budget, stack, source):
    """Figures of one candidate stack, or None where it breaks H1, H4 or its sigma budget."""
    if stack_sigma(fits["mismatch"], stack, tied_replica(fits, points)) > budget["stack_sigma_v"]:
        return None
    found = {}
    for name, point in points.items():
        low, high = stack_range(kit, fits, point, stack, name)
        room = eq.h1_room(point, budget, source)
        if point["h1"] and high > room - budget["h1_margin_v"]:
            return None
        if high + budget["follower_offset_v"] > budget["h4_v"]:
            return None
        found[name] = (low, high, room)
    return found


def static_without_source(kit):
    """Static vhv current of the driver by design, less I_LS: the reference mirror, the tails and the output stage."""
    table = kit.SIZE["driver"]
    unit = driver_size.unit_currents(table, table["ibias_a"])
    current = {name: unit[role] * count for name, (role, count) in table["mirrors"].items()}
    return current["Mbn1"] + current["Mtp"] + 2 * current["Mtn"] + current["Mext"]


def whole_units(kit, current):
    """True where I_LS is a whole number of the I_LS source's PMOS units."""
    table = kit.SIZE["driver"]
    ratio = current / driver_size.unit_currents(table, table["ibias_a"])["hv_p"]
    return round(ratio) >= 1 and math.isclose(ratio, round(ratio), rel_tol=1e-6)


MID_LEVEL = 4       # index of 50% of vdd among the nine levels


def chain_sigma(fits, budget, stack, name):
    """The I_LS chain's term of V_LS at a point (V): its current sigma through the stack's slope, and any trim's
    I_LS * R at the trim's own current sigma."""
    point = fits["points"][name]
    return math.hypot(budget["i_ls_current_sigma"] * stack_slope(fits, point, stack, name),
                      stack["i_ls_a"] * stack["trim_ohm"] * budget["i_ls_sigma"])


def drive_sigma(fits, budget, stack, series_width, name):
    """One-sigma drive error of a path at a point (V): stack, I_LS chain, follower and series pair."""
    pelgrom = fits["mismatch"]
    width, fingers = series_width_fingers(series_width, fits)
    series = pelgrom_sigma(pelgrom, width, fits["switch_length"], fingers, "sigma_vgs_mv") * 1e-3 / math.sqrt(2)
    chain = chain_sigma(fits, budget, stack, name)
    terms = {"replica_stack": stack_sigma(pelgrom, stack, tied_replica(fits, fits["points"])),
             "i_ls_chain": chain, "follower": budget["follower_v"], "series_pair": series}
    return math.sqrt(sum(value * value for value in terms.values())), terms


def series_width_fingers(width_um, fits):
    fingers = max(1, math.ceil(width_um / fits["finger_um"] - 1e-9))
    return fingers * fits["finger_um"], fingers


def binding_sensitivity(fits, points, budget, found):
    """Largest Ron sensitivity to the drive (per V) over the sign-off corners at 50% of vdd, and its corner."""
    worst = None
    for name, point in points.items():
        if not point["signoff"]:
            continue
        low, _, _ = found[name]
        drive = level_drives(point, budget, low)[MID_LEVEL][1]
        value = eq.ron_sensitivity(fits["corners"][point["fit"]]["triode_table"], drive)
        if worst is None or value > worst[0]:
            worst = (value, name)
    return worst


def element_sizes(kit):
    """The stack elements that the kit offers, each in its own well on its source."""
    offered = kit.SIZE["replica"].get("elements")
    if not offered:
        return []
    return [{"model": offered["model"], "width_um": width, "length_um": length, "fingers": fingers}
            for width, length, fingers in offered["sizes"]]


def element_sigma(element):
    """The element's Vth sigma (V) from the kit's own term, as drawn finger by finger."""
    from grats import spread
    from grats.model import Device, Net

    net = Net("x")
    device = Device("E", element["model"], net, net, net, net, element["width_um"], element["length_um"],
                    element["fingers"])
    return spread.kit_sigmas([device])["E"]


def simulate_elements(kit, points, folder, jobs):
    """Vgs and slope of every element at every sizing point and every I_LS of the grid, from ngspice."""
    from concurrent.futures import ThreadPoolExecutor

    from grats import ngspice
    from grats.size import decks

    currents = kit.SIZE["replica"]["currents_a"]
    elements = element_sizes(kit)
    work = [(k, name) for k in range(len(elements)) for name in points]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        logs = list(pool.map(lambda job: ngspice.run(decks.element_deck(kit, elements[job[0]], points[job[1]],
                                                                        currents),
                                                     Path(folder) / f"element_{job[0]}" / job[1], kit, 300), work))
    table = [dict(element, sigma_v=element_sigma(element), points={}) for element in elements]
    for (k, name), log in zip(work, logs):
        table[k]["points"][name] = decks.element_values(log, currents)
    return table


def element_at(entry, current):
    """One element of the simulated table at one I_LS, as a stack holds it."""
    try:
        values = {name: by_current[current] for name, by_current in entry["points"].items()}
    except KeyError:
        raise SizeError(f"the element was not simulated at {current:g} A") from None
    return {"model": entry["model"], "width_um": entry["width_um"], "length_um": entry["length_um"],
            "fingers": entry["fingers"], "sigma_v": entry["sigma_v"],
            "vgs_v": {name: value[0] for name, value in values.items()},
            "slope_v": {name: value[1] for name, value in values.items()}}


def element_label(stack):
    element = stack.get("element")
    return f"{element['width_um']:g}/{element['length_um']:g}" if element else "-"


def choose_stack(kit, fits, points, budget, ron_limit, elements=()):
    """The stack whose path sigma of Ron (sensitivity times drive sigma) is least at the corner where it is largest.

    A candidate is a stack of replicas, or one replica under an element of the simulated table. It must hold H1,
    H4, its sigma budget, a whole number of I_LS source units and the driver's static current within its share of
    the driver_current row; ties go to the narrower series pair.
    """
    grid = kit.SIZE["replica"]
    finger = kit.SIZE["finger_um"]
    room_a = budget["driver_current_a"] * budget["driver_current_share"] - static_without_source(kit)
    fits = dict(fits, points=points, finger_um=finger)
    forms = [(None, count) for count in grid["counts"]] + [(entry, 1) for entry in elements]
    ranked, tried = [], 0
    for source in ("cascoded", "simple"):
        for element, count in forms:
            for fingers in grid["fingers"]:
                for current in grid["currents_a"]:
                    for trim in grid["trims_ohm"]:
                        stack = {"count": count, "fingers": fingers, "finger_um": finger,
                                 "width_um": fingers * finger, "length_um": kit.SWITCH_LENGTH_MIN,
                                 "i_ls_a": current, "trim_ohm": trim, "source": source}
                        if element is not None:
                            stack["element"] = element_at(element, current)
                        tried += 1
                        if current > room_a * (1 + 1e-9) or not whole_units(kit, current):
                            continue
                        found = judge_stack(kit, fits, points, budget, stack, source)
                        if found is None:
                            continue
                        try:
                            widths = series_widths(fits, points, budget, found, ron_limit)
                        except SizeError:
                            continue    # drive off the Ron*W table: no Ron known, so not a candidate
                        needed = max(widths[name] for name in ron_points(points))
                        sensitivity, corner = binding_sensitivity(fits, points, dict(budget, source=source), found)
                        sigma, terms = drive_sigma(fits, budget, stack, needed, corner)
                        path_pct = sensitivity * sigma * 100
                        score = (-round(path_pct, 4), -round(needed, 1), source == "cascoded", -trim,
                                 -count * stack["width_um"], -current)
                        ranked.append((score, stack, found, {
                            "count": count, "element": element_label(stack), "width_um": stack["width_um"],
                            "i_ls_a": current, "trim_ohm": trim,
                            "source": source, "corner": corner, "v_ls_v": found[corner][0],
                            "sensitivity_per_10mv_pct": sensitivity * 1e-2 * 100, "drive_sigma_v": sigma,
                            "stack_sigma_v": terms["replica_stack"], "chain_sigma_v": terms["i_ls_chain"],
                            "path_sigma_pct": path_pct,
                            "series_needed_um": needed,
                            "h1_margin_min_v": min(found[name][2] - found[name][1] for name, point in points.items()
                                                   if point["h1"])}))
    if not ranked:
        raise SizeError(f"no replica stack of {tried} candidates meets H1, H4, its sigma budget and the current "
                        f"share of {room_a * 1e6:.1f} uA for I_LS")
    ranked.sort(key=lambda item: item[0], reverse=True)
    _, stack, found, _ = ranked[0]
    compared = [entry for _, _, _, entry in ranked[:STACKS_PRINTED]]
    # and the best of every form that the first ones leave out
    forms_shown = {(entry["count"], entry["element"]) for entry in compared}
    for _, _, _, entry in ranked:
        if (entry["count"], entry["element"]) not in forms_shown:
            forms_shown.add((entry["count"], entry["element"]))
            compared.append(entry)
    return dict(stack, candidates=tried, passing=len(ranked)), found, compared


STACKS_PRINTED = 8


# ----------------------------------------------------------------------------
# Series and shunt
# ----------------------------------------------------------------------------

def top_drive(point, budget, low, room):
    """Gate drive of the series pair at the top level: V_LS, cut by the source's compliance, less the follower offset."""
    return eq.drive_at_top(low, room) - budget["follower_offset_v"]


def ron_points(points):
    """Where the Ron limit must hold: the sign-off corners and vdd at its maximum with vhv at its minimum."""
    return [name for name, point in points.items() if point["signoff"] or point.get("ron")]


def series_widths(fits, points, budget, ranges, ron_limit, body_tied=True):
    widths = {}
    for name, point in points.items():
        low, _, room = ranges[name]
        triode = fits["corners"][point["fit"]]["triode_table"]
        vsb = 0.0 if body_tied else 0.9 * point["vdd"]
        widths[name] = eq.width_needed(triode, top_drive(point, budget, low, room), vsb, budget, ron_limit)
    return widths


def solve_series(kit, fits, points, budget, ranges, ron_limit):
    widths = series_widths(fits, points, budget, ranges, ron_limit)
    worst_name, needed = eq.worst({name: widths[name] for name in ron_points(points)})
    fingers, finger = eq.fingers_for(needed, kit.SIZE["finger_um"], True)
    return {"width_um": round(fingers * finger, 3), "fingers": fingers, "finger_um": finger,
            "length_um": kit.SWITCH_LENGTH_MIN, "needed_um": needed, "worst": worst_name, "needed_by": widths}


def off_coupling(kit, fits, point, width_um, body_tied):
    drain = fits["corners"][point["fit"]]["off_caps"]["drain"]
    level = 0.1 * point["vdd"]
    return eq.coupling_row_mid(drain, width_um, level, kit.SIZE["wiring_row_mid_f_per_um"], body_tied)


def shunt_ron_w(fits, point):
    triode = fits["corners"][point["fit"]]["triode_table"]
    return eq.ron_w_at(triode, point["vdd"], 0.0)


def solve_shunt(kit, fits, points, budget, series_width, iso_mid_db, frequency_hz, body_tied=True):
    """Smallest shunt that holds mid the margin below the isolation_mid row at every point."""
    target = 10 ** (-(iso_mid_db + budget["mid_margin_db"]) / 20)
    needed = {}
    for name, point in points.items():
        coupling = off_coupling(kit, fits, point, series_width, body_tied)
        x = target / math.sqrt(1 - target * target)
        shunt_max = x / (2 * math.pi * frequency_hz * coupling)
        needed[name] = shunt_ron_w(fits, point) / shunt_max
    worst_name, width = eq.worst(needed)
    fingers, finger = shunt_fingers(width, kit.SIZE["finger_bin_um"])
    return {"width_um": round(fingers * finger, 3), "fingers": fingers, "finger_um": finger,
            "length_um": kit.SWITCH_LENGTH_MIN, "needed_um": width, "worst": worst_name, "needed_by": needed}


def shunt_fingers(width_um, bin_um, grid_um=0.005):
    """(even finger count, finger width) of least total width reaching width_um with every finger in bin_um.

    The kit bins its models by finger width, and the Ron*W table is fitted at a finger of the bin
    (low, high): a finger outside it has another Ron*W, so the shunt's fingers stay within the bin, a
    little wider than needed where no even count fits the bin exactly. A tie goes to fewer fingers.
    """
    low, high = bin_um
    if width_um <= 0 or not 0 < low < high:
        raise SizeError("a shunt width and a finger bin must be positive")
    found = []
    for fingers in range(2, 2 * math.ceil(width_um / low / 2) + 1, 2):
        finger = max(low, math.ceil(width_um / fingers / grid_um - 1e-9) * grid_um)
        if finger < high - 1e-9:
            found.append((round(fingers * finger, 6), fingers, round(finger, 3)))
    if not found:
        raise SizeError(f"no even finger count draws {width_um:g} um with fingers from {low:g} to {high:g} um")
    _, fingers, finger = min(found)
    return fingers, finger




# ----------------------------------------------------------------------------
# Figures per point
# ----------------------------------------------------------------------------

def level_drives(point, budget, stack_low):
    """(level, gate drive) over the nine levels: V_LS, cut where node a meets the source's compliance, less V_os."""
    offset, vsd = budget["follower_offset_v"], budget["source_vsd_v"][budget["source"]]
    return [(level, float(eq.gate_drive(level, stack_low, point["vhv"], offset, vsd)))
            for level in eq.levels(point["vdd"])]


def junction_at(drain, width_um, reverse_v):
    junction = drain["junction"]
    return width_um * float(eq.junction_cap(reverse_v, junction["cj0_f_per_um"], junction["pb_v"], junction["m"]))


def overlap_at(drain, width_um, level):
    return width_um * float(np.interp(level, drain["levels_v"], drain["overlap_f_per_um"]))


def point_figures(kit, fits, point, budget, stack_low, room, series, shunt, spec):
    triode = fits["corners"][point["fit"]]["triode_table"]
    drain = fits["corners"][point["fit"]]["off_caps"]["drain"]
    vdd, width, narrow = point["vdd"], series["width_um"], shunt["width_um"]
    channel = {f"{level:.4f}": 2 * eq.ron_w_at(triode, drive, 0.0) / width
               for level, drive in level_drives(point, budget, stack_low)}
    ron = {level: value + budget["contacts_ohm"] + budget["lines_ohm"] for level, value in channel.items()}
    top = min(stack_low, room) - budget["follower_offset_v"]

    # OFF cell with its ports at 10% of vdd, mid held at 0 V by the shunt
    low = 0.1 * vdd
    coupling = off_coupling(kit, fits, point, width, True)
    shunt_ohm = shunt_ron_w(fits, point) / narrow
    c_mid_off = junction_at(drain, narrow, 0.0) + overlap_at(drain, 2 * width + narrow, 0.0)
    iso_mid, iso = eq.off_figures(spec["isolation_hz"], shunt_ohm, coupling, c_mid_off, overlap_at(drain, width, low),
                                  kit.SIZE["wiring_row_col_f"])

    # ON cell at half of vdd, the gates following mid, the well junction on mid
    well = well_geometry(kit, series)
    junction = eq.well_junction_at(kit.SIZE["well_junction"], point["process"], point["temp"])
    c_well = eq.well_junction_f(well["area_um2"], well["perimeter_um"], junction, 0.5 * vdd)
    # the junction of each port's diffusion bridges it to mid (the body); its overlap and its half of the
    # channel's charge couple it to the series gates, which follow mid
    c_bridge = junction_at(drain, width, 0.0)
    c_gate = overlap_at(drain, width, 0.0) + width * series["length_um"] * kit.SIZE["cox_f_per_um2"] / 2
    c_mid_on = c_well + junction_at(drain, narrow, 0.5 * vdd) + overlap_at(drain, narrow, 0.5 * vdd)
    c_ground = kit.SIZE["wiring_ground_f_per_um"] * width
    channel_top = 2 * eq.ron_w_at(triode, top, 0.0) / width
    return {
        "v_ls_v": stack_low, "h1_room_v": room, "drive_top_v": top,
        "ron_ohm": ron, "ron_max_ohm": max(ron.values()), "channel_ohm": channel,
        "flatness_pct": eq.flatness_pct(list(ron.values())),
        "coupling_row_mid_f": coupling, "shunt_ohm": shunt_ohm, "isolation_mid_db": iso_mid, "isolation_db": iso,
        "c_well_f": c_well, "c_bridge_f": c_bridge, "c_gate_f": c_gate, "c_mid_on_f": c_mid_on, "c_row_f": c_ground,
        "bandwidth_hz": eq.on_bandwidth_hz(channel_top, c_bridge, c_mid_on, c_ground, c_gate),
    }


# ----------------------------------------------------------------------------
# Mismatch statistic
# ----------------------------------------------------------------------------

def mismatch_terms(fits, budget, stack, series, replica, chain):
    pelgrom = fits["mismatch"]
    width, length, fingers = series["width_um"], series["length_um"], series["fingers"]
    pair = pelgrom_sigma(pelgrom, width, length, fingers, "sigma_vgs_mv") * 1e-3 / math.sqrt(2)
    pair_ron = pelgrom_sigma(pelgrom, width, length, fingers, "sigma_ron_pct") / 100 / math.sqrt(2)
    terms = {"replica_stack": stack_sigma(pelgrom, stack, replica), "i_ls_source": chain,
             "follower": budget["follower_v"], "series_pair": pair}
    return terms, pair_ron


def mismatch_row(fits, budget, stack, series, points, name, drive, repeats=2000):
    point = points[name]
    chain = chain_sigma(dict(fits, points=points), budget, stack, name)
    terms, pair_ron = mismatch_terms(fits, budget, stack, series, fits["corners"][point["fit"]]["body_tied"]["replica"],
                                     chain)
    triode = fits["corners"][point["fit"]]["triode_table"]
    first = mismatch.nonlinear(triode, drive, terms, pair_ron, budget["nominal_spread"], repeats=repeats)
    sensitivity = eq.ron_sensitivity(triode, drive)
    second, sigma = mismatch.linear(sensitivity, terms, pair_ron, budget["nominal_spread"], repeats=repeats)
    return {"terms_v": terms, "series_pair_ron_rel": pair_ron,
            "follower_for_row_v": follower_for_row(triode, drive, terms, pair_ron, budget, repeats), "sensitivity_per_10mv_pct": sensitivity * 0.01 * 100,
            "sigma_path_pct": sigma * 100, "statistic": first, "second": second,
            "disagreements": mismatch.agree(first, second), "repeats": repeats, "samples": 40}


def follower_for_row(triode, drive, terms, pair_ron, budget, repeats, limit_pct=5.0):
    """Largest follower offset sigma (V) that holds the 95th percentile of the statistic at the limit."""
    def p95(sigma):
        return mismatch.nonlinear(triode, drive, dict(terms, follower=sigma), pair_ron, budget["nominal_spread"],
                                  repeats=repeats)["p95_pct"]

    low, high = 0.0, 5e-3
    if p95(low) > limit_pct:
        return 0.0
    for _ in range(12):
        middle = (low + high) / 2
        low, high = (middle, high) if p95(middle) <= limit_pct else (low, middle)
    return low


# ----------------------------------------------------------------------------
# Whole solve
# ----------------------------------------------------------------------------

def solve(kit, fits, spec, limits, rows, elements=()):
    budget = dict(kit.SIZE["budget"], lines_ohm=lines_ohm(kit))
    if "driver_current" not in rows or "max" not in rows["driver_current"]:
        raise SizeError("the limits hold no driver_current row with a max")
    budget["driver_current_a"] = float(rows["driver_current"]["max"]) * 1e-6
    if "mismatch" not in fits:
        raise SizeError("the fits hold no Pelgrom table (mismatch); run grats fit first")
    fits = dict(fits, switch_length=kit.SWITCH_LENGTH_MIN)
    points = sizing_points(kit, fits, limits)
    stack, ranges, compared = choose_stack(kit, fits, points, budget, spec["ron_ohm"], elements)
    budget["source"] = stack["source"]
    series = solve_series(kit, fits, points, budget, ranges, spec["ron_ohm"])
    iso_mid_db = rows["isolation_mid"]["min"]
    shunt = solve_shunt(kit, fits, points, budget, series["width_um"], iso_mid_db, spec["isolation_hz"])

    figures = {name: point_figures(kit, fits, point, budget, ranges[name][0], ranges[name][2], series, shunt, spec)
               for name, point in points.items()}
    for name, point in points.items():
        low, high, room = ranges[name]
        figures[name]["v_ls_high_v"] = high
        figures[name]["h1_v"] = 0.9 * point["vdd"] + budget["follower_offset_v"] + high \
            + budget["source_vsd_v"][stack["source"]]
        figures[name]["h1_margin_v"] = room - high
        figures[name]["h4_v"] = high + budget["follower_offset_v"]
        figures[name]["h4_margin_v"] = budget["h4_v"] - figures[name]["h4_v"]

    tt = "tt" if "tt" in points else sorted(points)[0]
    row = mismatch_row(fits, budget, stack, series, points, tt, figures[tt]["drive_top_v"])
    return {"spec": spec, "fits_mismatch": fits["mismatch"],
            "points": points, "budget": budget, "stack": stack, "series": series, "shunt": shunt,
            "well": well_geometry(kit, series), "figures": figures, "mismatch": row,
            "comparison": bulk_comparison(kit, fits, points, budget, ranges, spec, iso_mid_db, series),
            "stack_comparison": compared}


def bulk_comparison(kit, fits, points, budget, ranges, spec, iso_mid_db, series):
    """Body tied against bulk on vss: width needed, device flatness with the stack, isolation_mid with the solved shunt."""
    found = {}
    for body_tied, label in ((True, "body_tied"), (False, "bulk_on_vss")):
        widths = series_widths(fits, points, budget, ranges, spec["ron_ohm"], body_tied)
        shunt = solve_shunt(kit, fits, points, budget, series["width_um"], iso_mid_db, spec["isolation_hz"], body_tied)
        rows = {}
        for name, point in points.items():
            if not (point["signoff"] or name.startswith("hv_")):
                continue
            triode = fits["corners"][point["fit"]]["triode_table"]
            low, _, room = ranges[name]
            values = [eq.ron_w_at(triode, drive, 0.0 if body_tied else level)
                      for level, drive in level_drives(point, budget, low)]
            coupling = off_coupling(kit, fits, point, series["width_um"], body_tied)
            shunt_ohm = shunt_ron_w(fits, point) / shunt["width_um"]
            rows[name] = {"width_um": widths[name], "flatness_pct": eq.flatness_pct(values),
                          "isolation_mid_db": eq.to_db(eq.mid_ratio(coupling, shunt_ohm, spec["isolation_hz"])),
                          "shunt_um": shunt["width_um"]}
        found[label] = rows
    return found


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def command_line(kit_name, ports, ron, flat, iso, bw):
    return f"grats size --kit {kit_name} --ports {ports} --ron {ron} --flat {flat} --iso {iso} --bw {bw}"


def document(kit, spec, solved, checks, command):
    return {"generator": GENERATOR, "command": command, "kit": kit.NAME, "spec": spec,
            "budget": solved["budget"], "replica": solved["stack"], "series": solved["series"],
            "shunt": solved["shunt"], "well": solved["well"], "points": solved["points"],
            "figures": solved["figures"], "mismatch": solved["mismatch"], "comparison": solved["comparison"],
            "driver": solved["driver"], "stack_comparison": solved["stack_comparison"],
            "matched_drive": solved["matched_drive"], "checks": checks}




# ----------------------------------------------------------------------------
# ngspice checks
# ----------------------------------------------------------------------------

CHECK_LIMIT = 0.10
# the stack check draws the replicas finger by finger, as extraction gives them, in 200 instances over five seeds,
# because 40 instances leave 11% of sampling error on a sigma that the check holds to 10%
STACK_SEEDS = tuple(range(7, 12))
SWEEP_LIMIT = 0.05


def relative(equation, simulated):
    return abs(equation - simulated) / abs(simulated) if simulated else math.inf


def run_checks(kit, solved, folder, jobs):
    """The solved point in ngspice at every point, the stack's mismatch and the width sweep at the worst corner."""
    from concurrent.futures import ThreadPoolExecutor

    from grats import ngspice
    from grats.fit import mismatch as pairs
    from grats.size import decks

    folder = Path(folder)
    points, figures, series = solved["points"], solved["figures"], solved["series"]
    stack = solved["stack"]
    worst_name = series["worst"]
    worst = points[worst_name]
    channel_room = eq.channel_budget(solved["budget"], solved["spec"]["ron_ohm"])
    widths = [series["width_um"] * (0.90 + 0.02 * k) for k in range(11)]
    drive = figures[worst_name]["drive_top_v"]
    drives = [drive - 0.02, drive, drive + 0.02]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(ngspice.run, decks.point_deck(kit, solved, name, point, figures[name]),
                                  folder / name, kit, 600)
                for name, point in points.items()}
        sweep = pool.submit(ngspice.run, decks.sweep_deck(kit, solved, worst, widths, drives), folder / "sweep", kit,
                            600)
        spread = pool.submit(pairs.stack_sigma, kit, folder / "stack", stack["width_um"], stack["fingers"],
                             stack["length_um"], stack["count"], stack["i_ls_a"], seeds=STACK_SEEDS, apart=True,
                             jobs=min(jobs, len(STACK_SEEDS)), element=stack.get("element"))
        logs = {name: future.result() for name, future in runs.items()}
        sweep_log, spread = sweep.result(), spread.result()

    rows = []
    for name, log in logs.items():
        simulated = ngspice.printed(log, ["v_ls", "channel", "isolation_mid", "bandwidth"])
        found = figures[name]
        channel = found["channel_ohm"][f"{0.9 * points[name]['vdd']:.4f}"]
        pairs_of = [("v_ls_v", found["v_ls_v"], simulated["v_ls"]),
                    ("channel_ohm", channel, simulated["channel"]),
                    ("isolation_mid_ratio", 10 ** (-found["isolation_mid_db"] / 20),
                     10 ** (-simulated["isolation_mid"] / 20)),
                    ("bandwidth_hz", found["bandwidth_hz"], simulated["bandwidth"])]
        for quantity, equation, value in pairs_of:
            rows.append({"point": name, "quantity": quantity, "equation": equation, "ngspice": value,
                         "difference": relative(equation, value)})
    sigma = solved["mismatch"]["terms_v"]["replica_stack"]
    rows.append({"point": "tt_mm", "quantity": "stack_sigma_v", "equation": sigma,
                 "ngspice": spread["sigma_mv"] * 1e-3, "difference": relative(sigma, spread["sigma_mv"] * 1e-3)})

    names = [f"ron_{i}_{j}" for i in range(len(widths)) for j in range(len(drives))]
    swept = ngspice.printed(sweep_log, names)
    column = [swept[f"ron_{i}_1"] for i in range(len(widths))]
    smallest = decks.smallest_passing(widths, column, channel_room)
    return {"rows": rows, "over": [row for row in rows if row["difference"] > CHECK_LIMIT],
            "sweep": {"point": worst_name, "widths_um": widths, "drives_v": drives,
                      "ron_ohm": [[swept[f"ron_{i}_{j}"] for j in range(len(drives))] for i in range(len(widths))],
                      "channel_limit_ohm": channel_room, "smallest_passing_um": smallest,
                      "solved_um": series["needed_um"],
                      "difference": None if smallest is None else relative(series["needed_um"], smallest)}}


# ----------------------------------------------------------------------------
# Matched drive: linearised sigmas, sensitivity and the pair they predict
# ----------------------------------------------------------------------------

MATCHED_POINTS = ("tt", "ss_hot")       # where the mc bench runs the pair
PAIR_LEVELS = (0, 4, 8)                  # 10%, 50% and 90% of vdd among the nine levels
SHOWN_MV = 0.05                          # devices that move a figure less than this are not printed
NOISE_MV = 1e-3


def level_sensitivities(fits, points, budget, figures):
    """Ron sensitivity to the drive at 10, 50 and 90% of vdd, percent per 10 mV, at every point."""
    found = {}
    for name, point in points.items():
        triode = fits["corners"][point["fit"]]["triode_table"]
        drives = level_drives(point, budget, figures[name]["v_ls_v"])
        found[name] = [eq.ron_sensitivity(triode, drives[k][1]) * 1e-2 * 100 for k in PAIR_LEVELS]
    return found


def pair_prediction(linear, sensitivity_10mv, series_v, series_ron_rel):
    """3 sigma of the pair's difference at 10, 50 and 90% of vdd from the linearised drive sigmas."""
    from grats import pair

    values = []
    for k, suffix in enumerate(("_10", "", "_90")):
        drive_mv = math.hypot(linear["sigma"][f"offset{suffix}_mv"], linear["sigma"][f"v_ls{suffix}_mv"])
        values.append(pair.predicted(sensitivity_10mv[k] / 10, drive_mv, series_v * 1e3, series_ron_rel * 100))
    return values


def matched_drive(kit, fits, solved, folder, jobs):
    """Each driver device drawn one kit sigma at tt and ss_hot, and the pair statistic that the sigmas predict."""
    from grats import pair, spread

    sensitivity = level_sensitivities(fits, solved["points"], solved["budget"], solved["figures"])
    terms = solved["mismatch"]
    try:
        limit = pair.pair_limit_pct()
    except pair.PairError as error:
        raise SizeError(str(error)) from None
    found = {"sensitivity_per_10mv_pct": sensitivity, "points": {}, "pair_limit_pct": limit}
    for name in MATCHED_POINTS:
        if name not in solved["points"]:
            raise SizeError(f"the sizing points hold no {name} for the matched drive")
        linear = spread.linearised(kit, solved, Path(folder) / f"linear_{name}", jobs=max(1, jobs), point_name=name)
        # a change under NOISE_MV is the solver's noise, not the device's, and is written as 0
        shown = {device: {key: (0.0 if key.endswith("_mv") and key != "sigma_vth_mv" and abs(entry[key]) < NOISE_MV
                                else entry[key])
                          for key in ("offset_10_mv", "offset_mv", "offset_90_mv", "v_ls_mv", "sigma_vth_mv", "w_um",
                                      "l_um")}
                 for device, entry in linear["contributions"].items()
                 if max(abs(entry[key]) for key in spread.FIGURES) >= SHOWN_MV}
        found["points"][name] = {
            "sigma_mv": {key: linear["sigma"][key] for key in spread.FIGURES},
            "i_ls_sigma_pct": linear["sigma"]["i_ls_pct"], "devices": shown,
            "pair_pct": pair_prediction(linear, sensitivity[name], terms["terms_v"]["series_pair"],
                                        terms["series_pair_ron_rel"])}
    return found


def matched_report(found):
    lines = ["  matched drive: each driver device drawn one kit sigma alone (mV of follower offset at 10, 50 and 90% "
             "of vdd, and of V_LS at 50%)"]
    for name, entry in found["points"].items():
        lines.append(f"  at {name}:  {'device':8} {'W/L (um)':>12} {'sigma Vth':>9} {'os 10%':>7} {'os 50%':>7} "
                     f"{'os 90%':>7} {'V_LS':>7}")
        ranked = sorted(entry["devices"].items(), key=lambda item: -max(abs(item[1]["offset_10_mv"]),
                                                                         abs(item[1]["offset_mv"]),
                                                                         abs(item[1]["v_ls_mv"])))
        for device, row in ranked:
            size_text = f"{row['w_um']:g}/{row['l_um']:g}"
            lines.append(f"  {'':11}{device:8} {size_text:>12} {row['sigma_vth_mv']:9.3f} {row['offset_10_mv']:7.3f} "
                         f"{row['offset_mv']:7.3f} {row['offset_90_mv']:7.3f} {row['v_ls_mv']:7.3f}")
        sigma = entry["sigma_mv"]
        lines.append(f"  {'':11}{'sigma':8} {'':>12} {'':>9} {sigma['offset_10_mv']:7.3f} {sigma['offset_mv']:7.3f} "
                     f"{sigma['offset_90_mv']:7.3f} {sigma['v_ls_mv']:7.3f}   I_LS {entry['i_ls_sigma_pct']:.3f}%")
    lines += ["", "  Ron sensitivity to the drive (% per 10 mV at 10, 50 and 90% of vdd) and the pair statistic "
                  f"predicted (3 sigma, %, against {found['pair_limit_pct']:g}%)"]
    for name, values in found["sensitivity_per_10mv_pct"].items():
        pair_text = ""
        if name in found["points"]:
            predicted = found["points"][name]["pair_pct"]
            verdict = "meets" if max(predicted) <= found["pair_limit_pct"] else "misses"
            pair_text = f"   pair {' '.join(f'{value:5.2f}' for value in predicted)}  {verdict}"
        lines.append(f"  {name:<8} {' '.join(f'{value:5.2f}' for value in values)}{pair_text}")
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def solve_follower(kit, solved, folder, jobs):
    """The driver's table with the tails, the follower's input stage and its Miller capacitors solved."""
    stack, budget = solved["stack"], solved["budget"]
    share = budget["driver_current_a"] * budget["driver_current_share"]
    table = kit.SIZE["driver"]
    unit = driver_size.unit_currents(table, table["ibias_a"])
    tails = driver_size.solve_tails(kit, stack, share)
    currents = {name: count * unit[table["mirrors"][name][0]] for name, count in tails.items()}
    stage = follower_size.solve_stage(kit, solved["points"], currents, folder / "gm", jobs)
    first = kit.SIZE["follower"]["compensation"]["shapes"][0]
    trial = dict(solved, driver=driver_size.solve_driver(kit, stack, share, stage["choice"], first))
    compensation = follower_size.solve_compensation(kit, trial, folder / "compensation", jobs)
    driver = driver_size.solve_driver(kit, stack, share, stage["choice"], compensation["shape"])
    return dict(driver, follower=stage, compensation=compensation)


def size_kit(kit_name, ports, ron, flat, iso, bw, folder, jobs):
    from grats import build as builder

    spec = parse_spec(ron, flat, iso, bw)
    try:
        builder.parse_ports(ports)
    except builder.BuildError as error:
        raise SizeError(str(error)) from None
    kit = load_kit(kit_name)
    fits = read_json(ROOT / "fits" / f"{kit_name}.json", "fits")
    limits, rows = read_limits(kit)
    points = sizing_points(kit, fits, limits)
    elements = simulate_elements(kit, points, Path(folder) / "elements", jobs)
    solved = solve(kit, fits, spec, limits, rows, elements)
    solved["replica"] = solved["stack"]
    solved["driver"] = solve_follower(kit, solved, Path(folder) / "follower", jobs)
    checks = run_checks(kit, solved, folder, jobs)
    solved["driver"]["headroom"] = driver_size.check_driver(kit, solved, Path(folder) / "driver", jobs)
    solved["driver"]["input_stages"] = driver_size.compare_stages(kit, solved, Path(folder) / "stages", jobs)
    solved["matched_drive"] = matched_drive(kit, dict(fits, switch_length=kit.SWITCH_LENGTH_MIN), solved,
                                            Path(folder) / "matched", jobs)
    return document(kit, spec, solved, checks, command_line(kit_name, ports, ron, flat, iso, bw))


def write(data, path):
    from grats.fit import round_floats

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(round_floats(data), indent=1, sort_keys=True) + "\n")
    return path


def check_failures(data):
    """Lines for every equation and ngspice disagreement over 10%, and a sweep over 5% or undecided."""
    lines = [f"{row['point']} {row['quantity']}: equations {row['equation']:.4g}, ngspice {row['ngspice']:.4g} "
             f"({row['difference'] * 100:.1f}%)" for row in data["checks"]["over"]]
    lines += driver_size.h_failures(data["driver"]["headroom"])
    sweep = data["checks"]["sweep"]
    if sweep["difference"] is None:
        lines.append(f"sweep at {sweep['point']}: no passing width inside the grid")
    elif sweep["difference"] > SWEEP_LIMIT:
        lines.append(f"sweep at {sweep['point']}: smallest passing {sweep['smallest_passing_um']:.1f} um against "
                     f"{sweep['solved_um']:.1f} um solved ({sweep['difference'] * 100:.1f}%)")
    return lines


def stack_report(compared):
    """The best stacks by path sigma of Ron at the corner where it is largest."""
    lines = ["  replica stacks compared: Ron sensitivity to the drive at 50% of vdd where it is largest, times the "
             "drive sigma (stack, I_LS chain, follower, series pair)",
             f"  {'element':>8} {'count':>5} {'W (um)':>7} {'I_LS uA':>7} {'trim':>6} {'source':<9} {'corner':<7} "
             f"{'V_LS':>6} {'%/10mV':>7} {'stack mV':>8} {'chain mV':>8} {'drive mV':>8} {'path %':>7} "
             f"{'series um':>9} {'H1 m':>6}"]
    for entry in compared:
        lines.append(f"  {entry['element']:>8} {entry['count']:5d} {entry['width_um']:7g} {entry['i_ls_a'] * 1e6:7g} "
                     f"{entry['trim_ohm']:6g} {entry['source']:<9} {entry['corner']:<7} {entry['v_ls_v']:6.3f} "
                     f"{entry['sensitivity_per_10mv_pct']:7.2f} {entry['stack_sigma_v'] * 1e3:8.3f} "
                     f"{entry['chain_sigma_v'] * 1e3:8.3f} {entry['drive_sigma_v'] * 1e3:8.3f} "
                     f"{entry['path_sigma_pct']:7.3f} "
                     f"{entry['series_needed_um']:9.1f} {entry['h1_margin_min_v']:6.3f}")
    return lines


def report(data):
    """The solved point, the H table and the disagreements, as printed lines."""
    replica, series, shunt = data["replica"], data["series"], data["shunt"]
    budget = data["budget"]
    lines = [f"grats size {data['kit']}",
             f"  replica stack   {replica['count']} x {replica['width_um']:g}/{replica['length_um']:g} um "
             f"({replica['fingers']} fingers), I_LS {replica['i_ls_a'] * 1e6:g} uA, trim {replica['trim_ohm']:g} ohm, "
             f"{replica['source']} I_LS source"
             + (f", under an element of {replica['element']['width_um']:g}/{replica['element']['length_um']:g} um "
                f"({replica['element']['model']}, {replica['element']['fingers']} fingers)"
                if replica.get("element") else ""),
             f"  series          {series['width_um']:g} um ({series['fingers']} x {series['finger_um']:g} um), "
             f"needed {series['needed_um']:.1f} um at {series['worst']}",
             f"  shunt           {shunt['width_um']:g} um ({shunt['fingers']} x {shunt['finger_um']:g} um), "
             f"needed {shunt['needed_um']:.1f} um at {shunt['worst']}",
             f"  contacts        {budget['contacts_ohm']:g} ohm, tile lines {budget['lines_ohm']:.2f} ohm",
             "",
             f"  {'point':<8} {'V_LS':>6} {'H1':>6} {'H1 m':>6} {'H4':>6} {'H4 m':>6} {'Ron max':>8} {'flat %':>7} "
             f"{'iso_mid':>8} {'iso':>6} {'BW GHz':>7}"]
    for name, found in data["figures"].items():
        lines.append(f"  {name:<8} {found['v_ls_v']:6.3f} {found['h1_v']:6.3f} {found['h1_margin_v']:6.3f} "
                     f"{found['h4_v']:6.3f} {found['h4_margin_v']:6.3f} {found['ron_max_ohm']:8.1f} "
                     f"{found['flatness_pct']:7.2f} {found['isolation_mid_db']:8.1f} {found['isolation_db']:6.1f} "
                     f"{found['bandwidth_hz'] / 1e9:7.2f}")
    lines += [""] + stack_report(data["stack_comparison"])
    row = data["mismatch"]
    lines += ["", f"  mismatch row at tt: median {row['statistic']['median_pct']:.2f}%, 95th percentile "
                  f"{row['statistic']['p95_pct']:.2f}% against 5% ({row['repeats']} repeats of 40 samples), "
                  f"{row['sigma_path_pct']:.2f}% per path; follower offset for the row "
                  f"{row['follower_for_row_v'] * 1e3:.2f} mV"]
    lines += [""] + driver_size.driver_report(data["driver"])
    lines += [""] + follower_size.stage_report(data["driver"]["follower"])
    lines += [""] + follower_size.compensation_report(data["driver"]["compensation"])
    lines += [""] + driver_size.h_report(data["driver"]["headroom"])
    lines += [""] + driver_size.stages_report(data["driver"]["input_stages"], data["driver"]["headroom"],
                                              data["driver"]["loop_gain_min_db"], budget["follower_offset_v"])
    lines += [""] + matched_report(data["matched_drive"])
    lines += ["", "  equations against ngspice, over 10%, and missed H inequalities:"]
    failures = check_failures(data)
    lines += [f"    {line}" for line in failures] or ["    none"]
    return lines
