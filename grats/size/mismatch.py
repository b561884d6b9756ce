# ============================================================================
# size/mismatch.py
# The mismatch row's statistic before layout
# ============================================================================

import numpy as np

from grats.size.equations import SizeError, ron_w_at

PATHS = 16
LEVELS = 3


def nominal_pattern(spread):
    """Nominal Ron of the 16 paths, evenly over a range of spread (a fraction) about 1."""
    return 1 + spread * (np.arange(PATHS) / (PATHS - 1) - 0.5)


def row_statistic(ron):
    """Mean + 3 sigma over samples of the largest (max - min) / mean over levels; ron is [..., samples, levels, paths]."""
    spread = (ron.max(axis=-1) - ron.min(axis=-1)) / ron.mean(axis=-1) * 100
    largest = spread.max(axis=-1)
    return largest.mean(axis=-1) + 3 * largest.std(axis=-1, ddof=1)


def summary(values):
    values = np.asarray(values)
    if values.size < 20 or not np.all(np.isfinite(values)):
        raise SizeError("the mismatch statistic needs 20 or more finite repeats")
    return {"median_pct": float(np.median(values)), "p95_pct": float(np.percentile(values, 95)),
            "mean_pct": float(values.mean())}


def check_terms(terms, pair_ron_rel):
    if not terms or any(not np.isfinite(s) or s < 0 for s in terms.values()) or not np.isfinite(pair_ron_rel) \
            or pair_ron_rel < 0:
        raise SizeError("every mismatch term must be a finite sigma of 0 or more")


def nonlinear(triode, vgs, terms, pair_ron_rel, spread, samples=40, repeats=2000, seed=7):
    """Each overdrive term drawn on its own and Ron taken from the fitted Ron*W table at Vgs less the draw.

    Every level of every path gets draws of its own, which is the conservative
    case: the follower's pairs hand over between the levels.
    """
    check_terms(terms, pair_ron_rel)
    rng = np.random.default_rng(seed)
    shape = (repeats, samples, LEVELS, PATHS)
    error = np.zeros(shape)
    for name in sorted(terms):
        error += rng.normal(0.0, terms[name], shape)
    relative = ron_w_at(triode, vgs - error) / ron_w_at(triode, vgs)
    ron = nominal_pattern(spread) * relative * (1 + rng.normal(0.0, pair_ron_rel, shape))
    return summary(row_statistic(ron))


def linear(sensitivity, terms, pair_ron_rel, spread, samples=40, repeats=2000, seed=11):
    """The same statistic with Ron linear in one combined overdrive sigma."""
    check_terms(terms, pair_ron_rel)
    rng = np.random.default_rng(seed)
    total = float(np.sqrt(sum(s * s for s in terms.values())))
    sigma = float(np.hypot(sensitivity * total, pair_ron_rel))
    ron = nominal_pattern(spread) * (1 + rng.normal(0.0, sigma, (repeats, samples, LEVELS, PATHS)))
    return summary(row_statistic(ron)), sigma


def agree(first, second, tolerance=0.05):
    """Places where two summaries differ by more than tolerance of the first."""
    found = []
    for key in ("median_pct", "p95_pct"):
        if abs(first[key] - second[key]) > tolerance * abs(first[key]):
            found.append(f"{key}: {first[key]:.3f} against {second[key]:.3f}")
    return found
