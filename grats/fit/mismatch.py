# ============================================================================
# fit/mismatch.py
# Pelgrom mismatch table of the switch device
# ============================================================================

import math
from pathlib import Path

import numpy as np

from grats import fit, ngspice
from grats.fit.equations import FitError

SECTION       = "tt_mm"
TRIODE_VDS    = 0.005
MINIMUM_PAIRS = 10
# 40 pairs a run, since one operating point of a larger deck takes minutes; ten seeds hold the sampling error of each
# sigma near 3.5%, where one seed left the 5/0.15 um diode 14% under the kit's own term
SEEDS         = tuple(range(7, 17))
PAIR_COLUMNS  = ("w", "l", "nf", "vgs_a", "vgs_b", "ron_a", "ron_b")

# pair sizes (W um, L um, nf)
PAIR_SIZES = (
    (1.0,  0.15, 1),
    (2.0,  0.15, 1),
    (5.0,  0.15, 1),
    (10.0, 0.15, 2),
    (20.0, 0.15, 4),
    (32.0, 0.15, 8),
)


def instance(kit, name, nets, width, length, fingers, model=None):
    unit = getattr(kit, "SPICE_UNIT", "")
    label = getattr(kit, "FINGERS", "nf")
    return f"X{name} {nets} {model or kit.SWITCH} w={width:g}{unit} l={length:g}{unit} {label}={fingers}"


def header(kit, title, seed):
    return [f"* grats {title}, {kit.NAME} {SECTION} seed {seed}",
            f".lib {ngspice.model_lib(kit)} {SECTION}",
            f".options seed={seed}", ""]


# ----------------------------------------------------------------------------
# Device pairs
# ----------------------------------------------------------------------------

