# ============================================================================
# figures.py
# Bench figures from wrdata files, and their agreement
# ============================================================================

import math
from pathlib import Path

import numpy as np

from grats import ngspice

Z0 = 50.0


class FigureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path, vectors, complex_values=False, rows=None):
    """Columns of an ngspice wrdata file: (scale, [vector arrays])."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing wrdata file {path}")
    width = 3 if complex_values else 2
    table = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != width * vectors:
            raise FigureError(f"{path.name} line {number}: {len(words)} fields, expected {width * vectors}")
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise FigureError(f"{path.name} line {number}: unreadable number") from None
    if not table:
        raise FigureError(f"{path.name} is empty")
    if rows is not None and len(table) != rows:
        raise FigureError(f"{path.name} holds {len(table)} rows, expected {rows}")
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path.name} holds a value that is not finite")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, width * k + 1] for k in range(vectors)]
    return scale, columns


# ----------------------------------------------------------------------------
# ron bench
# ----------------------------------------------------------------------------

LEAK = 0.01


def path_ron(source, row, col, load=None):
    """Ron of one path at each level; with the load's voltage given, its current must be the source's within 1%."""
    current = (source - row) / Z0
    if np.any(current <= 0):
        raise FigureError("no current flows from the source into the path")
    if load is not None:
        lost = np.abs(current - (col - load) / Z0) / current
        if np.any(lost > LEAK):
            k = int(np.argmax(lost))
            raise FigureError(f"level {k + 1}: the load takes {lost[k]:.1%} less or more current than the source gives")
    ron = (row - col) / current
    if np.any(ron <= 0):
        raise FigureError("a level gives no positive Ron")
    return ron


def pair_difference_pct(ron_a, ron_b):
    """(Ron_a - Ron_b) over the pair's mean, percent, at each level."""
    ron_a, ron_b = np.asarray(ron_a, dtype=float), np.asarray(ron_b, dtype=float)
    if ron_a.shape != ron_b.shape or not ron_a.size:
        raise FigureError("the two paths hold different numbers of levels")
    if np.any(ron_a <= 0) or np.any(ron_b <= 0):
        raise FigureError("a path gives no positive Ron")
    return (ron_a - ron_b) / ((ron_a + ron_b) / 2) * 100


def ron_figures(source, row, col, mid, drive, load=None):
    """ron_max_ohm, flatness_pct and state_ok of one path over its levels.

    With the load's voltage given, the current into the load must be within 1% of the source's.
    """
    ron = path_ron(source, row, col, load)
    return {"ron_max_ohm": float(ron.max()),
            "flatness_pct": float((ron.max() - ron.min()) / ron.min() * 100),
            "state_ok": float(np.all(drive - mid > 0.5))}


# ----------------------------------------------------------------------------
# drive bench
# ----------------------------------------------------------------------------

def drive_figures(supply_on, supply_off, ibias):
    """idrv_ua (largest vhv current of the ON cell plus ibias) and ioff_na (largest vhv current while OFF)."""
    supply_on, supply_off = np.asarray(supply_on, dtype=float), np.asarray(supply_off, dtype=float)
    if np.any(supply_on <= 0):
        raise FigureError("the ON cell draws no current from vhv")
    return {"idrv_ua": float((supply_on.max() + ibias) * 1e6), "ioff_na": float(supply_off.max() * 1e9)}


# ----------------------------------------------------------------------------
# gate drive and oxide stress
# ----------------------------------------------------------------------------

def drive_errors(mid, drive, v_ls, vhv, offset, vsd, tolerance=1e-4):
    """Points where drv1 is not the driver's gate drive above mid."""
    from grats.size.equations import gate_drive

    expected = mid + gate_drive(mid, v_ls, vhv, offset, vsd)
    return [f"drv1 {actual:.6f} V at mid {level:.6f} V, expected {wanted:.6f} V"
            for level, actual, wanted in zip(mid, drive, expected) if abs(actual - wanted) > tolerance]


def stress_v(drive, row, mid, col):
    """H4 stress: the largest drv1 less the lowest of row, mid and col."""
    lowest = np.minimum(np.minimum(row, mid), col)
    return float(np.max(np.asarray(drive) - lowest))


# ----------------------------------------------------------------------------
# ac bench
# ----------------------------------------------------------------------------

def s_matrix(columns):
    """S-parameters from node voltages, port j driven by 1 V behind Z0.

    columns[j][i] is the voltage of port i's node while port j is driven.
    """
    ports = len(columns)
    count = len(columns[0][0])
    s = np.zeros((count, ports, ports), dtype=complex)
    for j in range(ports):
        for i in range(ports):
            s[:, i, j] = 2 * columns[j][i] - (1 if i == j else 0)
    return s


def at_frequency(frequency, values, target):
    """Linear interpolation in frequency, as ngspice's meas ... at= does."""
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"the sweep does not reach {target:g} Hz")
    return float(np.interp(target, frequency, values))


