# ============================================================================
# fit/__init__.py
# grats fit: batch sweeps per corner and the fitted device data
# ============================================================================

import json
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from grats import kits, ngspice
from grats.fit import decks
from grats.fit.equations import (REPLICA_KEYS, TRIODE_KEYS, FitError, fit_junction, fit_replica, fit_ron_w, flatness,
                                 junction_cap, pmos_points, replica_vgs, ron_w, split_constant)

TRIODE_LIMIT_PCT = 3.0
REPLICA_LIMIT_MV = 10.0
STACK_LIMIT_MV = 15.0
CAP_LIMIT_PCT = 3.0
CAP_FROM_V = 0.2
I_LS = 5e-6
HOLD_SHARE = 0.01


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns by name of a wrdata file written with wr_vecnames; repeated headers are skipped."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing sweep file {path}")
    names, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if names is None or words == names:
                names = words
                continue
            raise FitError(f"{path.name} line {number}: unreadable") from None
        if names is None or len(values) != len(names):
            raise FitError(f"{path.name} line {number}: {len(values)} fields for {names}")
        rows.append(values)
    if not rows:
        raise FitError(f"{path.name} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def hold_within(kit):
    """Curve moves under which a parameter on its bound is held: a hundredth of each comparison tolerance."""
    return {unit: HOLD_SHARE * value for unit, value in kit.FIT["tolerances"].items()}


def fit_corner(kit, folder, temp_c):
    fit = kit.FIT
    finger = fit["finger"]
    within = hold_within(kit)
    result = {}

    # triode
    triode = read_table(folder / "triode.txt")
    vsb, vgs = triode["v(s)"], triode["v(g)"] - triode["v(s)"]
    per_length = []
    for k, length in enumerate(fit["switch_lengths"]):
        ron = 0.0025 / np.abs(triode[f"i(vds{k})"]) * finger
        per_length.append(fit_ron_w(vgs, vsb, ron, TRIODE_LIMIT_PCT, within["ron_pct"]))
    result["triode"] = {f"{length:g}": data for length, data in zip(fit["switch_lengths"], per_length)}
    result["series"] = split_constant(fit["switch_lengths"], per_length)

    # Ron*W of the switch's own length as a table, for sizing near threshold where the fit is not used
    gates, bodies = np.unique(np.round(vgs, 6)), np.unique(np.round(vsb, 6))
    ron = 0.0025 / np.abs(triode["i(vds0)"]) * finger
    grid = {(round(g, 6), round(b, 6)): r for g, b, r in zip(vgs, vsb, ron)}
    try:
        table = [[float(grid[(g, b)]) for g in gates] for b in bodies]
    except KeyError:
        raise FitError("the triode sweep is not a full grid of Vgs and Vsb") from None
    result["triode_table"] = {"vgs_v": [float(g) for g in gates], "vsb_v": [float(b) for b in bodies],
                              "ron_w_ohm_um": table}

    # replica
    replica = read_table(folder / "replica.txt")
    current, source = replica["i(vsense)"], replica["v(r)"]
    result["replica"] = {}
    for k, length in enumerate(fit["replica_lengths"]):
        data = fit_replica(current / fit["replica_width"], source, replica[f"v(q{k})"] - source, temp_c,
                           REPLICA_LIMIT_MV, within["vgs_mv"])
        result["replica"][f"{length:g}"] = data

    # body-tied replica finger and the reference stack
    tied = fit.get("body_tied")
    if tied:
        result["body_tied"] = fit_body_tied(tied, folder, temp_c, within["vgs_mv"])

    # OFF capacitances per um
    caps = read_table(folder / "caps.txt")
    result["off_caps"] = {}
    for side, name in ((1, "drain"), (0, "source")):
        pick = caps["side"] == side
        levels = caps["level"][pick]
        driven = np.abs(caps["c_drain" if side else "c_source"][pick])
        across = np.abs(caps["c_source" if side else "c_drain"][pick])
        gate = np.abs(caps["c_gate"][pick])
        junction = (driven - gate - across) / finger
        # the overlap bends sharply below 0.4 V when hot, so it is kept as a table;
        # the junction fit starts at 0.2 V, below which the OFF gate sits near threshold
        upper = levels >= CAP_FROM_V - 1e-9
        result["off_caps"][name] = {"junction": fit_junction(levels[upper], junction[upper], CAP_LIMIT_PCT,
                                                             within["cap_pct"]),
                                    "levels_v": [float(v) for v in levels],
                                    "junction_f_per_um": [float(v) for v in junction],
                                    "overlap_f_per_um": [float(v) for v in gate / finger]}

    # 3.3 V PMOS
    pmos = read_table(folder / "pmos.txt")
    vsg = np.round(kit.VHV - pmos["v(pg)"], 6)
    vsd = np.round(kit.VHV - pmos["v(pd)"], 6)
    width, length = fit["pmos"]
    result["pmos"] = {"w_um": width, "l_um": length,
                      "points": pmos_points(vsg, vsd, np.abs(pmos["i(vsd)"]), fit["pmos_currents"])}
    return result


def stack_drop(replica, density, count, temp_c, vsb=0.0):
    """V_LS of a stack of body-tied replicas in one well on its bottom node: each one's Vsb is the drop below it."""
    parameters = [replica[k] for k in REPLICA_KEYS]
    below = np.zeros_like(np.asarray(density, dtype=float)) + vsb
    total = 0.0
    for _ in range(count):
        drop = replica_vgs(density, below, temp_c, *parameters)
        total = total + drop
        below = below + drop
    return total


def fit_body_tied(tied, folder, temp_c, hold_within_mv):
    finger = tied["finger"]
    width = finger * tied["stack_fingers"]
    sweep = read_table(folder / "tied.txt")
    source = sweep["v(t)"]
    replica = fit_replica(sweep["i(vfin)"] / width, source, sweep["v(qt)"] - source, temp_c, REPLICA_LIMIT_MV,
                          hold_within_mv)

    stack = read_table(folder / "stack.txt")
    current, simulated = stack["i(vks)"], stack["v(k0)"]
    modelled = stack_drop(replica, current / width, tied["stack_count"], temp_c)
    worst = float(np.max(np.abs(modelled - simulated)) * 1000)
    if worst > STACK_LIMIT_MV:
        raise FitError(f"stack drop from the replica fit misses the simulation by {worst:.1f} mV")
    return {"replica": replica,
            "stack": {"finger_um": finger, "fingers": tied["stack_fingers"], "count": tied["stack_count"],
                      "currents_a": [float(v) for v in current], "v_ls_v": [float(v) for v in simulated],
                      "residual_mv": worst}}


def replica_study(kit, corners):
    """Flatness of a replica at the switch's own L and at the longest L, at tt and ff_cold.

    Each replica runs at I_LS in a 1 um wide device, and the constant element is
    set so that V_LS at the top of the range equals the kit's V_LS,max.
    """
    fit = kit.FIT
    study = {}
    for name in ("tt", "ff_cold"):
        vdd = fit["vdd"][name]
        levels = [vdd * k / 10 for k in range(1, 10)]
        triode = corners[name]["triode"][f"{fit['switch_lengths'][0]:g}"]
        temp = fit["corners"][name][1]
        study[name] = {}
        for length in (fit["replica_lengths"][0], fit["replica_lengths"][-1]):
            replica = corners[name]["replica"][f"{length:g}"]
            density = I_LS / fit["replica_width"]

            # the constant element sets V_LS at the top of the range to the kit's value
            _, bare = flatness(triode, replica, temp, levels, density, 0.0)
            shift = fit["v_ls_max"] - bare[-1]
            value, offsets = flatness(triode, replica, temp, levels, density, shift)
            study[name][f"{length:g}"] = {"flatness_pct": value, "shift_v": shift, "v_ls_v": offsets}
    return study


# ----------------------------------------------------------------------------
# Pool and output
# ----------------------------------------------------------------------------

def run_corners(kit, folder, jobs, progress=sys.stderr):
    """Fits per corner, and the Pelgrom table where the kit has a mismatch section."""
    from grats.fit import mismatch

    corners = kit.FIT["corners"]
    done, found, pelgrom = 0, {}, None
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(ngspice.run, decks.corner_deck(kit, process, temp), folder / name, kit, 600): name
                   for name, (process, temp) in corners.items()}
        if kit.FIT.get("mismatch"):
            for seed in mismatch.SEEDS:
                futures[pool.submit(mismatch.run_seed, kit, folder / "mismatch", seed)] = f"mismatch seed {seed}"
        for future in as_completed(futures):
            future.result()
            done += 1
            print(f"\rgrats fit {kit.NAME}: {done}/{len(futures)} runs", end="", file=progress, flush=True)
    print(file=progress)
    for name, (_, temp) in corners.items():
        found[name] = fit_corner(kit, folder / name, temp)
    if kit.FIT.get("mismatch"):
        pelgrom = mismatch.fit_kit_mismatch(kit, folder / "mismatch", run=False)
    return found, pelgrom


