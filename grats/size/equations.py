# ============================================================================
# size/equations.py
# Headroom, Ron, isolation and bandwidth of the sized cell
# ============================================================================

import math

import numpy as np

from scipy.interpolate import RectBivariateSpline

from grats.fit.equations import junction_cap
from grats.fit import stack_drop
from grats.sizes_file import SizeError  # noqa: F401


def worst(values, largest=True):
    """(name, value) of the largest or least figure of a dict of corners; a tie goes to the first name."""
    if not values:
        raise SizeError("nothing to pick a worst value from")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values.values()):
        raise SizeError("a figure to compare is not finite")
    items = sorted(values.items())
    return (max if largest else min)(items, key=lambda item: item[1])


# ----------------------------------------------------------------------------
# Level shift
# ----------------------------------------------------------------------------

def v_ls(replica_fit, stack, temp_c, resistance_factor=1.0):
    """V_LS of the replica stack at its I_LS, with the trim at its resistor corner."""
    density = stack["i_ls_a"] / stack["width_um"]
    drop = float(stack_drop(replica_fit, density, stack["count"], temp_c))
    return drop + stack["i_ls_a"] * stack["trim_ohm"] * resistance_factor


def h1_room(point, budget, source):
    """What H1 leaves for V_LS at the top of the range: vhv - Vsig,max - V_os - Vsd(source)."""
    return point["vhv"] - 0.9 * point["vdd"] - budget["follower_offset_v"] - budget["source_vsd_v"][source]


def drive_at_top(v_ls_value, room):
    """V_LS that the cell sees at the top level: the stack's drop, or less where node a meets the source's compliance."""
    return min(v_ls_value, room)


def gate_drive(level, v_ls_value, vhv, offset, vsd):
    """drv1 less mid at a level: V_LS, cut where node a meets the source's compliance, less the follower offset."""
    return np.minimum(v_ls_value, vhv - level - offset - vsd) - offset


# ----------------------------------------------------------------------------
# Series width
# ----------------------------------------------------------------------------

def ron_w_at(table, vgs, vsb=0.0):
    """Ron*W (ohm um) from the fitted table, a cubic spline in log Ron over Vgs and Vsb."""
    gates, bodies = table["vgs_v"], table["vsb_v"]
    if not (gates[0] <= np.min(vgs) and np.max(vgs) <= gates[-1] and bodies[0] <= np.min(vsb) <= np.max(vsb) <= bodies[-1]):
        raise SizeError(f"Vgs {np.min(vgs):.3f} to {np.max(vgs):.3f} V or Vsb {np.min(vsb):.3f} V lies off the Ron*W table")
    spline = _spline(table)
    value = np.exp(spline.ev(np.broadcast_to(vsb, np.shape(vgs)), vgs))
    return float(value) if np.ndim(value) == 0 else value


_SPLINES = {}


def _spline(table):
    key = id(table)
    if key not in _SPLINES:
        _SPLINES[key] = (table, RectBivariateSpline(table["vsb_v"], table["vgs_v"],
                                                    np.log(np.array(table["ron_w_ohm_um"])), kx=3, ky=3))
    return _SPLINES[key][1]


def channel_budget(budget, ron_limit):
    room = ron_limit - budget["contacts_ohm"] - budget["lines_ohm"]
    if room <= 0:
        raise SizeError(f"contacts and lines take {ron_limit - room:.1f} ohm of the {ron_limit:g} ohm limit")
    return room


def path_ron(triode_fit, width_um, vgs, vsb, budget):
    """Ron of one path: two series devices of width_um, plus contacts and the tile's lines."""
    return 2 * ron_w_at(triode_fit, vgs, vsb) / width_um + budget["contacts_ohm"] + budget["lines_ohm"]


def width_needed(triode_fit, vgs, vsb, budget, ron_limit):
    return 2 * ron_w_at(triode_fit, vgs, vsb) / channel_budget(budget, ron_limit)


def fingers_for(width_um, finger_target_um, at_least_target, grid_um=0.005):
    """Even finger count near the target finger width, and the finger width on the grid that reaches width_um.

    With at_least_target the fingers are no narrower than the target, else no wider.
    """
    pick = math.floor if at_least_target else math.ceil
    count = max(2, 2 * pick(width_um / finger_target_um / 2))
    finger = math.ceil(width_um / count / grid_um - 1e-9) * grid_um
    return count, round(finger, 3)


def ron_sensitivity(triode_fit, vgs, vsb=0.0, step=1e-3):
    """-d ln(Ron) / dVgs, per volt."""
    up, down = ron_w_at(triode_fit, vgs + step, vsb), ron_w_at(triode_fit, vgs - step, vsb)
    return -(math.log(up) - math.log(down)) / (2 * step)


# ----------------------------------------------------------------------------
# OFF cell: isolation_mid and isolation
# ----------------------------------------------------------------------------

def coupling_row_mid(drain_caps, width_um, level, wiring_f_per_um, body_tied):
    """Row to mid capacitance of an OFF cell: the row junctions when the body is mid, and the wiring."""
    wiring = wiring_f_per_um * width_um
    if not body_tied:
        return wiring
    junction = drain_caps["junction"]
    return wiring + width_um * float(junction_cap(level, junction["cj0_f_per_um"], junction["pb_v"], junction["m"]))


def mid_ratio(coupling_f, shunt_ohm, frequency):
    """|V(mid) / V(row)| with mid held by the shunt's Ron."""
    x = 2 * math.pi * frequency * coupling_f * shunt_ohm
    return x / math.sqrt(1 + x * x)


