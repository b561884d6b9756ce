# ============================================================================
# spread.py
# Linearised mismatch of the driver, and the Monte Carlo record
# ============================================================================

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grats import kits, ngspice
from grats.circuits import driver
from grats.driver_benches import wells_lines
from grats.sizes_file import load_sizes

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "benches/spread_run.py (grats.spread)"
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined/continuous"
RECORD = ROOT / "tests" / "fixtures" / "spread_sky130A.json"
FIGURES = ("offset_10_mv", "offset_mv", "offset_90_mv", "v_ls_10_mv", "v_ls_mv", "v_ls_90_mv")
CURRENTS = ("i_ls_10_pct", "i_ls_pct", "i_ls_90_pct")
STEPS = (1, 5, 9)
SAMPLES = 30
TOLERANCE = 0.35
TIMEOUT = 600
JOBS = 3


class SpreadError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

def read_kit(name):
    path = Path(os.path.expandvars(MODELS)) / name
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpreadError(f"cannot read the kit's {path} ({error.__class__.__name__})") from None


def mismatch_term(model):
    """The kit's random Vth term of a device, as its subcircuit writes it."""
    return f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def single_positive(found, what):
    """The one value found, as a positive finite number."""
    if len(found) != 1:
        raise SpreadError(f"{what} is given {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"unreadable {what} '{found[0]}'") from None
    if not (math.isfinite(value) and value > 0):
        raise SpreadError(f"{what} is {value}, not positive")
    return value


def kit_coefficient(model, text=None):
    """sw_mm_vth0 of a model (V um), the kit's per-device Vth mismatch at 1 um2."""
    text = read_kit("models_global.spice") if text is None else text
    found = re.findall(rf"^\+\s*sw_mm_vth0_{re.escape(model)}\s*=\s*(\S+)", text, re.M)
    return single_positive(found, f"sw_mm_vth0 of {model} in the kit")


def kit_subckt(model, text=None):
    """The kit's subcircuit of a model, from its .subckt line to its .ends."""
    text = read_kit("models_fet.spice") if text is None else text
    found = re.findall(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S)
    if len(found) != 1:
        raise SpreadError(f"the kit holds {len(found)} subcircuits {model}, expected one")
    return found[0]


def drawn_subckt(model, text=None):
    """A copy of the kit's subcircuit whose random Vth term takes the draw (in sigmas) from the parameter draw."""
    body = kit_subckt(model, text)
    live = [line for line in body.splitlines() if not line.lstrip().startswith("*")]
    uses = sum(line.count("AGAUSS") for line in live)
    term = mismatch_term(model)
    if uses != 1 or sum(line.count(term) for line in live) != 1:
        raise SpreadError(f"{model} draws {uses} random terms, or not the kit's Vth term {term}; expected that one")
    lines = []
    for line in body.splitlines():
        if not line.lstrip().startswith("*"):
            line = line.replace(term, term.replace("MC_MM_SWITCH*AGAUSS(0,1.0,1)", "draw"))
        lines.append(line)
    head = re.match(rf"\.subckt\s+{re.escape(model)}\s+(.*)$", lines[0])
    lines[0] = f".subckt {model}__drawn {head[1].strip()} draw=0"
    lines[-1] = f".ends {model}__drawn"
    return lines


def geometry_factor(model, length, width, text=None):
    """The kit's own scaling of the random term with L and W, 1 where the term is added to delvto as it stands."""
    body = kit_subckt(model, text)
    term = mismatch_term(model)
    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", body, re.M)
    if delvto is None:
        raise SpreadError(f"{model} has no delvto expression")
    if f"+{term}" in delvto[1]:
        return 1.0
    inner = re.search(r"^\+\s*swx_vth\s*=\s*\{(.*)\}\s*$", body, re.M)
    if inner is None or f"+{term}" not in inner[1] or not delvto[1].startswith("swx_vth*"):
        raise SpreadError(f"{model}: the random Vth term is neither in delvto nor in a swx_vth that delvto scales")
    return arithmetic(delvto[1][len("swx_vth*"):], {"l": length, "w": width})


def arithmetic(expression, names):
    """Value of a kit expression of numbers, l and w, with + - * / and brackets only."""
    import ast

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.inf}[type(node.op)]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise SpreadError(f"the kit's expression {expression} holds more than arithmetic")

    try:
        return value(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise SpreadError(f"unreadable kit expression {expression}") from None


def kit_sigmas(devices):
    """Per device the kit's one-sigma Vth shift as drawn, V.

    The layout draws each finger as a device of its own, which extraction
    keeps, so the kit draws each finger alone and scales its draw with the
    finger's width. The device's shift is then that of one finger over the
    square root of the fingers.
    """
    global_text, fet_text = read_kit("models_global.spice"), read_kit("models_fet.spice")
    sigmas = {}
    for device in devices:
        area = device.length * device.width
        sigmas[device.name] = (kit_coefficient(device.model, global_text) / math.sqrt(area)
                               * geometry_factor(device.model, device.length, device.finger_width, fet_text))
    return sigmas


def draw_ratio(device, text=None):
    """The draw that moves one instance of the whole device by its sigma as drawn, in the kit's sigmas of that
    instance."""
    text = read_kit("models_fet.spice") if text is None else text
    return (geometry_factor(device.model, device.length, device.finger_width, text)
            / geometry_factor(device.model, device.length, device.width, text))


# ----------------------------------------------------------------------------
# Linearised runs on the schematic
# ----------------------------------------------------------------------------

def drawn_netlist(kit, sizes, name):
    """Netlist of the switch cell whose driver device name takes one sigma of its draw as drawn (none for None)."""
    cell = driver.switch_cell(kit, sizes)
    devices = {device.name: device for device in driver.describe(kit, sizes).devices}
    lines = []
    for line in driver.netlist(cell, kit):
        words = line.split()
        if name and words and words[0] == f"X{name}":
            words[5] = f"{words[5]}__drawn"
            line = " ".join(words + [f"draw={draw_ratio(devices[name]):.9g}"])
        lines.append(line)
    return lines


# switch cell ON between its 50 ohm source and load
SOURCES = ["Xdut   row col en vdd vhv vss ibias switch_cell",
           "Xwells xdut.mid xdut.xdriver.c vdd vss cell_wells",
           "Vvdd   vdd  0     {vdd}",
           "Vvhv   vhv  0     {vhv}",
           "Vss    vss  0     0",
           "Ven    en   0     {vdd}",
           "Iibias 0    ibias {ibias}",
           "Vsrc   src  0     {level + 0.005}",
           "Rsrc   src  row   50",
           "Rload  col  load  50",
           "Vload  load 0     {level - 0.005}"]


def deck_text(kit, sizes, name, drawn_models, probes, point_name="tt"):
    try:
        point = sizes["points"][point_name]
    except KeyError:
        raise SpreadError(f"the sizes hold no point {point_name}") from None
    models = {device.name: device.model for device in driver.describe(kit, sizes).devices}
    lines = [f"* spread_linear: switch cell at {point_name}, {name or 'no device'} drawn one sigma",
             f"* Generated by {GENERATOR}, do not edit", "",
             ngspice.lib_line(kit, point["process"]), f".temp {point['temp']:g}",
             f".param vdd = {point['vdd']:g}", f".param vhv = {point['vhv']:g}",
             f".param ibias = {sizes['driver']['ibias_a']:g}", ".param step = 5",
             ".param level = {vdd * step / 10}", ""]
    for model in drawn_models:
        lines += drawn_subckt(model) + [""]
    lines += drawn_netlist(kit, sizes, name) + [""]
    lines += [*wells_lines(kit, sizes), "",
              *SOURCES, "",
              ".control", "set numdgt=12"]
    for step in STEPS:
        lines += [f"alterparam step = {step}", "reset", "op",
                  "print v(xdut.mid) v(xdut.xdriver.c) v(xdut.xdriver.a)",
                  f"print @m.xdut.xdriver.xmils.m{models['Mils']}[id]"]
    lines += [f"print @m.xdut.xdriver.x{probe.lower()}.m{models[probe]}[delvto]" for probe in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PRINTED = re.compile(r"^\s*(v\(xdut\.mid\)|v\(xdut\.xdriver\.c\)|v\(xdut\.xdriver\.a\)|@m\.xdut\.xdriver\.xmils\.\S+\[id\]"
                     r"|@m\.xdut\.xdriver\.x(\w+)\.\S+\[delvto\])\s+=\s+(\S+)\s*$", re.M | re.I)
I_LS = "i_ls"


def read_run(log, probes):
    """Figures at the three levels, and the delvto of each probed device."""
    found, delvto = {}, {}
    for match in PRINTED.finditer(log):
        try:
            value = float(match[3])
        except ValueError:
            raise SpreadError(f"unreadable value in '{match[0].strip()}'") from None
        if match[2]:
            delvto[match[2].lower()] = value
        elif match[1].lower().endswith("[id]"):
            found.setdefault(I_LS, []).append(abs(value))
        else:
            found.setdefault(match[1].lower(), []).append(value)
    for node in ("v(xdut.mid)", "v(xdut.xdriver.c)", "v(xdut.xdriver.a)", I_LS):
        if len(found.get(node, [])) != len(STEPS):
            raise SpreadError(f"{node} printed {len(found.get(node, []))} times, expected {len(STEPS)}")
    missing = [probe for probe in probes if probe.lower() not in delvto]
    if missing:
        raise SpreadError(f"no delvto printed for {', '.join(missing)}")
    mid, node_c, node_a = (found[node] for node in ("v(xdut.mid)", "v(xdut.xdriver.c)", "v(xdut.xdriver.a)"))
    if not all(current > 0 for current in found[I_LS]):
        raise SpreadError("Mils carries no current")
    values = {}
    for suffix, m, c, a, current in zip(("_10", "", "_90"), mid, node_c, node_a, found[I_LS]):
        values[f"offset{suffix}_mv"] = (c - m) * 1e3
        values[f"v_ls{suffix}_mv"] = (a - c) * 1e3
        values[f"i_ls{suffix}_ua"] = current * 1e6
    if not all(math.isfinite(value) for value in values.values()):
        raise SpreadError("a figure is not finite")
    return values, {probe: delvto[probe.lower()] for probe in probes}


def run_one(kit, sizes, name, folder, drawn_models, probes, point_name="tt"):
    folder = Path(folder) / (name or "nominal")
    log = ngspice.run(deck_text(kit, sizes, name, drawn_models, probes, point_name), folder, kit, TIMEOUT,
                      name="spread_linear.sp")
    return read_run(log, probes)


def linearised(kit, sizes, folder, jobs=JOBS, point_name="tt"):
    """Each driver device drawn one kit sigma alone at a point; the changes of every figure and their root sum of squares.

    The change of I_LS is given in percent of its nominal current at the same level.
    """
    devices = driver.describe(kit, sizes).devices
    drawn_models = sorted({device.model for device in devices})
    sigmas = kit_sigmas(devices)
    everyone = [device.name for device in devices]
    jobs_list = [(None, everyone)] + [(name, [name]) for name in everyone]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: run_one(kit, sizes, job[0], folder, drawn_models, job[1], point_name),
                                jobs_list))
    nominal, base = results[0]

    # the draw must move delvto by exactly the kit's sigma
    contributions = {}
    for device, (values, delvto) in zip(devices, results[1:]):
        shift = abs(delvto[device.name] - base[device.name])
        if abs(shift - sigmas[device.name]) > 1e-3 * sigmas[device.name]:
            raise SpreadError(f"{device.name}: the draw moved delvto {shift * 1e3:.4f} mV, but the kit's sigma is "
                              f"{sigmas[device.name] * 1e3:.4f} mV")
        contributions[device.name] = {"model": device.model, "w_um": device.width, "l_um": device.length,
                                      "sigma_vth_mv": sigmas[device.name] * 1e3,
                                      **{figure: values[figure] - nominal[figure] for figure in FIGURES},
                                      **{figure: current_change(values, nominal, figure) for figure in CURRENTS}}
    sigma = {figure: math.sqrt(sum(entry[figure] ** 2 for entry in contributions.values()))
             for figure in FIGURES + CURRENTS}
    return {"nominal": nominal, "sigma": sigma, "contributions": contributions, "point": point_name}


