# ============================================================================
# size/follower.py
# The follower solved: tails from the current share, pairs and mirrors for
# offset, the Miller capacitors by the loop bench
# ============================================================================

"""The follower's devices, solved.

Tails. Each pair's tail is the PMOS or NMOS unit repeated as often as the
current share of the driver_current row allows once the I_LS source, the
output stage and the bias are paid for. The NMOS pair's current flows twice
from vhv (its fold's diodes and their mirror), so the share pays three tails.

Offset. Every device of the input stage moves the follower's offset by its
threshold's sigma times its transconductance over the pairs' that serve the
level. Both pairs sum into one NMOS mirror (Mn3, Mn4) through the PMOS fold
(Mdc, Mdm, Mfc, Mfm), so where both pairs serve:

    sigma^2 = (2 (gp sp)^2 + 2 (gn sn)^2 + 4 (gf sf)^2 + 2 (g3 s3)^2) / (gp + gn)^2

and at the bottom of the range, where the NMOS pair is off and the mirror
carries only the PMOS pair's current:

    sigma^2 = (2 (gp sp)^2 + 2 (g3' s3)^2) / gp^2

with each g from ngspice (the device alone, diode-connected at its branch
current, its body on its source) and each s the kit's Vth sigma as drawn.
The follower takes the candidate of least gate area whose worse figure at
tt and ss_hot meets its target; the folds and the mirror keep the W/L that
holds their Vgs where the headroom asks it, so only their length is chosen,
and their gm/ID is held under a limit.

Compensation. The Miller capacitors are the smallest of the kit's list for
which the loop bench holds its phase margin with the design margin, its loop
gain and the agreement of its two openings at every sizing point.
"""

import itertools
import math
from pathlib import Path

from grats.size.equations import SizeError

POINTS = ("tt", "ss_hot")


# ----------------------------------------------------------------------------
# Tails
# ----------------------------------------------------------------------------

def tail_count(budget_a, fixed_a, unit_a, weight=3):
    """Whole units of each tail that the current share leaves after fixed_a; weight tails are paid."""
    if unit_a <= 0 or weight <= 0:
        raise SizeError("a tail unit or weight is not positive")
    count = math.floor((budget_a - fixed_a) / (weight * unit_a) + 1e-9)
    if count < 1:
        raise SizeError(f"the current share of {budget_a * 1e6:.3g} uA leaves no tail current after "
                        f"{fixed_a * 1e6:.3g} uA")
    return count


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def offset_both(g, s):
    """Input-referred sigma (V) where both pairs serve; g and s keyed p, n, fold, mirror."""
    numerator = (2 * (g["p"] * s["p"]) ** 2 + 2 * (g["n"] * s["n"]) ** 2 + 4 * (g["fold"] * s["fold"]) ** 2
                 + 2 * (g["mirror"] * s["mirror"]) ** 2)
    return math.sqrt(numerator) / (g["p"] + g["n"])


def offset_bottom(g, s):
    """Input-referred sigma (V) where the PMOS pair serves alone; g['mirror_low'] at the PMOS pair's current."""
    return math.sqrt(2 * (g["p"] * s["p"]) ** 2 + 2 * (g["mirror_low"] * s["mirror"]) ** 2) / g["p"]


def shape_label(shape):
    width, length, _ = as_shape(shape)
    return f"{width:g}/{length:g}"


def candidates(kit):
    """Every shape that the solve may give each role, as (W um, L um, fingers)."""
    table = kit.SIZE["follower"]
    found = {}
    for role in ("p", "n"):
        pair = table[f"pair_{role}"]
        found[role] = [(round(pair["finger_um"] * count, 4), pair["l_um"], count) for count in pair["fingers"]]
    for role in ("fold", "mirror"):
        found[role] = [tuple(shape) for shape in table[role]["shapes"]]
    return found


def branch_currents(tail_p, tail_n):
    """Current of one device of each role at both pairs, and the mirror's at the PMOS pair alone."""
    return {"p": tail_p / 2, "n": tail_n / 2, "fold": tail_n / 2, "mirror": (tail_p + tail_n) / 2,
            "mirror_low": tail_p / 2}


MODEL_ROLE = {"p": "hv_p", "n": "hv_n", "fold": "hv_p", "mirror": "hv_n", "mirror_low": "hv_n"}


