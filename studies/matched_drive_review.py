#!/usr/bin/env python3
# ============================================================================
# studies/matched_drive_review.py
# Worked cases of the matched drive review
# ============================================================================

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grats import kits, ngspice, pair  # noqa: E402
from grats import size as grats_size  # noqa: E402
from grats.circuits import driver  # noqa: E402
from grats.size import decks  # noqa: E402
from grats.size import equations as eq  # noqa: E402
from grats.sizes_file import SizeError, load_sizes, read_json  # noqa: E402

GENERATOR = "studies/matched_drive_review.py"
COMMAND = "python studies/matched_drive_review.py"
RECORD = ROOT / "studies" / "matched_drive_review.json"
# the sizes of the reviewed drive, the two-replica stack, as grats size wrote them on commit ba384d6
SIZES = ROOT / "studies" / "matched_drive_review_sizes.json"
FITS = ROOT / "fits" / "sky130A.json"
LIMITS = ROOT / "signoff" / "sky130.toml"
KIT = "sky130A"
JOBS = 3
TIMEOUT = 900

# points of the stack case
TT, HOT, COLD = "tt", "ss_hot", "ss_cold"
SENSITIVITY_POINTS = (TT, HOT)

PORT_OHM = 50.0
DRIVE_STEP_V = 0.005
LEVELS = (0.1, 0.9)

# start-up transient
STARTUP_POINTS = ("tt", "ss_hot", "ff_cold")
STARTUP_LEVEL = 0.5
EN_DELAY_S = 20e-9
EN_EDGE_S = 1e-9
TRAN_STEP_S = 2e-9
TRAN_STOP_S = 8e-6
SETTLED_V = 0.010
RISEN = 0.9
QUIET_S = 1e-6
QUIET_V = 0.001


class ReviewError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def field(data, path):
    """A nested entry by dotted path; a missing or null entry is an error."""
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or value.get(key) is None:
            raise ReviewError(f"the input holds no {path}")
        value = value[key]
    return value