def to_db(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise SizeError(f"ratio {ratio} has no dB value")
    return -20 * math.log10(ratio)


def well_junction_at(junction, process, temp_c):
    """The junction's parameters at a process and temperature, as the kit's diode takes them."""
    try:
        scale = junction["process_cj_f_per_um2"][process] / junction["cj_f_per_um2"]
    except KeyError:
        raise SizeError(f"the well junction has no capacitance for process {process}") from None
    step = temp_c - junction["tnom_c"]
    return dict(junction, cj_f_per_um2=junction["cj_f_per_um2"] * scale * (1 + junction["cta"] * step),
                cjsw_f_per_um=junction["cjsw_f_per_um"] * scale * (1 + junction["ctp"] * step),
                pb_v=junction["pb_v"] - junction["tpb"] * step, php_v=junction["php_v"] - junction["tphp"] * step)


def well_junction_f(area_um2, perimeter_um, junction, reverse_v):
    """Isolated p-well to deep n-well capacitance from the kit's diode parameters."""
    bottom = junction["cj_f_per_um2"] * area_um2 / (1 + reverse_v / junction["pb_v"]) ** junction["mj"]
    side = junction["cjsw_f_per_um"] * perimeter_um / (1 + reverse_v / junction["php_v"]) ** junction["mjsw"]
    return bottom + side


# ----------------------------------------------------------------------------
# Flatness of one path over the levels
# ----------------------------------------------------------------------------

def flatness_pct(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SizeError("flatness needs two or more positive values")
    return float((values.max() - values.min()) / values.min() * 100)


def levels(vdd, count=9):
    return [vdd * (k + 1) / (count + 1) for k in range(count)]


# ----------------------------------------------------------------------------
# Lumped three-node model of the cell between two 50 ohm ports
# ----------------------------------------------------------------------------

ROW, MID, COL = range(3)


def node_voltages(frequency, conductance, capacitance, port_ohm=50.0, follow=None):
    """Row, mid and column voltages with 1 V behind port_ohm at the row and port_ohm at the column.

    conductance and capacitance map (node, node) pairs to a value; (n, n) is to ground. follow maps a node to
    the capacitance from it to a gate that a source holds at V(mid) plus a constant: the node's current
    flows through it, and mid's does not.
    """
    admittance = np.zeros((3, 3), dtype=complex)
    omega = 2j * math.pi * frequency
    for elements, scale in ((conductance, 1.0), (capacitance, omega)):
        for (a, b), value in elements.items():
            y = value * scale
            if a == b:
                admittance[a, a] += y
            else:
                admittance[a, a] += y
                admittance[b, b] += y
                admittance[a, b] -= y
                admittance[b, a] -= y
    for node, value in (follow or {}).items():
        admittance[node, node] += omega * value
        admittance[node, MID] -= omega * value
    admittance[ROW, ROW] += 1 / port_ohm
    admittance[COL, COL] += 1 / port_ohm
    return np.linalg.solve(admittance, np.array([1 / port_ohm, 0, 0], dtype=complex))


def off_figures(frequency, shunt_ohm, c_row_mid, c_mid, c_row, c_row_col):
    """(isolation_mid_db, isolation_db) of an OFF cell."""
    conductance = {(MID, MID): 1 / shunt_ohm}
    capacitance = {(ROW, MID): c_row_mid, (COL, MID): c_row_mid, (MID, MID): c_mid, (ROW, ROW): c_row,
                   (COL, COL): c_row, (ROW, COL): c_row_col}
    row, mid, col = node_voltages(frequency, conductance, capacitance)
    return to_db(abs(mid / row)), to_db(2 * abs(col))


def on_bandwidth_hz(channel_ohm, c_bridge, c_mid, c_row, c_gate=0.0, stop=50e9):
    """-3 dB point of 2 V(col) against its 1 MHz value, or stop where the sweep finds none.

    c_bridge joins row and column to mid (the junctions of the body-tied pair); c_gate joins each to the
    series gates, which the driver holds at V(mid) + V_LS, so that it loads the port and not mid.
    """
    conductance = {(ROW, MID): 2 / channel_ohm, (COL, MID): 2 / channel_ohm}
    capacitance = {(ROW, MID): c_bridge, (COL, MID): c_bridge, (MID, MID): c_mid, (ROW, ROW): c_row,
                   (COL, COL): c_row}
    follow = {ROW: c_gate, COL: c_gate}
    grid = np.logspace(6, math.log10(stop), 401)
    gain = np.array([20 * math.log10(2 * abs(node_voltages(f, conductance, capacitance, follow=follow)[COL]))
                     for f in grid])
    below = np.nonzero(gain < gain[0] - 3)[0]
    if len(below) == 0:
        return stop
    k = below[0]
    fraction = (gain[0] - 3 - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(10 ** (math.log10(grid[k - 1]) + fraction * (math.log10(grid[k]) - math.log10(grid[k - 1]))))


# ----------------------------------------------------------------------------
# Isolated well of a row
# ----------------------------------------------------------------------------

def well_geometry(kit, series):
    """Drawn extent of the series row (row, mid, col, mid regions) grown to the isolated p-well's edge."""
    regions = 2 * series["fingers"] + 1
    length = regions * 0.36 + 2 * series["fingers"] * series["length_um"]
    height = series["finger_um"] + 0.27 + 0.33
    grow = 2 * kit.SIZE["well_overhead_um"]
    x, y = length + grow, height + grow
    return {"area_um2": x * y, "perimeter_um": 2 * (x + y)}