def gm_jobs(kit, shapes, currents):
    """(role, shape, model, current) of every device that the gm deck holds."""
    models = {"hv_p": kit.HV_PMOS, "hv_n": kit.HV_NMOS}
    jobs = []
    for role, current in currents.items():
        for shape in shapes["mirror" if role == "mirror_low" else role]:
            jobs.append((role, shape, models[MODEL_ROLE[role]], current))
    return jobs


def gm_table(kit, points, shapes, currents, folder, jobs):
    """{point: {(role, shape): gm}} from one ngspice run per point."""
    from concurrent.futures import ThreadPoolExecutor

    from grats import ngspice
    from grats.size import decks

    work = gm_jobs(kit, shapes, currents)
    names = [name for name in POINTS if name in points]
    if len(names) != len(POINTS):
        raise SizeError(f"the sizing points hold {names}, not {list(POINTS)}, for the follower's offset")
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(names)))) as pool:
        logs = list(pool.map(lambda name: ngspice.run(decks.gm_deck(kit, points[name], work),
                                                      Path(folder) / f"gm_{name}", kit, 300), names))
    table = {}
    for name, log in zip(names, logs):
        values = decks.gm_values(log, len(work))
        table[name] = {(role, shape): value for (role, shape, _, _), value in zip(work, values)}
    return table


def kit_sigma(kit, role, shape):
    from grats import spread
    from grats.model import Device, Net

    net = Net("x")
    model = {"hv_p": kit.HV_PMOS, "hv_n": kit.HV_NMOS}[MODEL_ROLE[role]]
    return spread.kit_sigmas([Device("X", model, net, net, net, net, shape[0], shape[1], shape[2])])["X"]


def offsets(choice, gm, sigmas):
    """Offset sigma (V) at the bottom and where both pairs serve, at every point of gm."""
    found = {}
    for name, table in gm.items():
        g = {role: table[(role, choice["mirror" if role == "mirror_low" else role])] for role in MODEL_ROLE}
        s = {role: sigmas[(role, choice[role])] for role in ("p", "n", "fold", "mirror")}
        found[name] = {"bottom_v": offset_bottom(g, s), "both_v": offset_both(g, s)}
    return found


def gate_area(choice):
    """Gate area of the input stage, um2: two of each pair device and of the mirror, four of the fold."""
    return (2 * choice["p"][0] * choice["p"][1] + 2 * choice["n"][0] * choice["n"][1]
            + 4 * choice["fold"][0] * choice["fold"][1] + 2 * choice["mirror"][0] * choice["mirror"][1])


def gm_id(choice, gm, currents):
    """Largest gm/ID (1/V) of the fold and the mirror over the points."""
    return max(gm[name][(role, choice["mirror" if role == "mirror_low" else role])] / currents[role]
               for name in gm for role in ("fold", "mirror", "mirror_low"))


def choose_stage(shapes, gm, sigmas, currents, target_v, gm_id_max):
    """The least gate area whose worst offset meets target_v with the fold and mirror under gm_id_max.

    Returns (choice, every candidate as a row); a tie in area goes to the lower offset.
    """
    rows = []
    for p, n, fold, mirror in itertools.product(shapes["p"], shapes["n"], shapes["fold"], shapes["mirror"]):
        choice = {"p": p, "n": n, "fold": fold, "mirror": mirror}
        found = offsets(choice, gm, sigmas)
        worst = max(max(entry.values()) for entry in found.values())
        ratio = gm_id(choice, gm, currents)
        rows.append({"choice": choice, "offset_v": found, "worst_v": worst, "area_um2": gate_area(choice),
                     "gm_id_max": ratio, "passes": worst <= target_v and ratio <= gm_id_max})
    passing = [row for row in rows if row["passes"]]
    if not passing:
        least = min(rows, key=lambda row: row["worst_v"])
        raise SizeError(f"no input stage meets {target_v * 1e3:.3f} mV of offset with gm/ID under {gm_id_max:g}; "
                        f"the least is {least['worst_v'] * 1e3:.3f} mV")
    best = min(passing, key=lambda row: (row["area_um2"], row["worst_v"]))
    return best, rows


