# ============================================================================
# benches.py
# Runner of the ron and ac benches under signoff
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from grats import figures, kits, ngspice
from grats.circuits import driver
from grats.sizes_file import SizeError, load_sizes

GENERATOR = "benches/run.py (grats.benches)"
NAMES = {
    "ron": ["ron_max_ohm", "flatness_pct", "state_ok", "stress_v"],
    "ron_driven": ["ron_max_ohm", "flatness_pct", "state_ok", "stress_v"],
    "ac_driven":  ["isolation_db", "isolation_mid_db", "bw_mhz", "bw_lower_bound", "stress_v"],
    "drive":      ["idrv_ua", "ioff_na"],
    "loop":       ["loop_gain_db", "handover_gain_db", "phase_margin_deg", "unity_max_hz"],
    "spread":     ["offset_10_mv", "offset_mv", "offset_90_mv", "v_ls_10_mv", "v_ls_mv", "v_ls_90_mv"],
    "mc":         ["pair_mismatch_10_pct", "pair_mismatch_pct", "pair_mismatch_90_pct"],
    "ac":  ["isolation_db", "isolation_mid_db", "bw_mhz", "bw_lower_bound", "stress_v"],
}
NODES = ("row", "col", "mid", "drv1", "drv2", "vss", "vdd", "en", "vhv", "ibias")
INNER = ("xdut.{net}", "xdut.xdriver_{net}")     # where an inner net of the extracted switch cell is named
INCLUDE = "bench.spice"
TIMEOUT = 900


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Conditions of the run
# ----------------------------------------------------------------------------

def conditions(environ):
    """Folder, files and corner that signoff gives a command bench."""
    found = {}
    for key in ("DIR", "HEADER", "NETLIST", "CORNER", "PROCESS"):
        value = environ.get(f"SIGNOFF_{key}", "")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set, so the bench is not running under signoff")
        found[key.lower()] = value
    for key in ("VDD", "VHV", "TEMP"):
        try:
            found[key.lower()] = float(environ[f"SIGNOFF_{key}"])
        except (KeyError, ValueError):
            raise BenchError(f"SIGNOFF_{key} is not a number ({environ.get(f'SIGNOFF_{key}')!r})") from None
    return found


# ----------------------------------------------------------------------------
# Gate drive
# ----------------------------------------------------------------------------

def bench_drive(kit_name, run, sizes_path):
    """V_LS, follower offset and source Vsd of the run's corner, from the sizes file or the kit's table."""
    kit = kits.load(kit_name)
    sizes_path = Path(sizes_path)
    try:
        sizes = load_sizes(kit_name, sizes_path)
    except (SizeError, OSError, UnicodeDecodeError) as error:
        raise BenchError(f"unreadable sizes file: {error}") from None

    if sizes is None:
        table = getattr(kit, "BENCH_DRIVE", None)
        if table is None:
            raise BenchError(f"{kit_name} has no sizes file ({sizes_path}) and no bench drive table")
        return {"v_ls": table["v_ls_v"], "offset": table["follower_offset_v"], "vsd": table["source_vsd_v"],
                "source": f"the bench drive of {kit_name}"}

    corner = run["corner"]
    try:
        budget = sizes["budget"]
        offset = float(budget["follower_offset_v"])
        vsd = float(budget["source_vsd_v"][budget["source"]])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{sizes_path} holds no follower offset or source Vsd in its budget") from None
    point = sizes.get("points", {}).get(corner)
    at_corner = sizes.get("figures", {}).get(corner)
    if not isinstance(at_corner, dict) or not isinstance(point, dict) or "v_ls_v" not in at_corner:
        raise BenchError(f"{sizes_path} holds no V_LS for corner {corner}; run grats size with this corner")

    # V_LS holds only at the point that grats size solved
    wanted = (point.get("process"), point.get("vdd"), point.get("vhv"), point.get("temp"))
    given = (run["process"], run["vdd"], run["vhv"], run["temp"])
    if wanted[0] != given[0] or any(not isinstance(one, (int, float)) or abs(one - other) > 1e-9
                                    for one, other in zip(wanted[1:], given[1:])):
        raise BenchError(f"corner {corner} is {given[0]}, vdd {given[1]} V, vhv {given[2]} V, {given[3]} C, "
                         f"but {sizes_path} sized it at {wanted[0]}, vdd {wanted[1]} V, vhv {wanted[2]} V, "
                         f"{wanted[3]} C")
    return {"v_ls": float(at_corner["v_ls_v"]), "offset": offset, "vsd": vsd,
            "source": f"{sizes_path} at {corner}"}


