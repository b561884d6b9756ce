# ============================================================================
# fit/compare.py
# A fresh fit against the committed file, by fitted curves
# ============================================================================

import math

import numpy as np

from grats.fit import decks
from grats.fit.equations import (JUNCTION_KEYS, REPLICA_KEYS, TRIODE_KEYS, FitError, junction_cap, replica_vgs,
                                 ron_w, threshold)

TOP_KEYS = {"generator", "command", "kit", "switch", "hv_pmos", "conditions", "corners", "replica_flatness"}
MINIMUM_OVERDRIVE = 0.3
STEP = 1e-6


class CompareError(FitError):
    """A missing, extra or unreadable key: the files cannot be compared."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def entry(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise CompareError(f"{where}: no key '{key}'")
    return data[key]


def number(data, key, where):
    value = entry(data, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where}/{key}: {value!r} is not a finite number")
    return float(value)


def numbers(data, key, where, length=None):
    values = entry(data, key, where)
    if not isinstance(values, list) or not values:
        raise CompareError(f"{where}/{key}: not a list of numbers")
    found = np.array([number({key: value}, key, where) for value in values])
    if length is not None and len(found) != length:
        raise CompareError(f"{where}/{key}: {len(found)} values where the kit's sweep has {length}")
    return found


def same_keys(committed, fresh, where, expected=None):
    for name, data in (("committed", committed), ("fresh", fresh)):
        if not isinstance(data, dict):
            raise CompareError(f"{where}: the {name} file holds no table here")
    if set(committed) != set(fresh):
        only = sorted(set(committed) ^ set(fresh))
        raise CompareError(f"{where}: keys {', '.join(only)} are in one file only")
    if expected is not None and set(committed) != set(expected):
        raise CompareError(f"{where}: keys {', '.join(sorted(committed))} where {', '.join(sorted(expected))} "
                           "are expected")


def held_names(fit, where):
    held = entry(fit, "held", where)
    if not isinstance(held, dict) or not all(isinstance(reason, str) and reason for reason in held.values()):
        raise CompareError(f"{where}/held: not a table of reasons")
    return set(held)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def over(where, what, moved, limit, unit):
    return [f"{where}: {what} moves {moved:.4g} {unit}, over {limit:g} {unit}"] if moved > limit else []


def relative_pct(committed, fresh):
    committed, fresh = np.asarray(committed, dtype=float), np.asarray(fresh, dtype=float)
    if np.any(committed <= 0) or np.any(fresh <= 0):
        raise CompareError("a value that must be positive is not")
    return float(np.max(np.abs(fresh / committed - 1)) * 100)


def resolutions(curve, parameters, free, tolerance):
    """Change of each free parameter, the others refitted, that moves the curve by the tolerance (RMS)."""
    base = curve(parameters)
    columns = []
    for name in free:
        step = STEP * max(abs(parameters[name]), 1e-12)
        up, down = dict(parameters, **{name: parameters[name] + step}), dict(parameters, **{name: parameters[name] - step})
        columns.append((curve(up) - curve(down)) / (2 * step))
    jacobian = np.array(columns).T
    norms = np.linalg.norm(jacobian, axis=0)
    if not np.all(np.isfinite(jacobian)) or np.any(norms == 0):
        return {name: math.inf for name in free}

    # columns scaled to unit length, because the parameters span twenty decades
    scaled = jacobian / norms
    try:
        covariance = np.linalg.inv(scaled.T @ scaled) / np.outer(norms, norms)
    except np.linalg.LinAlgError:
        return {name: math.inf for name in free}
    spread = np.sqrt(np.maximum(np.diag(covariance), 0) * len(base))
    return {name: float(tolerance * value) for name, value in zip(free, spread)}


def compare_fit(committed, fresh, where, keys, curve, unit, tolerance, residual_key, parameter_pct, extra=()):
    """Held parameters, fitted curve, residual and the parameters that the fit determines."""
    expected = set(keys) | {residual_key, "held", "condition"} | set(extra)
    same_keys(committed, fresh, where, expected)
    number(committed, "condition", where)
    number(fresh, "condition", where)
    old = {key: number(committed, key, where) for key in keys}
    new = {key: number(fresh, key, where) for key in keys}
    held = held_names(committed, where)
    if held != held_names(fresh, where):
        return [f"{where}: held parameters {sorted(held)} against {sorted(held_names(fresh, where))}"]
    found = [f"{where}/{key}: held at {old[key]:g} against {new[key]:g}" for key in sorted(held)
             if old[key] != new[key]]

    moved = float(np.max(np.abs(curve(new) - curve(old))))
    found += over(where, "the fitted curve", moved, tolerance, unit)
    residual = abs(number(committed, residual_key, where) - number(fresh, residual_key, where))
    found += over(where, "the residual", residual, tolerance, unit)

    free = [key for key in keys if key not in held]
    found += parameter_differences(old, new, resolutions(curve, old, free, tolerance), parameter_pct, where)
    return found


def parameter_differences(old, new, resolution, parameter_pct, where):
    """Parameters that the fit determines, their resolution within parameter_pct, compared within it."""
    found = []
    for key, step in resolution.items():
        if old[key] != 0 and step <= parameter_pct / 100 * abs(old[key]):
            change = abs(new[key] / old[key] - 1) * 100
            found += over(f"{where}/{key}", "the parameter", change, parameter_pct, "%")
    return found


# ----------------------------------------------------------------------------
# Fits per corner
# ----------------------------------------------------------------------------

def triode_grid(kit):
    gate, body = np.meshgrid(decks.span(*kit.FIT["vgs"]), decks.span(*kit.FIT["vsb"]))
    return gate.ravel(), body.ravel()


def compare_triode(kit, committed, fresh, where, tolerances):
    vgs, vsb = triode_grid(kit)
    vth = threshold(vsb, *(number(committed, key, where) for key in ("vth0", "gamma", "phi2")))
    use = vgs - vth >= MINIMUM_OVERDRIVE
    if use.sum() < 10:
        raise CompareError(f"{where}: fewer than 10 grid points lie above the overdrive floor")

    def curve(p):
        return ron_w(vgs[use], vsb[use], *(p[key] for key in TRIODE_KEYS))

    def percent(p):
        return (curve(p) / reference - 1) * 100

    reference = curve({key: number(committed, key, where) for key in TRIODE_KEYS})
    found = compare_fit(committed, fresh, where, TRIODE_KEYS, percent, "% of Ron*W", tolerances["ron_pct"],
                        "residual_pct", tolerances["parameter_pct"], extra=("points",))
    if entry(committed, "points", where) != entry(fresh, "points", where):
        found.append(f"{where}: {committed['points']} points fitted against {fresh['points']}")
    return found


def replica_grid(kit, current, vsb, width):
    density, body = np.meshgrid(decks.span(*current) / width, decks.span(*vsb))
    return density.ravel(), body.ravel()


def compare_replica(committed, fresh, where, grid, temp, tolerances):
    density, vsb = grid

    def curve(p):
        return replica_vgs(density, vsb, temp, *(p[key] for key in REPLICA_KEYS)) * 1000

    return compare_fit(committed, fresh, where, REPLICA_KEYS, curve, "mV", tolerances["vgs_mv"], "residual_mv",
                       tolerances["parameter_pct"])


def compare_caps(committed, fresh, where, levels, tolerances):
    same_keys(committed, fresh, where, {"junction", "levels_v", "junction_f_per_um", "overlap_f_per_um"})
    grid = numbers(committed, "levels_v", where, len(levels))
    if not np.allclose(grid, levels, atol=1e-9) or not np.allclose(numbers(fresh, "levels_v", where), levels,
                                                                   atol=1e-9):
        raise CompareError(f"{where}/levels_v: not the kit's levels")
    found = []
    for key in ("junction_f_per_um", "overlap_f_per_um"):
        moved = relative_pct(numbers(committed, key, where, len(levels)), numbers(fresh, key, where, len(levels)))
        found += over(f"{where}/{key}", "the capacitance", moved, tolerances["cap_pct"], "%")

    upper = levels[levels >= 0.2 - 1e-9]
    reference = junction_cap(upper, *(number(entry(committed, "junction", where), key, where) for key in JUNCTION_KEYS))

    def percent(p):
        return (junction_cap(upper, *(p[key] for key in JUNCTION_KEYS)) / reference - 1) * 100

    found += compare_fit(committed["junction"], fresh["junction"], f"{where}/junction", JUNCTION_KEYS, percent,
                         "% of capacitance", tolerances["cap_pct"], "residual_pct", tolerances["parameter_pct"])
    return found


def compare_pmos(committed, fresh, where, tolerances):
    same_keys(committed, fresh, where, {"w_um", "l_um", "points"})
    found = [f"{where}/{key}: {committed[key]} against {fresh[key]}" for key in ("w_um", "l_um")
             if number(committed, key, where) != number(fresh, key, where)]
    old, new = entry(committed, "points", where), entry(fresh, "points", where)
    if not isinstance(old, list) or not isinstance(new, list) or len(old) != len(new):
        raise CompareError(f"{where}/points: the lists differ in shape")
    for k, (one, other) in enumerate(zip(old, new)):
        place = f"{where}/points/{k}"
        same_keys(one, other, place, {"current_a", "vsg_v", "gm_over_id_per_v", "vsat95_v"})
        if number(one, "current_a", place) != number(other, "current_a", place):
            found.append(f"{place}: at {one['current_a']} A against {other['current_a']} A")
        for key in ("vsg_v", "vsat95_v"):
            moved = abs(number(one, key, place) - number(other, key, place)) * 1000
            found += over(f"{place}/{key}", "the voltage", moved, tolerances["vgs_mv"], "mV")
        moved = relative_pct([number(one, "gm_over_id_per_v", place)], [number(other, "gm_over_id_per_v", place)])
        found += over(f"{place}/gm_over_id_per_v", "gm/I", moved, tolerances["gain_pct"], "%")
    return found


def compare_body_tied(kit, committed, fresh, where, temp, tolerances):
    tied = kit.FIT["body_tied"]
    same_keys(committed, fresh, where, {"replica", "stack"})
    grid = replica_grid(kit, tied["current"], tied["vsb"], tied["finger"] * tied["stack_fingers"])
    found = compare_replica(committed["replica"], fresh["replica"], f"{where}/replica", grid, temp, tolerances)

    place = f"{where}/stack"
    old, new = committed["stack"], fresh["stack"]
    same_keys(old, new, place, {"finger_um", "fingers", "count", "currents_a", "v_ls_v", "residual_mv"})
    found += [f"{place}/{key}: {old[key]} against {new[key]}" for key in ("finger_um", "fingers", "count")
              if number(old, key, place) != number(new, key, place)]
    currents = decks.span(*tied["stack_current"])
    if not (np.allclose(numbers(old, "currents_a", place, len(currents)), currents, rtol=1e-6)
            and np.allclose(numbers(new, "currents_a", place, len(currents)), currents, rtol=1e-6)):
        raise CompareError(f"{place}/currents_a: not the kit's stack currents")
    moved = float(np.max(np.abs(numbers(old, "v_ls_v", place, len(currents)) -
                                numbers(new, "v_ls_v", place, len(currents))))) * 1000
    found += over(f"{place}/v_ls_v", "the stack drop", moved, tolerances["vgs_mv"], "mV")
    moved = abs(number(old, "residual_mv", place) - number(new, "residual_mv", place))
    found += over(f"{place}/residual_mv", "the residual", moved, tolerances["vgs_mv"], "mV")
    return found


def compare_corner(kit, committed, fresh, where, temp):
    fit, tolerances = kit.FIT, kit.FIT["tolerances"]
    expected = {"triode", "series", "triode_table", "replica", "off_caps", "pmos"} | ({"body_tied"} if
                                                                                       fit.get("body_tied") else set())
    same_keys(committed, fresh, where, expected)
    found = []

    lengths = [f"{length:g}" for length in fit["switch_lengths"]]
    same_keys(committed["triode"], fresh["triode"], f"{where}/triode", lengths)
    for length in lengths:
        found += compare_triode(kit, committed["triode"][length], fresh["triode"][length],
                                f"{where}/triode/{length}", tolerances)

    # the series split as Ron*W at each length, against the fitted Ron*W at the check point
    place = f"{where}/series"
    same_keys(committed["series"], fresh["series"], place, {"rs_ohm_um", "constant_per_um_l"})
    check = fit["check"]
    first = committed["triode"][lengths[0]]
    scale = float(ron_w(check["vgs"], check["vsb"], *(number(first, key, place) for key in TRIODE_KEYS)))
    line = [np.array(fit["switch_lengths"]) * number(data, "constant_per_um_l", place) +
            number(data, "rs_ohm_um", place) for data in (committed["series"], fresh["series"])]
    found += over(place, "the constant of Ron*W", float(np.max(np.abs(line[1] - line[0]))) / scale * 100,
                  tolerances["ron_pct"], "% of Ron*W at the check point")

    place = f"{where}/triode_table"
    same_keys(committed["triode_table"], fresh["triode_table"], place, {"vgs_v", "vsb_v", "ron_w_ohm_um"})
    old, new = committed["triode_table"], fresh["triode_table"]
    for key in ("vgs_v", "vsb_v"):
        if not np.allclose(numbers(old, key, place), numbers(new, key, place), atol=1e-9):
            raise CompareError(f"{place}/{key}: the grids differ")
    rows = [np.array(table, dtype=float) for table in (entry(old, "ron_w_ohm_um", place),
                                                       entry(new, "ron_w_ohm_um", place))]
    if rows[0].shape != rows[1].shape or rows[0].ndim != 2:
        raise CompareError(f"{place}/ron_w_ohm_um: the tables differ in shape")
    found += over(place, "Ron*W", relative_pct(*rows), tolerances["ron_pct"], "%")

    lengths = [f"{length:g}" for length in fit["replica_lengths"]]
    same_keys(committed["replica"], fresh["replica"], f"{where}/replica", lengths)
    grid = replica_grid(kit, fit["replica_current"], fit["vsb"], fit["replica_width"])
    for length in lengths:
        found += compare_replica(committed["replica"][length], fresh["replica"][length], f"{where}/replica/{length}",
                                 grid, temp, tolerances)

    if fit.get("body_tied"):
        found += compare_body_tied(kit, committed["body_tied"], fresh["body_tied"], f"{where}/body_tied", temp,
                                   tolerances)

    same_keys(committed["off_caps"], fresh["off_caps"], f"{where}/off_caps", {"drain", "source"})
    levels = decks.span(*fit["cap_levels"])
    for side in ("drain", "source"):
        found += compare_caps(committed["off_caps"][side], fresh["off_caps"][side], f"{where}/off_caps/{side}",
                              levels, tolerances)
    found += compare_pmos(committed["pmos"], fresh["pmos"], f"{where}/pmos", tolerances)

    # the check point off the grids
    old, new = check_figures(kit, committed, where), check_figures(kit, fresh, where)
    found += over(f"{where}/check", "Ron*W", relative_pct([old[0]], [new[0]]), tolerances["ron_pct"], "%")
    found += over(f"{where}/check", "the drain capacitance", relative_pct([old[1]], [new[1]]), tolerances["cap_pct"],
                  "%")
    return found


def check_figures(kit, corner, where):
    """Fitted Ron*W and drain capacitance per um at the kit's check point."""
    check = kit.FIT["check"]
    triode = corner["triode"][f"{kit.FIT['switch_lengths'][0]:g}"]
    ronw = float(ron_w(check["vgs"], check["vsb"], *(number(triode, key, where) for key in TRIODE_KEYS)))
    drain = corner["off_caps"]["drain"]
    junction = [number(drain["junction"], key, where) for key in JUNCTION_KEYS]
    overlap = float(np.interp(check["level"], numbers(drain, "levels_v", where),
                              numbers(drain, "overlap_f_per_um", where)))
    return ronw, float(junction_cap(check["level"], *junction)) + overlap