def solve_stage(kit, points, tails, folder, jobs):
    """The input stage's shapes, with the offsets and the comparison of the nearest candidates."""
    table = kit.SIZE["follower"]
    target = kit.SIZE["budget"]["follower_v"] * table["offset_share"]
    shapes = candidates(kit)
    currents = branch_currents(tails["Mtp"], tails["Mtn"])
    gm = gm_table(kit, points, shapes, currents, folder, jobs)
    sigmas = {(role, shape): kit_sigma(kit, role, shape) for role in ("p", "n", "fold", "mirror")
              for shape in shapes[role]}
    best, rows = choose_stage(shapes, gm, sigmas, currents, target, table["gm_id_max"])
    ranked = sorted((row for row in rows if row["passes"]), key=lambda row: (row["area_um2"], row["worst_v"]))
    return {"target_v": target, "gm_id_limit": table["gm_id_max"], "currents_a": currents,
            "choice": {role: as_entry(shape) for role, shape in best["choice"].items()},
            "offset_v": best["offset_v"], "area_um2": best["area_um2"], "gm_id_max": best["gm_id_max"],
            "candidates": len(rows), "passing": len(ranked),
            "compared": [{"choice": {role: as_entry(shape) for role, shape in row["choice"].items()},
                          "worst_v": row["worst_v"], "area_um2": row["area_um2"]} for row in ranked[:COMPARED]]}


COMPARED = 6


def as_shape(entry):
    """(W, L, fingers) from a shape or from a device entry of the sizes file."""
    if isinstance(entry, dict):
        return entry["w_um"], entry["l_um"], entry["nf"]
    width, length, fingers = entry
    return width, length, fingers


def as_entry(shape):
    width, length, fingers = as_shape(shape)
    return {"w_um": width, "l_um": length, "nf": fingers}


def stage_devices(kit, choice):
    """Device entries of the input stage for the driver's table; choice maps p, n, fold and mirror to shapes."""
    table = kit.SIZE["follower"]
    devices = {}
    for role in ("p", "n", "fold", "mirror"):
        if role not in choice:
            raise SizeError(f"the follower's input stage has no {role} shape")
        for name in table[f"pair_{role}" if role in ("p", "n") else role]["devices"]:
            devices[name] = as_entry(choice[role])
    return devices


def compensation_devices(kit, shape):
    return {name: as_entry(shape) for name in kit.SIZE["follower"]["compensation"]["devices"]}


# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------

def compensation_verdict(loops, margin_deg, limit_db):
    """(passes, least phase margin, least loop gain, disagreements) over the points' loop figures."""
    least = min(loop["margin_min_deg"] for loop in loops.values())
    gain = min(loop["gain_min_db"] for loop in loops.values())
    disagreements = [f"{name} {line}" for name, loop in loops.items() for line in loop["disagreements"]]
    return least >= margin_deg and gain >= limit_db and not disagreements, least, gain, disagreements


def solve_compensation(kit, sizes, folder, jobs):
    """The smallest Miller capacitors of the kit's list that the loop bench passes at every point.

    Each candidate runs the loop bench at every sizing point; the search stops at the first that passes,
    and the rows of the smaller ones say why they failed.
    """
    from concurrent.futures import ThreadPoolExecutor

    from grats import driver_benches

    table = kit.SIZE["follower"]["compensation"]
    limit = kit.SIZE["driver"]["loop_gain_min_db"]
    margin = table["phase_margin_deg"]
    tried = []
    for shape in table["shapes"]:
        trial = dict(sizes, driver=dict(sizes["driver"], devices=dict(sizes["driver"]["devices"],
                                                                     **compensation_devices(kit, shape))))
        label = shape_label(shape)
        with ThreadPoolExecutor(max_workers=max(1, min(jobs, driver_benches.JOBS))) as pool:
            runs = {name: pool.submit(driver_benches.run_point, "loop", kit, trial, name,
                                      Path(folder) / f"loop_{label.replace('/', '_')}_{name}")
                    for name in sizes["points"]}
            loops = {}
            for name, run in runs.items():
                try:
                    loops[name] = driver_benches.loop_figures(run.result(), limit)
                except (driver_benches.BenchError, ValueError) as error:
                    loops[name] = {"margin_min_deg": -math.inf, "gain_min_db": -math.inf,
                                   "disagreements": [f"no loop figures ({error})"], "unity_max_hz": math.nan,
                                   "handover_gain_min_db": -math.inf}
        passes, least, gain, disagreements = compensation_verdict(loops, margin, limit)
        tried.append({"shape": as_entry(shape), "passes": passes, "phase_margin_min_deg": least,
                      "gain_min_db": gain, "unity_max_hz": max(loop["unity_max_hz"] for loop in loops.values()),
                      "disagreements": disagreements})
        if passes:
            return {"shape": as_entry(shape), "phase_margin_limit_deg": margin, "tried": tried,
                    "points": point_loops(loops)}
    raise SizeError(f"no Miller capacitor of the kit's list holds {margin:g} degrees, the loop gain and the openings' "
                    f"agreement at every point: " + "; ".join(
                        f"{shape_label(as_shape(row['shape']))} {row['phase_margin_min_deg']:.1f} deg"
                        for row in tried))