# ----------------------------------------------------------------------------
# Subcircuit ports
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    """Ports of subcircuit name in a SPICE file, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path} ({error.__class__.__name__})") from None
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise BenchError(f"{path} holds {len(heads)} '.subckt {name}' lines, expected one")
    if not any(re.match(rf"\s*\.ends(\s+{re.escape(name)})?\s*$", line, re.I) for line in lines[heads[0]:]):
        raise BenchError(f"{path} has no .ends for {name}")
    ports = []
    for word in lines[heads[0]].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if len(set(port.lower() for port in ports)) != len(ports):
        raise BenchError(f"{path}: {name} names a port twice ({' '.join(ports)})")
    return ports


def check_ports(ports, known, what, lacking):
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise BenchError(f"{what} names ports that {lacking} ({', '.join(unknown)})")


# ----------------------------------------------------------------------------
# Include of each run
# ----------------------------------------------------------------------------

def inner_node(net, netlist_text):
    """The name under which an inner net of the cell appears in its extracted netlist, as seen from the bench."""
    found = [form.format(net=net) for form in INNER
             if re.search(rf"(^|\s){re.escape(form.format(net=net)[len('xdut.'):])}(\s|$)", netlist_text, re.M)]
    if len(found) != 1:
        raise BenchError(f"the inner net {net} is named {len(found)} ways in the extracted netlist, expected one")
    return found[0]


def include_text(bench, run, cell, ports, wells, wells_ports, drive, inside=None, ibias=None):
    # Magic extracts the isolated-well junctions as fixed capacitors, three to five times low and with no diode,
    # so the kit's junction models of the built cell are added on the same nodes.
    return "\n".join([
        f"* Generated by {GENERATOR} for the {bench} bench at {run['corner']}, do not edit",
        "",
        "* corner and cells",
        f".include {run['header']}",
        f".include {run['netlist']}",
        "",
        "* kit junctions of the isolated well, which Magic extracts as fixed capacitors without a diode.",
        "* They hang on 0 V sources: tied straight to the cell's nets, with the kit's series resistance of",
        "* picoohms at these areas, they broke current conservation at the operating point.",
        f".include {wells}",
        "",
        f"* gate drive, from {drive['source']}",
        f".param vls = {drive['v_ls']:.9g}",
        f".param vos = {drive['offset']:.9g}",
        f".param vsd = {drive['vsd']:.9g}",
        "",
        f"Xdut   {' '.join(ports)} {cell}",
        f"Xwells {' '.join('w' + port for port in wells_ports)} {cell}_wells",
        *(f"Vw{port} {port} w{port} 0" for port in wells_ports),
        *inside_lines(cell, inside or {}),
        *([f".param ibias = {ibias:.9g}"] if ibias is not None else []),
        "",
    ])


def inside_lines(cell, inside):
    """The junctions on inner nets, on 0 V sources to the nets' extracted names."""
    if not inside:
        return []
    nets = list(inside)
    return [f"Xwells_inside {' '.join('w_' + net for net in nets)} {cell}_wells_inside",
            *(f"Vw_{net} {inside[net]} w_{net} 0" for net in nets)]


def well_models(kit, wells, instances):
    """ngspice's names of the kit's junction models under the bench's instances (name, subcircuit) of the wells."""
    bodies, current = {}, None
    for line in Path(wells).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1]
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if not nets:
                raise BenchError(f"unreadable junction line in {wells}: {line.strip()}")
            bodies[current].append((words[0], nets[-1]))
    found = []
    for instance, subckt in instances:
        if subckt not in bodies:
            raise BenchError(f"{wells} has no subcircuit {subckt}")
        for name, junction in bodies[subckt]:
            model = kit.WELL_MODELS.get(junction)
            if model is None:
                raise BenchError(f"the kit names no model inside {junction} ({name} of {subckt})")
            found.append(f"{instance}.{name}:{model}".lower())
    return found


def wells_rs_text(kit, models):
    """The junction models whose series resistance each deck sets after every reset (see the kit's WELL_RS)."""
    if models and not kit.WELL_RS:
        raise BenchError("the kit gives no series resistance for its well junctions")
    return "\n".join([
        "",
        "* the kit's well junctions with the series resistance of the kit's WELL_RS, which each deck sets after",
        "* every reset: at the kit's own, picoohms at these areas, the solve lost current into the junctions",
        ".control",
        f"set wells_rs = ( {' '.join(models)} )",
        f"set wells_rs_value = {kit.WELL_RS or 0:g}",
        ".endc",
        "",
    ])


def well_instances(cell, copies, inside):
    """The bench's instances of the wells, as (name, subcircuit): one pair per copy, or one for a lone cell."""
    found = []
    for copy in copies:
        suffix = f"_{copy}" if copy else ""
        found.append((f"Xwells{suffix}", f"{cell}_wells"))
        if inside:
            found.append((f"Xwells_inside{suffix}", f"{cell}_wells_inside"))
    return found


