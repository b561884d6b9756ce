# ============================================================================
# test_matched_drive_review.py
# Worked cases of the matched drive review
# ============================================================================

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from grats import kits

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("matched_drive_review", ROOT / "studies" / "matched_drive_review.py")
review = importlib.util.module_from_spec(SPEC)
sys.modules["matched_drive_review"] = review
SPEC.loader.exec_module(review)
ReviewError = review.ReviewError

# ngspice prints nine digits and the record keeps six
TOLERANCE = 2e-5


@pytest.fixture(scope="module")
def record():
    return json.loads(review.RECORD.read_text())


@pytest.fixture(scope="module")
def sizes_text():
    return review.SIZES.read_text()


# ----------------------------------------------------------------------------
# Hand formulas
# ----------------------------------------------------------------------------

def test_signal_current_against_hand_value():
    # 1.62 V behind 50 ohm into 50 ohm through 27.8 ohm: 1.62 / 127.8
    assert review.signal_current(1.62, 27.8) == pytest.approx(12.676e-3, rel=1e-4)


def test_ron_change_against_hand_value():
    # 2 % per 10 mV over 2.5 mV
    assert review.ron_change_pct(2.0, 0.0025) == pytest.approx(0.5)


def test_per_path_budget_against_hand_value():
    # 2.76 / (3 sqrt 2)
    assert review.per_path_budget_pct(2.76) == pytest.approx(0.6505, abs=1e-4)


def test_charge_sharing_against_hand_value():
    # 2 V shared over four equal gates, then with node a as large as one gate
    assert review.charge_sharing_drop(2.0, 1e-12, 3) == pytest.approx(0.5)
    assert review.charge_sharing_drop(2.0, 1e-12, 3, node_f=1e-12) == pytest.approx(0.4)
    with pytest.raises(ReviewError):
        review.charge_sharing_drop(2.0, 1e-12, -1)


def test_charge_time_against_hand_value():
    # 0.5 pF over 1 V at 5 uA
    assert review.charge_time(0.5e-12, 1.0, 5e-6) == pytest.approx(100e-9)
    with pytest.raises(ReviewError):
        review.charge_time(0.5e-12, 1.0, 0.0)


def test_gate_capacitance_against_hand_value():
    # 2 x 100 x 0.15 x 8.3 fF plus 4 x 100 um x 0.25 fF/um
    kit = kits.load("sky130A")
    fit = {"off_caps": {"drain": {"levels_v": [0.0, 1.0], "overlap_f_per_um": [0.25e-15, 0.2e-15]}}}
    series = {"width_um": 100.0, "length_um": 0.15}
    assert kit.SIZE["cox_f_per_um2"] == pytest.approx(8.3e-15)
    assert review.gate_capacitance(kit, fit, series) == pytest.approx(349e-15)


def test_pole_against_hand_value():
    assert review.pole_hz(10e3, 1e-12) == pytest.approx(15.915e6, rel=1e-4)


def test_slope_against_hand_value():
    # 101, 100 and 99 ohm over 5 mV either side: 2% per 10 mV
    assert review.slope_per_10mv(101.0, 100.0, 99.0) == pytest.approx(2.0)
    with pytest.raises(ReviewError):
        review.slope_per_10mv(101.0, 0.0, 99.0)


def test_stack_slope_of_committed_stack_near_weak_inversion_figure():
    # two diodes at the committed I_LS near 2 n Ut / I; moderate inversion raises it
    sizes, fits = review.read_sizes(), review.read_fits()
    replica = fits["corners"]["tt"]["body_tied"]["replica"]
    weak = 2 * replica["n"] * 0.02569 / sizes["replica"]["i_ls_a"]
    assert review.stack_slope_ohm(fits, sizes, sizes["replica"]) == pytest.approx(weak, rel=0.25)


# ----------------------------------------------------------------------------
# Limits and picks
# ----------------------------------------------------------------------------

def test_h1_just_past_its_bound_fails():
    assert review.h1_holds(1.302, 1.302)
    assert not review.h1_holds(1.3021, 1.302)


def test_binding_point_in_both_orders():
    assert review.binding_point({"tt": 2.0, "ss_hot": 3.0}) == "ss_hot"
    assert review.binding_point({"tt": 3.0, "ss_hot": 2.0}) == "tt"