def point_loops(loops):
    """Least phase margin, least loop gain, hand-over gain and largest f_u of the loop bench at each point."""
    return {name: {"phase_margin_min_deg": loop["margin_min_deg"], "gain_min_db": loop["gain_min_db"],
                   "handover_gain_min_db": loop["handover_gain_min_db"], "unity_max_hz": loop["unity_max_hz"]}
            for name, loop in loops.items()}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def stage_report(stage):
    choice = stage["choice"]
    lines = [f"  follower input stage: least gate area whose offset meets {stage['target_v'] * 1e3:.3f} mV at "
             f"{' and '.join(POINTS)} ({stage['passing']} of {stage['candidates']} candidates pass), "
             f"gm/ID of fold and mirror {stage['gm_id_max']:.2f} 1/V (limit {stage['gm_id_limit']:g})",
             f"  {'':2}PMOS pair {shape_label(choice['p'])} um x{as_shape(choice['p'])[2]}, NMOS pair "
             f"{shape_label(choice['n'])} um x{as_shape(choice['n'])[2]}, fold {shape_label(choice['fold'])} um, mirror "
             f"{shape_label(choice['mirror'])} um, gate area {stage['area_um2']:.0f} um2",
             "  " + "   ".join(f"{name}: bottom {entry['bottom_v'] * 1e3:.3f} mV, both pairs "
                              f"{entry['both_v'] * 1e3:.3f} mV" for name, entry in stage["offset_v"].items()),
             f"  {'':2}{'PMOS pair':>10} {'NMOS pair':>10} {'fold':>8} {'mirror':>8} {'worst mV':>9} {'area um2':>9}"]
    for row in stage["compared"]:
        shown = row["choice"]
        lines.append(f"  {'':2}{shape_label(shown['p']):>10} {shape_label(shown['n']):>10} "
                     f"{shape_label(shown['fold']):>8} {shape_label(shown['mirror']):>8} "
                     f"{row['worst_v'] * 1e3:9.3f} {row['area_um2']:9.0f}")
    return lines


def compensation_report(found):
    lines = [f"  Miller capacitors: smallest of the list with {found['phase_margin_limit_deg']:g} degrees, the loop "
             "gain and the openings' agreement at every point"]
    for row in found["tried"]:
        verdict = "passes" if row["passes"] else "fails"
        lines.append(f"  {'':2}{shape_label(row['shape']):>8} um x{as_shape(row['shape'])[2]}: least margin "
                     f"{row['phase_margin_min_deg']:.1f} deg, loop gain {row['gain_min_db']:.1f} dB, largest f_u "
                     f"{row['unity_max_hz'] / 1e6:.2f} MHz, {len(row['disagreements'])} disagreements, {verdict}")
    lines.append(f"  {'':2}with {shape_label(as_shape(found['shape']))} um, at each sign-off corner and crossing:")
    lines.append(f"  {'':2}{'point':<8} {'PM deg':>7} {'gain dB':>8} {'hand-over dB':>13} {'f_u MHz':>8}")
    for name, point in found["points"].items():
        lines.append(f"  {'':2}{name:<8} {point['phase_margin_min_deg']:7.1f} {point['gain_min_db']:8.1f} "
                     f"{point['handover_gain_min_db']:13.1f} {point['unity_max_hz'] / 1e6:8.2f}")
    return lines
