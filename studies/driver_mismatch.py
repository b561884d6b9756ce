#!/usr/bin/env python3
# ============================================================================
# studies/driver_mismatch.py
# Driver size candidates against the mismatch budgets
# ============================================================================

import argparse
import copy
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from grats import driver_benches, kits, ngspice, spread  # noqa: E402
from grats.size import driver as size_driver  # noqa: E402
from grats.size import load_sizes  # noqa: E402

GENERATOR = "studies/driver_mismatch.py"
RECORD = ROOT / "studies" / "driver_mismatch.json"
JOBS = 3

# budgets of the mismatch row at 50% of vdd, mV
OFFSET_BUDGET_MV = 0.99
V_LS_BUDGET_MV = 2.17

# bars of the study on the schematic
PHASE_MARGIN_MIN_DEG = 58.0
UNITY_MIN_HZ = 5e6
CURRENT_MAX_UA = 35.0

INPUT_STAGE = ("Mpc", "Mpm", "Mnc", "Mnm", "Mdc", "Mdm", "Mfc", "Mfm", "Mn3", "Mn4")


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

def scaled(entry, factor):
    """W, L and fingers times factor, so W/L, the inversion level and the finger width stay."""
    width, length, fingers = entry
    return (width * factor, length * factor, max(1, round(fingers * factor)))


def group(devices, names, factor):
    return {name: scaled(devices[name], factor) for name in names}


def committed_entries(sizes):
    return {name: (entry["w_um"], entry["l_um"], entry["nf"]) for name, entry in sizes["driver"]["devices"].items()}


# the bias chain before it was rebuilt of long devices, which the candidates of the first study change
FIRST_CHAIN = {"units": {"hv_n": (2.0, 2.0), "hv_p": (16.0, 4.0)}, "mirrors": {"Mbn1": 1, "Mbp0": 1}}
PMOS_TAILS = {"Mtp": (64.0, 4.0, 4), "Mext": (64.0, 4.0, 4)}


def chain(unit_n, unit_p, count):
    """An I_LS chain of the given units, Mbn1 and Mbp0 of count units, the PMOS tails kept at 64/4 um."""
    return {"units": {"hv_n": unit_n, "hv_p": unit_p}, "mirrors": {"Mbn1": count, "Mbp0": count},
            "devices": dict(PMOS_TAILS)}


