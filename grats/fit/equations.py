# ============================================================================
# fit/equations.py
# Device equations and their least-squares fits
# ============================================================================

import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333e-5


class FitError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def threshold(vsb, vth0, gamma, phi2):
    return vth0 + gamma * (np.sqrt(phi2 + vsb) - math.sqrt(phi2))


# ----------------------------------------------------------------------------
# Triode Ron*W of the switch
# ----------------------------------------------------------------------------

def ron_w(vgs, vsb, vth0, gamma, phi2, drive, field, constant):
    """Ron*W (ohm um) = constant + (drive + field (Vgs + Vth)) / Vov, Vov = Vgs - Vth(Vsb).

    drive is 1 / (mu Cox / L) in ohm um V. field = theta x drive carries the
    mobility degradation by the vertical field, which grows with Vgs + Vth and
    so also follows the body effect.
    """
    vth = threshold(vsb, vth0, gamma, phi2)
    overdrive = np.maximum(vgs - vth, 1e-3)
    return constant + (drive + field * (vgs + vth)) / overdrive


TRIODE_KEYS = ("vth0", "gamma", "phi2", "drive_ohm_um_v", "field_ohm_um", "constant_ohm_um")


def fit_ron_w(vgs, vsb, measured, limit_pct, minimum_overdrive=0.3):
    """Fit on points at least minimum_overdrive above a first threshold guess."""
    vgs, vsb, measured = (np.asarray(v, dtype=float) for v in (vgs, vsb, measured))
    if len(measured) < 10 or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise FitError("the triode sweep is short or holds a non-positive Ron")

    def residual(p, use):
        return ron_w(vgs[use], vsb[use], *p) / measured[use] - 1

    start = [0.5, 0.4, 0.8, 500.0, 50.0, 50.0]
    bounds = ([-0.5, 0.0, 0.2, 0.0, 0.0, -2000.0], [1.5, 2.0, 2.0, 1e5, 1e5, 5000.0])
    use = np.ones(len(measured), bool)
    for _ in range(3):
        result = least_squares(residual, start, args=(use,), bounds=bounds, x_scale="jac", max_nfev=5000)
        use = vgs - threshold(vsb, *result.x[:3]) >= minimum_overdrive
        if use.sum() < 10:
            raise FitError("fewer than 10 triode points lie above the overdrive floor")
        start = result.x
    result = least_squares(residual, start, args=(use,), bounds=bounds, x_scale="jac", max_nfev=5000)
    worst = float(np.max(np.abs(residual(result.x, use))) * 100)
    if worst > limit_pct:
        raise FitError(f"triode fit residual {worst:.2f}% over {limit_pct}%")
    vth0, gamma, phi2, drive, field, constant = (float(v) for v in result.x)
    return {"vth0": vth0, "gamma": gamma, "phi2": phi2, "drive_ohm_um_v": drive, "field_ohm_um": field,
            "constant_ohm_um": constant,
            "residual_pct": worst, "points": int(use.sum())}


def split_constant(lengths, fits):
    """Series resistance per width: constant(L) = Rs*W + c1 L, taken at L = 0."""
    lengths = np.asarray(lengths, dtype=float)
    constants = np.array([fit["constant_ohm_um"] for fit in fits])
    slope, intercept = np.polyfit(lengths, constants, 1)
    return {"rs_ohm_um": float(intercept), "constant_per_um_l": float(slope)}


# ----------------------------------------------------------------------------
# Diode-connected replica in moderate inversion
# ----------------------------------------------------------------------------

def replica_vgs(current, vsb, temp_c, vth0, gamma, phi2, n, ispec, resistance=0.0, dibl=0.0):
    """Inverse EKV of a diode: Vgs = (Vth(Vsb) + 2 n Ut ln(exp(sqrt(I / Ispec)) - 1) + R I) / (1 + dibl).

    R stands for source resistance and mobility degradation at the high end.
    The diode's Vds equals its Vgs, so drain-induced barrier lowering
    (Vth falling by dibl x Vds) divides the whole.
    """
    ut = thermal_voltage(temp_c)
    current = np.asarray(current)
    root = np.sqrt(current / ispec)
    return (threshold(vsb, vth0, gamma, phi2) + 2 * n * ut * np.log(np.expm1(root)) + resistance * current) / (1 + dibl)


REPLICA_KEYS = ("vth0", "gamma", "phi2", "n", "ispec_a", "r_ohm", "dibl")


