# ============================================================================
# test_h2_hand.py
# H2 saturation margins against a hand calculation
# ============================================================================

import json
import math
import shutil
from pathlib import Path

import pytest

from grats import ngspice
from grats.circuits import driver
from grats.driver_benches import BenchError, printed_series
from grats.size import driver as driver_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "sky130A.json"

PAIRS = {"p": ("Mtp", "Mpc", "Mpm"), "n": ("Mtn", "Mnc", "Mnm")}
DEVICES = PAIRS["p"] + PAIRS["n"]
EXTRA = ("vth", "gm", "gmbs")
BOLTZMANN_V_PER_K = 8.617333e-5

# The hand Vdsat must lie within this part of itself from the model's. At tt the
# six devices lie within 11% at every level, and a factor of 2 moves Vdsat by 50%.
TOLERANCE = 0.15

# headroom() wants the loop bench's figures as well; H2 does not use them
LOOP = {"gain_min_db": 60.0, "gain_margin_db": 10.0, "handover_v": (0.5, 1.0), "handover_gain_min_db": 60.0,
        "margin_min_deg": 60.0, "unity_max_hz": 1e7, "disagreements": []}

SS_HOT_MISS = ("at ss_hot and 50% of vdd the hand Vdsat of Mtp is 178 mV against the model's 145 mV (+22%), and "
               "that of the PMOS pair 119 mV against 92 mV (+30%); the model's Vdsat of pfet_g5v0d10v5 there implies a "
               "bulk-charge factor above the slope factor that the hand takes from gmbs/gm")


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def hand_vdsat(vgs, vth, gm, gmbs, temp_c):
    """Vdsat from Vgs - Vth with the moderate-inversion correction.

    Long-channel saturation voltage (Vgst + 2 Vt) / n, where Vgst = 2 n Vt ln(1 + exp((Vgs - Vth) / (2 n Vt)))
    runs from the overdrive in strong inversion to a few Vt in weak inversion, and n = 1 + gmbs/gm stands for
    the bulk-charge factor. Magnitudes are used, so PMOS and NMOS read alike.
    """
    values = (vgs, vth, gm, gmbs, temp_c)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"operating point not finite: {values}")
    if abs(gm) <= 0 or temp_c <= -273.15:
        raise ValueError(f"no usable gm or temperature: gm {gm}, {temp_c} C")
    thermal = BOLTZMANN_V_PER_K * (temp_c + 273.15)
    slope = 1 + abs(gmbs) / abs(gm)
    overdrive = abs(vgs) - abs(vth)
    effective = 2 * slope * thermal * math.log1p(math.exp(overdrive / (2 * slope * thermal)))
    return (effective + 2 * thermal) / slope


def hand_margin(point, temp_c):
    """|Vds| from the node voltages less the hand Vdsat at Vgs from the node voltages."""
    nodes = (point["vd"], point["vg"], point["vs"])
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in nodes):
        raise ValueError(f"node voltages not finite numbers: {nodes}")
    vgs = point["vg"] - point["vs"]
    return abs(point["vd"] - point["vs"]) - hand_vdsat(vgs, point["vth"], point["gm"], point["gmbs"], temp_c)


def model_margin(point):
    """The margin as grats size reads it, from the model's vds and vdsat."""
    return abs(point["vds"]) - abs(point["vdsat"])


def disagreements(points, temp_c, tolerance=TOLERANCE):
    """Devices whose model margin lies further from the hand margin than the tolerance of the hand Vdsat."""
    found = []
    for name, point in points.items():
        hand = hand_vdsat(point["vg"] - point["vs"], point["vth"], point["gm"], point["gmbs"], temp_c)
        model, by_hand = model_margin(point), hand_margin(point, temp_c)
        if abs(model - by_hand) > tolerance * hand:
            found.append(f"{name}: model {model:.4f} V, hand {by_hand:.4f} V")
    return found


def served(margins):
    """Pairs in saturation at one level, and the better pair's margin: the rule of H2."""
    pair_margins = {pair: min(margins[name] for name in members) for pair, members in PAIRS.items()}
    return "".join(sorted(pair for pair, margin in pair_margins.items() if margin > 0)) or "-", \
        max(pair_margins.values())