# ----------------------------------------------------------------------------
# The follower's loop, opened in the extracted cell
# ----------------------------------------------------------------------------
# Magic's rc netlist names the pieces of a net NET__SUFFIX and one of them NET, and the driver's inner nets carry
# its instance's prefix. Devices are matched by the nets of their terminals, since Magic renumbers them.

DRIVER_PREFIX = "xdriver_"
OPEN_SUFFIX = "_open"
# the ports that the opened cell adds, after the cell's own: (name in the bench's copy, node in the cell)
OPEN_PORTS = (("c", "xdriver_c"), ("fb", "fb"), ("mid", "mid"), ("tp", "xdriver_tp"), ("tailp", "tail_p"),
              ("tn", "xdriver_tn"), ("tailn", "tail_n"))
NEW_NODES = ("fb", "tail_p", "tail_n")
TAIL_NODES = {"Mtp": "tail_p", "Mtn": "tail_n"}


def base_net(node):
    """The net of one piece of an rc netlist."""
    return node.split("__", 1)[0].lower()


def extracted_net(net):
    """The extracted name of a net of the driver's topology inside the switch cell."""
    return net if net in driver.PORTS else DRIVER_PREFIX + net


def device_signature(kit, entry):
    """(model, gate net, channel nets) of a topology device as extracted; fb is c in the closed cell."""
    _, role, drain, gate, source, _ = entry
    model = driver.models(kit)[role]
    nets = ["c" if net == "fb" else net for net in (drain, gate, source)]
    return model.lower(), extracted_net(nets[1]), frozenset((extracted_net(nets[0]), extracted_net(nets[2])))


