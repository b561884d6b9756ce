# ============================================================================
# test_fit_compare.py
# Well-posed fits and the comparison of fitted curves
# ============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from grats import fit, kits, ngspice
from grats.cli import main
from grats.fit import compare, decks
from grats.fit import equations as eq
from grats.fit.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130A", "ihp-sg13g2")
OTHER_STARTS = {"triode": (0.3, 0.6, 1.2, 2000.0, 10.0, 0.0), "replica": (0.3, 0.6, 1.2, 1.0, 1e-7, 1e4, 0.0)}


@pytest.fixture(scope="module", params=KITS)
def committed(request):
    kit = kits.load(request.param)
    return kit, json.loads((ROOT / f"fits/{request.param}.json").read_text())


@pytest.fixture(scope="module", params=KITS)
def sweeps(request, tmp_path_factory):
    """The tt and ss_hot sweeps of one kit, run once."""
    kit = kits.load(request.param)
    folder = tmp_path_factory.mktemp(f"sweeps-{request.param}")
    for name in ("tt", "ss_hot"):
        process, temp = kit.FIT["corners"][name]
        ngspice.run(decks.corner_deck(kit, process, temp), folder / name, kit, 600)
    return kit, folder


def rounded(data):
    return json.loads(json.dumps(fit.round_floats(data)))


def tied_grid(kit):
    tied = kit.FIT["body_tied"]
    return compare.replica_grid(kit, tied["current"], tied["vsb"], tied["finger"] * tied["stack_fingers"])


# ----------------------------------------------------------------------------
# Held parameters
# ----------------------------------------------------------------------------

def test_dibl_is_held_and_the_curve_kept():
    current, vsb = np.meshgrid(np.arange(2e-6, 26.1e-6, 2e-6), np.arange(0, 1.81, 0.3))
    current, vsb = current.ravel(), vsb.ravel()
    truth = dict(vth0=0.5, gamma=0.4, phi2=0.8, n=1.35, ispec_a=1e-6, r_ohm=2000.0, dibl=0.05)
    vgs = eq.replica_vgs(current, vsb, 27, *truth.values())
    found = eq.fit_replica(current, vsb, vgs, 27, 10.0, 0.005)
    assert set(found["held"]) == {"dibl"} and found["dibl"] == 0.0
    assert found["residual_mv"] < 0.01
    # 1 + dibl folds into vth0, gamma, n and r_ohm
    for key in ("vth0", "gamma", "n", "r_ohm"):
        assert found[key] == pytest.approx(truth[key] / 1.05, rel=1e-4)
    assert found["condition"] < eq.CONDITION_LIMIT


def test_a_term_on_its_bound_is_held_there():
    current, vsb = np.meshgrid(np.arange(2e-6, 26.1e-6, 2e-6), np.arange(0, 1.81, 0.3))
    current, vsb = current.ravel(), vsb.ravel()
    vgs = eq.replica_vgs(current, vsb, 27, 0.5, 0.4, 0.8, 1.35, 1e-6, 0.0, 0.0)
    found = eq.fit_replica(current, vsb, vgs, 27, 10.0, 0.005)
    assert set(found["held"]) == {"dibl", "r_ohm"}
    assert found["r_ohm"] == 0.0
    assert found["held"]["r_ohm"] == eq.ON_BOUND


def test_a_flat_direction_left_fails():
    x = np.linspace(0, 1, 20)

    def error(p):
        # a and b enter only as their sum
        return (p[0] + p[1]) * x + p[2] - (2 * x + 1)

    with pytest.raises(eq.FitError, match="condition"):
        eq.fit_held(error, ("a", "b", "c"), (0.5, 0.7, 0.0), ((-10, -10, -10), (10, 10, 10)), {}, 1e-6)
    found, held, number = eq.fit_held(error, ("a", "b", "c"), (0.5, 0.7, 0.0), ((-10, -10, -10), (10, 10, 10)),
                                      {"b": (0.0, "held for the test")}, 1e-6)
    assert found["a"] == pytest.approx(2.0) and number < 10