# ----------------------------------------------------------------------------
# Hand cases
# ----------------------------------------------------------------------------

# Mpc at tt and 10% of vdd, from the headroom deck of grats size on the committed sizes
MPC_TT_10 = {"vd": 0.9232896, "vg": 0.1793183, "vs": 1.263709, "vth": 1.014453, "gm": 2.96226e-05,
             "gmbs": 9.949601e-06, "vds": 0.3403728, "vdsat": 0.1063324}

# Mnm at the same level, whose pair is off
MNM_TT_10 = {"vds": 2.667245, "vdsat": 0.0379414}


def test_hand_vdsat_of_a_written_case():
    # n = 1.3359, Vt = 25.865 mV, Vgst = 91.3 mV, so Vdsat = (91.3 + 51.7) / 1.3359 = 107.1 mV
    point = MPC_TT_10
    assert hand_vdsat(point["vg"] - point["vs"], point["vth"], point["gm"], point["gmbs"], 27) \
        == pytest.approx(0.1071, abs=2e-4)
    assert hand_margin(point, 27) == pytest.approx(0.3404 - 0.1071, abs=3e-4)

    # weak inversion gives 2 Vt / n, strong inversion the overdrive
    assert hand_vdsat(0.5, 0.9, 1e-9, 0.0, 27) == pytest.approx(2 * 0.025865, rel=0.01)
    assert hand_vdsat(1.5, 0.5, 1e-4, 0.0, 27) == pytest.approx(1.0 + 2 * 0.025865, rel=0.01)


@pytest.mark.parametrize("change", [{"gm": 0.0}, {"vth": math.nan}, {"vg": "0.18"}, {"gmbs": math.inf}])
def test_hand_vdsat_refuses_garbled_inputs(change):
    with pytest.raises(ValueError):
        hand_margin(MPC_TT_10 | change, 27)


def test_missing_operating_point_value_fails():
    point = dict(MPC_TT_10)
    del point["vth"]
    with pytest.raises(KeyError):
        disagreements({"Mpc": point}, 27)


def test_comparison_agrees_on_the_written_case():
    assert disagreements({"Mpc": MPC_TT_10}, 27) == []


@pytest.mark.parametrize("change", [{"vdsat": 2 * MPC_TT_10["vdsat"]}, {"vdsat": MPC_TT_10["vdsat"] / 2},
                                    {"vds": MPC_TT_10["vdsat"], "vdsat": MPC_TT_10["vds"]}, MNM_TT_10],
                         ids=["vdsat_x2", "vdsat_half", "vds_vdsat_swapped", "wrong_pair"])
def test_comparison_catches_a_factor_of_two_swapped_terms_or_the_wrong_pair(change):
    assert len(disagreements({"Mpc": MPC_TT_10 | change}, 27)) == 1


# ----------------------------------------------------------------------------
# H2 of grats size on printed values
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def cell(sky130, committed):
    return driver.describe(sky130, committed)


STATES = len(driver_size.ON_LEVELS) + len(driver_size.OFF_LEVELS)


def printed_log(kit, cell, margins):
    """A headroom log with every name printed; margins maps (device, level index) to (vds, vdsat)."""
    devices = {device.name: device for device in cell.devices}
    nets = [net for net in driver_size.driver_nets(cell) if net != "vss"]
    lines = []
    for k in range(STATES):
        for name in ["v(row)", "v(col)"] + [f"v({driver_size.node_of(net)})" for net in nets]:
            lines.append(f"{name} = 1.000000e+00")
        for device in driver_size.WATCHED:
            vds, vdsat = margins.get((device, k), (1.0, 0.1))
            for parameter, value in (("id", 2e-6), ("vds", vds), ("vdsat", vdsat)):
                lines.append(f"{driver_size.probe(kit, devices[device], parameter)} = {value:.6e}")
    lines.append("source_vsd_v = 1.800000e-01")
    return "\n".join(lines) + "\n"


def h2_of(kit, committed, cell, log):
    return driver_size.headroom(kit, committed, "tt", log, cell, LOOP)