def open_loop(text, cell, kit, sizes):
    """The extracted cell as CELL_open, its follower's inputs on port fb and its tails' drains on tail_p, tail_n."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    ends = [k for k, line in enumerate(lines) if re.match(rf"\s*\.ends(\s+{re.escape(cell)})?\s*$", line, re.I)]
    if len(heads) != 1 or not [k for k in ends if k > heads[0]]:
        raise BenchError(f"the extracted netlist holds no single subcircuit {cell}")
    head, end = heads[0], min(k for k in ends if k > heads[0])
    body = lines[head + 1:end]
    nodes = set()
    for line in body:
        words = line.split()
        if words and words[0][0] in "XxRrCcMm":
            nodes.update(word.lower() for word in words[1:5] if "=" not in word)
    for node in NEW_NODES:
        if node in nodes:
            raise BenchError(f"the extracted {cell} already names a node {node}")
    for _, node in OPEN_PORTS:
        if node not in NEW_NODES and node not in nodes:
            raise BenchError(f"the extracted {cell} has no node {node}")

    entries = {entry[0]: entry for entry in driver.topology(sizes["replica"])}
    signatures = {name: device_signature(kit, entry) for name, entry in entries.items()}
    wanted = list(driver.FOLLOWER_INPUTS) + list(driver.FOLLOWER_TAILS)
    for name in wanted:
        twins = [other for other, signature in signatures.items() if signature == signatures[name] and other != name]
        if twins:
            raise BenchError(f"{name} has the terminals of {', '.join(twins)}, so the loop cannot be opened at it")
    table = sizes["driver"]["devices"]
    matched = {name: 0 for name in wanted}
    models = {signature[0] for signature in signatures.values()}
    out = []
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5].lower() in models:
            drain, gate, source = words[1], words[2], words[3]
            found = (words[5].lower(), base_net(gate), frozenset((base_net(drain), base_net(source))))
            for name in wanted:
                if found != signatures[name]:
                    continue
                matched[name] += 1
                if name in driver.FOLLOWER_INPUTS:
                    words[2] = "fb"
                else:
                    drain_net = extracted_net(entries[name][2])
                    index = 1 if base_net(drain) == drain_net else 3
                    words[index] = TAIL_NODES[name]
                line = " ".join(words)
        out.append(line)
    for name in wanted:
        if matched[name] != int(table[name]["nf"]):
            raise BenchError(f"{name} is {matched[name]} devices in the extracted {cell}, "
                             f"but {table[name]['nf']} fingers in the sizes")
    ports = lines[head].split()[2:]
    header = f".subckt {cell}{OPEN_SUFFIX} {' '.join(ports)} {' '.join(node for _, node in OPEN_PORTS)}"
    return "\n".join([f"* Generated by {GENERATOR} from the extracted {cell}, do not edit",
                      f"* {' and '.join(driver.FOLLOWER_INPUTS)} take their gates from fb; "
                      f"{' and '.join(driver.FOLLOWER_TAILS)} give their drains to tail_p and tail_n",
                      header, *out, f".ends {cell}{OPEN_SUFFIX}", ""])


LOOP_COPIES = ("a", "b", "c")       # a and b opened, c closed
LOOP_OPEN = "open.spice"
SWEEP_INCLUDE = "sweep.spice"
SWEEP_POINTS = 33


def run_loop(root, folder, kit, kit_name, run, cell, ports, wells, wells_ports, inside_ports, ibias, sizes):
    """The nine levels on three copies, then the fine sweep on copy a; one log of both."""
    netlist = Path(run["netlist"]).read_text()
    (folder / LOOP_OPEN).write_text(open_loop(netlist, cell, kit, load_sizes(kit_name, sizes)))
    rs = wells_rs_text(kit, well_models(kit, wells, well_instances(cell, LOOP_COPIES, inside_ports)))
    (folder / INCLUDE).write_text(loop_include_text(run, cell, ports, wells, wells_ports, inside_ports, ibias) + rs)
    levels = ngspice.run((root / "benches" / "loop.sp").read_text(), folder, kit, TIMEOUT, name="loop.sp")
    (folder / "loop.log").write_text(levels)
    least = ngspice.printed(levels, ["level_gain_min_db"])["level_gain_min_db"]

    include = loop_include_text(run, cell, ports, wells, wells_ports, inside_ports, ibias, copies=("a",))
    include += wells_rs_text(kit, well_models(kit, wells, well_instances(cell, ("a",), inside_ports)))
    (folder / SWEEP_INCLUDE).write_text(include + f"\n.csparam level_gain_min = {least:.9g}\n"
                                        f".csparam vdd_v = {run['vdd']:.9g}\n")
    sweep = ngspice.run((root / "benches" / "loop_sweep.sp").read_text(), folder, kit, TIMEOUT,
                        name="loop_sweep.sp")
    (folder / "ngspice.log").write_text(levels + sweep)


def loop_include_text(run, cell, ports, wells, wells_ports, inside_ports, ibias, copies=LOOP_COPIES):
    """Header, cells, the copies of the cell and the kit junctions of each."""
    lines = [f"* Generated by {GENERATOR} for the loop bench at {run['corner']}, do not edit", "",
             "* corner and cells", f".include {run['header']}", f".include {run['netlist']}", f".include {LOOP_OPEN}",
             "", "* kit junctions of the isolated wells of each copy, on 0 V sources (see the ron bench)",
             f".include {wells}", f".param ibias = {ibias:.9g}", ""]
    for copy in copies:
        local = {"row": f"row{copy}", "col": f"col{copy}", "ibias": f"ib{copy}"}
        nets = [local.get(port, port) for port in ports]
        if copy == "c":
            lines.append(f"X{copy} {' '.join(nets)} {cell}")
            inner = {"c": f"x{copy}.xdriver_c", "mid": f"x{copy}.mid"}
        else:
            added = [f"{name}{copy}" for name, _ in OPEN_PORTS]
            lines.append(f"X{copy} {' '.join(nets + added)} {cell}{OPEN_SUFFIX}")
            inner = {"c": f"c{copy}", "mid": f"mid{copy}"}
        lines.append(f"Xwells_{copy} {' '.join(f'w{port}_{copy}' for port in wells_ports)} {cell}_wells")
        lines += [f"Vw{port}_{copy} {local.get(port, port)} w{port}_{copy} 0" for port in wells_ports]
        lines.append(f"Xwells_inside_{copy} {' '.join(f'w_{net}_{copy}' for net in inside_ports)} {cell}_wells_inside")
        for net in inside_ports:
            if net in inner:
                node = inner[net]
            elif net in ports:
                node = local.get(net, net)
            elif isinstance(inside_ports, dict) and inside_ports[net].startswith("xdut."):
                node = f"x{copy}." + inside_ports[net][len("xdut."):]
            else:
                raise BenchError(f"the junction of the inner net {net} has no node in the loop bench")
            lines.append(f"Vw_{net}_{copy} {node} w_{net}_{copy} 0")
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Second computation
# ----------------------------------------------------------------------------

def check_drive(mid, drive, parameters, vhv):
    errors = figures.drive_errors(mid, drive, parameters["v_ls"], vhv, parameters["offset"], parameters["vsd"])
    if errors:
        raise figures.FigureError(f"the bench drive is not the driver's: {errors[0]}")


LOAD_OFFSET = 0.010      # Vsrc at the level + 5 mV, Vload at the level - 5 mV


def ron_compute(folder, parameters, vhv):
    _, (source, row, col, mid, drive) = figures.read_wrdata(folder / "ron_points.txt", 5, rows=9)
    check_drive(mid, drive, parameters, vhv)
    found = figures.ron_figures(source, row, col, mid, drive, load=source - LOAD_OFFSET)
    found["stress_v"] = figures.stress_v(drive, row, mid, col)
    return found


def ac_runs(folder, state):
    frequency, columns = None, []
    for port in (1, 2):
        scale, voltages = figures.read_wrdata(folder / f"ac_{state}_{port}.txt", 3, complex_values=True)
        if frequency is not None and (len(scale) != len(frequency) or not (scale == frequency).all()):
            raise figures.FigureError(f"ac_{state}_{port}.txt has another frequency grid")
        frequency = scale
        columns.append(voltages)
    return frequency, columns


def ac_compute(folder, parameters, vhv, bench_drive=True):
    """ac figures; with bench_drive, drv1 of the ON cell must be the bench source's drive."""
    frequency, on = ac_runs(folder, "on")
    frequency_off, off = ac_runs(folder, "off")
    if len(frequency_off) != len(frequency) or not (frequency_off == frequency).all():
        raise figures.FigureError("the ON and OFF runs have different frequency grids")
    found = figures.ac_figures(frequency, on, off)
    _, (row, col, mid, drive) = figures.read_wrdata(folder / "ac_op.txt", 4, rows=1)
    if bench_drive:
        check_drive(mid, drive, parameters, vhv)
    found["stress_v"] = figures.stress_v(drive, row, mid, col)
    return found


