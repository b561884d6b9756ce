# ============================================================================
# test_pair.py
# Pair statistic of the mc bench against its linearised figure
# ============================================================================

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from grats import kits, ngspice, pair, spread
from grats.pair import PairError
from grats.sizes_file import load_sizes

ROOT = Path(__file__).resolve().parents[1]


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_three_sigma_against_hand_value():
    # values 1, 2, 3: sigma with n - 1 is 1
    assert pair.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(3.0)
    with pytest.raises(PairError):
        pair.three_sigma([1.0])


def test_drive_error_is_offset_plus_shift_of_one_sample():
    # an offset that cancels the shift leaves no drive error at 10%; at 50% and 90% they add
    samples = [{"offset_10_mv": o, "v_ls_10_mv": 1070 - o, "offset_mv": o, "v_ls_mv": 1070 + o,
                "offset_90_mv": 0.0, "v_ls_90_mv": 1070 + o} for o in (-1.0, 0.0, 1.0)]
    found = pair.drive_sigmas(samples)
    assert found["pair_mismatch_10_pct"] == pytest.approx(0.0)
    assert found["pair_mismatch_pct"] == pytest.approx(2.0)
    assert found["pair_mismatch_90_pct"] == pytest.approx(1.0)


def test_slope_against_hand_value_and_sense():
    # 20.3 and 19.7 ohm over +-5 mV about 20 ohm: 3% over 10 mV, 0.3% per mV
    assert pair.slope_pct_per_mv(20.3, 20.0, 19.7, 0.005) == pytest.approx(0.3)
    assert pair.slope_pct_per_mv(19.7, 20.0, 20.3, 0.005) == pytest.approx(-0.3)
    for bad in ((20.3, 0.0, 19.7, 0.005), (20.3, 20.0, 19.7, 0.0)):
        with pytest.raises(PairError):
            pair.slope_pct_per_mv(*bad)


def test_predicted_against_hand_value():
    # 0.28%/mV on hypot(2, 0.6) = 2.0881 mV gives 0.5847%; with 0.11% of the pair's own Ron 0.5949% per path;
    # two paths and 3 sigma: 0.5949 x 1.4142 x 3 = 2.524%
    path = math.hypot(0.28 * math.hypot(2.0, 0.6), 0.11)
    assert pair.predicted(0.28, 2.0, 0.6, 0.11) == pytest.approx(3 * math.sqrt(2) * path)
    assert pair.predicted(0.28, 2.0, 0.6, 0.11) == pytest.approx(2.524, abs=1e-3)


@pytest.mark.parametrize("slope", [-0.28, 0.0, math.nan])
def test_predicted_without_a_falling_ron_fails(slope):
    with pytest.raises(PairError):
        pair.predicted(slope, 2.0, 0.6, 0.11)


LINEAR = {name: 2.0 for name in pair.PAIR}


@pytest.mark.parametrize("value, agree", [(2.69, True), (2.71, False), (1.31, True), (1.29, False)])
def test_agreement_just_inside_and_past_35_percent(value, agree):
    monte_carlo = dict(LINEAR, pair_mismatch_90_pct=value)
    assert (not pair.disagreements(monte_carlo, LINEAR)) == agree


def test_agreement_in_both_orders():
    # 35% is taken of the linearised figure: 3.2 against 2.0 is 60% off, 2.0 against 3.2 is 37.5% off
    one, other = dict(LINEAR, pair_mismatch_pct=3.2), dict(LINEAR)
    assert pair.disagreements(one, other) and pair.disagreements(other, one)
    # 2.65 against 2.0 is 32.5% off and agrees; 2.0 against 2.65 is 24.5% off and agrees
    one = dict(LINEAR, pair_mismatch_pct=2.65)
    assert not pair.disagreements(one, other) and not pair.disagreements(other, one)
    assert not pair.disagreements(dict(LINEAR, pair_mismatch_pct=2.2), LINEAR)


def test_agreement_with_no_figure_fails():
    assert pair.disagreements(dict(LINEAR, pair_mismatch_pct=math.nan), LINEAR)
    assert pair.disagreements(LINEAR, dict(LINEAR, pair_mismatch_pct=0.0))