def test_worst_device_of_a_pair_in_both_orders(sky130, committed, cell):
    # the NMOS pair off at every level, so the PMOS pair alone sets H2
    off = {("Mtn", k): (0.0, 0.1) for k in range(9)}
    for first, second in (("Mpc", "Mpm"), ("Mpm", "Mpc")):
        log = printed_log(sky130, cell, off | {(first, 3): (0.40, 0.10), (second, 3): (0.35, 0.10)})
        row = h2_of(sky130, committed, cell, log)
        assert row["h2_margin_v"] == pytest.approx(0.25)
        assert row["h2_served"] == ["p"] * 9


def test_tail_as_the_worst_device_in_both_orders(sky130, committed, cell):
    off = {("Mtn", k): (0.0, 0.1) for k in range(9)}
    for tail, pair, least in (((0.30, 0.12), (0.50, 0.10), 0.18), ((0.50, 0.12), (0.30, 0.10), 0.20)):
        log = printed_log(sky130, cell, off | {("Mtp", 0): tail, ("Mpc", 0): pair})
        assert h2_of(sky130, committed, cell, log)["h2_margin_v"] == pytest.approx(least)


def test_better_pair_serves_in_both_orders(sky130, committed, cell):
    for weak, strong in (("p", "n"), ("n", "p")):
        margins = {(PAIRS[weak][1], k): (0.15, 0.10) for k in range(9)}
        margins |= {(PAIRS[strong][2], k): (0.40, 0.10) for k in range(9)}
        row = h2_of(sky130, committed, cell, printed_log(sky130, cell, margins))
        assert row["h2_margin_v"] == pytest.approx(0.30)
        assert row["h2_served"] == ["np"] * 9


def test_least_level_in_both_orders(sky130, committed, cell):
    off = {("Mtn", k): (0.0, 0.1) for k in range(9)}
    for low, high in ((0, 8), (8, 0)):
        log = printed_log(sky130, cell, off | {("Mpc", low): (0.20, 0.10), ("Mpc", high): (0.25, 0.10)})
        assert h2_of(sky130, committed, cell, log)["h2_margin_v"] == pytest.approx(0.10)


def test_margin_just_below_zero_fails_and_just_above_holds(sky130, committed, cell):
    off = {("Mtn", k): (0.0, 0.1) for k in range(9)}
    above = h2_of(sky130, committed, cell, printed_log(sky130, cell, off | {("Mpm", 4): (0.1005, 0.1)}))
    assert above["h2_margin_v"] == pytest.approx(5e-4) and above["h2_covered"]
    assert not [line for line in driver_size.h_failures({"tt": above}) if "H2" in line]

    below = h2_of(sky130, committed, cell, printed_log(sky130, cell, off | {("Mpm", 4): (0.0995, 0.1)}))
    assert below["h2_margin_v"] == pytest.approx(-5e-4)
    assert below["h2_served"][4] == "-" and not below["h2_covered"]
    assert len([line for line in driver_size.h_failures({"tt": below}) if "H2" in line]) == 2


def test_garbled_or_missing_vdsat_fails(sky130, committed, cell):
    log = printed_log(sky130, cell, {})
    name = driver_size.probe(sky130, {d.name: d for d in cell.devices}["Mpc"], "vdsat")
    garbled = log.replace(f"{name} = 1.000000e-01", f"{name} = 1.0000e-0x", 1)
    with pytest.raises(BenchError):
        h2_of(sky130, committed, cell, garbled)
    missing = "\n".join(line for line in log.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError):
        h2_of(sky130, committed, cell, missing)
    not_finite = log.replace(f"{name} = 1.000000e-01", f"{name} = nan", 1)
    with pytest.raises(BenchError):
        h2_of(sky130, committed, cell, not_finite)


# ----------------------------------------------------------------------------
# The headroom deck in ngspice
# ----------------------------------------------------------------------------