def pairs_deck(kit, seed, sizes, pairs=40, current_density=0.3e-6, vgs=1.2):
    """Diode Vgs and triode Ron of matched pairs, one row per pair in pairs.txt.

    The diode and the triode readings come from separate instances, each with
    its own mismatch draw, so that one operating point holds both.
    """
    lines = header(kit, "mismatch pairs", seed)
    lines += [f"Vg g 0 {vgs:g}"]
    rows = []
    for k, (width, length, fingers) in enumerate(sizes):
        lines += ["", f"* {width:g}/{length:g} um, nf={fingers}"]
        for pair in range(pairs):
            for side in "ab":
                tag = f"{k}_{pair}{side}"
                lines += [f"I{tag} 0 d{tag} {current_density * width:g}",
                          instance(kit, f"D{tag}", f"d{tag} d{tag} 0 0", width, length, fingers),
                          f"Vt{tag} t{tag} 0 {TRIODE_VDS:g}",
                          instance(kit, f"T{tag}", f"t{tag} g 0 0", width, length, fingers)]
            rows.append((k, pair, width, length, fingers))

    # one row per pair
    lines += ["", ".control", "op", f"let pair = vector({len(rows)})"]
    lines += [f"let {name} = vector({len(rows)})" for name in PAIR_COLUMNS]
    for row, (k, pair, width, length, fingers) in enumerate(rows):
        lines += [f"let w[{row}] = {width:g}", f"let l[{row}] = {length:g}", f"let nf[{row}] = {fingers}"]
        for side in "ab":
            tag = f"{k}_{pair}{side}"
            lines += [f"let vgs_{side}[{row}] = v(d{tag})",
                      f"let ron_{side}[{row}] = {TRIODE_VDS:g} / abs(i(vt{tag}))"]

    # wrdata needs a scale as long as the columns
    lines += ["setscale pair", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata pairs.txt " + " ".join(PAIR_COLUMNS), ".endc", ".end", ""]
    return "\n".join(lines)


def read_pairs(path):
    """Pair columns grouped by size (W, L, nf), smallest W L first; path may be a list of tables to join."""
    paths = path if isinstance(path, (list, tuple)) else [path]
    tables = [fit.read_table(one) for one in paths]
    for one, table in zip(paths, tables):
        missing = [name for name in PAIR_COLUMNS if name not in table]
        if missing:
            raise FitError(f"{one} lacks the columns {', '.join(missing)}")
    table = {name: np.concatenate([table[name] for table in tables]) for name in PAIR_COLUMNS}
    keys = list(zip(table["w"], table["l"], table["nf"]))
    groups = []
    for key in sorted(set(keys), key=lambda size: (size[0] * size[1], size)):
        pick = np.array([found == key for found in keys])
        groups.append({"w": float(key[0]), "l": float(key[1]), "nf": int(round(key[2])),
                       **{name: table[name][pick] for name in PAIR_COLUMNS[3:]}})
    return groups


def pair_sigmas(group):
    """Single-device sigma of Vgs (mV) and of relative Ron (%) from the pair differences."""
    count = len(group["vgs_a"])
    if count < MINIMUM_PAIRS:
        raise FitError(f"{group['w']:g}/{group['l']:g} um holds {count} pairs, fewer than {MINIMUM_PAIRS}")
    if np.any(group["ron_a"] <= 0) or np.any(group["ron_b"] <= 0):
        raise FitError(f"{group['w']:g}/{group['l']:g} um holds a non-positive Ron")
    vgs = np.std(group["vgs_a"] - group["vgs_b"], ddof=1) / math.sqrt(2) * 1e3
    relative = (group["ron_a"] - group["ron_b"]) / ((group["ron_a"] + group["ron_b"]) / 2)
    ron = np.std(relative, ddof=1) / math.sqrt(2) * 100
    if not (math.isfinite(vgs) and math.isfinite(ron)) or vgs <= 0 or ron <= 0:
        raise FitError(f"{group['w']:g}/{group['l']:g} um gives a sigma that is not positive")
    return float(vgs), float(ron)


def through_origin(x, sigma):
    """Slope A of sigma = A x and the largest relative residual, %.

    The relative residuals are minimized because the sampling error of each
    sigma is a fixed fraction of it, so the small devices do not outweigh the
    large ones.
    """
    ratio = x / sigma
    slope = float(np.sum(ratio) / np.sum(ratio ** 2))
    worst = float(np.max(np.abs(slope * ratio - 1)) * 100)
    return slope, worst


def fit_pelgrom(path):
    """A_vt (mV um) and A_ron (% um) of sigma = A / sqrt(W L) over the sizes in a pairs table."""
    sizes = []
    for group in read_pairs(path):
        vgs, ron = pair_sigmas(group)
        sizes.append({"w": group["w"], "l": group["l"], "nf": group["nf"],
                      "sigma_vgs_mv": vgs, "sigma_ron_pct": ron, "pairs": len(group["vgs_a"])})
    x = np.array([1 / math.sqrt(size["w"] * size["l"]) for size in sizes])
    avt, avt_residual = through_origin(x, np.array([size["sigma_vgs_mv"] for size in sizes]))
    aron, aron_residual = through_origin(x, np.array([size["sigma_ron_pct"] for size in sizes]))
    return {"avt_mv_um": avt, "aron_pct_um": aron,
            "avt_residual_pct": avt_residual, "aron_residual_pct": aron_residual, "sizes": sizes}


def seed_folder(folder, seed):
    return Path(folder) / f"seed_{seed}"


def run_seed(kit, folder, seed, sizes=PAIR_SIZES, timeout=300):
    ngspice.run(pairs_deck(kit, seed, sizes), seed_folder(folder, seed), kit, timeout)


def fit_kit_mismatch(kit, folder, seeds=SEEDS, run=True):
    """The Pelgrom table from the pairs of every seed; run=False reads runs already made."""
    if run:
        for seed in seeds:
            run_seed(kit, folder, seed)
    return {"seeds": list(seeds), "section": SECTION,
            **fit_pelgrom([seed_folder(folder, seed) / "pairs.txt" for seed in seeds])}


# ----------------------------------------------------------------------------
# Replica stack
# ----------------------------------------------------------------------------

def stack_deck(kit, width, fingers, length, count, current, instances=40, seed=7, apart=False, element=None):
    """V_LS of diode-connected replicas in series above c = 0.9 V, bodies at c, and any element above them with
    its body on its own source.

    With apart, each device is drawn as its fingers, one instance each, as
    extraction gives the layout: the kit draws each instance's Vth on its own
    and scales the draw with the instance's width.
    """
    lines = header(kit, f"replica stack of {count}" + (" under an element" if element else ""), seed)
    top = count + (1 if element else 0)
    for one in range(instances):
        lines += [f"Vc{one} c{one} 0 0.9", f"Ifeed{one} 0 n{one}_{top} {current:g}"]
        for step in range(top):
            below = f"c{one}" if step == 0 else f"n{one}_{step}"
            above = f"n{one}_{step + 1}"
            if step == count:
                model, size = element["model"], (element["width_um"], element["length_um"], element["fingers"])
                nets = f"{above} {above} {below} {below}"
            else:
                model, size = None, (width, length, fingers)
                nets = f"{above} {above} {below} c{one}"
            if apart:
                lines += [instance(kit, f"R{one}_{step}_{k}", nets, size[0] / size[2], size[1], 1, model)
                          for k in range(size[2])]
            else:
                lines.append(instance(kit, f"R{one}_{step}", nets, *size, model))
    lines += ["", ".control", "op", f"let stack = vector({instances})", f"let v_ls = vector({instances})"]
    lines += [f"let v_ls[{one}] = v(n{one}_{top}) - v(c{one})" for one in range(instances)]
    lines += ["setscale stack", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata stack.txt v_ls", ".endc", ".end", ""]
    return "\n".join(lines)


def stack_values(kit, folder, width, fingers, length, count, current, instances, seed, apart, timeout, element=None):
    folder = Path(folder)
    ngspice.run(stack_deck(kit, width, fingers, length, count, current, instances, seed, apart, element), folder, kit,
                timeout)
    table = fit.read_table(folder / "stack.txt")
    if "v_ls" not in table or len(table["v_ls"]) != instances:
        raise FitError(f"{folder / 'stack.txt'} does not hold {instances} values of v_ls")
    return [float(v) * 1e3 for v in table["v_ls"]]


def stack_sigma(kit, folder, width, fingers, length, count, current, instances=40, seeds=(7,), apart=False,
                timeout=300, jobs=1, element=None):
    """Mean and sigma of V_LS over the instances of every seed, mV; one ngspice run a seed."""
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda seed: stack_values(kit, folder / f"seed_{seed}", width, fingers, length, count,
                                                       current, instances, seed, apart, timeout, element), seeds))
    values = np.array([value for run in runs for value in run])
    return {"mean_mv": float(np.mean(values)), "sigma_mv": float(np.std(values, ddof=1)),
            "v_ls_mv": [float(v) for v in values]}
