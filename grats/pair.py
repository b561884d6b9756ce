# ============================================================================
# pair.py
# Pair statistic of the mc bench against its linearised figure
# ============================================================================

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from grats import benches, figures, kits, ngspice, spread
from grats.sizes_file import SizeError, load_sizes

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "benches/mc_run.py (grats.pair)"
SUFFIXES = ("_10", "", "_90")
PAIR = tuple(f"pair_mismatch{suffix}_pct" for suffix in SUFFIXES)
OFFSET = tuple(f"offset{suffix}_mv" for suffix in SUFFIXES)
SHIFT = tuple(f"v_ls{suffix}_mv" for suffix in SUFFIXES)
STEPS = (1, 5, 9)
PAIR_SAMPLES = 40           # the runs that the locked ron_mismatch row asks of the mc bench at tt
DRIVE_STEP_V = 0.005
TOLERANCE = 0.35
TIMEOUT = 600


class PairError(RuntimeError):
    pass


CONFIG = ROOT / "signoff" / "sky130.toml"     # the project rows of the pair, beside the locked limits


def pair_limit_pct(path=CONFIG):
    """The pair_mismatch rows' 3 sigma limit, percent; every level must give the same one."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PairError(f"unreadable configuration {path} ({error.__class__.__name__})") from None
    limits = {row.get("max") for row in rows if str(row.get("name", "")).startswith("pair_mismatch")}
    if len(limits) != 1 or not isinstance(next(iter(limits)), (int, float)):
        raise PairError(f"{path} gives {len(limits)} pair_mismatch limits, expected one number")
    return float(next(iter(limits)))


# ----------------------------------------------------------------------------
# Monte Carlo samples
# ----------------------------------------------------------------------------

def three_sigma(values):
    if len(values) < 2:
        raise PairError("a sigma needs two samples or more")
    return 3 * spread.sample_sigma(values)


def pair_three_sigma(samples):
    """3 sigma of (Ron_a - Ron_b) over the mean at each level, percent."""
    return {name: three_sigma([sample[name] for sample in samples]) for name in PAIR}


def drive_sigmas(samples):
    """Sigma of the drive error, follower offset plus V_LS of one sample, at each level, mV."""
    return {name: spread.sample_sigma([sample[offset] + sample[shift] for sample in samples])
            for name, offset, shift in zip(PAIR, OFFSET, SHIFT)}


# ----------------------------------------------------------------------------
# Ron sensitivity to the drive
# ----------------------------------------------------------------------------

def driven_levels(folder):
    """drv1 - mid of the switch cell on its own driver at 10%, 50% and 90% of vdd, from the ron bench at tt."""
    path = Path(folder) / "spec" / "ron" / "tt" / "ron_points.txt"
    try:
        _, (source, row, col, mid, drive, _, _) = figures.read_wrdata(path, 7, rows=9)
    except figures.FigureError as error:
        raise PairError(f"the ron bench at tt: {error}") from None
    return [float(drive[step - 1] - mid[step - 1]) for step in STEPS]


def ron_at(kit, folder, out, drive, name):
    """Ron of the T-switch at the three levels, with drv1 held at mid + drive by the ron bench's source."""
    folder, out = Path(folder), Path(out) / name
    out.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlists" / "tswitch.spice"
    header = folder / "spec" / "ron" / "tt" / "header.spice"
    wells = (ROOT / "build" / kit.NAME / "spice" / "tswitch_wells.spice").resolve()
    for path in (netlist, header, wells):
        if not path.is_file():
            raise PairError(f"missing {path}")
    try:
        ports = benches.subckt_ports(netlist, "tswitch")
        wells_ports = benches.subckt_ports(wells, "tswitch_wells")
        rs = benches.wells_rs_text(kit, benches.well_models(kit, wells, benches.well_instances("tswitch", ("",), {})))
    except benches.BenchError as error:
        raise PairError(str(error)) from None
    run = {"corner": "tt", "header": str(header.resolve()), "netlist": str(netlist.resolve())}
    parameters = {"v_ls": drive, "offset": 0.0, "vsd": 0.0, "source": f"a step of the drive to {drive:.6f} V"}
    (out / benches.INCLUDE).write_text(benches.include_text("ron", run, "tswitch", ports, wells, wells_ports,
                                                            parameters) + rs)
    ngspice.run((ROOT / "benches" / "ron.sp").read_text(), out, kit, TIMEOUT, name="ron.sp")
    try:
        _, (source, row, col, _, _) = figures.read_wrdata(out / "ron_points.txt", 5, rows=9)
        ron = figures.path_ron(source, row, col, load=source - benches.LOAD_OFFSET)
    except figures.FigureError as error:
        raise PairError(f"the ron bench at a drive of {drive:.6f} V: {error}") from None
    return [float(ron[step - 1]) for step in STEPS]


def slope_pct_per_mv(low, middle, high, step_v):
    """Fall of Ron per mV of drive, percent of Ron at the middle drive."""
    if step_v <= 0 or min(low, middle, high) <= 0:
        raise PairError("a sensitivity needs a positive step and positive Ron")
    return (low - high) / middle / (2 * step_v * 1e3) * 100


