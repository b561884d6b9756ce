# ============================================================================
# test_follower_size.py
# The follower solved by grats size: tails, offset, input stage and Miller
# capacitors
# ============================================================================

import json
import math
from pathlib import Path

import pytest

from grats import kits, ngspice
from grats.size import decks, follower
from grats.size.equations import SizeError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def committed():
    return json.loads((ROOT / "sizes" / "sky130A.json").read_text())


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


# ----------------------------------------------------------------------------
# Tails
# ----------------------------------------------------------------------------

def test_tail_count_whole_units_of_what_is_left():
    # 40 uA less 28 uA leaves 12 uA for three tails of 1 uA units
    assert follower.tail_count(40e-6, 28e-6, 1e-6) == 4
    assert follower.tail_count(39.99e-6, 28e-6, 1e-6) == 3
    assert follower.tail_count(31e-6, 28e-6, 1e-6) == 1
    with pytest.raises(SizeError):
        follower.tail_count(30.99e-6, 28e-6, 1e-6)
    with pytest.raises(SizeError):
        follower.tail_count(40e-6, 28e-6, 0.0)


# ----------------------------------------------------------------------------
# Offset by hand
# ----------------------------------------------------------------------------

def gains(**changes):
    values = {"p": 1.0, "n": 1.0, "fold": 1.0, "mirror": 1.0, "mirror_low": 1.0}
    values.update(changes)
    return values


def sigmas(**changes):
    values = {"p": 0.0, "n": 0.0, "fold": 0.0, "mirror": 0.0}
    values.update(changes)
    return values


def test_offset_of_one_pair_alone_by_hand():
    # two pair devices of 1 mV each, equal gm in both pairs: sqrt(2) mV over the two pairs' gm
    assert follower.offset_both(gains(), sigmas(p=1e-3)) == pytest.approx(math.sqrt(2) / 2 * 1e-3)
    assert follower.offset_bottom(gains(), sigmas(p=1e-3)) == pytest.approx(math.sqrt(2) * 1e-3)
    # the NMOS pair plays no part at the bottom
    assert follower.offset_bottom(gains(), sigmas(n=5e-3)) == 0.0


def test_offset_of_the_fold_and_the_mirror_by_hand():
    # four fold devices at a quarter of the pairs' gm: sqrt(4) x 0.25 x 2 mV over 2
    assert follower.offset_both(gains(fold=0.25), sigmas(fold=2e-3)) == pytest.approx(0.5e-3)
    # the mirror at half the PMOS pair's gm at the bottom: sqrt(2) x 0.5 x 1 mV
    assert follower.offset_bottom(gains(mirror_low=0.5), sigmas(mirror=1e-3)) == pytest.approx(math.sqrt(2) * 0.5e-3)
    # a device whose gm is doubled doubles its share
    one = follower.offset_both(gains(), sigmas(mirror=1e-3))
    assert follower.offset_both(gains(mirror=2.0), sigmas(mirror=1e-3)) == pytest.approx(2 * one)


def test_committed_stage_offset_against_the_linearised_run(committed):
    # the hand sum of the solve against each device drawn alone on the schematic switch cell (grats size's
    # linearised run): bottom against 10% of vdd, both pairs against 50% and 90%
    stage = committed["driver"]["follower"]["offset_v"]
    for name in follower.POINTS:
        linear = committed["matched_drive"]["points"][name]["sigma_mv"]
        hand = stage[name]
        assert hand["bottom_v"] * 1e3 == pytest.approx(linear["offset_10_mv"], rel=0.10), name
        assert hand["both_v"] * 1e3 == pytest.approx(linear["offset_mv"], rel=0.10), name
        assert hand["both_v"] * 1e3 == pytest.approx(linear["offset_90_mv"], rel=0.10), name


# ----------------------------------------------------------------------------
# Choice of the input stage
# ----------------------------------------------------------------------------