def extended_deck(kit, sizes, name):
    """The headroom deck of grats size with Vgs, Vth, gm and gmbs of the six devices printed at every state."""
    deck, cell = driver_size.headroom_deck(kit, sizes, name, kit.SIZE["driver"]["source_fraction"])
    devices = {device.name: device for device in cell.devices}
    probes = " ".join(driver_size.probe(kit, devices[device], parameter)
                      for device in driver_size.WATCHED for parameter in driver_size.PARAMETERS)
    extra = " ".join(driver_size.probe(kit, devices[device], parameter) for device in DEVICES for parameter in EXTRA)
    line = f"print {probes}"
    if deck.count(line) != STATES:
        raise AssertionError("the headroom deck no longer prints its probes once per state")
    return deck.replace(line, f"{line}\nprint {extra}"), cell


def operating_points(kit, cell, log):
    """Per ON level and device: drain, gate and source voltages, the model's vth, gm, gmbs, vds and vdsat."""
    devices = {device.name: device for device in cell.devices}
    names = {(device, parameter): driver_size.probe(kit, devices[device], parameter)
             for device in DEVICES for parameter in EXTRA + ("vds", "vdsat")}
    terminals = {device: {"vd": devices[device].drain.name, "vg": devices[device].gate.name,
                          "vs": devices[device].source.name} for device in DEVICES}
    nodes = sorted({f"v({driver_size.node_of(net)})" for nets in terminals.values() for net in nets.values()
                    if net != "vss"})
    series = printed_series(log, [(tuple(names.values()) + tuple(nodes), STATES)])

    def volts(net, k):
        return 0.0 if net == "vss" else series[f"v({driver_size.node_of(net)})"][k]

    return [{device: {**{parameter: series[names[device, parameter]][k] for parameter in EXTRA + ("vds", "vdsat")},
                      **{key: volts(net, k) for key, net in terminals[device].items()}}
             for device in DEVICES} for k in range(len(driver_size.ON_LEVELS))]


def run_point(kit, sizes, name, folder):
    deck, cell = extended_deck(kit, sizes, name)
    log = ngspice.run(deck, folder, kit, 900)
    return driver_size.headroom(kit, sizes, name, log, cell, LOOP), operating_points(kit, cell, log)


@pytest.fixture(scope="module")
def tt_run(sky130, committed, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return run_point(sky130, committed, "tt", tmp_path_factory.mktemp("h2_tt"))


@pytest.mark.parametrize("level", [4, 0], ids=["50pct", "10pct"])
def test_device_margins_against_hand_at_tt(tt_run, level):
    _, points = tt_run
    assert disagreements(points[level], 27) == []


def hand_served(points):
    return [served({name: hand_margin(point, 27) for name, point in level.items()}) for level in points]


def binding_of(points, hand):
    binding = min(range(len(hand)), key=lambda k: hand[k][1])
    return binding, min(PAIRS["p"], key=lambda name: hand_margin(points[binding][name], 27))


def test_pairs_served_against_hand_at_tt(tt_run):
    row, points = tt_run
    hand = hand_served(points)

    # 10%: the NMOS pair is off and its tail has no Vds; 50%: the NMOS tail is still in triode
    assert row["h2_served"][0] == hand[0][0] == "p"
    assert row["h2_served"][4] == hand[4][0] == "p"
    assert row["h2_served"] == [pairs for pairs, _ in hand]
    assert binding_of(points, hand) == (0, "Mpc")


TT_H2_MISS = ("at tt and 10% of vdd the hand H2 margin of Mpc is 0.188 V against 0.201 V read from the model, 12.5 "
              "mV apart against 15% of its Vdsat of 76.0 mV (11.4 mV); the PMOS pair, 120/4 um at 2 uA, runs at an "
              "inversion coefficient near 0.2, where the hand's Vdsat holds least")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=TT_H2_MISS)
def test_h2_margin_against_hand_at_tt(tt_run):
    row, points = tt_run
    hand = hand_served(points)
    binding, worst = binding_of(points, hand)
    assert row["h2_margin_v"] == pytest.approx(hand[binding][1],
                                               abs=TOLERANCE * abs(points[binding][worst]["vdsat"]))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SS_HOT_MISS)
def test_device_margins_against_hand_at_ss_hot(sky130, committed, tmp_path):
    _, points = run_point(sky130, committed, "ss_hot", tmp_path)
    assert disagreements(points[4], 125) == []
