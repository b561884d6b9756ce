# ============================================================================
# test_size_compare.py
# The sizes file against a fresh solve, figure by unit
# ============================================================================

import copy
import json
from pathlib import Path

import pytest
from click.testing import CliRunner

from grats import kits
from grats.cli import main
from grats.size import compare
from grats.size.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ["size", "--kit", "sky130A", "--ports", "4x4", "--ron", "50", "--flat", "10%", "--iso", "50dB@100MHz",
           "--bw", "400MHz"]


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130A")


@pytest.fixture(scope="module")
def committed():
    return json.loads((ROOT / "sizes/sky130A.json").read_text())


def differs(kit, one, other):
    return bool(compare.compare(kit, one, other)) and bool(compare.compare(kit, other, one))


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def test_units_from_names_and_quantities():
    assert compare.unit_of(["driver", "headroom", "tt", "h1_margin_v"], {}) == "v"
    assert compare.unit_of(["driver", "currents_a", "Mbn0"], {}) == "a"
    assert compare.unit_of(["well", "area_um2"], {}) == "um2"
    assert compare.unit_of(["checks", "sweep", "ron_ohm", 3, 1], {}) == "ohm"
    assert compare.unit_of(["checks", "rows", 2, "ngspice"], {"quantity": "isolation_mid_ratio"}) == "ratio"
    assert compare.unit_of(["checks", "rows", 2, "equation"], {"quantity": "bandwidth_hz"}) == "hz"
    assert compare.unit_of(["checks", "rows", 2, "difference"], {"quantity": "bandwidth_hz"}) == "share"
    assert compare.unit_of(["points", "tt", "vdd"], {}) == "v"
    assert compare.unit_of(["points", "tt", "count"], {}) is None


def test_committed_file_agrees_with_itself(kit, committed):
    assert compare.compare(kit, committed, copy.deepcopy(committed)) == []


# ----------------------------------------------------------------------------
# Just past each tolerance, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("unit, value", [("v", 1.1), ("mv", 5.0), ("um", 166.0), ("um2", 236.0), ("a", 12e-6),
                                         ("ohm", 40.0), ("hz", 2e10), ("f", 2e-13), ("pct", 2.9), ("ratio", 0.0025),
                                         ("share", 0.8)])
def test_relative_tolerance_just_past(kit, unit, value):
    relative, _ = kit.SIZE["tolerances"][unit]
    key = f"x_{unit}" if unit != "share" else "driver_current_share"
    for factor, fails in ((1 + relative / 100 * 1.02, True), (1 + relative / 100 * 0.98, False)):
        assert differs(kit, {key: value}, {key: value * factor}) == fails


@pytest.mark.parametrize("unit, value", [("v", 0.0), ("mv", 0.0), ("db", 45.0), ("deg", 61.0), ("pct", 0.0),
                                         ("share", 0.0), ("ohm", 0.0)])
def test_floor_just_past(kit, unit, value):
    _, floor = kit.SIZE["tolerances"][unit]
    key = f"x_{unit}" if unit != "share" else "i_ls_sag"
    assert differs(kit, {key: value}, {key: value + floor * 1.02})
    assert not compare.compare(kit, {key: value}, {key: value + floor * 0.98})
    assert not compare.compare(kit, {key: value + floor * 0.98}, {key: value})


def test_offset_near_zero_holds_on_its_floor(kit):
    # 0.19 mV of follower offset: the old relative bar of 0.5% asked for 1 uV
    assert compare.compare(kit, {"offset_top_v": 0.000192}, {"offset_top_v": 0.000195}) == []
    assert compare.compare(kit, {"offset_top_v": 0.000192}, {"offset_top_v": 0.000212})


def test_counts_names_and_flags_compare_exactly(kit):
    assert differs(kit, {"fingers": 42}, {"fingers": 43})
    assert differs(kit, {"worst": "hv_hot"}, {"worst": "ss_hot"})
    assert differs(kit, {"h1": True}, {"h1": False})
    assert differs(kit, {"res": None}, {"res": "low"})
    assert differs(kit, {"x_um": [1.0, 2.0]}, {"x_um": [1.0]})


# ----------------------------------------------------------------------------
# Files that cannot be compared
# ----------------------------------------------------------------------------

def test_missing_key_cannot_be_compared(kit, committed):
    broken = copy.deepcopy(committed)
    del broken["series"]["needed_um"]
    for one, other in ((committed, broken), (broken, committed)):
        with pytest.raises(CompareError, match="needed_um"):
            compare.compare(kit, one, other)


def test_figure_without_unit_cannot_be_compared(kit):
    with pytest.raises(CompareError, match="without a unit"):
        compare.compare(kit, {"gain": 1.0}, {"gain": 1.1})


def test_table_against_number_cannot_be_compared(kit):
    with pytest.raises(CompareError):
        compare.compare(kit, {"series": {"width_um": 1.0}}, {"series": 1.0})


def test_command_exits_2_on_a_garbled_file_before_solving(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text("{not json")
    result = CliRunner().invoke(main, COMMAND + ["--against", str(path)])
    assert result.exit_code == 2
    assert "not readable JSON" in result.output