def current_change(values, nominal, figure):
    """Change of I_LS in percent of its nominal current at the level of the figure."""
    key = figure.replace("_pct", "_ua")
    return (values[key] - nominal[key]) / nominal[key] * 100


# ----------------------------------------------------------------------------
# Monte Carlo record
# ----------------------------------------------------------------------------

VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


def sample_values(folder, bench="spread", names=FIGURES, count=SAMPLES, corner="tt"):
    """Figures of every sample of a bench in a signoff run folder (spec/BENCH/CORNER_sample_N)."""
    folder = Path(folder)
    runs = sorted(folder.glob(f"spec/{bench}/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != count:
        raise SpreadError(f"{folder} holds {len(runs)} samples of the {bench} bench at {corner}, expected {count}")
    samples = []
    for run in runs:
        try:
            text = (run / "command.log").read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise SpreadError(f"cannot read {run}/command.log ({error.__class__.__name__})") from None
        found = {match[1]: match[2] for match in VALUE.finditer(text) if match[1] in names}
        try:
            samples.append({figure: float(found[figure]) for figure in names})
        except (KeyError, ValueError):
            raise SpreadError(f"{run}/command.log does not print every figure as a number") from None
    return samples


def sample_sigma(values):
    """Sigma of the samples as signoff takes it, with n - 1."""
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


ROWS = {"follower_offset_sigma": "offset_mv", "v_ls_sigma": "v_ls_mv"}


def judged_sigmas(folder):
    """The sigmas that signoff judged, from spec/values.csv of its run."""
    import csv

    path = Path(folder) / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
        found = {ROWS[row["row"]]: float(row["value"]) for row in rows if row.get("row") in ROWS}
    except (OSError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpreadError(f"unreadable {path} ({error.__class__.__name__})") from None
    if sorted(found) != sorted(ROWS.values()):
        raise SpreadError(f"{path} holds no sigma row of {', '.join(sorted(set(ROWS.values()) - set(found)))}")
    return found


def record(folder):
    samples = sample_values(folder)
    distinct = len({tuple(sample[figure] for figure in FIGURES) for sample in samples})
    if distinct != len(samples):
        raise SpreadError(f"only {distinct} of {len(samples)} samples differ, so the kit's mismatch was not drawn "
                          "in every sample")
    sigma = {figure: sample_sigma([sample[figure] for sample in samples]) for figure in FIGURES}
    for figure, judged in judged_sigmas(folder).items():
        if abs(judged - sigma[figure]) > 1e-4 * abs(judged):
            raise SpreadError(f"{figure}: signoff judged a sigma of {judged:.6g} mV, the samples give "
                              f"{sigma[figure]:.6g} mV")
    return {"generated": f"Generated by {GENERATOR} record from the signoff run of the spread bench, do not edit",
            "samples": samples, "sigma": sigma}


def read_record(path=RECORD):
    """Monte Carlo sigmas from the committed record; each must be a positive number."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        sigma = {figure: float(data["sigma"][figure]) for figure in FIGURES}
        count = len(data["samples"])
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"unreadable Monte Carlo record {path} ({error.__class__.__name__})") from None
    if count != SAMPLES:
        raise SpreadError(f"{path} holds {count} samples, expected {SAMPLES}")
    bad = [figure for figure, value in sigma.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise SpreadError(f"{path}: sigma of {', '.join(bad)} is not a positive number, so no mismatch was drawn")
    return sigma


def disagreements(monte_carlo, linear, tolerance=TOLERANCE):
    """Figures whose Monte Carlo sigma lies more than the tolerance from the linearised one."""
    found = []
    for figure in FIGURES:
        one, other = monte_carlo[figure], linear[figure]
        if not (math.isfinite(one) and math.isfinite(other) and other > 0) or abs(one - other) > tolerance * other:
            found.append(f"{figure}: Monte Carlo {one:.4g} mV, linearised {other:.4g} mV")
    return found


# ----------------------------------------------------------------------------
# Monte Carlo of I_LS on the schematic
# ----------------------------------------------------------------------------

I_LS_SAMPLES = 30
I_LS_FIRST_SEED = 1
I_LS_LIMIT_PCT = 1.5
I_LS_PRINTED = re.compile(r"^\s*i_ls_a\s+=\s+(\S+)\s*$", re.M)


def mismatch_header(kit, process, seed):
    """The kit's section of a process with its mismatch switched on, and the sample's seed, as signoff writes it."""
    library = Path(ngspice.model_lib(kit))
    try:
        text = library.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpreadError(f"cannot read the kit's {library} ({error.__class__.__name__})") from None
    section = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$", text, re.M | re.S)
    if section is None:
        raise SpreadError(f"the kit's {library.name} has no section {process}")
    lines = [f"* {process} sample with seed {seed}"]
    for line in section[1].splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".include":
            lines.append(f".include {library.parent / words[1]}")
        elif re.fullmatch(r"\.param MC_MM_SWITCH=\S+", line.strip()):
            lines.append(".param MC_MM_SWITCH=1")
        else:
            lines.append(line.strip())
    if ".param MC_MM_SWITCH=1" not in lines:
        raise SpreadError(f"the kit's section {process} sets no MC_MM_SWITCH, so its mismatch cannot be switched on")
    return lines + [f".option seed={seed}"]


def current_deck(kit, sizes, seed, point_name="tt"):
    point = sizes["points"][point_name]
    models = {device.name: device.model for device in driver.describe(kit, sizes).devices}
    lines = [f"* spread_current: I_LS of the switch cell at {point_name}, kit mismatch, seed {seed}",
             f"* Generated by {GENERATOR}, do not edit", "",
             *mismatch_header(kit, point["process"], seed), f".temp {point['temp']:g}",
             f".param vdd = {point['vdd']:g}", f".param vhv = {point['vhv']:g}",
             f".param ibias = {sizes['driver']['ibias_a']:g}", ".param level = {vdd / 2}", "",
             *driver.netlist(driver.switch_cell(kit, sizes), kit), "",
             *wells_lines(kit, sizes), "",
             *SOURCES, "",
             ".control", "set numdgt=12", "op",
             f"let i_ls_a = abs(@m.xdut.xdriver.xmils.m{models['Mils']}[id])", "print i_ls_a",
             ".endc", ".end", ""]
    return "\n".join(lines)


def sample_current(log):
    """I_LS (A) that one sample printed; exactly once and positive."""
    return single_positive(I_LS_PRINTED.findall(log), "i_ls_a in the log")


def current_sigma_pct(currents, samples=I_LS_SAMPLES):
    """Sigma of I_LS (n - 1) in percent of its mean, from every sample; the samples must all differ."""
    if len(currents) != samples:
        raise SpreadError(f"{len(currents)} samples of I_LS, expected {samples}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in currents):
        raise SpreadError("a sample of I_LS is not a positive current")
    if len(set(currents)) != len(currents):
        raise SpreadError("two samples of I_LS are equal, so the kit's mismatch was not drawn in every sample")
    return sample_sigma(currents) / (sum(currents) / len(currents)) * 100


def current_misses(sigma_pct, limit_pct=I_LS_LIMIT_PCT):
    """Lines for a sigma of I_LS at or past the limit."""
    if not (math.isfinite(sigma_pct) and sigma_pct < limit_pct):
        return [f"I_LS sigma {sigma_pct:.3f}% against less than {limit_pct:g}%"]
    return []


def current_monte_carlo(kit, sizes, folder, samples=I_LS_SAMPLES, first_seed=I_LS_FIRST_SEED, jobs=JOBS,
                        point_name="tt"):
    """I_LS of the schematic switch cell in fixed-seed samples of the kit's mismatch, one ngspice run each."""
    folder = Path(folder)
    seeds = list(range(first_seed, first_seed + samples))

    def one(seed):
        log = ngspice.run(current_deck(kit, sizes, seed, point_name), folder / f"sample_{seed}", kit, TIMEOUT,
                          name="spread_current.sp")
        return sample_current(log)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        currents = list(pool.map(one, seeds))
    return {"point": point_name, "seeds": seeds, "currents_a": currents,
            "sigma_pct": current_sigma_pct(currents, samples)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def table(result, monte_carlo):
    lines = [f"at {result['point']}, I_LS {result['nominal']['i_ls_ua']:.4f} uA at 50% of vdd",
             f"{'Device':8} {'Model':24} {'W (um)':>7} {'L (um)':>7} {'sigma Vth':>10} {'offset':>8} "
             f"{'V_LS':>8} {'I_LS':>8}",
             f"{'':8} {'':24} {'':>7} {'':>7} {'(mV)':>10} {'(mV)':>8} {'(mV)':>8} {'(%)':>8}"]
    ranked = sorted(result["contributions"].items(), key=lambda item: -abs(item[1]["offset_mv"]))
    for name, entry in ranked:
        lines.append(f"{name:8} {entry['model']:24} {entry['w_um']:7g} {entry['l_um']:7g} "
                     f"{entry['sigma_vth_mv']:10.3f} {entry['offset_mv']:8.3f} {entry['v_ls_mv']:8.3f} "
                     f"{entry['i_ls_pct']:8.3f}")
    lines.append("")
    lines.append(f"{'Figure':14} {'linearised':>11} {'Monte Carlo':>12}")
    for figure in FIGURES + CURRENTS:
        recorded = f"{monte_carlo[figure]:12.3f}" if figure in monte_carlo else f"{'none':>12}"
        lines.append(f"{figure:14} {result['sigma'][figure]:11.3f} {recorded}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/spread_run.py",
                                     description="Linearised mismatch of the driver, or the record of a signoff run.")
    commands = parser.add_subparsers(dest="command", required=True)
    linear = commands.add_parser("linear", help="each driver device drawn one sigma alone, at tt")
    linear.add_argument("--out", default="build/spread")
    linear.add_argument("--point", default="tt", help="point of the sizes (tt, or ss_hot for the chain at 125 C); "
                                                      "only tt is compared with the Monte Carlo record")
    current = commands.add_parser("current", help="Monte Carlo of I_LS on the schematic, fixed seeds, at tt")
    current.add_argument("--out", default="build/spread/current")
    saved = commands.add_parser("record", help="write the Monte Carlo record from a signoff run folder")
    saved.add_argument("folder", help="for example build/signoff/sky130")
    args = parser.parse_args(argv)
    try:
        if args.command == "record":
            data = record(args.folder)
            RECORD.parent.mkdir(parents=True, exist_ok=True)
            RECORD.write_text(json.dumps(data, indent=1) + "\n")
            print(f"wrote {RECORD.relative_to(ROOT)}")
            for figure in FIGURES:
                print(f"{figure:14} sigma {data['sigma'][figure]:.4f} mV")
            return 0
        kit = kits.load("sky130A")
        if args.command == "current":
            found = current_monte_carlo(kit, load_sizes("sky130A"), Path(args.out))
            mean = sum(found["currents_a"]) / len(found["currents_a"])
            print(f"I_LS at {found['point']}: mean {mean * 1e6:.4f} uA, sigma {found['sigma_pct']:.3f}% "
                  f"({len(found['seeds'])} samples, seeds {found['seeds'][0]} to {found['seeds'][-1]})")
            problems = current_misses(found["sigma_pct"])
            for problem in problems:
                print(f"spread: {problem}", file=sys.stderr)
            return 1 if problems else 0
        result = linearised(kit, load_sizes("sky130A"), Path(args.out) / args.point, point_name=args.point)
        if args.point != "tt":
            print(table(result, {}))
            print(f"the Monte Carlo record holds tt only, so nothing is compared at {args.point}")
            return 0
        print(table(result, read_record()))
        problems = disagreements(read_record(), result["sigma"])
        for problem in problems:
            print(f"spread: {problem}, over {TOLERANCE:.0%} apart", file=sys.stderr)
        return 1 if problems else 0
    except (SpreadError, ngspice.SimulationError, kits.KitError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