def bandwidth(frequency, gain_db):
    """-3 dB point against the first point, log-linear between points; (MHz, lower bound)."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise FigureError("the sweep is too short or not rising")
    target = gain_db[0] - 3
    below = np.flatnonzero(gain_db[1:] < target)
    if len(below) == 0:
        return frequency[-1] / 1e6, True
    k = below[0] + 1
    f0, f1, g0, g1 = frequency[k - 1], frequency[k], gain_db[k - 1], gain_db[k]
    log_f = math.log10(f0) + (target - g0) / (g1 - g0) * (math.log10(f1) - math.log10(f0))
    return 10 ** log_f / 1e6, False


def db(values):
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise FigureError("a zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


def ac_conservation(on):
    """The ON path's current at the lowest frequency must leave by the far port, within LEAK."""
    for port, (row, col, _) in enumerate(on, 1):
        near, far = (row, col) if port == 1 else (col, row)
        given = (1 - near[0]) / Z0
        taken = far[0] / Z0
        if abs(given) == 0 or abs(given - taken) > LEAK * abs(given):
            raise FigureError(f"port {port} driven: the far port takes {abs(given - taken) / max(abs(given), 1e-30):.1%} "
                              f"more or less current than the driven port gives at the lowest frequency")


def ac_figures(frequency, on, off, at=100e6):
    """Figures of a two-port cell from its ON and OFF runs.

    on, off: per driven port, [V(row), V(col), V(mid)].
    """
    import skrf

    ac_conservation(on)

    network_on = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                              s=s_matrix([run[:2] for run in on]), z0=Z0)
    network_off = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                               s=s_matrix([run[:2] for run in off]), z0=Z0)
    pairs = [(1, 0), (0, 1)]
    isolation = min(-at_frequency(frequency, db(network_off.s[:, i, j]), at) for i, j in pairs)
    row, mid = off[0][0], off[0][2]
    isolation_mid = at_frequency(frequency, db(row) - db(mid), at)
    widths = [bandwidth(frequency, db(network_on.s[:, i, j])) for i, j in pairs]
    width, lower = min(widths)
    return {"isolation_db": float(isolation), "isolation_mid_db": float(isolation_mid),
            "bw_mhz": float(width), "bw_lower_bound": float(lower)}


# ----------------------------------------------------------------------------
# agreement of the deck's and the script's figures
# ----------------------------------------------------------------------------

RELATIVE = 0.01
DECIBELS = 0.5
EXACT = {"state_ok", "bw_lower_bound"}
# a flat body-tied path leaves hundredths of a point, below the eight digits of wrdata
# an offset near zero is the difference of two node voltages, each to 1e-5 mV in wrdata
# a pair difference near zero rests on two Ron figures, each from mV differences of node voltages that wrdata
# gives to 1e-8 V at the top level, so to about 5e-6 of itself
ABSOLUTE = {"flatness_pct": 0.01, "offset_10_mv": 1e-4, "offset_mv": 1e-4, "offset_90_mv": 1e-4,
            "pair_mismatch_10_pct": 2e-3, "pair_mismatch_pct": 2e-3, "pair_mismatch_90_pct": 2e-3}


def disagreements(deck, script):
    """Figures on which the two computations differ; a missing one counts."""
    found = []
    for name in sorted(set(deck) | set(script)):
        if name not in deck or name not in script:
            found.append(f"{name}: computed only by the {'script' if name in script else 'deck'}")
            continue
        one, other = deck[name], script[name]
        if not (math.isfinite(one) and math.isfinite(other)):
            found.append(f"{name}: not a finite number ({one}, {other})")
        elif name in EXACT:
            if one != other:
                found.append(f"{name}: deck {one:g}, script {other:g}")
        elif name.endswith("_db"):
            if abs(one - other) > DECIBELS:
                found.append(f"{name}: deck {one:.3f} dB, script {other:.3f} dB, over {DECIBELS} dB apart")
        elif abs(one - other) > max(RELATIVE * max(abs(one), abs(other)), ABSOLUTE.get(name, 0.0)):
            found.append(f"{name}: deck {one:.6g}, script {other:.6g}, over {RELATIVE:.0%} apart")
    return found


def deck_values(run_log, names):
    path = Path(run_log)
    if not path.is_file():
        raise FigureError(f"missing {path}")
    try:
        return ngspice.printed(path.read_text(), names)
    except ngspice.SimulationError as error:
        raise FigureError(f"{path.name}: {error}") from None


def post(label, names, compute, folder=None, log="run.log"):
    """Compute, print the figures, fail on disagreement with the deck's log in folder (default $SIGNOFF_DIR)."""
    import os
    import sys

    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    try:
        script = compute(folder)
        deck = deck_values(folder / log, names)
    except FigureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {script[name]:.6g}")
    problems = disagreements(deck, script)
    for problem in problems:
        print(f"{label}: {problem}", file=sys.stderr)
    return 1 if problems else 0