def test_ranking_in_both_orders_and_on_a_tie():
    assert review.ranked({"a": 1.0, "b": 2.0}) == ["a", "b"]
    assert review.ranked({"a": 2.0, "b": 1.0}) == ["b", "a"]
    assert review.ranked({"b": 1.0, "a": 1.0 + 1e-12}) == ["a", "b"]


def test_settling_band_just_past_its_limit():
    time = np.arange(10) * 1e-9
    wave = np.zeros(10)
    wave[4] = review.SETTLED_V
    assert review.settle_time(time, wave, 0.0) == pytest.approx(0.0)
    wave[4] = review.SETTLED_V * 1.01
    assert review.settle_time(time, wave, 0.0) == pytest.approx(5e-9)


def test_rise_just_short_of_its_fraction():
    time = np.arange(10) * 1e-9
    wave = np.zeros(10)
    wave[-1] = 1.0
    wave[5] = review.RISEN
    assert review.rise_time(time, wave, 1e-9) == pytest.approx(4e-9)
    wave[5] = review.RISEN * 0.99
    assert review.rise_time(time, wave, 1e-9) == pytest.approx(8e-9)
    with pytest.raises(ReviewError):
        review.rise_time(time, -wave, 0.0)


def test_bias_gates_of_the_hand_start_up():
    assert review.bias_gates() == ["Mbp0", "Mtp", "Mext", "Mils"]
    assert review.bias_gates(review.NBIAS_NETS) == ["Mbn1", "Mtn"]


def test_a_moving_tail_is_not_quiet():
    time = np.linspace(0, 3e-6, 301)
    assert review.quiet(time, np.full_like(time, 1.0))
    assert not review.quiet(time, 1.0 + (time > 2.5e-6) * review.QUIET_V * 1.1)


def test_denser_stacks_come_from_the_grid():
    kit = kits.load("sky130A")
    committed = review.read_sizes()["replica"]
    stacks = review.denser_stacks(kit, committed)
    assert stacks[0] == committed
    density = committed["i_ls_a"] / committed["width_um"]
    grid = kit.SIZE["replica"]
    for stack in stacks[1:]:
        assert stack["i_ls_a"] / stack["width_um"] > density
        if stack["i_ls_a"] == committed["i_ls_a"]:
            assert stack["fingers"] in grid["fingers"] and stack["fingers"] < committed["fingers"]
        else:
            assert stack["i_ls_a"] in grid["currents_a"] and stack["width_um"] == committed["width_um"]
    assert len(stacks) == 1 + sum(f < committed["fingers"] for f in grid["fingers"]) \
        + sum(i > committed["i_ls_a"] for i in grid["currents_a"])


def test_denser_stacks_off_the_grid():
    # 18 fingers at 3.5 uA are on neither axis of the grid and still get both families
    kit = kits.load("sky130A")
    grid = kit.SIZE["replica"]
    assert 18 not in grid["fingers"] and 3.5e-6 not in grid["currents_a"]
    committed = dict(review.read_sizes()["replica"], fingers=18, width_um=90.0, i_ls_a=3.5e-6)
    stacks = review.denser_stacks(kit, committed)
    fewer = [stack for stack in stacks[1:] if stack["i_ls_a"] == 3.5e-6]
    more = [stack for stack in stacks[1:] if stack["i_ls_a"] > 3.5e-6]
    assert max(stack["fingers"] for stack in fewer) == 16
    assert [(stack["i_ls_a"], stack["width_um"]) for stack in more] == [(current, 90.0)
                                                                         for current in (4e-6, 5e-6, 6e-6, 8e-6, 10e-6, 12e-6)]


def test_stack_deck_carries_a_trim():
    kit = kits.load("sky130A")
    sizes, fits = review.read_sizes(), review.read_fits()
    sizes["replica"] = dict(sizes["replica"], trim_ohm=5e3)
    deck = review.stack_deck(kit, sizes, "ss_cold", review.stack_case(kit, fits, sizes))
    assert "Rtrim0 t0 c0 5000" in deck.splitlines()
    assert any(line.startswith("XR0_1 s0_1 s0_1 t0 c0 ") for line in deck.splitlines())


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_sizes_without_a_field_fail(tmp_path, sizes_text):
    data = json.loads(sizes_text)
    del data["replica"]["i_ls_a"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReviewError, match="replica.i_ls_a"):
        review.read_sizes(path)