def candidates(sizes):
    """Each candidate: a line of what changes, device entries (W, L, fingers), bias units and mirror counts."""
    base = committed_entries(sizes)
    pairs = ("Mpc", "Mpm", "Mnc", "Mnm")
    pmos_mirrors = ("Mdc", "Mdm", "Mfc", "Mfm")
    long_mirrors = {"Mdc": (2.0, 4.0, 1), "Mdm": (2.0, 4.0, 1), "Mfc": (2.0, 4.0, 1), "Mfm": (2.0, 4.0, 1),
                    "Mn3": (8.0, 8.0, 2), "Mn4": (8.0, 8.0, 2)}
    big_pairs = {"Mpc": (60.0, 6.0, 12), "Mpm": (60.0, 6.0, 12), "Mnc": (40.0, 4.0, 8), "Mnm": (40.0, 4.0, 8)}
    long_n_unit = {"hv_n": (2.0, 16.0)}
    big_p_unit = {"hv_p": (32.0, 8.0)}
    narrow_mirrors = {"Mdc": (2.0, 4.0, 1), "Mdm": (2.0, 4.0, 1), "Mfc": (2.0, 4.0, 1), "Mfm": (2.0, 4.0, 1),
                      "Mn3": (4.0, 8.0, 1), "Mn4": (4.0, 8.0, 1)}
    bias = {"units": {**long_n_unit, **big_p_unit}, "mirrors": {"Mbn1": 3, "Mbp0": 3},
            "devices": {"Mtp": base["Mtp"], "Mext": base["Mext"]}}
    larger_cc = {"Mcomp": (40.0, 10.0, 4), "Mcomq": (40.0, 10.0, 4)}
    first = {
        "committed_first": {"change": "the first bias chain (NMOS unit 2/2, PMOS unit 16/4 um)"},
        "stage_x4": {"change": "input stage gate area x4 at fixed W/L",
                     "devices": group(base, INPUT_STAGE, 2.0)},
        "stage_x9": {"change": "input stage gate area x9 at fixed W/L",
                     "devices": group(base, INPUT_STAGE, 3.0)},
        "pairs_big": {"change": "pairs x9 (PMOS) and x16 (NMOS) in area, mirrors long",
                      "devices": {**big_pairs, **long_mirrors}},
        "tails_6u": {"change": "pairs x9/x16, mirrors long, both tails 6 uA",
                     "devices": {**big_pairs, **long_mirrors}, "mirrors": {"Mtp": 6, "Mtn": 6}},
        "bias_long_n": {"change": "NMOS bias unit 2/16 um",
                        "units": long_n_unit},
        "bias_long_n_big_p": {"change": "NMOS unit 2/16 um, PMOS unit 32/8 um, Mbn1 and Mbp0 3 units",
                              "units": {**long_n_unit, **big_p_unit}, "mirrors": {"Mbn1": 3, "Mbp0": 3}},
        "mirrors_long": {"change": "mirrors twice as long (PMOS 2/4, NMOS 8/8 um)",
                         "devices": long_mirrors},
        "bias": {"change": "NMOS unit 2/16 um, PMOS unit 32/8 um for Mbp0 and Mils, Mbn1 and Mbp0 3 units, "
                           "Mtp and Mext kept at 64/4 um", **bias},
        "bias_mirrors": {"change": "bias, mirrors at their area and twice as long (PMOS 2/4, NMOS 4/8 um)",
                         **bias, "devices": {**bias["devices"], **narrow_mirrors}},
        "bias_pmos_long": {"change": "bias, PMOS mirrors at their area and twice as long (2/4 um)",
                           **bias, "devices": {**bias["devices"],
                                               **{name: narrow_mirrors[name] for name in pmos_mirrors}}},
        "bias_mirrors_pairs": {"change": "bias_mirrors, pairs x2.25 in area at fixed W/L, Cc x1.33",
                               **bias, "devices": {**bias["devices"], **narrow_mirrors, **larger_cc,
                                                   **group(base, pairs, 1.5)}},
    }
    for entry in first.values():
        entry["units"] = {**FIRST_CHAIN["units"], **entry.get("units", {})}
        entry["mirrors"] = {**FIRST_CHAIN["mirrors"], **entry.get("mirrors", {})}

    # I_LS chains of long devices, the input stage as committed
    chains = {
        "committed": {"change": "committed sizes"},
        "chain_bias": {"change": "NMOS unit 2/16 um, PMOS unit 32/8 um, Mbn1 and Mbp0 3 units",
                       **chain((2.0, 16.0), (32.0, 8.0), 3)},
        "chain_n20_p12": {"change": "NMOS unit 4/20 um, PMOS unit 48/12 um, Mbn1 and Mbp0 4 units",
                          **chain((4.0, 20.0), (48.0, 12.0), 4)},
        "chain_n20_p16": {"change": "NMOS unit 4/20 um, PMOS unit 64/16 um, Mbn1 and Mbp0 4 units",
                          **chain((4.0, 20.0), (64.0, 16.0), 4)},
        "chain_n2_20_p12": {"change": "NMOS unit 2/20 um, PMOS unit 48/12 um, Mbn1 and Mbp0 4 units",
                            **chain((2.0, 20.0), (48.0, 12.0), 4)},
    }
    return {**first, **chains}


