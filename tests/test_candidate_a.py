# ============================================================================
# test_candidate_a.py
# Candidate A costing: decks and the path sigma by hand
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

from grats import kits
from grats.sizes_file import load_sizes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import candidate_a as study  # noqa: E402


def test_path_sigma_by_hand():
    # 2.5% per 10 mV is 2.5 per volt; 3 and 4 mV in quadrature are 5 mV, 1.25% of Ron, with 0.1% of Ron beside it
    path, drive = study.path_pct(2.5, {"a": 3e-3, "b": 4e-3}, 0.001)
    assert drive == pytest.approx(5e-3)
    assert path == pytest.approx(math.hypot(1.25, 0.1))
    path, _ = study.path_pct(2.5, {"a": 4e-3, "b": 3e-3}, 0.001)
    assert path == pytest.approx(math.hypot(1.25, 0.1))


def test_element_sigma_against_the_kit_term():
    # the lvt term is added to delvto as it stands: 5.456 mV um over the root of the area
    assert study.device_sigma(study.ELEMENT, 16.0, 8.0, 1) == pytest.approx(5.456e-3 / math.sqrt(128), rel=1e-9)


def test_element_sits_in_a_well_on_its_own_source():
    kit = kits.load("sky130A")
    sizes = load_sizes("sky130A", study.SIZES)
    lines = study.stack_lines(kit, sizes, (16.0, 8.0))
    element = next(line for line in lines if line.startswith("Xe "))
    drain, gate, source, bulk = element.split()[1:5]
    assert drain == gate == "ka" and source == bulk == "km"
    replica = next(line for line in lines if line.startswith("Xr "))
    assert replica.split()[3:5] == ["c", "c"]


def test_a_missing_figure_fails():
    with pytest.raises(study.StudyError, match="not printed"):
        study.read_run("v_today_lo = 1.0\n")
