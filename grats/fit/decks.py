# ============================================================================
# fit/decks.py
# ngspice decks of the fit sweeps, one per corner
# ============================================================================

import numpy as np

from grats import ngspice


def span(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 9)


def size(kit, value_um):
    return f"{value_um:g}{getattr(kit, 'SPICE_UNIT', '')}"


def junction(kit, width):
    """ad, as, pd, ps of one finger as the layouts draw it (half a shared region each side)."""
    fit = kit.FIT
    area, perimeter = width * fit["sd_length"], width + 2 * fit["sd_length"]
    if getattr(kit, "SPICE_UNIT", ""):
        return f"ad={area:g}p as={area:g}p pd={perimeter:g}u ps={perimeter:g}u"
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def device(kit, name, nets, model, width, length, extra=""):
    fingers = getattr(kit, "FINGERS", "nf")
    return f"X{name} {nets} {model} w={size(kit, width)} l={size(kit, length)} {fingers}=1 {extra}".rstrip()


def corner_deck(kit, process, temp):
    fit = kit.FIT
    finger = fit["finger"]
    lines = [f"* grats fit sweeps, {kit.NAME} {process} {temp} C", *ngspice.lib_lines(kit, process), f".temp {temp}", ""]

    # triode Ron at Vds near 0, one device per length
    lines += ["Vs s 0 0", "Vgs g s 0"]
    for k, length in enumerate(fit["switch_lengths"]):
        lines += [f"Vds{k} d{k} s 0.0025", device(kit, f"T{k}", f"d{k} g s 0", kit.SWITCH, finger, length)]

    # OFF capacitances, drain or source driven
    lines += [".param level=0 drain=1", "Vcd cd 0 dc {level} ac {drain}", "Vcs cs 0 dc {level} ac {1-drain}",
              "Vcg cg 0 0", device(kit, "C0", "cd cg cs 0", kit.SWITCH, finger, fit["switch_lengths"][0],
                                   junction(kit, finger))]

    # diode-connected replicas fed by copies of one current
    lines += ["Vr r 0 0", "Irep 0 x 5u", "Vsense x 0 0"]
    for k, length in enumerate(fit["replica_lengths"]):
        lines += [f"F{k} 0 q{k} Vsense 1", device(kit, f"R{k}", f"q{k} q{k} r 0", kit.SWITCH,
                                                  fit["replica_width"], length)]

    # 3.3 V PMOS from vhv
    width, length = fit["pmos"]
    lines += [f"Vhv hv 0 {kit.VHV}", "Vsg hv pg 1", "Vsd hv pd 1.2",
              device(kit, "P0", "pd pg hv hv", kit.HV_PMOS, width, length)]

    # body-tied replica finger and a stack in one well on c
    tied = fit.get("body_tied")
    if tied:
        finger = tied["finger"]
        lines += ["Vt t 0 0", "Ifin 0 y 1u", "Vfin y 0 0", "Ftied 0 qt Vfin 1",
                  "Istack 0 ks 1u", "Vks ks k0 0"]
        width = finger * tied["stack_fingers"]
        lines.append(device(kit, "RT", "qt qt t 0", kit.SWITCH, width, kit.SWITCH_LENGTH_MIN)
                     .replace("nf=1", f"nf={tied['stack_fingers']}").replace("ng=1", f"ng={tied['stack_fingers']}"))
        for k in range(tied["stack_count"]):
            lower = f"k{k + 1}" if k + 1 < tied["stack_count"] else "0"
            lines.append(device(kit, f"RS{k}", f"k{k} k{k} {lower} 0", kit.SWITCH, width, kit.SWITCH_LENGTH_MIN)
                         .replace("nf=1", f"nf={tied['stack_fingers']}").replace("ng=1", f"ng={tied['stack_fingers']}"))

    start, stop, step = fit["vgs"]
    bottom, top, rise = fit["vsb"]
    first, last, increment = fit["replica_current"]
    levels = span(*fit["cap_levels"])
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vgs {start} {stop} {step} Vs {bottom} {top} {rise}",
              "wrdata triode.txt v(s) v(g) " + " ".join(f"i(vds{k})" for k in range(len(fit["switch_lengths"]))),
              f"dc Irep {first} {last} {increment} Vr {bottom} {top} {rise}",
              "wrdata replica.txt i(vsense) v(r) " + " ".join(f"v(q{k})" for k in range(len(fit["replica_lengths"]))),
              "dc Vsd 0.05 1.5 0.05 Vsg 0.6 2.4 0.05",
              "wrdata pmos.txt v(pg) v(pd) i(vsd)",
              ]
    if tied:
        low, high, rise = tied["vsb"]
        lines += [f"dc Ifin {tied['current'][0]} {tied['current'][1]} {tied['current'][2]} Vt {low} {high} {rise}",
                  "wrdata tied.txt i(vfin) v(t) v(qt)",
                  "dc Istack {} {} {}".format(*tied["stack_current"]),
                  "wrdata stack.txt i(vks) v(k0)"]
    lines += ["set appendwrite", "shell rm -f caps.txt"]
    for side in (1, 0):
        for level in levels:
            lines += [f"alterparam level={level:g}", f"alterparam drain={side}", "reset", "ac lin 1 1e6 1e6",
                      f"let side = {side}", f"let level = {level:g}",
                      "let c_drain = imag(i(vcd)) / (2 * pi * 1e6)", "let c_source = imag(i(vcs)) / (2 * pi * 1e6)",
                      "let c_gate = imag(i(vcg)) / (2 * pi * 1e6)",
                      "wrdata caps.txt side level c_drain c_source c_gate"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_deck(kit, process, temp):
    """Second simulation at points off the fit grids: an operating point and an AC run."""
    fit, check = kit.FIT, kit.FIT["check"]
    finger, length = fit["finger"], fit["switch_lengths"][0]
    vsb, vgs, level = check["vsb"], check["vgs"], check["level"]
    return "\n".join([
        f"* grats fit check, {kit.NAME} {process} {temp} C", *ngspice.lib_lines(kit, process), f".temp {temp}",
        f"Vs s 0 {vsb}", f"Vg g 0 {vsb + vgs}", f"Vd d 0 {vsb + 0.0025}",
        device(kit, "T0", "d g s 0", kit.SWITCH, finger, length),
        f"Vcd cd 0 dc {level} ac 1", "Vcs cs 0 0", "Vcg cg 0 0",
        device(kit, "C0", "cd cg cs 0", kit.SWITCH, finger, length, junction(kit, finger)),
        ".control", "op", f"let ronw = 0.0025 / abs(i(vd)) * {finger}", "print ronw",
        "ac lin 1 1e6 1e6",
        f"let cdrain = (abs(imag(i(vcd))) - abs(imag(i(vcs)))) / (2 * pi * 1e6) / {finger}",
        f"let cgate = abs(imag(i(vcg))) / (2 * pi * 1e6) / {finger}",
        "print cdrain cgate", ".endc", ".end", ""])


def flatness_deck(kit, process, temp, vdd, length, shift, current):
    """A replica at I_LS driving one switch finger through the constant shift, over the signal range."""
    fit = kit.FIT
    finger = fit["finger"]
    return "\n".join([
        f"* grats fit flatness check, {kit.NAME} {process} {temp} C", *ngspice.lib_lines(kit, process),
        f".temp {temp}",
        "Vr r 0 0", f"Irep 0 q {current}", device(kit, "R0", "q q r 0", kit.SWITCH, fit["replica_width"], length),
        f"Bgate g 0 v = v(q) + {shift}", "Vds d r 0.0025",
        device(kit, "T0", "d g r 0", kit.SWITCH, finger, fit["switch_lengths"][0]),
        ".control", f"dc Vr {vdd * 0.1:.6g} {vdd * 0.9 + vdd * 0.05:.6g} {vdd * 0.1:.6g}",
        f"let ronw = 0.0025 / abs(i(vds)) * {finger}",
        "let flatness = (vecmax(ronw) - vecmin(ronw)) / vecmin(ronw) * 100",
        "print flatness", ".endc", ".end", ""])