SMALL, LARGE = (20.0, 4.0, 1), (80.0, 4.0, 4)
FOLD, MIRROR = (4.0, 6.0, 1), (8.0, 5.0, 1)
CURRENTS = {"p": 2e-6, "n": 2e-6, "fold": 2e-6, "mirror": 4e-6, "mirror_low": 2e-6}


def stage_inputs(sigma_small, sigma_large, gm_id=8.0):
    shapes = {"p": [SMALL, LARGE], "n": [SMALL], "fold": [FOLD], "mirror": [MIRROR]}
    table = {("p", SMALL): 40e-6, ("p", LARGE): 40e-6, ("n", SMALL): 40e-6, ("fold", FOLD): gm_id * 2e-6,
             ("mirror", MIRROR): gm_id * 4e-6, ("mirror_low", MIRROR): gm_id * 2e-6}
    gm = {"tt": table}
    sigma = {("p", SMALL): sigma_small, ("p", LARGE): sigma_large, ("n", SMALL): 0.5e-3, ("fold", FOLD): 0.0,
             ("mirror", MIRROR): 0.0}
    return shapes, gm, sigma


def test_least_area_that_meets_the_target_in_either_order():
    # the small pair misses (1 mV each, 1.41 mV at the bottom), the large one meets
    shapes, gm, sigma = stage_inputs(1e-3, 0.5e-3)
    best, rows = follower.choose_stage(shapes, gm, sigma, CURRENTS, 0.8e-3, 12.0)
    assert best["choice"]["p"] == LARGE and len(rows) == 2
    shapes["p"].reverse()
    assert follower.choose_stage(shapes, gm, sigma, CURRENTS, 0.8e-3, 12.0)[0]["choice"]["p"] == LARGE
    # both meet: the smaller area wins, in either order
    best, _ = follower.choose_stage(shapes, gm, sigma, CURRENTS, 1.5e-3, 12.0)
    assert best["choice"]["p"] == SMALL
    shapes["p"].reverse()
    assert follower.choose_stage(shapes, gm, sigma, CURRENTS, 1.5e-3, 12.0)[0]["choice"]["p"] == SMALL


def test_target_just_under_the_least_offset_fails():
    shapes, gm, sigma = stage_inputs(1e-3, 0.5e-3)
    best, _ = follower.choose_stage(shapes, gm, sigma, CURRENTS, 1.0e-3, 12.0)
    least = best["worst_v"]
    assert follower.choose_stage(shapes, gm, sigma, CURRENTS, least, 12.0)[0]["worst_v"] == least
    with pytest.raises(SizeError, match="no input stage"):
        follower.choose_stage(shapes, gm, sigma, CURRENTS, least * 0.999, 12.0)


def test_gm_id_over_its_limit_fails():
    shapes, gm, sigma = stage_inputs(1e-3, 0.5e-3, gm_id=12.5)
    with pytest.raises(SizeError, match="gm/ID"):
        follower.choose_stage(shapes, gm, sigma, CURRENTS, 1.5e-3, 12.0)
    shapes, gm, sigma = stage_inputs(1e-3, 0.5e-3, gm_id=11.9)
    assert follower.choose_stage(shapes, gm, sigma, CURRENTS, 1.5e-3, 12.0)[0]["gm_id_max"] == pytest.approx(11.9)


def test_committed_stage_is_the_least_area_of_its_comparison(committed):
    stage = committed["driver"]["follower"]
    areas = [row["area_um2"] for row in stage["compared"]]
    assert areas == sorted(areas) and stage["area_um2"] == areas[0]
    assert all(row["worst_v"] <= stage["target_v"] for row in stage["compared"])
    assert stage["target_v"] == pytest.approx(0.8 * committed["budget"]["follower_v"])
    assert stage["gm_id_max"] <= stage["gm_id_limit"]


# ----------------------------------------------------------------------------
# gm deck
# ----------------------------------------------------------------------------

