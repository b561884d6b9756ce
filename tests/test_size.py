# ============================================================================
# test_size.py
# grats size equations, arguments and the committed sizes
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from grats import size
from grats.cli import main
from grats.size import decks, mismatch
from grats.size import equations as eq
from grats.size.equations import SizeError

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ["size", "--kit", "sky130A", "--ports", "4x4", "--ron", "50", "--flat", "10%", "--iso", "50dB@100MHz",
           "--bw", "400MHz"]


@pytest.fixture(scope="module")
def committed():
    return json.loads((ROOT / "sizes" / "sky130A.json").read_text())


@pytest.fixture(scope="module")
def fits():
    return dict(json.loads((ROOT / "fits" / "sky130A.json").read_text()), switch_length=0.15)


# ----------------------------------------------------------------------------
# arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("option, value", [("--flat", "10"), ("--iso", "50dB"), ("--bw", "-1"), ("--kit", "nokit"),
                                           ("--ron", "fifty"), ("--iso", "50@100MHz"), ("--bw", "400"),
                                           ("--ports", "4by4"), ("--kit", "ihp-sg13g2")])
def test_garbled_input_fails_cleanly(tmp_path, option, value):
    args = list(COMMAND)
    args[args.index(option) + 1] = value
    out = tmp_path / "sizes.json"
    result = CliRunner().invoke(main, args + ["--out", str(out)])
    assert result.exit_code == 2, result.output
    assert len(result.output.strip().splitlines()) == 1
    assert not out.exists()


def test_spec_parsed():
    spec = size.parse_spec("50", "10%", "50dB@100MHz", "0.4GHz")
    assert spec == {"ron_ohm": 50.0, "flatness_pct": 10.0, "isolation_db": 50.0, "isolation_hz": 1e8,
                    "bandwidth_hz": 4e8}


# ----------------------------------------------------------------------------
# worst of the corners, in both orders
# ----------------------------------------------------------------------------

def test_worst_picks_largest_and_least_in_both_orders():
    assert eq.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert eq.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert eq.worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert eq.worst({"b": 1.0, "a": 2.0}, largest=False) == ("b", 1.0)
    with pytest.raises(SizeError):
        eq.worst({})
    with pytest.raises(SizeError):
        eq.worst({"a": math.nan})


def test_series_width_follows_the_worst_point_in_both_orders(committed):
    widths = committed["series"]["needed_by"]
    ron = [name for name, point in committed["points"].items() if point["signoff"] or point.get("ron")]
    assert committed["series"]["worst"] == max(sorted(ron), key=lambda name: widths[name])
    swapped = {name: widths[name] for name in reversed(list(widths))}
    assert eq.worst({name: swapped[name] for name in ron}) == eq.worst({name: widths[name] for name in ron})


# ----------------------------------------------------------------------------
# a width just under the solved one
# ----------------------------------------------------------------------------

def test_width_three_percent_under_fails_ron(committed, fits):
    series, budget = committed["series"], committed["budget"]
    worst = committed["points"][series["worst"]]
    table = fits["corners"][worst["fit"]]["triode_table"]
    drive = committed["figures"][series["worst"]]["drive_top_v"]
    at_solved = eq.path_ron(table, series["width_um"], drive, 0.0, budget)
    under = eq.path_ron(table, series["width_um"] * 0.97, drive, 0.0, budget)
    assert at_solved <= committed["spec"]["ron_ohm"] < under


def test_ron_table_refuses_points_off_it(fits):
    table = fits["corners"]["tt"]["triode_table"]
    with pytest.raises(SizeError):
        eq.ron_w_at(table, 0.3, 0.0)
    assert eq.ron_w_at(table, 1.2, 0.0) == pytest.approx(
        table["ron_w_ohm_um"][0][table["vgs_v"].index(1.2)], rel=1e-6)


# ----------------------------------------------------------------------------
# OFF and ON figures against hand calculations
# ----------------------------------------------------------------------------

def test_isolation_mid_against_hand_calculation():
    coupling, shunt = 100e-15, 50.0
    hand = -20 * math.log10(2 * math.pi * 1e8 * coupling * shunt)
    mid, _ = eq.off_figures(1e8, shunt, coupling, 1e-18, 1e-18, 0.0)
    assert mid == pytest.approx(hand, abs=0.05)


def test_bandwidth_against_single_pole():
    # one node between the ports: 25 ohm against C at mid once the channel is near zero
    c_mid = 200e-15
    hand = 1 / (2 * math.pi * 25 * c_mid)
    assert eq.on_bandwidth_hz(1e-3, 0.0, c_mid, 0.0) == pytest.approx(hand, rel=0.02)
    assert eq.on_bandwidth_hz(1e-3, 0.0, 1e-18, 0.0, stop=1e9) == 1e9