def number(data, path):
    value = field(data, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReviewError(f"{path} is not a finite number ({value!r})")
    return float(value)


SIZES_FIELDS = ("replica.count", "replica.fingers", "replica.finger_um", "replica.width_um", "replica.length_um",
                "replica.i_ls_a", "replica.trim_ohm", "series.width_um", "series.length_um", "series.fingers",
                "budget.follower_offset_v", "budget.h1_margin_v", "budget.contacts_ohm", "budget.h4_v",
                "budget.stack_sigma_v", "mismatch.sensitivity_per_10mv_pct", "driver.ibias_a",
                "driver.currents_a.Mbn1", "driver.currents_a.Mext", "driver.currents_a.Mils")


def read_sizes(path=SIZES):
    try:
        sizes = load_sizes(KIT, path)
    except SizeError as error:
        raise ReviewError(str(error)) from None
    if sizes is None:
        raise ReviewError(f"no sizes file {path}")
    for name in SIZES_FIELDS:
        number(sizes, name)
    field(sizes, "replica.source")
    for name in (TT, HOT, COLD) + STARTUP_POINTS:
        for key in ("vdd", "vhv", "temp"):
            number(sizes, f"points.{name}.{key}")
        for key in ("v_ls_v", "drive_top_v", "ron_max_ohm"):
            number(sizes, f"figures.{name}.{key}")
    return sizes


def read_fits(path=FITS):
    try:
        return read_json(path, "fits")
    except SizeError as error:
        raise ReviewError(str(error)) from None


def ports_per_row(sizes):
    """Cells on one input row, from the --ports RxC of the command that wrote the sizes."""
    match = re.search(r"--ports\s+(\d+)x(\d+)", str(field(sizes, "command")))
    if not match or int(match[2]) < 1:
        raise ReviewError("the sizes' command gives no --ports RxC")
    return int(match[2])


def pair_limit_pct(path=LIMITS):
    """The pair_mismatch rows' 3 sigma limit (grats.pair.pair_limit_pct)."""
    try:
        return pair.pair_limit_pct(path)
    except pair.PairError as error:
        raise ReviewError(str(error)) from None


def per_path_budget_pct(pair_limit):
    """One path's sigma that a pair's 3 sigma difference allows."""
    return pair_limit / (3 * math.sqrt(2))


def fit_of(fits, sizes, name):
    try:
        return fits["corners"][sizes["points"][name]["fit"]]
    except (KeyError, TypeError):
        raise ReviewError(f"the fits hold no corner for point {name}") from None


# ----------------------------------------------------------------------------
# Finding 3: denser stacks
# ----------------------------------------------------------------------------

def stack_name(stack):
    return f"{stack['count']} x {stack['width_um']:g}/{stack['length_um']:g} um at {stack['i_ls_a'] * 1e6:g} uA"


def denser_stacks(kit, committed):
    """The committed stack, then the kit's grid at fewer fingers and the same I_LS, or more I_LS at the same width."""
    grid = kit.SIZE["replica"]
    found = [dict(committed)]
    for fingers in grid["fingers"]:
        if fingers < committed["fingers"]:
            found.append(dict(committed, fingers=fingers, width_um=fingers * committed["finger_um"]))
    for current in grid["currents_a"]:
        if current > committed["i_ls_a"] * (1 + 1e-9):
            found.append(dict(committed, i_ls_a=current))
    return found


def h1_holds(v_ls_high, bound):
    return v_ls_high <= bound


def binding_point(sensitivities):
    """The point of highest sensitivity."""
    return eq.worst(sensitivities, largest=True)[0]


def ranked(values, places=6):
    """Names from least to greatest value; values equal to places decimals tie, and a tie goes by name."""
    return [name for name, _ in sorted(values.items(), key=lambda item: (round(item[1], places), item[0]))]


def stack_row(kit, fits, sizes, stack):
    points, budget = sizes["points"], sizes["budget"]
    source = stack["source"]
    row = {"stack": {key: stack[key] for key in ("count", "fingers", "finger_um", "width_um", "length_um", "i_ls_a",
                                                 "trim_ohm", "source")},
           "density_a_per_um": stack["i_ls_a"] / stack["width_um"], "v_ls_v": {}, "drive_v": {},
           "sensitivity_per_10mv_pct": {}}
    for name in (TT, HOT, COLD):
        low, high = grats_size.stack_range(kit, fits, points[name], stack)
        row["v_ls_v"][name] = eq.v_ls(fit_of(fits, sizes, name)["body_tied"]["replica"], stack, points[name]["temp"])
        if name == COLD:
            row["v_ls_high_cold_v"] = high
        if name in SENSITIVITY_POINTS:
            room = eq.h1_room(points[name], budget, source)
            drive = grats_size.top_drive(points[name], budget, low, room)
            row["drive_v"][name] = drive
            # -d ln(Ron)/dVgs per volt is numerically the percent per 10 mV
            row["sensitivity_per_10mv_pct"][name] = eq.ron_sensitivity(fit_of(fits, sizes, name)["triode_table"],
                                                                        drive)
    row["h1_bound_cold_v"] = eq.h1_room(points[COLD], budget, source) - budget["h1_margin_v"]
    row["h1_holds"] = h1_holds(row["v_ls_high_cold_v"], row["h1_bound_cold_v"])
    row["stack_sigma_v"] = grats_size.stack_sigma(fits["mismatch"], stack, grats_size.tied_replica(fits, points))
    row["stack_sigma_holds"] = row["stack_sigma_v"] <= budget["stack_sigma_v"]
    return row


def measured_h1_bound(sizes):
    """The H1 bound at slow and cold with the real source and follower of the committed driver."""
    headroom = f"driver.headroom.{COLD}"
    vdd, vhv = number(sizes, f"points.{COLD}.vdd"), number(sizes, f"points.{COLD}.vhv")
    return vhv - 0.9 * vdd - number(sizes, f"{headroom}.offset_top_v") - number(sizes, f"{headroom}.source_vsd_v") \
        - number(sizes, "budget.h1_margin_v")


def stack_case(kit, fits, sizes):
    stacks = denser_stacks(kit, sizes["replica"])
    rows = {stack_name(stack): stack_row(kit, fits, sizes, stack) for stack in stacks}
    committed = stack_name(stacks[0])
    base = rows[committed]
    binding = binding_point(base["sensitivity_per_10mv_pct"])
    raising = [name for name, row in rows.items() if name != committed
               and row["v_ls_v"][TT] > base["v_ls_v"][TT] and row["h1_holds"]]
    holding = {name: row for name, row in rows.items() if row["h1_holds"]}
    order = {point: ranked({name: row["sensitivity_per_10mv_pct"][point] for name, row in rows.items()})
             for point in SENSITIVITY_POINTS}
    measured = measured_h1_bound(sizes)
    for row in rows.values():
        row["sensitivity_fall_pct"] = {point: (1 - row["sensitivity_per_10mv_pct"][point]
                                               / base["sensitivity_per_10mv_pct"][point]) * 100
                                       for point in SENSITIVITY_POINTS}
    return {
        "committed": committed, "stacks": rows, "binding_point": binding,
        "raising_within_h1": raising,
        "least_sensitive_holding_h1": {point: eq.worst({name: row["sensitivity_per_10mv_pct"][point]
                                                        for name, row in holding.items()}, largest=False)[0]
                                       for point in SENSITIVITY_POINTS} if holding else None,
        "ranking": order, "ranking_differs": order[TT] != order[binding],
        "h1_bound_cold_measured_source_v": measured,
        "within_measured_bound_and_sigma": [name for name, row in rows.items()
                                         if h1_holds(row["v_ls_high_cold_v"], measured) and row["stack_sigma_holds"]],
    }


def stack_deck(kit, sizes, point_name, case):
    """Every candidate stack in one well on its own c, and at tt and ss_hot the ON pair stepped about each drive."""
    point = sizes["points"][point_name]
    vdd = point["vdd"]
    series = sizes["series"]
    lines = [f"* matched drive review, stacks at {point_name}", f"* Generated by {GENERATOR}, do not edit",
             ngspice.lib_line(kit, point["process"]), f".temp {point['temp']:g}", ".param drive=1", ""]
    names = list(case["stacks"])
    for k, name in enumerate(names):
        stack = case["stacks"][name]["stack"]
        nodes = [f"a{k}"] + [f"s{k}_{j}" for j in range(1, stack["count"])] + [f"c{k}"]
        lines += [f"* {name}", f"Vc{k} c{k} 0 {0.5 * vdd:g}", f"Ils{k} 0 a{k} {stack['i_ls_a']:g}"]
        if stack["trim_ohm"] > 0:
            nodes[-1] = f"t{k}"
            lines.append(f"Rtrim{k} t{k} c{k} {stack['trim_ohm']:g}")
        for j in range(stack["count"]):
            lines.append(decks.device(kit, f"R{k}_{j}", f"{nodes[j]} {nodes[j]} {nodes[j + 1]} c{k}",
                                      stack["width_um"], stack["length_um"], stack["fingers"]))
    stepped = point_name in SENSITIVITY_POINTS
    if stepped:
        level = 0.9 * vdd
        lines += ["", "* ON pair at the top level, body on mid", f"Vrow row 0 {level + 0.0025:g}",
                  f"Vcol col 0 {level - 0.0025:g}", "Bdrive drv1 0 v=v(mid)+drive",
                  decks.device(kit, "Ms1", "row drv1 mid mid", series["width_um"], series["length_um"],
                               series["fingers"]),
                  decks.device(kit, "Ms2", "col drv1 mid mid", series["width_um"], series["length_um"],
                               series["fingers"])]
    lines += ["", ".control", "set numdgt=9", "op"]
    lines += [f"let vls_{k} = v(a{k}) - v(c{k})\nprint vls_{k}" for k in range(len(names))]
    if stepped:
        for k, name in enumerate(names):
            drive = case["stacks"][name]["drive_v"][point_name]
            for j, delta in enumerate((-DRIVE_STEP_V, 0.0, DRIVE_STEP_V)):
                lines += [f"alterparam drive={drive + delta:.6f}", "reset", "op",
                          f"let ron_{k}_{j} = 0.005 / abs(i(vrow))", f"print ron_{k}_{j}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slope_per_10mv(low, middle, high, step_v=DRIVE_STEP_V):
    """Fall of Ron over a step of drive either side, percent of the middle Ron per 10 mV."""
    if step_v <= 0 or min(low, middle, high) <= 0:
        raise ReviewError("a sensitivity needs a positive step and positive Ron")
    return (low - high) / middle / (2 * step_v) * 0.01 * 100


def stack_runs(kit, sizes, case, folder, pool):
    names = list(case["stacks"])
    runs = {point: pool.submit(ngspice.run, stack_deck(kit, sizes, point, case), Path(folder) / f"stacks_{point}",
                               kit, TIMEOUT, "stacks.sp")
            for point in (TT, HOT, COLD)}

    def collect():
        found = {name: {"v_ls_v": {}, "sensitivity_per_10mv_pct": {}} for name in names}
        for point, run in runs.items():
            log = run.result()
            keys = [f"vls_{k}" for k in range(len(names))]
            if point in SENSITIVITY_POINTS:
                keys += [f"ron_{k}_{j}" for k in range(len(names)) for j in range(3)]
            values = ngspice.printed(log, keys)
            for k, name in enumerate(names):
                found[name]["v_ls_v"][point] = values[f"vls_{k}"]
                if point in SENSITIVITY_POINTS:
                    found[name]["sensitivity_per_10mv_pct"][point] = slope_per_10mv(
                        *(values[f"ron_{k}_{j}"] for j in range(3)))
        return found
    return collect


def relative(equation, simulated):
    return abs(equation - simulated) / abs(simulated) if simulated else math.inf


# ----------------------------------------------------------------------------
# Finding 4: row-shared fallback
# ----------------------------------------------------------------------------

def signal_current(level_v, path_ohm, port_ohm=PORT_OHM):
    """DC current of a source at level_v behind port_ohm into a load of port_ohm to vss through the path."""
    return level_v / (2 * port_ohm + path_ohm)


def ron_change_pct(sensitivity_per_10mv_pct, shift_v):
    return sensitivity_per_10mv_pct * shift_v / 0.010


def gate_capacitance(kit, fit, series):
    """Both series gates: channel W L Cox and the overlap of each gate edge, at 0 V."""
    drain = fit["off_caps"]["drain"]
    overlap = float(np.interp(0.0, drain["levels_v"], drain["overlap_f_per_um"]))
    width, length = series["width_um"], series["length_um"]
    return 2 * width * length * kit.SIZE["cox_f_per_um2"] + 4 * width * overlap


def charge_sharing_drop(v_before, gate_f, others, node_f=0.0):
    """Fall of a shared node a when one more set of discharged gates joins the others' gates and node a."""
    if others < 0 or gate_f <= 0:
        raise ReviewError("charge sharing needs a positive gate and no negative count")
    return v_before * gate_f / (gate_f * (others + 1) + node_f)


def charge_time(capacitance_f, swing_v, current_a):
    if current_a <= 0:
        raise ReviewError("a charging time needs a positive current")
    return capacitance_f * swing_v / current_a


def stack_slope_ohm(fits, sizes, stack, name=TT, step=0.01):
    """dV_LS / dI_LS of the stack at a point, by the replica fit."""
    tied = fit_of(fits, sizes, name)["body_tied"]["replica"]
    temp = sizes["points"][name]["temp"]
    up = eq.v_ls(tied, dict(stack, i_ls_a=stack["i_ls_a"] * (1 + step)), temp)
    down = eq.v_ls(tied, dict(stack, i_ls_a=stack["i_ls_a"] * (1 - step)), temp)
    return (up - down) / (2 * step * stack["i_ls_a"])


def pole_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def fallback_case(kit, fits, sizes, pair_limit):
    point, figures = sizes["points"][TT], sizes["figures"][TT]
    budget, stack, series = sizes["budget"], sizes["replica"], sizes["series"]
    sensitivity = number(sizes, "mismatch.sensitivity_per_10mv_pct")
    channel = figures["channel_ohm"][f"{0.9 * point['vdd']:.4f}"]
    path = figures["ron_max_ohm"]
    triode = fit_of(fits, sizes, TT)["triode_table"]
    drive = figures["drive_top_v"]
    budget_pct = per_path_budget_pct(pair_limit)

    # Vgs asymmetry with signal current
    levels = {}
    for fraction in LEVELS:
        level = fraction * point["vdd"]
        current = signal_current(level, path)
        shift = current * channel / 2
        linear = ron_change_pct(sensitivity, shift)
        table = {direction: (eq.ron_w_at(triode, drive + sign * shift) / eq.ron_w_at(triode, drive) - 1) * 100
                 for direction, sign in (("row_sources", 1), ("row_sinks", -1))}
        levels[f"{fraction:.0%}"] = {"level_v": level, "current_a": current, "vgs_shift_v": shift,
                                     "ron_change_linear_pct": linear, "ron_change_table_pct": table,
                                     "over_budget_linear": linear / budget_pct}

    # turn-on of one more cell on the row
    cells = ports_per_row(sizes)
    gate = gate_capacitance(kit, fit_of(fits, sizes, TT), series)
    turn_on = {}
    for fraction in LEVELS:
        level = fraction * point["vdd"]
        drv1 = level + figures["v_ls_v"]
        turn_on[f"{fraction:.0%}"] = {
            "drv1_v": drv1,
            "drop_v": {str(others): charge_sharing_drop(drv1, gate, others) for others in range(1, cells)},
            "recovery_cell_i_ls_s": charge_time(gate, drv1, stack["i_ls_a"]),
            "recovery_row_i_ls_s": charge_time(gate, drv1, cells * stack["i_ls_a"])}

    # one follower, one stack and the buffers of every cell on node a
    slope = stack_slope_ohm(fits, sizes, stack)
    row_stack = dict(stack, width_um=cells * stack["width_um"], fingers=cells * stack["fingers"],
                     i_ls_a=cells * stack["i_ls_a"])
    row_slope = stack_slope_ohm(fits, sizes, row_stack)
    mext = number(sizes, "driver.currents_a.Mext")
    load = {"cells": cells, "gate_f": gate, "node_a_f": {"cell": gate, "row": cells * gate},
            "stack_ohm": {"cell": slope, "row": row_slope},
            "node_a_pole_hz": {"cell": pole_hz(slope, gate), "row": pole_hz(row_slope, cells * gate),
                               "row_at_cell_i_ls": pole_hz(slope, cells * gate)},
            "slew_v_per_s": {"cell": stack["i_ls_a"] / gate, "row": cells * stack["i_ls_a"] / (cells * gate),
                             "row_at_cell_i_ls": stack["i_ls_a"] / (cells * gate)},
            "follower_sinks_a": {"cell": mext + stack["i_ls_a"], "row": mext + cells * stack["i_ls_a"]},
            "row_v_ls_v": eq.v_ls(fit_of(fits, sizes, TT)["body_tied"]["replica"], row_stack, point["temp"])}
    return {"point": TT, "sensitivity_per_10mv_pct": sensitivity, "channel_ohm": channel, "path_ohm": path,
            "drive_v": drive, "pair_limit_pct": pair_limit, "per_path_budget_pct": budget_pct,
            "asymmetry": levels, "turn_on": turn_on, "load": load}


FALLBACK_CIRCUITS = [(sense, source) for sense in ("mid", "row") for source in ("row", "col")]


def fallback_deck(kit, sizes, case):
    """The ON pair with its drive sensed on mid or on the row, the source on either side, 50 ohm each end."""
    point, series = sizes["points"][TT], sizes["series"]
    lines = [f"* matched drive review, row-sensed drive at {TT}", f"* Generated by {GENERATOR}, do not edit",
             ngspice.lib_line(kit, point["process"]), f".temp {point['temp']:g}", ".param level=0", ""]
    for k, (sense, source) in enumerate(FALLBACK_CIRCUITS):
        far = "col" if source == "row" else "row"
        lines += [f"* drive on {sense}, source on {source}", f"Vsrc{k} src{k} 0 {{level}}",
                  f"Rs{k} src{k} {source}{k} {PORT_OHM:g}", f"Rl{k} {far}{k} 0 {PORT_OHM:g}",
                  f"B{k} drv{k} 0 v=v({sense}{k})+{case['drive_v']:.6f}",
                  decks.device(kit, f"Ma{k}", f"row{k} drv{k} mid{k} mid{k}", series["width_um"], series["length_um"],
                               series["fingers"]),
                  decks.device(kit, f"Mb{k}", f"col{k} drv{k} mid{k} mid{k}", series["width_um"], series["length_um"],
                               series["fingers"])]
    lines += ["", ".control", "set numdgt=9"]
    for j, fraction in enumerate(LEVELS):
        lines += [f"alterparam level={fraction * point['vdd']:.6f}", "reset", "op"]
        for k in range(len(FALLBACK_CIRCUITS)):
            lines += [f"let ron_{k}_{j} = abs(v(row{k}) - v(col{k})) / abs(i(vsrc{k}))", f"print ron_{k}_{j}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fallback_run(kit, sizes, case, folder, pool):
    run = pool.submit(ngspice.run, fallback_deck(kit, sizes, case), Path(folder) / "fallback", kit, TIMEOUT,
                      "fallback.sp")

    def collect():
        keys = [f"ron_{k}_{j}" for k in range(len(FALLBACK_CIRCUITS)) for j in range(len(LEVELS))]
        values = ngspice.printed(run.result(), keys)
        found = {}
        for j, fraction in enumerate(LEVELS):
            ron = {f"{sense}_{source}": values[f"ron_{k}_{j}"] for k, (sense, source) in enumerate(FALLBACK_CIRCUITS)}
            found[f"{fraction:.0%}"] = {
                "channel_ohm": ron,
                "row_sources_pct": (ron["row_row"] / ron["mid_row"] - 1) * 100,
                "row_sinks_pct": (ron["row_col"] / ron["mid_col"] - 1) * 100}
        return found
    return collect


# ----------------------------------------------------------------------------
# Finding 5: start-up at en rising
# ----------------------------------------------------------------------------

BIAS_NETS = ("pbs", "pb")
NBIAS_NETS = ("nbs",)


def bias_gates(nets=BIAS_NETS):
    """Driver devices whose gate is on one of nets, by default the switched PMOS mirror node or its diode."""
    return [name for name, _, _, gate, _, _ in driver.FIXED if gate in nets]


def startup_deck(kit, sizes, name):
    point = sizes["points"][name]
    vdd, vhv = point["vdd"], point["vhv"]
    level = STARTUP_LEVEL * vdd
    junction, switch_well, stack_well = kit.SIZE["well_junction"], sizes["well"], sizes["driver"]["stack_well"]
    models = {device.name: device.model for device in driver.describe(kit, sizes).devices}
    probes = {side: [f"@m.xdut.xdriver.x{device.lower()}.m{models[device]}[cgg]" for device in bias_gates(nets)]
              for side, nets in (("p", BIAS_NETS), ("n", NBIAS_NETS))}
    if not all(probes.values()):
        raise ReviewError("the driver topology holds no gate on the bias nets of the hand start-up figure")
    lines = [f"* matched drive review, start-up at {name}", f"* Generated by {GENERATOR}, do not edit",
             ngspice.lib_line(kit, point["process"]), f".temp {point['temp']:g}", ""]
    lines += driver.netlist(driver.switch_cell(kit, sizes), kit) + [""]
    switch_f = eq.well_junction_f(switch_well["area_um2"], switch_well["perimeter_um"], junction, vdd - level)
    stack_f = eq.well_junction_f(stack_well["area_um2"], stack_well["perimeter_um"], junction, vdd - level)
    lines += ["* Linear well junctions at the level, because the bias-dependent ones of the",
              "* benches stop a transient.",
              f"Cwell  xdut.mid vdd {switch_f:.6g}",
              f"Cstack xdut.xdriver.c vdd {stack_f:.6g}",
              "",
              "Xdut   row col en vdd vhv 0 ibias switch_cell",
              f"Vvdd   vdd  0 {vdd:g}",
              f"Vvhv   vhv  0 {vhv:g}",
              f"Iibias 0 ibias {sizes['driver']['ibias_a']:g}",
              f"Ven    en   0 dc {vdd:g} pulse(0 {vdd:g} {EN_DELAY_S:g} {EN_EDGE_S:g} {EN_EDGE_S:g} 1 2)",
              f"Vsrc   src  0 {level + 0.005:g}",
              f"Rsrc   src  row {PORT_OHM:g}",
              f"Rload  col  load {PORT_OHM:g}",
              f"Vload  load 0 {level - 0.005:g}",
              "", ".control", "set numdgt=9", "set wr_singlescale", "op",
              "let pbs_on = v(xdut.xdriver.pbs)", "print pbs_on",
              "let nbs_on = v(xdut.xdriver.nbs)", "print nbs_on"]
    for side, found in probes.items():
        lines += [f"let cgg_{side}{k} = {probe}\nprint cgg_{side}{k}" for k, probe in enumerate(found)]
    lines += [f"tran {TRAN_STEP_S:g} {TRAN_STOP_S:g}",
              "wrdata startup.txt v(en) v(row) v(col) v(xdut.mid) v(xdut.drv1) v(xdut.xdriver.a) "
              "v(xdut.xdriver.c) v(xdut.xdriver.pbs) v(xdut.xdriver.nbs)",
              ".endc", ".end", ""]
    return "\n".join(lines), {side: len(found) for side, found in probes.items()}


WAVES = ("en", "row", "col", "mid", "drv1", "a", "c", "pbs", "nbs")


def read_waves(path):
    """Columns of the start-up wrdata file, written with one scale."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReviewError(f"unreadable {path} ({error.__class__.__name__})") from None
    if data.shape[1] != len(WAVES) + 1 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ReviewError(f"{path} holds {data.shape[1]} columns or too few finite rows, expected {len(WAVES) + 1}")
    return data[:, 0], {wave: data[:, k + 1] for k, wave in enumerate(WAVES)}


def settle_time(time, wave, start, band=SETTLED_V):
    """Time from start after which wave stays within band of its last value."""
    outside = np.nonzero(np.abs(wave - wave[-1]) > band)[0]
    if len(outside) == 0:
        return 0.0
    return max(0.0, float(time[outside[-1] + 1] - start))


def rise_time(time, wave, start, fraction=RISEN):
    """Time from start until a rising wave first reaches fraction of its last value."""
    reached = np.nonzero((time >= start) & (wave >= fraction * wave[-1]))[0]
    if wave[-1] <= 0 or len(reached) == 0:
        raise ReviewError(f"the wave never reaches {fraction:.0%} of its last value after {start:g} s")
    return float(time[reached[0]] - start)


def quiet(time, wave, span=QUIET_S, band=QUIET_V):
    tail = wave[time >= time[-1] - span]
    return len(tail) > 1 and float(tail.max() - tail.min()) <= band


def startup_figures(kit, fits, sizes, name, log, waves_path, probes):
    point, figures = sizes["points"][name], sizes["figures"][name]
    keys = {side: [f"cgg_{side}{k}" for k in range(count)] for side, count in probes.items()}
    values = ngspice.printed(log, ["pbs_on", "nbs_on"] + keys["p"] + keys["n"])
    time, waves = read_waves(waves_path)
    edge = EN_DELAY_S + EN_EDGE_S / 2
    drive = waves["drv1"] - waves["mid"]
    lowest = np.minimum(np.minimum(waves["row"], waves["col"]), waves["mid"])
    for wave in ("nbs", "pbs", "drv1", "mid"):
        if not quiet(time, waves[wave]):
            raise ReviewError(f"{name}: {wave} still moves in the last {QUIET_S * 1e6:g} us of the transient")
    # nbs is pulled about by pb as pbs falls, so its rise is timed and not its settling
    t_nbias, t_bias = rise_time(time, waves["nbs"], edge), settle_time(time, waves["pbs"], edge)
    t_drive = settle_time(time, drive, edge)

    # Only ibias charges the clamped gates on nbs. The charge of its own diode node is shared out at en and
    # ends at the same level, so the gates on nbs alone count.
    nbias_f = sum(abs(values[key]) for key in keys["n"])
    bias_f = sum(abs(values[key]) for key in keys["p"])
    gate_f = gate_capacitance(kit, fit_of(fits, sizes, name), sizes["series"])
    level = STARTUP_LEVEL * point["vdd"]
    hand_nbias = charge_time(nbias_f, values["nbs_on"], number(sizes, "driver.ibias_a"))
    hand_bias = charge_time(bias_f, point["vhv"] - values["pbs_on"], number(sizes, "driver.currents_a.Mbn1"))
    hand_gate = charge_time(gate_f, level + figures["v_ls_v"], number(sizes, "replica.i_ls_a"))
    after = time >= edge
    return {
        "level_v": level, "nbs_on_v": values["nbs_on"], "pbs_on_v": values["pbs_on"], "nbias_gates_f": nbias_f,
        "bias_gates_f": bias_f, "series_gates_f": gate_f,
        "hand": {"nbias_s": hand_nbias, "bias_s": hand_bias, "gates_s": hand_gate,
                 "total_s": hand_nbias + hand_bias + hand_gate},
        "simulated": {"nbs_risen_s": t_nbias, "pbs_settled_s": t_bias, "drive_settled_s": t_drive,
                      "final_drive_v": float(drive[-1]), "final_v_ls_v": float(waves["a"][-1] - waves["c"][-1]),
                      "lowest_a_v": float(waves["a"][after].min()), "lowest_c_v": float(waves["c"][after].min()),
                      "lowest_mid_v": float(waves["mid"][after].min()),
                      "h4_peak_v": float((waves["drv1"] - lowest)[after].max())},
        "h4_limit_v": number(sizes, "budget.h4_v"),
    }


def startup_runs(kit, fits, sizes, folder, pool):
    runs = {}
    for name in STARTUP_POINTS:
        deck, probes = startup_deck(kit, sizes, name)
        where = Path(folder) / f"startup_{name}"
        runs[name] = (pool.submit(ngspice.run, deck, where, kit, TIMEOUT, "startup.sp"), where, probes)

    def collect():
        return {name: startup_figures(kit, fits, sizes, name, run.result(), where / "startup.txt", probes)
                for name, (run, where, probes) in runs.items()}
    return collect


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def inputs_of(sizes, pair_limit):
    return {"sizes": str(SIZES.relative_to(ROOT)), "sizes_command": sizes["command"],
            "replica": {key: sizes["replica"][key] for key in ("count", "fingers", "finger_um", "width_um",
                                                               "length_um", "i_ls_a", "trim_ohm", "source")},
            "series": {key: sizes["series"][key] for key in ("width_um", "length_um", "fingers")},
            "sensitivity_per_10mv_pct": sizes["mismatch"]["sensitivity_per_10mv_pct"],
            "v_ls_v": {name: sizes["figures"][name]["v_ls_v"] for name in (TT, HOT, COLD)},
            "pair_limit_pct": pair_limit}


def arithmetic(kit, fits, sizes, pair_limit):
    """Every figure that comes from equations alone."""
    return {"stack": stack_case(kit, fits, sizes), "fallback": fallback_case(kit, fits, sizes, pair_limit)}


def review(folder, sizes_path=SIZES, fits_path=FITS, limits_path=LIMITS):
    kit = kits.load(KIT)
    sizes, fits, pair_limit = read_sizes(sizes_path), read_fits(fits_path), pair_limit_pct(limits_path)
    figures = arithmetic(kit, fits, sizes, pair_limit)
    stack, fallback = figures["stack"], figures["fallback"]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        stacks = stack_runs(kit, sizes, stack, folder, pool)
        rows = fallback_run(kit, sizes, fallback, folder, pool)
        startup = startup_runs(kit, fits, sizes, folder, pool)
        simulated, fallback_ngspice, started = stacks(), rows(), startup()
    for name, row in stack["stacks"].items():
        row["ngspice"] = simulated[name]
        row["difference"] = {
            "v_ls": max(relative(row["v_ls_v"][p], simulated[name]["v_ls_v"][p]) for p in (TT, HOT, COLD)),
            "sensitivity": max(relative(row["sensitivity_per_10mv_pct"][p],
                                        simulated[name]["sensitivity_per_10mv_pct"][p]) for p in SENSITIVITY_POINTS)}
    fallback["ngspice"] = fallback_ngspice
    return {"generated": f"Generated by {GENERATOR}, do not edit", "command": COMMAND,
            "inputs": inputs_of(sizes, pair_limit),
            "finding_3": stack, "finding_4": fallback, "finding_5": {"points": started}}


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: rounded(entry) for key, entry in value.items()}
    if isinstance(value, list):
        return [rounded(entry) for entry in value]
    return value


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(record):
    stack = record["finding_3"]
    lines = ["Finding 3: denser stacks (V, % per 10 mV, H1 at ss_cold)",
             f"  {'stack':<30} {'V_LS tt':>8} {'ss_hot':>7} {'ss_cold':>8} {'bound':>7} {'H1':>4} "
             f"{'S tt':>6} {'S hot':>6} {'sigma mV':>9}"]
    for name, row in stack["stacks"].items():
        lines.append(f"  {name:<30} {row['v_ls_v'][TT]:8.4f} {row['v_ls_v'][HOT]:7.4f} {row['v_ls_v'][COLD]:8.4f} "
                     f"{row['h1_bound_cold_v']:7.4f} {'yes' if row['h1_holds'] else 'no':>4} "
                     f"{row['sensitivity_per_10mv_pct'][TT]:6.3f} {row['sensitivity_per_10mv_pct'][HOT]:6.3f} "
                     f"{row['stack_sigma_v'] * 1e3:9.3f}")
    lines += [f"  binding point {stack['binding_point']}, raising V_LS at tt within H1: "
              f"{', '.join(stack['raising_within_h1']) or 'none'}, ranking differs: {stack['ranking_differs']}"]
    fallback = record["finding_4"]
    lines += ["", f"Finding 4: row-sensed drive at tt, against {fallback['per_path_budget_pct']:.3f}% per path"]
    for level, row in fallback["asymmetry"].items():
        table = row["ron_change_table_pct"]
        lines.append(f"  {level:>4}: I {row['current_a'] * 1e3:6.2f} mA, shift {row['vgs_shift_v'] * 1e3:6.1f} mV, "
                     f"linear {row['ron_change_linear_pct']:6.2f}%, table {table['row_sources']:+6.2f}/"
                     f"{table['row_sinks']:+6.2f}%")
    lines += ["", "Finding 5: start-up at en rising (us)"]
    for name, row in record["finding_5"]["points"].items():
        hand, simulated = row["hand"], row["simulated"]
        lines.append(f"  {name:<8} hand {hand['nbias_s'] * 1e6:5.2f} + {hand['bias_s'] * 1e6:5.2f} + "
                     f"{hand['gates_s'] * 1e6:5.2f} = {hand['total_s'] * 1e6:5.2f}, nbs "
                     f"{simulated['nbs_risen_s'] * 1e6:5.2f}, pbs {simulated['pbs_settled_s'] * 1e6:5.2f}, drive "
                     f"{simulated['drive_settled_s'] * 1e6:5.2f}, lowest a {simulated['lowest_a_v']:+.3f} V, "
                     f"H4 peak {simulated['h4_peak_v']:.3f} V")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Worked cases 3 to 5 of the matched drive review.")
    parser.add_argument("--out", default="build/matched_drive_review", help="run folders")
    args = parser.parse_args(argv)
    try:
        record = rounded(review(ROOT / args.out))
    except (ReviewError, ngspice.SimulationError, SizeError, OSError) as error:
        print(f"matched_drive_review: {error}", file=sys.stderr)
        return 1
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print("\n".join(report(record)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
