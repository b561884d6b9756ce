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
# Least squares with held parameters
# ----------------------------------------------------------------------------

CONDITION_LIMIT = 1e5
NEAR_BOUND = 0.01
MAX_EVALUATIONS = 20000
TOLERANCES = dict(ftol=1e-12, xtol=1e-12, gtol=1e-12)
ON_BOUND = "settles on its bound, so the sweep does not determine it"


def condition(jacobian):
    """Condition number of the Jacobian with its columns scaled to unit length."""
    jacobian = np.asarray(jacobian, dtype=float)
    norms = np.linalg.norm(jacobian, axis=0)
    if jacobian.size == 0:
        return 1.0
    if np.any(norms == 0) or not np.all(np.isfinite(jacobian)):
        return math.inf
    values = np.linalg.svd(jacobian / norms, compute_uv=False)
    return float(values[0] / values[-1]) if values[-1] > 0 else math.inf


def solve_held(error, names, start, bounds, held):
    """Parameters (all names) and the least-squares result over those not held."""
    lower, upper = (np.asarray(bound, dtype=float) for bound in bounds)
    full = np.array(start, dtype=float)
    for k, name in enumerate(names):
        if name in held:
            full[k] = held[name][0]
    free = np.array([name not in held for name in names])

    def inner(x):
        trial = full.copy()
        trial[free] = x
        return error(trial)

    result = least_squares(inner, np.clip(full[free], lower[free], upper[free]), bounds=(lower[free], upper[free]),
                           x_scale="jac", max_nfev=MAX_EVALUATIONS, **TOLERANCES)
    if result.status <= 0:
        raise FitError(f"the least-squares fit did not converge ({result.message})")
    full[free] = result.x
    return full, result


def fit_held(error, names, start, bounds, held, hold_within):
    """Fit with held parameters; returns (parameters by name, held with reasons, condition).

    A free parameter that ends within NEAR_BOUND of its range from a bound is
    refitted held there, and stays held when the fitted curve moves by less than
    hold_within (in the units of error). The fit must end with the condition of
    its free parameters under CONDITION_LIMIT.
    """
    held = dict(held)
    lower, upper = (np.asarray(bound, dtype=float) for bound in bounds)
    span = upper - lower
    values, result = solve_held(error, names, start, bounds, held)
    while True:
        near = []
        for k, name in enumerate(names):
            if name in held:
                continue
            bound = lower[k] if values[k] - lower[k] <= upper[k] - values[k] else upper[k]
            distance = abs(values[k] - bound) / span[k]
            if distance <= NEAR_BOUND:
                near.append((distance, k, name, float(bound)))
        for _, k, name, bound in sorted(near):
            trial_held = dict(held, **{name: (bound, ON_BOUND)})
            trial_values, trial = solve_held(error, names, values, bounds, trial_held)
            if np.max(np.abs(error(trial_values) - error(values))) < hold_within:
                held, values, result = trial_held, trial_values, trial
                break
        else:
            break
    number = condition(result.jac)
    if number > CONDITION_LIMIT:
        free = [name for name in names if name not in held]
        raise FitError(f"the fit of {', '.join(free)} has a condition of {number:.3g}, over {CONDITION_LIMIT:g}; "
                       "a flat direction is left")
    found = {name: float(value) for name, value in zip(names, values)}
    return found, {name: reason for name, (_, reason) in sorted(held.items())}, number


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
TRIODE_START = (0.5, 0.4, 0.8, 500.0, 50.0, 50.0)
TRIODE_BOUNDS = ((-0.5, 0.0, 0.2, 0.0, 0.0, -2000.0), (1.5, 2.0, 2.0, 1e5, 1e5, 5000.0))
SELECTION_ROUNDS = 10