def test_condition_of_scaled_columns():
    assert eq.condition(np.array([[1.0, 0.0], [0.0, 1e-9]])) == pytest.approx(1.0)
    assert eq.condition(np.array([[1.0, 1.0], [1.0, 1.0 + 1e-3]])) > 1e3
    assert eq.condition(np.array([[1.0, 0.0], [1.0, 0.0]])) == float("inf")


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_fits_of_the_committed_files_are_well_posed(committed, corner):
    kit, data = committed
    found = data["corners"][corner]
    fits = list(found["triode"].values()) + list(found["replica"].values())
    fits += [found["off_caps"][side]["junction"] for side in ("drain", "source")]
    if "body_tied" in found:
        fits.append(found["body_tied"]["replica"])
    for one in fits:
        assert one["condition"] < eq.CONDITION_LIMIT
        assert all(isinstance(reason, str) and reason for reason in one["held"].values())
    for one in found["replica"].values():
        assert "dibl" in one["held"] and one["dibl"] == 0.0


# ----------------------------------------------------------------------------
# Fresh fits that must agree
# ----------------------------------------------------------------------------

def test_a_fresh_fit_from_other_starts_agrees(sweeps, monkeypatch):
    kit, folder = sweeps
    fitted = {name: fit.fit_corner(kit, folder / name, kit.FIT["corners"][name][1]) for name in ("tt", "ss_hot")}
    replica, triode = eq.fit_replica, eq.fit_ron_w
    monkeypatch.setattr(fit, "fit_replica", lambda *a, **k: replica(*a, **k, start=OTHER_STARTS["replica"]))
    monkeypatch.setattr(fit, "fit_ron_w", lambda *a, **k: triode(*a, **k, start=OTHER_STARTS["triode"]))
    for name in ("tt", "ss_hot"):
        other = fit.fit_corner(kit, folder / name, kit.FIT["corners"][name][1])
        temp = kit.FIT["corners"][name][1]
        assert compare.compare_corner(kit, rounded(fitted[name]), rounded(other), name, temp) == []


def test_a_fresh_fit_agrees_with_the_committed_corners(sweeps):
    kit, folder = sweeps
    data = json.loads((ROOT / f"fits/{kit.NAME}.json").read_text())
    for name in ("tt", "ss_hot"):
        temp = kit.FIT["corners"][name][1]
        fresh = rounded(fit.fit_corner(kit, folder / name, temp))
        assert compare.compare_corner(kit, data["corners"][name], fresh, name, temp) == []


def test_a_move_along_the_flattest_direction_passes(committed):
    kit, data = committed
    replica = data["corners"]["tt"]["replica"]["0.5"]
    fit_ = kit.FIT
    grid = compare.replica_grid(kit, fit_["replica_current"], fit_["vsb"], fit_["replica_width"])
    free = [key for key in eq.REPLICA_KEYS if key not in replica["held"]]

    def curve(p):
        return eq.replica_vgs(*grid, 27, *(p[key] for key in eq.REPLICA_KEYS)) * 1000

    # the weakest direction of the relative Jacobian, as far as the curve moves by under 0.2 mV
    base = curve(replica)
    columns = [(curve(dict(replica, **{key: replica[key] * 1.000001})) - base) / 1e-6 for key in free]
    _, _, rows = np.linalg.svd(np.array(columns).T)

    def along(step):
        return dict(replica, **{key: replica[key] * (1 + rows[-1][k] * step) for k, key in enumerate(free)})

    step = 1e-5
    while np.max(np.abs(curve(along(step * 1.2)) - base)) < 0.2:
        step *= 1.2
    moved = along(step)
    assert np.max(np.abs(curve(moved) - base)) < 0.25
    largest = max(abs(moved[key] / replica[key] - 1) for key in free)
    assert largest > 0.005, "the move is meant to pass the old comparison's 0.5% on a parameter"
    assert compare.compare_replica(replica, moved, "replica", grid, 27, fit_["tolerances"]) == []


# ----------------------------------------------------------------------------
# Real changes that must fail
# ----------------------------------------------------------------------------

def test_one_corner_against_the_sweeps_of_another(committed):
    kit, data = committed
    found = compare.compare_corner(kit, data["corners"]["tt"], data["corners"]["ss_hot"], "tt", 27)
    assert any("the fitted curve" in line for line in found)
    assert any("triode_table" in line for line in found)