def sensitivities(kit, folder, out, drive, step_v=DRIVE_STEP_V):
    rons = {name: ron_at(kit, folder, out, drive + delta, name)
            for name, delta in (("low", -step_v), ("middle", 0.0), ("high", step_v))}
    return {name: slope_pct_per_mv(rons["low"][k], rons["middle"][k], rons["high"][k], step_v)
            for k, name in enumerate(PAIR)}, rons


# ----------------------------------------------------------------------------
# Linearised pair statistic
# ----------------------------------------------------------------------------

def predicted(slope, drive_sigma_mv, series_mv, series_ron_pct):
    """3 sigma of a pair's difference, percent: two paths, each moved by its drive error and its series pair.

    The series pair moves Ron through its thresholds, as a drive error, and through its own Ron, as grats size
    combines them for the mismatch row.
    """
    if not (math.isfinite(slope) and slope > 0 and min(drive_sigma_mv, series_mv, series_ron_pct) >= 0):
        raise PairError("the linearised figure needs a positive slope and sigmas that are not negative")
    path = math.hypot(slope * math.hypot(drive_sigma_mv, series_mv), series_ron_pct)
    return 3 * math.sqrt(2) * path


def disagreements(monte_carlo, linear, tolerance=TOLERANCE):
    found = []
    for name in PAIR:
        one, other = monte_carlo[name], linear[name]
        if not (math.isfinite(one) and math.isfinite(other) and other > 0) or abs(one - other) > tolerance * other:
            found.append(f"{name}: Monte Carlo {one:.4g}%, linearised {other:.4g}%")
    return found


def compare(kit, folder, out, sizes):
    try:
        series_mv = float(sizes["mismatch"]["terms_v"]["series_pair"]) * 1e3
        series_ron_pct = float(sizes["mismatch"]["series_pair_ron_rel"]) * 100
    except (KeyError, TypeError, ValueError):
        raise PairError("the sizes hold no series pair terms in their mismatch section") from None
    pairs = spread.sample_values(folder, "mc", PAIR, PAIR_SAMPLES)
    shifts = spread.sample_values(folder, "spread", OFFSET + SHIFT, spread.SAMPLES)
    levels = driven_levels(folder)
    drive = float(np.mean(levels))
    slopes, rons = sensitivities(kit, folder, out, drive)
    sigmas = drive_sigmas(shifts)
    monte_carlo = pair_three_sigma(pairs)
    linear = {name: predicted(slopes[name], sigmas[name], series_mv, series_ron_pct) for name in PAIR}
    return {"drive_v": drive, "levels_v": levels, "series_mv": series_mv, "series_ron_pct": series_ron_pct,
            "slopes": slopes, "rons": rons,
            "drive_sigma_mv": sigmas, "monte_carlo": monte_carlo, "linear": linear}


def table(result):
    lines = [f"drive of the switch cell at tt: {' '.join(f'{level:.4f}' for level in result['levels_v'])} V, "
             f"stepped by {DRIVE_STEP_V * 1e3:g} mV about {result['drive_v']:.4f} V",
             f"series pair per path: thresholds {result['series_mv']:.3f} mV, Ron {result['series_ron_pct']:.3f}%",
             "",
             f"{'Level':6} {'Ron (ohm)':>10} {'S (%/10mV)':>11} {'drive sigma':>12} {'linearised':>11} "
             f"{'Monte Carlo':>12}",
             f"{'':6} {'':>10} {'':>11} {'(mV)':>12} {'3 sigma (%)':>11} {'3 sigma (%)':>12}"]
    for k, (name, label) in enumerate(zip(PAIR, ("10%", "50%", "90%"))):
        lines.append(f"{label:6} {result['rons']['middle'][k]:10.3f} {result['slopes'][name] * 10:11.3f} "
                     f"{result['drive_sigma_mv'][name]:12.3f} {result['linear'][name]:11.3f} "
                     f"{result['monte_carlo'][name]:12.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/mc_run.py",
                                     description="The mc bench's pair statistic against its linearised figure.")
    commands = parser.add_subparsers(dest="command", required=True)
    linear = commands.add_parser("linear", help="spread sigmas times the Ron sensitivity, at tt")
    linear.add_argument("folder", help="a signoff run folder, for example build/signoff/sky130")
    linear.add_argument("--out", default="build/pair")
    args = parser.parse_args(argv)
    try:
        kit = kits.load("sky130A")
        sizes = load_sizes("sky130A")
        if sizes is None:
            raise PairError("sky130A has no sizes file")
        result = compare(kit, Path(args.folder), Path(args.out), sizes)
    except (PairError, SizeError, spread.SpreadError, ngspice.SimulationError, kits.KitError, OSError) as error:
        print(f"pair: {error}", file=sys.stderr)
        return 1
    print(table(result))
    problems = disagreements(result["monte_carlo"], result["linear"])
    for problem in problems:
        print(f"pair: {problem}, over {TOLERANCE:.0%} apart", file=sys.stderr)
    return 1 if problems else 0