def ron_driven_compute(folder, parameters, vhv):
    """Figures of the driven switch cell; drv1 is the driver's, so it is not held to the bench drive."""
    _, (source, row, col, mid, drive, node_a, node_c) = figures.read_wrdata(folder / "ron_points.txt", 7, rows=9)
    found = figures.ron_figures(source, row, col, mid, drive, load=source - LOAD_OFFSET)
    found["stress_v"] = figures.stress_v(drive, row, mid, col)
    print("level (V)   mid (V)   node a (V)   V_LS (V)   drv1 - mid (V)")
    for level, m, a, c, d in zip(source - LOAD_OFFSET / 2, mid, node_a, node_c, drive):
        print(f"{level:9.4f} {m:9.4f} {a:12.4f} {a - c:10.4f} {d - m:14.4f}")
    return found


def ac_driven_compute(folder, parameters, vhv):
    """Figures of the driven switch cell in the ac bench; drv1 is the driver's."""
    return ac_compute(folder, parameters, vhv, bench_drive=False)


def drive_compute(folder, parameters, vhv, ibias=None):
    """ON current of the cell from vhv plus its ibias, and the OFF current from vhv, largest over the levels, uA."""
    _, (supply_on, bias) = figures.read_wrdata(folder / "drive_on.txt", 2, rows=9)
    _, (supply_off,) = figures.read_wrdata(folder / "drive_off.txt", 1, rows=9)
    if ibias is None or ibias <= 0 or abs(bias - ibias).max() > 1e-3 * ibias:
        raise figures.FigureError(f"the bias current in the bench is not the cell's {ibias} A")
    return figures.drive_figures(supply_on, supply_off, ibias)


def crossing(frequency, values, level=0.0):
    """First frequency where values cross level, linear between points as ngspice's meas; None if none."""
    above = values - level
    for k in range(1, len(values)):
        if above[k - 1] == 0:
            return frequency[k - 1]
        if above[k - 1] * above[k] < 0:
            share = above[k - 1] / (above[k - 1] - above[k])
            return frequency[k - 1] + share * (frequency[k] - frequency[k - 1])
    return None


def interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise figures.FigureError(f"{at:.4g} Hz lies outside the sweep")
    return float(np.interp(at, frequency, values))


def degrees(values):
    return np.degrees(np.unwrap(np.angle(values)))


NO_MARGIN_DEG = -180.0


def loop_level(frequency, columns):
    """Figures of one level: opened by voltage, Tian's, and the closed copy's error a decade below f_u."""
    c_a, fb_a, i_a, fb_b, i_b, c_c, mid_c = columns
    if frequency[0] != 1.0:
        raise figures.FigureError(f"the ac sweep starts at {frequency[0]:g} Hz, not 1 Hz")
    opened = -c_a / fb_a
    tian = -1 / (1 - 1 / (2 * (i_a * fb_b - fb_a * i_b) + fb_a + i_b))
    found = {}
    for name, loop in (("", opened), ("tian_", tian)):
        gain = figures.db(loop)
        unity = crossing(frequency, gain)
        if unity is None and gain.min() >= 0:
            # over 0 dB to the end of the sweep: no margin is claimed
            found[f"{name}unity_hz"] = float(frequency[-1])
            found[f"{name or 'phase_'}margin_deg"] = NO_MARGIN_DEG
            continue
        if unity is None:
            raise figures.FigureError(f"the {'Tian ' if name else ''}loop gain never crosses 0 dB")
        found[f"{name}unity_hz"] = unity
        found[f"{name or 'phase_'}margin_deg"] = 180 + interpolate(frequency, degrees(loop), unity)
    found["gain_db"] = float(figures.db(opened)[0])
    decade = found["unity_hz"] / 10
    found["closed_miss_db"] = interpolate(frequency, figures.db(1 - c_c / mid_c), decade)
    found["predicted_miss_db"] = interpolate(frequency, figures.db(1 / (1 + opened)), decade)
    return found