def apply(kit, sizes, candidate):
    """A copy of the sizes with the candidate's driver devices and currents."""
    table = kit.SIZE["driver"]
    if set(candidate) == {"change"}:
        return copy.deepcopy(sizes)
    units = {**table["units"], **candidate.get("units", {})}
    mirrors = {name: (role, candidate.get("mirrors", {}).get(name, fingers))
               for name, (role, fingers) in table["mirrors"].items()}
    ibias = table["ibias_a"]
    unit_n = ibias / mirrors["Mbn0"][1]
    unit_p = unit_n * mirrors["Mbn1"][1] / mirrors["Mbp0"][1]
    i_ls = sizes["replica"]["i_ls_a"]
    count = round(i_ls / unit_p)
    if count < 1 or not math.isclose(i_ls / unit_p, count, rel_tol=1e-6):
        raise ValueError(f"I_LS {i_ls * 1e6:g} uA is not a whole number of PMOS units of {unit_p * 1e6:g} uA")

    result = copy.deepcopy(sizes)
    section = result["driver"]
    devices = section["devices"]
    for name, (role, fingers) in mirrors.items():
        devices[name] = size_driver.mirror_entry(units[role], fingers)
    devices["Mils"] = size_driver.mirror_entry(units["hv_p"], count)

    # a device entry of the candidate overrides its mirror unit, for tails kept at their old length
    for name, (width, length, fingers) in candidate.get("devices", {}).items():
        devices[name] = {"w_um": round(width, 4), "l_um": round(length, 4), "nf": int(fingers)}

    unit = {"hv_n": unit_n, "hv_p": unit_p}
    currents = {name: unit[role] * fingers for name, (role, fingers) in mirrors.items()}
    currents["Mils"] = i_ls
    section["currents_a"] = currents
    section["static_vhv_a"] = (currents["Mbn1"] + currents["Mtp"] + 2 * currents["Mtn"] + currents["Mext"]
                               + currents["Mils"])
    for stale in ("headroom", "input_stages"):
        section.pop(stale, None)
    return result


def gate_area(sizes):
    return sum(entry["w_um"] * entry["l_um"] for entry in sizes["driver"]["devices"].values())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def linear_figures(kit, sizes, folder):
    result = spread.linearised(kit, sizes, folder, JOBS)
    ranked = sorted(result["contributions"].items(), key=lambda item: -abs(item[1]["offset_mv"]))
    v_ls_ranked = sorted(result["contributions"].items(), key=lambda item: -abs(item[1]["v_ls_mv"]))
    return {"sigma_mv": result["sigma"],
            "offset_top": {name: round(entry["offset_mv"], 4) for name, entry in ranked[:10]},
            "v_ls_top": {name: round(entry["v_ls_mv"], 4) for name, entry in v_ls_ranked[:8]}}


def check_figures(kit, sizes, folder, points):
    """H1 to H6 as grats size checks them, the loop bench and the drive current at the given points."""
    table = kit.SIZE["driver"]
    limit = table["loop_gain_min_db"]
    rows = driver_benches.spec_rows(kit)
    current_limit = driver_benches.limit_of(rows, "driver_current", "max")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {}
        for name in points:
            deck, cell = size_driver.headroom_deck(kit, sizes, name, table["source_fraction"])
            runs[name] = (pool.submit(ngspice.run, deck, folder / f"headroom_{name}", kit, 900), cell,
                          pool.submit(driver_benches.run_point, "loop", kit, sizes, name, folder / f"loop_{name}"),
                          pool.submit(driver_benches.run_point, "drive", kit, sizes, name, folder / f"drive_{name}"))
        headroom, loops, drives = {}, {}, {}
        for name, (headroom_run, cell, loop_run, drive_run) in runs.items():
            series = loop_run.result()
            loop = driver_benches.loop_figures(series, limit)
            headroom[name] = size_driver.headroom(kit, sizes, name, headroom_run.result(), cell, loop)
            loops[name] = {"unity_min_hz": min(series["unity_hz"]), "unity_max_hz": max(series["unity_hz"]),
                           "margin_min_deg": loop["margin_min_deg"], "gain_min_db": loop["gain_min_db"],
                           "handover_gain_db": loop["handover_gain_min_db"]}
            drives[name] = driver_benches.drive_figures(drive_run.result(), sizes["driver"]["ibias_a"],
                                                        current_limit)["idrv_ua"]
    compliance = [row["source_vsd_v"] for row in headroom.values()]
    return {
        "phase_margin_min_deg": min(loop["margin_min_deg"] for loop in loops.values()),
        "unity_min_hz": min(loop["unity_min_hz"] for loop in loops.values()),
        "unity_max_hz": max(loop["unity_max_hz"] for loop in loops.values()),
        "unity_point_min_hz": min(loop["unity_max_hz"] for loop in loops.values()),
        "gain_min_db": min(loop["gain_min_db"] for loop in loops.values()),
        "handover_gain_db": min(loop["handover_gain_db"] for loop in loops.values()),
        "compliance_v": (min(compliance), max(compliance)),
        "h1_margin_ss_cold_v": headroom["ss_cold"]["h1_margin_v"] if "ss_cold" in headroom else None,
        "points_checked": list(points),
        "h2_margin_v": min(row["h2_margin_v"] for row in headroom.values()),
        "current_max_ua": max(drives.values()),
        "h_failures": size_driver.h_failures(headroom),
        "points": {name: {**loops[name], "h1_margin_v": headroom[name]["h1_margin_v"],
                          "source_vsd_v": headroom[name]["source_vsd_v"],
                          "h2_margin_v": headroom[name]["h2_margin_v"], "current_ua": drives[name]}
                   for name in loops},
    }