def fit_kit(kit_name, jobs=None, scratch=None):
    kit = kits.load(kit_name)
    if not hasattr(kit, "FIT"):
        raise FitError(f"{kit_name} has no fit set-up")
    jobs = jobs or max(1, min(len(kit.FIT["corners"]), os.cpu_count() or 1))
    with tempfile.TemporaryDirectory(prefix="grats-fit-", dir=scratch) as folder:
        corners, pelgrom = run_corners(kit, Path(folder), jobs)
    data = {
        "generator": "grats fit (grats/fit), generated file, do not edit",
        "command": f"grats fit --kit {kit_name}",
        "kit": kit_name,
        "switch": kit.SWITCH,
        "hv_pmos": kit.HV_PMOS,
        "conditions": {"corners": {name: {"process": p, "temp_c": t} for name, (p, t) in kit.FIT["corners"].items()},
                       "finger_um": kit.FIT["finger"], "i_ls_a": I_LS, "v_ls_max_v": kit.FIT["v_ls_max"]},
        "corners": corners,
        "replica_flatness": replica_study(kit, corners),
    }
    if pelgrom is not None:
        data["mismatch"] = pelgrom
    return data


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(round_floats(data), indent=1, sort_keys=True) + "\n")
    return path


def round_floats(value, digits=6):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}") if math.isfinite(value) else value
    if isinstance(value, dict):
        return {key: round_floats(item, digits) for key, item in value.items()}
    if isinstance(value, list):
        return [round_floats(item, digits) for item in value]
    return value


# ----------------------------------------------------------------------------
# Second simulation at points off the grids
# ----------------------------------------------------------------------------

def fitted_at_check(kit, corner):
    """Fitted Ron*W and drain capacitance per um at the kit's check point."""
    check = kit.FIT["check"]
    triode = corner["triode"][f"{kit.FIT['switch_lengths'][0]:g}"]
    ron = float(ron_w(check["vgs"], check["vsb"], *[triode[k] for k in TRIODE_KEYS]))
    drain = corner["off_caps"]["drain"]
    junction = drain["junction"]
    overlap = float(np.interp(check["level"], drain["levels_v"], drain["overlap_f_per_um"]))
    cap = float(junction_cap(check["level"], junction["cj0_f_per_um"], junction["pb_v"], junction["m"])) + overlap
    return {"ronw": ron, "cdrain": cap, "cgate": overlap}


def second_check(kit, data, name, folder):
    """(fitted, simulated) at the check point of one corner."""
    process, temp = kit.FIT["corners"][name]
    log = ngspice.run(decks.check_deck(kit, process, temp), Path(folder), kit)
    simulated = ngspice.printed(log, ["ronw", "cdrain", "cgate"])
    return fitted_at_check(kit, data["corners"][name]), simulated