def test_gm_deck_places_each_device(kit):
    point = {"process": "tt", "temp": 27, "vhv": 3.3}
    work = [("p", (20.0, 4.0, 1), kit.HV_PMOS, 2e-6), ("n", (15.0, 4.0, 1), kit.HV_NMOS, 2e-6)]
    deck = decks.gm_deck(kit, point, work)
    assert f"X0 d0 d0 vhv vhv {kit.HV_PMOS} w=20 l=4 nf=1" in deck
    assert "I0 d0 0 2e-06" in deck
    assert f"X1 d1 d1 0 0 {kit.HV_NMOS} w=15 l=4 nf=1" in deck
    assert "I1 0 d1 2e-06" in deck
    with pytest.raises(ValueError):
        decks.gm_deck(kit, point, [("p", (1.0, 1.0, 1), kit.SWITCH, 1e-6)])


def test_gm_values_refuse_a_missing_or_negative_gm():
    assert decks.gm_values("gm_0 = 3.6e-05\ngm_1 = 9e-06\n", 2) == [3.6e-05, 9e-06]
    with pytest.raises(ngspice.SimulationError):
        decks.gm_values("gm_0 = 3.6e-05\n", 2)
    with pytest.raises(ngspice.SimulationError):
        decks.gm_values("gm_0 = 3.6e-05\ngm_1 = -1e-06\n", 2)
    with pytest.raises(ngspice.SimulationError):
        decks.gm_values("gm_0 = 3.6e-05\ngm_1 = wide\n", 2)


MODERATE = ("160/4 um at 2 uA gives gm/ID 18.1 1/V, under 1 / (1.6 Ut): the 5 V PMOS's slope factor is near 1.86 "
            "(the 20 nA case below), and 2 / (n Ut (1 + sqrt(1 + 4 IC))) gives 18.1 1/V at an inversion coefficient "
            "near 0.17; the case assumed n from 1.2 to 1.6")


THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19


def pmos_gm_over_id(kit, folder, current):
    """gm/ID (1/V) of 160/4 um of pfet_g5v0d10v5 in eight fingers at tt 27 C, diode-connected at current."""
    point = {"process": "tt", "temp": 27, "vhv": 3.3}
    log = ngspice.run(decks.gm_deck(kit, point, [("p", (160.0, 4.0, 8), kit.HV_PMOS, current)]), folder, kit, 120)
    return decks.gm_values(log, 1)[0] / current


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=MODERATE)
def test_gm_of_a_weak_inversion_pair_by_hand(kit, tmp_path, needs_ngspice):
    # 160/4 um at 2 uA sits in weak inversion: gm/ID near 1 / (n Ut) with n between 1.2 and 1.6 at 27 C
    ratio = pmos_gm_over_id(kit, tmp_path, 2e-6)
    assert 1 / (1.6 * THERMAL) < ratio < 1 / (1.2 * THERMAL)


STEEP = ("the 5 V PMOS's slope factor is higher than the case assumed: gm/ID is 20.8 1/V at 20 nA, which gives "
         "n = 1.86 at 27 C against the bound of 1.6")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=STEEP)
def test_gm_deep_in_weak_inversion_by_hand(kit, tmp_path, needs_ngspice):
    # the same device at 20 nA (an inversion coefficient near 0.01): gm/ID within 5% of 1 / (n Ut), n from
    # 1.1 to 1.6 at 27 C
    ratio = pmos_gm_over_id(kit, tmp_path, 20e-9)
    assert 0.95 / (1.6 * THERMAL) < ratio < 1 / (1.1 * THERMAL)


def test_gm_against_the_slope_of_a_second_simulation(kit, tmp_path, needs_ngspice):
    # the diode's Vgs at 1% more and 1% less current, from two more runs of the same deck: gm = dI / dVgs
    point = {"process": "ss", "temp": 125, "vhv": 3.0}
    for role, shape, model, current in (("mirror", (24.0, 15.0, 3), kit.HV_NMOS, 4e-6),
                                        ("fold", (6.0, 9.0, 1), kit.HV_PMOS, 2e-6)):
        log = ngspice.run(decks.gm_deck(kit, point, [(role, shape, model, current)]), tmp_path / role, kit, 120)
        gm = decks.gm_values(log, 1)[0]
        volts = []
        for scale in (0.99, 1.01):
            deck = decks.gm_deck(kit, point, [(role, shape, model, current * scale)])
            deck = deck.replace(".endc", "let vd_0 = v(d0)\nprint vd_0\n.endc")
            found = ngspice.printed(ngspice.run(deck, tmp_path / f"{role}_{scale}", kit, 120), ["vd_0"])
            volts.append(found["vd_0"])
        slope = 0.02 * current / abs(volts[1] - volts[0])
        assert gm == pytest.approx(slope, rel=0.02), role