def completed(check):
    """Figures that an older record of a check lacks, from its points."""
    check.setdefault("points_checked", list(check["points"]))
    check.setdefault("unity_point_min_hz", min(point["unity_max_hz"] for point in check["points"].values()))
    return check


def misses(entry):
    lines = []
    sigma = entry["linear"]["sigma_mv"]
    if max(sigma["offset_10_mv"], sigma["offset_mv"], sigma["offset_90_mv"]) > OFFSET_BUDGET_MV:
        lines.append("offset")
    if max(sigma["v_ls_10_mv"], sigma["v_ls_mv"], sigma["v_ls_90_mv"]) > V_LS_BUDGET_MV:
        lines.append("V_LS")
    check = entry.get("check")
    if check:
        if check["phase_margin_min_deg"] < PHASE_MARGIN_MIN_DEG:
            lines.append("PM")
        if check["unity_point_min_hz"] < UNITY_MIN_HZ:
            lines.append("f_u")
        if check["current_max_ua"] > CURRENT_MAX_UA:
            lines.append("current")
        if check["h_failures"]:
            lines.append("H")
    return lines


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def fixed(value, width, places):
    return f"{'-':>{width}}" if value is None else f"{value:{width}.{places}f}"


def report(record):
    lines = [f"linearised sigmas at tt (mV, 10/50/90% of vdd) against {OFFSET_BUDGET_MV:g} mV (offset) and "
             f"{V_LS_BUDGET_MV:g} mV (V_LS)",
             f"  {'candidate':<18} {'offset':>20} {'V_LS':>20} {'area':>9} {'static':>7}  change",
             f"  {'':<18} {'':>20} {'':>20} {'(um2)':>9} {'(uA)':>7}"]
    for name, entry in record["candidates"].items():
        sigma = entry["linear"]["sigma_mv"]
        offset = "/".join(f"{sigma[key]:.2f}" for key in ("offset_10_mv", "offset_mv", "offset_90_mv"))
        v_ls = "/".join(f"{sigma[key]:.2f}" for key in ("v_ls_10_mv", "v_ls_mv", "v_ls_90_mv"))
        lines.append(f"  {name:<18} {offset:>20} {v_ls:>20} {entry['area_um2'] - record['area_um2']:+9.0f} "
                     f"{entry['static_vhv_ua']:7.1f}  {entry['change']}")
    checked = {name: entry for name, entry in record["candidates"].items() if "check" in entry}
    if checked:
        lines += ["", f"schematic checks (PM against {PHASE_MARGIN_MIN_DEG:g} deg; f_u, the least of each point's "
                      f"largest, against {UNITY_MIN_HZ / 1e6:g} MHz; f_u low over every level; current against "
                      f"{CURRENT_MAX_UA:g} uA)",
                  f"  {'candidate':<18} {'PM min':>7} {'f_u':>8} {'f_u max':>8} {'f_u low':>8} {'gain':>6} {'hand':>6} "
                  f"{'Vsd (V)':>12} {'H1 ss_c':>8} {'H2':>6} {'I (uA)':>7}  misses"]
        for name, entry in checked.items():
            check = entry["check"]
            low, high = check["compliance_v"]
            lines.append(f"  {name:<18} {check['phase_margin_min_deg']:7.1f} {check['unity_point_min_hz'] / 1e6:7.2f}M "
                         f"{check['unity_max_hz'] / 1e6:7.2f}M {check['unity_min_hz'] / 1e6:7.2f}M "
                         f"{check['gain_min_db']:6.1f} "
                         f"{check['handover_gain_db']:6.1f} {low:5.3f}-{high:5.3f} "
                         f"{fixed(check['h1_margin_ss_cold_v'], 8, 3)} {check['h2_margin_v']:6.3f} "
                         f"{check['current_max_ua']:7.2f}  {', '.join(misses(entry)) or 'none'}")
            if len(check["points_checked"]) < 7:
                lines.append(f"    checked at {', '.join(check['points_checked'])} only")
            lines += [f"    {line}" for line in check["h_failures"]]
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/driver_mismatch.py",
                                     description="Linearised mismatch and schematic checks of driver candidates.")
    parser.add_argument("--only", help="comma-separated candidates for the linearised sigmas (default every one, "
                                       "or none with --check and --record, which then reuses the recorded sigmas)")
    parser.add_argument("--check", default="", help="comma-separated candidates that also get the schematic checks")
    parser.add_argument("--points", help="comma-separated points of the checks (default every point)")
    parser.add_argument("--out", default="build/driver_mismatch", help="run folders")
    parser.add_argument("--record", action="store_true", help=f"merge the figures into {RECORD.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    kit = kits.load("sky130A")
    sizes = load_sizes("sky130A")
    table = candidates(sizes)
    checked = [name for name in args.check.split(",") if name]
    names = args.only.split(",") if args.only else ([] if checked and args.record else list(table))
    unknown = [name for name in names + checked if name not in table]
    if unknown:
        print(f"driver_mismatch: unknown candidate {', '.join(unknown)}", file=sys.stderr)
        return 2

    record = {"generated": f"Generated by {GENERATOR}, do not edit", "area_um2": gate_area(sizes),
              "candidates": {}}
    if args.record and RECORD.is_file():
        record["candidates"] = json.loads(RECORD.read_text())["candidates"]
        for entry in record["candidates"].values():
            if "check" in entry:
                completed(entry["check"])
            entry["misses"] = misses(entry)
    points = args.points.split(",") if args.points else list(sizes["points"])
    folder = ROOT / args.out
    try:
        for name in dict.fromkeys(names + checked):
            candidate = table[name]
            trial = apply(kit, sizes, candidate)
            entry = record["candidates"].get(name, {}) if name not in names else {}
            entry.update({"change": candidate["change"], "area_um2": round(gate_area(trial), 1),
                          "static_vhv_ua": round(trial["driver"]["static_vhv_a"] * 1e6, 3),
                          "devices": {key: trial["driver"]["devices"][key]
                                      for key in sorted(set(candidate.get("devices", {}))
                                                        | {"Mbn0", "Mbn1", "Mbp0", "Mils", "Mtp", "Mtn", "Mext"})}})
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / "sizes.json").write_text(json.dumps(trial, indent=1, sort_keys=True) + "\n")
            if name in names or "linear" not in entry:
                entry["linear"] = linear_figures(kit, trial, folder / name / "linear")
            if name in checked:
                entry["check"] = check_figures(kit, trial, folder / name / "check", points)
            entry["misses"] = misses(entry)
            record["candidates"][name] = entry
            print("\n".join(report({**record, "candidates": {name: entry}})[3:]), file=sys.stderr, flush=True)
    except (spread.SpreadError, driver_benches.BenchError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"driver_mismatch: {error}", file=sys.stderr)
        return 1
    finally:
        if args.record:
            RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        print("\n".join(report(record)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