def test_sizes_with_a_text_figure_fail(tmp_path, sizes_text):
    data = json.loads(sizes_text)
    data["mismatch"]["sensitivity_per_10mv_pct"] = "2.8"
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReviewError, match="not a finite number"):
        review.read_sizes(path)


def test_garbled_or_missing_sizes_fail(tmp_path, sizes_text):
    path = tmp_path / "sizes.json"
    path.write_text(sizes_text[:500])
    with pytest.raises(ReviewError):
        review.read_sizes(path)
    with pytest.raises(ReviewError):
        review.read_sizes(tmp_path / "none.json")


def test_sizes_without_ports_fail(sizes_text):
    data = json.loads(sizes_text)
    assert review.ports_per_row(data) == 4
    data["command"] = "grats size --kit sky130A"
    with pytest.raises(ReviewError):
        review.ports_per_row(data)


def test_pair_limit_must_be_one_number(tmp_path):
    assert review.pair_limit_pct() == pytest.approx(2.76)
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "pair_mismatch"\nmax = 2.76\n[[spec]]\nname = "pair_mismatch_90"\nmax = 3.0\n')
    with pytest.raises(ReviewError):
        review.pair_limit_pct(path)
    path.write_text('[[spec]]\nname = "ron"\nmax = 50\n')
    with pytest.raises(ReviewError):
        review.pair_limit_pct(path)
    path.write_text("[[spec]\n")
    with pytest.raises(ReviewError):
        review.pair_limit_pct(path)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(ReviewError):
        review.read_waves(path)
    path.write_text("\n".join(" ".join(["x"] * (len(review.WAVES) + 1)) for _ in range(20)))
    with pytest.raises(ReviewError):
        review.read_waves(path)
    with pytest.raises(ReviewError):
        review.read_waves(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_record_names_its_generator(record):
    assert record["generated"] == f"Generated by {review.GENERATOR}, do not edit"
    assert record["command"] == review.COMMAND


def test_record_inputs_match_the_sizes(record):
    expected = review.rounded(review.inputs_of(review.read_sizes(), review.pair_limit_pct()))
    assert record["inputs"] == expected


def leaves(value, path=""):
    if isinstance(value, dict):
        for key, entry in value.items():
            yield from leaves(entry, f"{path}.{key}")
    elif isinstance(value, list):
        for k, entry in enumerate(value):
            yield from leaves(entry, f"{path}[{k}]")
    else:
        yield path, value


def test_rerun_reproduces_the_record(record, tmp_path):
    fresh = review.rounded(review.review(tmp_path))
    old, new = dict(leaves(record)), dict(leaves(fresh))
    assert sorted(old) == sorted(new)
    for path, value in old.items():
        if isinstance(value, float):
            assert new[path] == pytest.approx(value, rel=TOLERANCE, abs=1e-12), path
        else:
            assert new[path] == value, path


# ----------------------------------------------------------------------------
# What the cases found
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="finding 3 holds: every denser stack of the kit's grid breaks H1 at ss -40 C "
                                       "with the budgeted source and follower offset")
def test_a_denser_stack_raises_v_ls_within_h1(record):
    assert record["finding_3"]["raising_within_h1"]


def test_binding_point_is_ss_hot(record):
    stack = record["finding_3"]
    assert stack["binding_point"] == "ss_hot"
    row = stack["stacks"][stack["committed"]]
    assert row["difference"]["v_ls"] < 0.02 and row["difference"]["sensitivity"] < 0.05


@pytest.mark.xfail(strict=True, reason="finding 4 holds: the row-sensed drive moves Ron by more than the per-path "
                                       "budget at 10% of vdd already")
def test_row_sensed_drive_within_per_path_budget(record):
    fallback = record["finding_4"]
    changes = [abs(change) for level in fallback["ngspice"].values()
               for change in (level["row_sources_pct"], level["row_sinks_pct"])]
    assert max(changes) <= fallback["per_path_budget_pct"]


def test_turn_on_holds_h4(record):
    for row in record["finding_5"]["points"].values():
        assert row["simulated"]["h4_peak_v"] <= row["h4_limit_v"]