def handover_points(tail_p, tail_n):
    """Sweep points where either tail carries between 5% and 95% of its largest current."""
    from grats import driver_benches

    try:
        return driver_benches.handover({"sweep_tail_p_a": list(tail_p), "sweep_tail_n_a": list(tail_n)})
    except driver_benches.BenchError as error:
        raise figures.FigureError(str(error)) from None


# Near instability the closed cell peaks, and its error a decade below f_u no longer follows 1 / (1 + T). The
# openings are compared only where both margins reach this; below it the margin row fails on its own.
MARGIN_COMPARED_DEG = 30.0


def loop_compute(folder, parameters, vhv, vdd=None):
    """Loop gain over the range and the hand-over, and the least phase margin of both openings."""
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise figures.FigureError(f"SIGNOFF_VDD is not a number ({os.environ.get('SIGNOFF_VDD')!r})") from None
    frequency, columns = figures.read_wrdata(folder / "loop_ac.txt", 7, complex_values=True)
    if len(frequency) % 9:
        raise figures.FigureError(f"loop_ac.txt holds {len(frequency)} rows, not nine sweeps")
    points = len(frequency) // 9
    levels = []
    for k in range(9):
        part = slice(k * points, (k + 1) * points)
        if not (frequency[part] == frequency[:points]).all():
            raise figures.FigureError(f"level {k + 1} has another frequency grid")
        levels.append(loop_level(frequency[part], [column[part] for column in columns]))

    sweep, (sweep_mid, tail_p, tail_n) = figures.read_wrdata(folder / "sweep_op.txt", 3, rows=SWEEP_POINTS)
    expected = vdd * (0.1 + 0.8 * np.arange(SWEEP_POINTS) / (SWEEP_POINTS - 1))
    if np.abs(sweep - expected).max() > 1e-6:
        raise figures.FigureError("the DC sweep does not run from 10% to 90% of vdd in 32 steps")
    inside = handover_points(tail_p, tail_n)
    if not inside:
        raise figures.FigureError("the sweep finds no level where an input pair hands over")
    _, (sweep_c, sweep_fb) = figures.read_wrdata(folder / "sweep_ac.txt", 2, complex_values=True, rows=len(inside))
    handover = figures.db(-sweep_c / sweep_fb)

    print("level (V)   loop gain (dB)   f_u (MHz)   PM (deg)   Tian PM (deg)")
    for k, one in enumerate(levels):
        print(f"{vdd * (k + 1) / 10:9.4f} {one['gain_db']:16.2f} {one['unity_hz'] / 1e6:11.3f} "
              f"{one['phase_margin_deg']:10.2f} {one['tian_margin_deg']:15.2f}")
    print(f"hand-over {sweep_mid[inside[0]]:.4f} to {sweep_mid[inside[-1]]:.4f} V at {len(inside)} levels; "
          f"least gain there {handover.min():.2f} dB")
    from grats import driver_benches

    disagreements, skipped = driver_benches.opening_disagreements(levels, MARGIN_COMPARED_DEG)
    if skipped:
        print(f"openings not compared at level {', '.join(str(k) for k in skipped)}, where the phase margin is "
              f"below {MARGIN_COMPARED_DEG:g} degrees")
    if disagreements:
        raise figures.FigureError("the openings disagree: " + "; ".join(disagreements))
    handover_gain = float(handover.min())
    return {"loop_gain_db": min(min(one["gain_db"] for one in levels), handover_gain),
            "handover_gain_db": handover_gain,
            "phase_margin_deg": min(min(one["phase_margin_deg"], one["tian_margin_deg"]) for one in levels),
            "unity_max_hz": max(one["unity_hz"] for one in levels)}


# ----------------------------------------------------------------------------
# spread bench
# ----------------------------------------------------------------------------

SPREAD_STEPS = (1, 5, 9)
SPREAD_SUFFIXES = ("_10", "", "_90")
MISMATCH_ON = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\s*$", re.I | re.M)
MISMATCH_OFF = re.compile(r"^\s*\.param\s+(mc_mm_switch|mismatch_factor)\s*=\s*0\s*$", re.I | re.M)


def check_mismatch(environ):
    """A run with a signoff seed must load the kit's mismatch, or its samples would all be the nominal cell."""
    seed = environ.get("SIGNOFF_SEED", "")
    if not seed:
        return False
    try:
        header = Path(environ["SIGNOFF_HEADER"]).read_text()
    except (KeyError, OSError, UnicodeDecodeError) as error:
        raise figures.FigureError(f"sample {seed}: the header cannot be read ({error.__class__.__name__})") from None
    if not MISMATCH_ON.search(header) or MISMATCH_OFF.search(header):
        raise figures.FigureError(f"sample {seed}: the header does not switch on the kit's mismatch "
                                  "(.param MC_MM_SWITCH=1), so the sample is the nominal cell")
    return True