def test_well_junction_against_hand_calculation():
    junction = {"cj_f_per_um2": 0.4e-15, "mj": 0.5, "pb_v": 0.6, "cjsw_f_per_um": 0.3e-15, "mjsw": 0.25, "php_v": 0.5}
    hand = 0.4e-15 * 100 / math.sqrt(1 + 0.9 / 0.6) + 0.3e-15 * 40 / (1 + 0.9 / 0.5) ** 0.25
    assert eq.well_junction_f(100, 40, junction, 0.9) == pytest.approx(hand, rel=1e-9)


# ----------------------------------------------------------------------------
# mismatch statistic
# ----------------------------------------------------------------------------

def test_statistic_against_range_constants():
    # one level, no spread: mean range of 16 normals 3.532 sigma, its sigma 0.750 sigma
    rng = np.random.default_rng(3)
    ron = 1 + rng.normal(0, 0.01, (4000, 40, 1, 16))
    value = mismatch.row_statistic(ron)
    assert np.median(value) == pytest.approx((3.532 + 3 * 0.750) * 1.0, rel=0.05)


def test_two_computations_agree_and_a_factor_of_two_shows(fits):
    table = fits["corners"]["tt"]["triode_table"]
    terms = {"replica_stack": 1.5e-3, "follower": 2e-3}
    sensitivity = eq.ron_sensitivity(table, 1.1)
    first = mismatch.nonlinear(table, 1.1, terms, 0.001, 0.01, repeats=400)
    second, _ = mismatch.linear(sensitivity, terms, 0.001, 0.01, repeats=400)
    assert mismatch.agree(first, second) == []
    doubled, _ = mismatch.linear(sensitivity, {k: 2 * v for k, v in terms.items()}, 0.001, 0.01, repeats=400)
    assert mismatch.agree(first, doubled) != []


def test_statistic_refuses_bad_terms(fits):
    table = fits["corners"]["tt"]["triode_table"]
    for terms in ({}, {"a": -1e-3}, {"a": math.nan}):
        with pytest.raises(SizeError):
            mismatch.nonlinear(table, 1.1, terms, 0.0, 0.01, repeats=40)


# ----------------------------------------------------------------------------
# brute-force sweep
# ----------------------------------------------------------------------------

def test_smallest_passing_width():
    widths = [90, 100, 110, 120]
    rons = [4000 / w for w in widths]
    assert decks.smallest_passing(widths, rons, 4000 / 105) == pytest.approx(105, rel=1e-9)
    assert decks.smallest_passing(list(reversed(widths)), list(reversed(rons)), 4000 / 105) == pytest.approx(105)
    assert decks.smallest_passing(widths, rons, 50.0) is None
    assert decks.smallest_passing(widths, rons, 10.0) is None
    with pytest.raises(ValueError):
        decks.smallest_passing(widths, [40, math.nan, 36, 33], 35)


def test_committed_sweep_agrees_with_solved_width(committed):
    sweep = committed["checks"]["sweep"]
    assert sweep["smallest_passing_um"] is not None
    assert sweep["difference"] <= size.SWEEP_LIMIT


# ----------------------------------------------------------------------------
# committed file and its checks
# ----------------------------------------------------------------------------

def test_committed_sizes_name_their_generator(committed):
    assert committed["generator"] == size.GENERATOR
    assert committed["command"] == "grats " + " ".join(COMMAND)


def test_committed_sizes_equal_the_build(committed, sky130):
    from grats.circuits import tswitch
    sizes = tswitch.kit_sizes(sky130)
    assert (sizes.series_width, sizes.series_fingers) == (committed["series"]["width_um"], committed["series"]["fingers"])
    assert sizes.series_width >= committed["series"]["needed_um"]
    assert sizes.series_width < committed["series"]["needed_um"] * 1.01


EQUATION_MISSES = ("equations and ngspice differ by more than 10% at ff_cold (bandwidth 11.0%), ff_hot "
                   "(isolation_mid 15.9%) and on the stack's sigma (19.9%)")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=EQUATION_MISSES)
def test_equations_agree_with_ngspice(committed):
    assert size.check_failures(committed) == []


MISMATCH_MISS = ("the mismatch statistic at tt is 6.26% at the 95th percentile with the follower at its 2.5 mV "
                 "budget; the row needs the follower under about 1.5 mV")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISMATCH_MISS)
def test_mismatch_row_before_layout(committed):
    assert committed["mismatch"]["statistic"]["p95_pct"] <= 5.0


def test_mismatch_second_computation_agrees(committed):
    assert committed["mismatch"]["disagreements"] == []


def test_h1_holds_where_required(committed):
    for name, point in committed["points"].items():
        if point["h1"]:
            assert committed["figures"][name]["h1_margin_v"] >= committed["budget"]["h1_margin_v"], name
        assert committed["figures"][name]["h4_margin_v"] >= 0, name


def test_fingers_reach_the_width_on_the_grid():
    assert eq.fingers_for(202.2, 5.0, True) == (40, 5.055)
    assert eq.fingers_for(21.8, 5.0, False) == (6, 3.635)
    for at_least in (True, False):
        count, finger = eq.fingers_for(100.001, 5.0, at_least)
        assert count % 2 == 0 and count * finger >= 100.001
        assert (finger >= 5.0) == at_least