# ----------------------------------------------------------------------------
# Signoff run folder
# ----------------------------------------------------------------------------

def write_samples(folder, bench, count, values):
    for k in range(1, count + 1):
        run = folder / "spec" / bench / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "command.log").write_text("".join(f"{name} = {value(k)}\n" for name, value in values.items()))


def test_samples_of_the_mc_bench_are_read_in_seed_order(tmp_path):
    write_samples(tmp_path, "mc", 12, {name: (lambda k: k * 0.1) for name in pair.PAIR})
    found = spread.sample_values(tmp_path, "mc", pair.PAIR, 12)
    assert [sample["pair_mismatch_pct"] for sample in found] == pytest.approx([k * 0.1 for k in range(1, 13)])


def test_missing_or_garbled_samples_fail(tmp_path):
    write_samples(tmp_path, "mc", 3, {"pair_mismatch_pct": lambda k: k})
    with pytest.raises(spread.SpreadError, match="expected 40"):
        spread.sample_values(tmp_path, "mc", pair.PAIR, pair.PAIR_SAMPLES)
    with pytest.raises(spread.SpreadError, match="every figure"):
        spread.sample_values(tmp_path, "mc", pair.PAIR, 3)


@pytest.mark.parametrize("text", [None, "", "0 1\n" * 9])
def test_missing_or_garbled_driven_levels_fail(tmp_path, text):
    folder = tmp_path / "spec" / "ron" / "tt"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "ron_points.txt").write_text(text)
    with pytest.raises(PairError):
        pair.driven_levels(tmp_path)


# ----------------------------------------------------------------------------
# Sensitivity against grats size
# ----------------------------------------------------------------------------

def test_sensitivity_of_the_ron_bench_against_grats_size(tmp_path):
    """The ron bench on the schematic T-switch, stepped about the drive of grats size, against its fitted slope."""
    kit = kits.load("sky130A")
    sizes = load_sizes("sky130A")
    netlist = ROOT / "build" / "sky130A" / "spice" / "tswitch.spice"
    if not netlist.is_file():
        pytest.fail("build/sky130A/spice/tswitch.spice is missing; run make build")
    folder = tmp_path / "run"
    (folder / "netlists").mkdir(parents=True)
    shutil.copy(netlist, folder / "netlists" / "tswitch.spice")
    header = folder / "spec" / "ron" / "tt" / "header.spice"
    header.parent.mkdir(parents=True)
    header.write_text("\n".join([ngspice.lib_line(kit, "tt"), ".temp 27", ".param vdd=1.8", ".param vhv=3.3", ""]))

    drive = sizes["figures"]["tt"]["drive_top_v"]
    slopes, _ = pair.sensitivities(kit, folder, tmp_path / "out", drive)
    fitted = sizes["mismatch"]["sensitivity_per_10mv_pct"] / 10
    for name in pair.PAIR:
        assert slopes[name] == pytest.approx(fitted, rel=0.10), name


# ----------------------------------------------------------------------------
# Limit of the pair rows
# ----------------------------------------------------------------------------

def test_pair_limit_is_the_rows_one_number(tmp_path):
    assert pair.pair_limit_pct() == pytest.approx(2.76)
    path = tmp_path / "sky130.toml"
    path.write_text('[[spec]]\nname = "pair_mismatch_10"\nmax = 2.76\n[[spec]]\nname = "pair_mismatch"\nmax = 2.76\n')
    assert pair.pair_limit_pct(path) == pytest.approx(2.76)


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "pair_mismatch"\nmax = 2.76\n[[spec]]\nname = "pair_mismatch_90"\nmax = 2.77\n',
    '[[spec]]\nname = "pair_mismatch_90"\nmax = 2.77\n[[spec]]\nname = "pair_mismatch"\nmax = 2.76\n',
    '[[spec]]\nname = "ron_max"\nmax = 50\n',
    '[[spec]]\nname = "pair_mismatch"\nmax = "2.76"\n',
    "[[spec]\n",
    None,
])
def test_pair_limit_missing_garbled_or_two_fails(tmp_path, text):
    path = tmp_path / "sky130.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PairError):
        pair.pair_limit_pct(path)