def fit_ron_w(vgs, vsb, measured, limit_pct, hold_within_pct, minimum_overdrive=0.3, start=TRIODE_START):
    """Fit on the points at least minimum_overdrive above threshold.

    The first choice of points is the upper half of the Vgs range at each Vsb,
    and each later one comes from the threshold of the fit before, until the
    choice repeats. A first choice from a fit on every point depended on the
    start of that fit, because the clamped overdrive makes its cost rough below
    threshold. A point near the floor can make the choices alternate, and then
    the points common to the alternating choices are fitted.
    """
    vgs, vsb, measured = (np.asarray(v, dtype=float) for v in (vgs, vsb, measured))
    if len(measured) < 10 or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise FitError("the triode sweep is short or holds a non-positive Ron")

    def fitted(use, start):
        if use.sum() < 10:
            raise FitError("fewer than 10 triode points lie above the overdrive floor")

        def error(p):
            return (ron_w(vgs[use], vsb[use], *p) / measured[use] - 1) * 100

        found, held, number = fit_held(error, TRIODE_KEYS, start, TRIODE_BOUNDS, {}, hold_within_pct)
        return found, held, number, error

    choices = [vgs >= (vgs.min() + vgs.max()) / 2]
    for _ in range(SELECTION_ROUNDS):
        found, held, number, error = fitted(choices[-1], start)
        start = [found[key] for key in TRIODE_KEYS]
        again = vgs - threshold(vsb, *start[:3]) >= minimum_overdrive
        seen = [k for k, choice in enumerate(choices) if np.array_equal(choice, again)]
        if seen and seen[0] == len(choices) - 1:
            break
        if seen:
            common = np.logical_and.reduce(choices[seen[0]:])
            found, held, number, error = fitted(common, start)
            start = [found[key] for key in TRIODE_KEYS]
            choices.append(common)
            break
        choices.append(again)
    else:
        raise FitError(f"the triode points above the overdrive floor still change after {SELECTION_ROUNDS} fits")
    use = choices[-1]
    worst = float(np.max(np.abs(error(start))))
    if worst > limit_pct:
        raise FitError(f"triode fit residual {worst:.2f}% over {limit_pct}%")
    return {**found, "residual_pct": worst, "points": int(use.sum()), "held": held, "condition": number}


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


# n reaches down to 2/3, the reach that n / (1 + dibl) had while dibl was fitted up to 0.5
REPLICA_START = (0.5, 0.4, 0.8, 1.3, 1e-6, 1e3, 0.0)
REPLICA_BOUNDS = ((-0.5, 0.0, 0.1, 2 / 3, 1e-9, 0.0, 0.0), (1.5, 2.0, 2.0, 3.0, 1e-3, 1e6, 0.5))
DIBL_HELD = ("the diode's Vds is its Vgs, so 1 + dibl scales vth0, gamma, n and r_ohm together and no sweep of a "
             "diode separates it")


def fit_replica(current, vsb, vgs, temp_c, limit_mv, hold_within_mv, start=REPLICA_START):
    current, vsb, vgs = (np.asarray(v, dtype=float) for v in (current, vsb, vgs))
    if len(vgs) < 10 or not np.all(np.isfinite(vgs)) or np.any(current <= 0):
        raise FitError("the replica sweep is short or holds a non-positive current")

    def error(p):
        return (replica_vgs(current, vsb, temp_c, *p) - vgs) * 1000

    found, held, number = fit_held(error, REPLICA_KEYS, start, REPLICA_BOUNDS, {"dibl": (0.0, DIBL_HELD)},
                                   hold_within_mv)
    worst = float(np.max(np.abs(error([found[key] for key in REPLICA_KEYS]))))
    if worst > limit_mv:
        raise FitError(f"replica fit residual {worst:.1f} mV over {limit_mv} mV")
    return {**found, "residual_mv": worst, "held": held, "condition": number}


# ----------------------------------------------------------------------------
# Junction capacitance
# ----------------------------------------------------------------------------

def junction_cap(v, cj0, pb, m):
    return cj0 / (1 + np.asarray(v) / pb) ** m


JUNCTION_KEYS = ("cj0_f_per_um", "pb_v", "m")
JUNCTION_BOUNDS = ((0.0, 0.05, 0.01), (1e-12, 5.0, 1.5))


def fit_junction(levels, caps, limit_pct, hold_within_pct):
    levels, caps = np.asarray(levels, dtype=float), np.asarray(caps, dtype=float)
    if len(caps) < 4 or np.any(caps <= 0):
        raise FitError("the capacitance sweep is short or holds a non-positive value")

    def error(p):
        return (junction_cap(levels, *p) / caps - 1) * 100

    found, held, number = fit_held(error, JUNCTION_KEYS, (caps[0], 0.8, 0.4), JUNCTION_BOUNDS, {}, hold_within_pct)
    worst = float(np.max(np.abs(error([found[key] for key in JUNCTION_KEYS]))))
    if worst > limit_pct:
        raise FitError(f"junction fit residual {worst:.2f}% over {limit_pct}%")
    return {**found, "residual_pct": worst, "held": held, "condition": number}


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