def test_a_replica_without_body_effect_fails(committed):
    kit, data = committed
    replica = data["corners"]["tt"]["replica"]["0.5"]
    fit_ = kit.FIT
    density, vsb = compare.replica_grid(kit, fit_["replica_current"], fit_["vsb"], fit_["replica_width"])
    vgs = eq.replica_vgs(density, vsb, 27, *(replica[key] for key in eq.REPLICA_KEYS))

    def error(p):
        return (eq.replica_vgs(density, vsb, 27, *p) - vgs) * 1000

    held = {"dibl": (0.0, eq.DIBL_HELD), "gamma": (0.0, "body effect removed"),
            "phi2": (replica["phi2"], "no body effect")}
    flat, _, number = eq.fit_held(error, eq.REPLICA_KEYS, eq.REPLICA_START, eq.REPLICA_BOUNDS, held, 0.005)
    without = dict(flat, residual_mv=replica["residual_mv"], held=dict(replica["held"]), condition=number)
    found = compare.compare_replica(replica, without, "replica", (density, vsb), 27, fit_["tolerances"])
    assert any("the fitted curve" in line for line in found)


# ----------------------------------------------------------------------------
# Just past each tolerance, in both orders
# ----------------------------------------------------------------------------

def shifted_replica(replica, millivolts):
    # vth0 moves the whole curve; dibl is held at 0
    return dict(replica, vth0=replica["vth0"] + millivolts / 1000)


@pytest.mark.parametrize("millivolts, fails", [(0.51, True), (-0.51, True), (0.49, False), (-0.49, False)])
def test_replica_curve_just_past_its_tolerance(committed, millivolts, fails):
    kit, data = committed
    replica = data["corners"]["tt"]["replica"]["0.5"]
    grid = compare.replica_grid(kit, kit.FIT["replica_current"], kit.FIT["vsb"], kit.FIT["replica_width"])
    moved = shifted_replica(replica, millivolts)
    for one, other in ((replica, moved), (moved, replica)):
        found = compare.compare_replica(one, other, "replica", grid, 27, kit.FIT["tolerances"])
        assert any("the fitted curve" in line for line in found) == fails


@pytest.mark.parametrize("scale, fails", [(1.0051, True), (1 / 1.0051, True), (1.0049, False), (1 / 1.0049, False)])
def test_triode_curve_just_past_its_tolerance(committed, scale, fails):
    kit, data = committed
    triode = data["corners"]["tt"]["triode"][f"{kit.FIT['switch_lengths'][0]:g}"]
    # every term of Ron*W scaled by the same factor moves the curve by exactly that factor
    moved = dict(triode, **{key: triode[key] * scale for key in ("drive_ohm_um_v", "field_ohm_um",
                                                                 "constant_ohm_um")})
    for one, other in ((triode, moved), (moved, triode)):
        found = compare.compare_triode(kit, one, other, "triode", kit.FIT["tolerances"])
        assert any("the fitted curve" in line for line in found) == fails


@pytest.mark.parametrize("scale, fails", [(1.0051, True), (1 / 1.0051, True), (1.0049, False), (1 / 1.0049, False)])
def test_capacitance_just_past_its_tolerance(committed, scale, fails):
    kit, data = committed
    caps = data["corners"]["tt"]["off_caps"]["drain"]
    levels = decks.span(*kit.FIT["cap_levels"])
    moved = copy.deepcopy(caps)
    moved["junction"]["cj0_f_per_um"] *= scale
    moved["overlap_f_per_um"] = [value * scale for value in caps["overlap_f_per_um"]]
    for one, other in ((caps, moved), (moved, caps)):
        found = compare.compare_caps(one, other, "caps", levels, kit.FIT["tolerances"])
        assert any("junction: the fitted curve" in line for line in found) == fails
        assert any("overlap_f_per_um" in line for line in found) == fails