def sample_and_vdd(environ):
    """Whether the run is a mismatch sample, and its vdd."""
    sample = check_mismatch(environ)
    try:
        return sample, float(environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise figures.FigureError(f"SIGNOFF_VDD is not a number ({environ.get('SIGNOFF_VDD')!r})") from None


def spread_compute(folder, environ=None):
    """Follower offset v(c) - v(mid) and V_LS = v(a) - v(c) at 10%, 50% and 90% of vdd, mV."""
    sample, vdd = sample_and_vdd(os.environ if environ is None else environ)

    _, (source, mid, node_c, node_a) = figures.read_wrdata(Path(folder) / "spread_points.txt", 4,
                                                           rows=len(SPREAD_STEPS))
    levels = [vdd * step / 10 for step in SPREAD_STEPS]
    for level, given in zip(levels, source - LOAD_OFFSET / 2):
        if abs(given - level) > 1e-6:
            raise figures.FigureError(f"the bench ran a level of {given:.6f} V, expected {level:.6f} V")

    found = {}
    print(f"{'level (V)':>9}   {'mid (V)':>9}   {'offset (mV)':>11}   {'V_LS (mV)':>9}"
          f"   {'sample' if sample else 'nominal'}")
    for suffix, level, m, c, a in zip(SPREAD_SUFFIXES, levels, mid, node_c, node_a):
        found[f"offset{suffix}_mv"] = float((c - m) * 1e3)
        found[f"v_ls{suffix}_mv"] = float((a - c) * 1e3)
        print(f"{level:9.4f}   {m:9.4f}   {(c - m) * 1e3:11.4f}   {(a - c) * 1e3:9.3f}")
    return found


# ----------------------------------------------------------------------------
# mc bench: two cells in one sample
# ----------------------------------------------------------------------------

PAIR_COPIES = ("a", "b")
PAIR_STEPS = (1, 5, 9)
PAIR_SUFFIXES = ("_10", "", "_90")


def pair_include_text(run, cell, ports, wells, wells_ports, inside, ibias):
    """Header, the cell twice, and the kit junctions of each copy on 0 V sources (see the ron bench)."""
    lines = [f"* Generated by {GENERATOR} for the mc bench at {run['corner']}, do not edit", "",
             "* corner and cells", f".include {run['header']}", f".include {run['netlist']}", "",
             "* kit junctions of the isolated wells of each copy, on 0 V sources",
             f".include {wells}", f".param ibias = {ibias:.9g}", ""]
    for copy in PAIR_COPIES:
        local = {"row": f"row{copy}", "col": f"col{copy}", "ibias": f"ib{copy}"}
        lines.append(f"X{copy} {' '.join(local.get(port, port) for port in ports)} {cell}")
        lines.append(f"Xwells_{copy} {' '.join(f'w{port}_{copy}' for port in wells_ports)} {cell}_wells")
        lines += [f"Vw{port}_{copy} {local.get(port, port)} w{port}_{copy} 0" for port in wells_ports]
        if inside:
            lines.append(f"Xwells_inside_{copy} {' '.join(f'w_{net}_{copy}' for net in inside)} {cell}_wells_inside")
        for net, node in inside.items():
            if net in ports:
                node = local.get(net, net)
            elif node.startswith("xdut."):
                node = f"x{copy}." + node[len("xdut."):]
            else:
                raise BenchError(f"the junction of the inner net {net} has no node in the mc bench")
            lines.append(f"Vw_{net}_{copy} {node} w_{net}_{copy} 0")
        lines.append("")
    return "\n".join(lines)


def mc_compute(folder, environ=None):
    """(Ron_a - Ron_b) over the pair's mean at 10%, 50% and 90% of vdd, percent."""
    sample, vdd = sample_and_vdd(os.environ if environ is None else environ)

    _, columns = figures.read_wrdata(Path(folder) / "mc_points.txt", 5 * len(PAIR_COPIES), rows=len(PAIR_STEPS))
    levels = [vdd * step / 10 for step in PAIR_STEPS]
    rons, states = [], []
    for k, copy in enumerate(PAIR_COPIES):
        source, row, col, mid, drive = columns[5 * k:5 * k + 5]
        for level, given in zip(levels, source - LOAD_OFFSET / 2):
            if abs(given - level) > 1e-6:
                raise figures.FigureError(f"cell {copy} ran a level of {given:.6f} V, expected {level:.6f} V")
        try:
            rons.append(figures.path_ron(source, row, col, load=source - LOAD_OFFSET))
        except figures.FigureError as error:
            raise figures.FigureError(f"cell {copy}: {error}") from None
        states.append(bool(np.all(drive - mid > 0.5)))
    pair = figures.pair_difference_pct(*rons)

    print(f"{'level (V)':>9}   {'Ron a (ohm)':>11}   {'Ron b (ohm)':>11}   {'a - b (%)':>9}"
          f"   {'sample' if sample else 'nominal'}, ON: {' '.join(str(state) for state in states)}")
    for level, one, other, difference in zip(levels, *rons, pair):
        print(f"{level:9.4f}   {one:11.4f}   {other:11.4f}   {difference:9.4f}")
    return {f"pair_mismatch{suffix}_pct": float(value) for suffix, value in zip(PAIR_SUFFIXES, pair)}


DRIVEN = ("ron_driven", "ac_driven", "drive", "loop", "spread", "mc")
COMPUTE = {"ron": ron_compute, "ac": ac_compute, "ron_driven": ron_driven_compute, "ac_driven": ac_driven_compute,
           "drive": drive_compute, "loop": loop_compute,
           "spread": lambda folder, parameters, vhv: spread_compute(folder),
           "mc": lambda folder, parameters, vhv: mc_compute(folder)}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(bench, kit_name, cell, environ, root, wells=None, sizes=None):
    """One run of a bench at signoff's corner; 0 when it ran and both computations agree."""
    root = Path(root)
    try:
        kit = kits.load(kit_name)
        conditions_now = conditions(environ)
        folder = Path(conditions_now["dir"])
        parameters = bench_drive(kit_name, conditions_now, sizes or root / "sizes" / f"{kit_name}.json")

        ports = subckt_ports(conditions_now["netlist"], cell)
        check_ports(ports, NODES, f"{cell} in {conditions_now['netlist']}", "the bench does not drive")
        wells = Path(wells or root / "build" / kit_name / "spice" / f"{cell}_wells.spice").resolve()
        wells_ports = subckt_ports(wells, f"{cell}_wells")
        check_ports(wells_ports, ports, f"{cell}_wells in {wells}", f"{cell} lacks")
        inside, ibias = {}, None
        if bench in DRIVEN:
            text = Path(conditions_now["netlist"]).read_text()
            for net in subckt_ports(wells, f"{cell}_wells_inside"):
                inside[net] = net if net in ports else inner_node(net, text)
            ibias = float(load_sizes(kit_name, sizes or root / "sizes" / f"{kit_name}.json")["driver"]["ibias_a"])

        deck = "" if bench == "loop" else (root / "benches" / f"{bench}.sp").read_text()
        copies = PAIR_COPIES if bench == "mc" else ("",)
        rs = wells_rs_text(kit, well_models(kit, wells, well_instances(cell, copies, inside)))
        if bench == "loop":
            run_loop(root, folder, kit, kit_name, conditions_now, cell, ports, wells, wells_ports, inside,
                     ibias, sizes or root / "sizes" / f"{kit_name}.json")
        elif bench == "mc":
            (folder / INCLUDE).write_text(pair_include_text(conditions_now, cell, ports, wells, wells_ports, inside,
                                                            ibias) + rs)
            ngspice.run(deck, folder, kit, TIMEOUT, name=f"{bench}.sp")
        else:
            (folder / INCLUDE).write_text(include_text(bench, conditions_now, cell, ports, wells, wells_ports,
                                                       parameters, inside, ibias) + rs)
            ngspice.run(deck, folder, kit, TIMEOUT, name=f"{bench}.sp")
    except (BenchError, kits.KitError, ngspice.SimulationError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    if bench in DRIVEN:
        print(f"{bench}: drv1 from the cell's own driver, ibias {ibias:.6g} A")
    else:
        print(f"{bench}: gate drive V_LS {parameters['v_ls']:.6g} V, offset {parameters['offset']:.6g} V, "
              f"source Vsd {parameters['vsd']:.6g} V, from {parameters['source']}")
    compute = COMPUTE[bench]
    if bench == "drive":
        compute = lambda path, parameters, vhv: drive_compute(path, parameters, vhv, ibias)  # noqa: E731
    return figures.post(bench, NAMES[bench], lambda path: compute(path, parameters, conditions_now["vhv"]),
                        folder=folder, log="ngspice.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/run.py", description="Run one bench at signoff's corner.")
    parser.add_argument("bench", choices=sorted(NAMES))
    parser.add_argument("--kit", required=True, choices=sorted(kits.KITS))
    parser.add_argument("--cell", default="tswitch")
    parser.add_argument("--wells", help="well junctions of the cell (default build/KIT/spice/CELL_wells.spice)")
    parser.add_argument("--sizes", help="sizes file (default sizes/KIT.json)")
    args = parser.parse_args(argv)
    return run(args.bench, args.kit, args.cell, os.environ, Path("."), args.wells, args.sizes)