# ----------------------------------------------------------------------------
# Whole files
# ----------------------------------------------------------------------------

def compare_flatness(kit, committed, fresh, tolerances):
    found = []
    same_keys(committed, fresh, "replica_flatness")
    for corner in sorted(committed):
        same_keys(committed[corner], fresh[corner], f"replica_flatness/{corner}")
        for length in sorted(committed[corner]):
            place = f"replica_flatness/{corner}/{length}"
            old, new = committed[corner][length], fresh[corner][length]
            same_keys(old, new, place, {"flatness_pct", "shift_v", "v_ls_v"})
            moved = abs(number(old, "flatness_pct", place) - number(new, "flatness_pct", place))
            found += over(place, "the flatness", moved, tolerances["ron_pct"], "points")
            moved = abs(number(old, "shift_v", place) - number(new, "shift_v", place)) * 1000
            found += over(place, "the shift", moved, tolerances["vgs_mv"], "mV")
            drops = numbers(old, "v_ls_v", place)
            moved = float(np.max(np.abs(numbers(new, "v_ls_v", place, len(drops)) - drops))) * 1000
            found += over(place, "V_LS", moved, tolerances["vgs_mv"], "mV")
    return found


def compare_mismatch(committed, fresh, tolerances):
    found, limit = [], tolerances["sigma_pct"]
    same_keys(committed, fresh, "mismatch", {"section", "seeds", "avt_mv_um", "aron_pct_um", "avt_residual_pct",
                                             "aron_residual_pct", "sizes"})
    found += [f"mismatch/{key}: {committed[key]!r} against {fresh[key]!r}" for key in ("section", "seeds")
              if committed[key] != fresh[key]]
    for key in ("avt_mv_um", "aron_pct_um"):
        found += over(f"mismatch/{key}", "the coefficient", relative_pct([number(committed, key, "mismatch")],
                                                                        [number(fresh, key, "mismatch")]), limit, "%")
    for key in ("avt_residual_pct", "aron_residual_pct"):
        moved = abs(number(committed, key, "mismatch") - number(fresh, key, "mismatch"))
        found += over(f"mismatch/{key}", "the residual", moved, limit, "points")
    old, new = entry(committed, "sizes", "mismatch"), entry(fresh, "sizes", "mismatch")
    if not isinstance(old, list) or not isinstance(new, list) or len(old) != len(new):
        raise CompareError("mismatch/sizes: the lists differ in shape")
    for k, (one, other) in enumerate(zip(old, new)):
        place = f"mismatch/sizes/{k}"
        same_keys(one, other, place, {"w", "l", "nf", "pairs", "sigma_vgs_mv", "sigma_ron_pct"})
        found += [f"{place}/{key}: {one[key]} against {other[key]}" for key in ("w", "l", "nf", "pairs")
                  if number(one, key, place) != number(other, key, place)]
        for key in ("sigma_vgs_mv", "sigma_ron_pct"):
            found += over(f"{place}/{key}", "the sigma", relative_pct([number(one, key, place)],
                                                                     [number(other, key, place)]), limit, "%")
    return found


def compare(kit, committed, fresh):
    """Differences over the kit's tolerances; CompareError where a file cannot be read as a fit file."""
    expected = TOP_KEYS | ({"mismatch"} if kit.FIT.get("mismatch") else set())
    same_keys(committed, fresh, "", expected)
    tolerances = kit.FIT["tolerances"]
    found = [f"{key}: {committed[key]!r} against {fresh[key]!r}" for key in ("generator", "command", "kit", "switch",
                                                                           "hv_pmos", "conditions")
             if committed[key] != fresh[key]]
    same_keys(committed["corners"], fresh["corners"], "corners", kit.FIT["corners"])
    for name, (_, temp) in kit.FIT["corners"].items():
        found += compare_corner(kit, committed["corners"][name], fresh["corners"][name], f"corners/{name}", temp)
    found += compare_flatness(kit, committed["replica_flatness"], fresh["replica_flatness"], tolerances)
    if kit.FIT.get("mismatch"):
        found += compare_mismatch(committed["mismatch"], fresh["mismatch"], tolerances)
    return found