# ----------------------------------------------------------------------------
# Compensation
# ----------------------------------------------------------------------------

def loop(margin, gain=60.0, disagreements=()):
    return {"margin_min_deg": margin, "gain_min_db": gain, "disagreements": list(disagreements),
            "unity_max_hz": 1e6}


def test_compensation_verdict_at_its_limits():
    assert follower.compensation_verdict({"a": loop(55.0), "b": loop(70.0)}, 55.0, 50.0)[0]
    assert not follower.compensation_verdict({"a": loop(54.9), "b": loop(70.0)}, 55.0, 50.0)[0]
    assert not follower.compensation_verdict({"a": loop(70.0), "b": loop(54.9)}, 55.0, 50.0)[0]
    assert not follower.compensation_verdict({"a": loop(60.0, gain=49.9)}, 55.0, 50.0)[0]
    passes, least, gain, lines = follower.compensation_verdict(
        {"a": loop(60.0, disagreements=["level 3: phase margin"]), "b": loop(58.0, gain=55.0)}, 55.0, 50.0)
    assert not passes and least == 58.0 and gain == 55.0 and lines == ["a level 3: phase margin"]


def test_committed_compensation_is_the_first_that_passes(committed):
    found = committed["driver"]["compensation"]
    assert [row["passes"] for row in found["tried"]] == [False] * (len(found["tried"]) - 1) + [True]
    assert found["tried"][-1]["shape"] == found["shape"]
    assert found["tried"][-1]["phase_margin_min_deg"] >= found["phase_margin_limit_deg"]
    devices = committed["driver"]["devices"]
    assert devices["Mcomp"] == found["shape"] and devices["Mcomq"] == found["shape"]


def test_committed_compensation_holds_its_margin_at_every_point(committed):
    # the passing size's loop figures at each sizing point: the least of them is the row's least
    found = committed["driver"]["compensation"]
    points = found["points"]
    assert sorted(points) == sorted(committed["points"])
    least = min(point["phase_margin_min_deg"] for point in points.values())
    assert least == pytest.approx(found["tried"][-1]["phase_margin_min_deg"])
    assert least >= found["phase_margin_limit_deg"]
    assert min(point["gain_min_db"] for point in points.values()) >= committed["driver"]["loop_gain_min_db"]


def test_compensation_report_prints_every_point():
    shape = {"w_um": 240.0, "l_um": 10.0, "nf": 10}
    row = {"shape": shape, "passes": True, "phase_margin_min_deg": 62.8, "gain_min_db": 58.2, "unity_max_hz": 1.6e6,
           "disagreements": []}
    points = {"tt": {"phase_margin_min_deg": 64.4, "gain_min_db": 72.9, "handover_gain_min_db": 99.4,
                     "unity_max_hz": 1.53e6},
              "ss_hot": {"phase_margin_min_deg": 62.8, "gain_min_db": 58.2, "handover_gain_min_db": 93.2,
                         "unity_max_hz": 1.29e6}}
    lines = follower.compensation_report({"shape": shape, "phase_margin_limit_deg": 55.0, "tried": [row],
                                          "points": points})
    text = "\n".join(lines)
    assert "tt" in text and "ss_hot" in text and "64.4" in text and "62.8" in text and "1.29" in text
    with pytest.raises(KeyError):
        follower.compensation_report({"shape": shape, "phase_margin_limit_deg": 55.0, "tried": [row]})