def test_resolution_against_hand_calculation():
    # curve a x + b at x = 0 and 1: a moved by d with b refitted moves the points by -d/2 and +d/2, an RMS of d/2,
    # so the change of a that moves the curve by the tolerance is twice the tolerance; b alone moves by its change
    x = np.array([0.0, 1.0])

    def curve(p):
        return p["a"] * x + p["b"]

    found = compare.resolutions(curve, {"a": 1.0, "b": 2.0}, ["a", "b"], 0.1)
    assert found["a"] == pytest.approx(0.2, rel=1e-6)
    # b moved by d with a refitted: a takes -d at x = 1 and the curve moves by (d, 0), an RMS of d / sqrt 2
    assert found["b"] == pytest.approx(0.1 * np.sqrt(2), rel=1e-6)
    assert compare.resolutions(lambda p: 0 * x + p["b"], {"a": 1.0, "b": 2.0}, ["a", "b"], 0.1)["a"] == float("inf")


@pytest.mark.parametrize("change, fails", [(1.0051, True), (1 / 1.0051, True), (1.0049, False), (1 / 1.0049, False)])
def test_parameter_just_past_its_tolerance(change, fails):
    old, new = {"a": 2.0, "b": 3.0}, {"a": 2.0 * change, "b": 3.0 * 1.5}
    # b is not determined: its resolution is 10%, over the 0.5% of the comparison
    resolution = {"a": 0.001, "b": 0.3}
    for one, other in ((old, new), (new, old)):
        found = compare.parameter_differences(one, other, resolution, 0.5, "fit")
        assert any("fit/a" in line for line in found) == fails
        assert not any("fit/b" in line for line in found)


def test_held_parameters_that_differ_fail(committed):
    kit, data = committed
    replica = data["corners"]["tt"]["replica"]["0.5"]
    grid = compare.replica_grid(kit, kit.FIT["replica_current"], kit.FIT["vsb"], kit.FIT["replica_width"])
    other = dict(replica, held=dict(replica["held"], phi2="held for the test"))
    for one, two in ((replica, other), (other, replica)):
        assert any("held parameters" in line for line in compare.compare_replica(one, two, "replica", grid, 27,
                                                                                 kit.FIT["tolerances"]))


def test_whole_committed_file_agrees_with_itself(committed):
    kit, data = committed
    assert compare.compare(kit, data, copy.deepcopy(data)) == []


# ----------------------------------------------------------------------------
# Files that cannot be compared
# ----------------------------------------------------------------------------

def test_missing_key_cannot_be_compared(committed):
    kit, data = committed
    broken = copy.deepcopy(data)
    del broken["corners"]["tt"]["replica"]["0.5"]["condition"]
    for one, other in ((data, broken), (broken, data)):
        with pytest.raises(CompareError, match="condition"):
            compare.compare(kit, one, other)


def test_garbled_values_cannot_be_compared(committed):
    kit, data = committed
    broken = copy.deepcopy(data)
    broken["corners"]["tt"]["replica"]["0.5"]["vth0"] = "0.6"
    with pytest.raises(CompareError, match="vth0"):
        compare.compare(kit, data, broken)
    broken = copy.deepcopy(data)
    broken["corners"]["tt"]["triode_table"]["ron_w_ohm_um"] = [[1.0]]
    with pytest.raises(CompareError, match="shape"):
        compare.compare(kit, data, broken)
    broken = copy.deepcopy(data)
    broken["corners"]["tt"]["replica"]["0.5"]["held"] = ["dibl"]
    with pytest.raises(CompareError, match="held"):
        compare.compare(kit, data, broken)


def test_command_exits_2_on_a_missing_key(tmp_path):
    data = json.loads((ROOT / "fits/ihp-sg13g2.json").read_text())
    del data["corners"]["tt"]["pmos"]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    result = CliRunner().invoke(main, ["fit", "--kit", "ihp-sg13g2", "--against", str(path)])
    assert result.exit_code == 2
    assert "cannot be compared" in result.output


def test_command_exits_1_on_a_moved_curve(tmp_path):
    data = json.loads((ROOT / "fits/ihp-sg13g2.json").read_text())
    replica = data["corners"]["ss_hot"]["replica"]["1"]
    replica["vth0"] += 0.002
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    result = CliRunner().invoke(main, ["fit", "--kit", "ihp-sg13g2", "--against", str(path)])
    assert result.exit_code == 1
    assert "corners/ss_hot/replica/1: the fitted curve moves" in result.output