def fit_replica(current, vsb, vgs, temp_c, limit_mv):
    current, vsb, vgs = (np.asarray(v, dtype=float) for v in (current, vsb, vgs))
    if len(vgs) < 10 or not np.all(np.isfinite(vgs)) or np.any(current <= 0):
        raise FitError("the replica sweep is short or holds a non-positive current")

    def residual(p):
        return replica_vgs(current, vsb, temp_c, *p) - vgs

    result = least_squares(residual, [0.5, 0.4, 0.8, 1.3, 1e-6, 1e3, 0.02],
                           bounds=([-0.5, 0.0, 0.1, 1.0, 1e-9, 0.0, 0.0], [1.5, 2.0, 2.0, 3.0, 1e-3, 1e6, 0.5]),
                           x_scale="jac", max_nfev=5000)
    worst = float(np.max(np.abs(result.fun)) * 1000)
    if worst > limit_mv:
        raise FitError(f"replica fit residual {worst:.1f} mV over {limit_mv} mV")
    vth0, gamma, phi2, n, ispec, resistance, dibl = (float(v) for v in result.x)
    return {"vth0": vth0, "gamma": gamma, "phi2": phi2, "n": n, "ispec_a": ispec, "r_ohm": resistance, "dibl": dibl,
            "residual_mv": worst}


# ----------------------------------------------------------------------------
# Junction capacitance
# ----------------------------------------------------------------------------

def junction_cap(v, cj0, pb, m):
    return cj0 / (1 + np.asarray(v) / pb) ** m


def fit_junction(levels, caps, limit_pct):
    levels, caps = np.asarray(levels, dtype=float), np.asarray(caps, dtype=float)
    if len(caps) < 4 or np.any(caps <= 0):
        raise FitError("the capacitance sweep is short or holds a non-positive value")
    result = least_squares(lambda p: junction_cap(levels, *p) / caps - 1, [caps[0], 0.8, 0.4],
                           bounds=([0, 0.05, 0.01], [1e-12, 5.0, 1.5]), x_scale="jac")
    worst = float(np.max(np.abs(result.fun)) * 100)
    if worst > limit_pct:
        raise FitError(f"junction fit residual {worst:.2f}% over {limit_pct}%")
    cj0, pb, m = (float(v) for v in result.x)
    return {"cj0_f_per_um": cj0, "pb_v": pb, "m": m, "residual_pct": worst}


# ----------------------------------------------------------------------------
# 3.3 V PMOS
# ----------------------------------------------------------------------------

def pmos_points(vsg, vsd, current, targets, reference_vsd=1.2):
    """gm/I and the 95% saturation voltage at each target current, at the reference Vsd."""
    vsg, vsd, current = (np.asarray(v, dtype=float) for v in (vsg, vsd, current))
    gates = np.unique(vsg)
    at_reference = np.array([np.interp(reference_vsd, vsd[vsg == g], current[vsg == g]) for g in gates])
    if np.any(np.diff(at_reference) <= 0):
        raise FitError("the PMOS current does not rise with Vsg")
    found = []
    for target in targets:
        if not at_reference[0] < target < at_reference[-1]:
            raise FitError(f"{target:g} A lies outside the PMOS sweep")
        gate = float(np.interp(math.log(target), np.log(at_reference), gates))
        slope = np.gradient(np.log(at_reference), gates)
        gm_over_id = float(np.interp(gate, gates, slope))
        below = [g for g in gates if g <= gate][-1]
        above = [g for g in gates if g >= gate][0]
        saturations = []
        for g in (below, above):
            curve = current[vsg == g]
            sweep = vsd[vsg == g]
            limit = 0.95 * np.interp(reference_vsd, sweep, curve)
            saturations.append(float(np.interp(limit, curve, sweep)))
        weight = 0 if above == below else (gate - below) / (above - below)
        found.append({"current_a": target, "vsg_v": gate, "gm_over_id_per_v": gm_over_id,
                      "vsat95_v": saturations[0] + weight * (saturations[1] - saturations[0])})
    return found


# ----------------------------------------------------------------------------
# Flatness of a level-shifted switch
# ----------------------------------------------------------------------------

def flatness(triode, replica, temp_c, levels, current, shift):
    """(max - min) / min of switch Ron over the signal levels, %, with V_LS = Vgs_rep + shift."""
    levels = np.asarray(levels, dtype=float)
    offset = replica_vgs(current, levels, temp_c, *[replica[k] for k in REPLICA_KEYS]) + shift
    ron = ron_w(offset, levels, *[triode[k] for k in TRIODE_KEYS])
    return float((ron.max() - ron.min()) / ron.min() * 100), [float(v) for v in offset]
