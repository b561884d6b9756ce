# ============================================================================
# test_mc.py
# Runner of the mc pair bench
# ============================================================================

import numpy as np
import pytest

from grats import benches, figures
from grats.figures import FigureError
from sample_inputs import environ

MC_HEADER = ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n.option seed=7\n"
NOMINAL_HEADER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n.option seed=1\n"


def path_columns(vdd, rons, drive=1.07):
    """source, row, col, mid and drv1 of one path at 10%, 50% and 90% of vdd with the given Ron."""
    levels = np.array([vdd * step / 10 for step in benches.PAIR_STEPS])
    rons = np.asarray(rons, dtype=float)
    current = 0.010 / (50 + rons + 50)
    source = levels + 0.005
    row = source - current * 50
    col = row - current * rons
    mid = (row + col) / 2
    return [source, row, col, mid, mid + drive]


def write_points(folder, vdd, rons_a, rons_b, drive=1.07):
    columns = path_columns(vdd, rons_a, drive) + path_columns(vdd, rons_b, drive)
    rows = [" ".join(f"{0.0:.8e} {column[k]:.8e}" for column in columns) for k in range(len(benches.PAIR_STEPS))]
    (folder / "mc_points.txt").write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_pair_figures_against_hand_values(tmp_path, capsys):
    # 20.0 against 20.2 ohm is -0.2 / 20.1 = -0.995% of the mean
    write_points(tmp_path, 1.8, [20.0, 20.5, 21.0], [20.2, 20.5, 20.79])
    found = benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER))
    # wrdata's eight decimals leave about 1e-3 points at the top level
    assert found["pair_mismatch_10_pct"] == pytest.approx(-0.2 / 20.1 * 100, abs=2e-3)
    assert found["pair_mismatch_pct"] == pytest.approx(0.0, abs=2e-3)
    assert found["pair_mismatch_90_pct"] == pytest.approx(0.21 / 20.895 * 100, abs=2e-3)
    table = capsys.readouterr().out.splitlines()
    assert len(table) == 4 and "=" not in "".join(table) and "sample" in table[0]


def test_pair_figures_change_sign_with_the_order(tmp_path):
    write_points(tmp_path, 1.8, [20.0, 20.5, 21.0], [20.2, 20.4, 21.0])
    one = benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER))
    write_points(tmp_path, 1.8, [20.2, 20.4, 21.0], [20.0, 20.5, 21.0])
    other = benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER))
    for name in one:
        assert one[name] == pytest.approx(-other[name], abs=1e-6)
    assert one["pair_mismatch_10_pct"] < 0 < one["pair_mismatch_pct"]


def test_pair_difference_is_of_the_mean_not_of_one_path():
    assert figures.pair_difference_pct([30.0], [10.0])[0] == pytest.approx(100.0)
    assert figures.pair_difference_pct([10.0], [30.0])[0] == pytest.approx(-100.0)


@pytest.mark.parametrize("one, other", [([1.0, 2.0], [1.0]), ([], []), ([1.0], [0.0]), ([-1.0], [1.0])])
def test_pair_difference_of_unusable_paths_fails(one, other):
    with pytest.raises(FigureError):
        figures.pair_difference_pct(one, other)


@pytest.mark.parametrize("header", [NOMINAL_HEADER, MC_HEADER.replace("mismatch_factor=1", "mismatch_factor=0"), ""])
def test_sample_without_the_kit_mismatch_fails(tmp_path, header):
    write_points(tmp_path, 1.8, [20.0, 20.5, 21.0], [20.2, 20.5, 20.79])
    with pytest.raises(FigureError, match="mismatch"):
        benches.mc_compute(tmp_path, environ(tmp_path, header))


def test_pair_at_other_levels_fails(tmp_path):
    write_points(tmp_path, 1.8, [20.0, 20.5, 21.0], [20.2, 20.5, 20.79])
    with pytest.raises(FigureError, match="level"):
        benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER, vdd="1.62"))


def test_path_that_loses_current_fails(tmp_path):
    write_points(tmp_path, 1.8, [20.0, 20.5, 21.0], [20.2, 20.5, 20.79])
    rows = [line.split() for line in (tmp_path / "mc_points.txt").read_text().splitlines()]
    for row in rows:
        row[15] = f"{float(row[15]) - 2e-3:.8e}"      # column of cell b
    (tmp_path / "mc_points.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(FigureError, match="cell b"):
        benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER))


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0.9 " * 9 + "0 x\n" * 3, "0 0.9 " * 10 + "\n"])
def test_garbled_pair_points_fail(tmp_path, text):
    (tmp_path / "mc_points.txt").write_text(text)
    with pytest.raises(FigureError):
        benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER))


def test_missing_pair_points_fail(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        benches.mc_compute(tmp_path, environ(tmp_path, MC_HEADER))


# ----------------------------------------------------------------------------
# Agreement with the deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck, script, agree", [
    (0.5000, 0.5049, True), (0.5000, 0.5052, False), (0.5052, 0.5000, False),
    (-2.0, -2.019, True), (-2.0, -2.021, False), (-2.021, -2.0, False),
    (0.0100, 0.0119, True), (0.0100, 0.0121, False), (0.0121, 0.0100, False),
])
def test_pair_agreement_just_inside_and_past_the_tolerance(deck, script, agree):
    found = figures.disagreements({"pair_mismatch_pct": deck}, {"pair_mismatch_pct": script})
    assert (not found) == agree


# ----------------------------------------------------------------------------
# Include of the two cells
# ----------------------------------------------------------------------------

RUN = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
INSIDE = {"c": "xdut.xdriver_c", "mid": "xdut.mid", "vdd": "vdd"}


def test_pair_include_holds_two_cells_with_their_own_junctions():
    ports = ["row", "col", "en", "vdd", "vhv", "vss", "ibias"]
    text = benches.pair_include_text(RUN, "switch_cell", ports, "wells.spice", ["vdd", "vss"], INSIDE, 1e-6)
    lines = text.splitlines()
    assert "Xa rowa cola en vdd vhv vss iba switch_cell" in lines
    assert "Xb rowb colb en vdd vhv vss ibb switch_cell" in lines
    for copy in ("a", "b"):
        assert f"Vw_c_{copy} x{copy}.xdriver_c w_c_{copy} 0" in lines
        assert f"Vw_mid_{copy} x{copy}.mid w_mid_{copy} 0" in lines
        assert f"Vw_vdd_{copy} vdd w_vdd_{copy} 0" in lines
        assert f"Xwells_{copy} wvdd_{copy} wvss_{copy} switch_cell_wells" in lines
    assert ".param ibias = 1e-06" in lines
    assert not any("xdut" in line for line in lines)


def test_pair_include_refuses_an_inner_junction_without_a_node():
    ports = ["row", "col", "en", "vdd", "vhv", "vss", "ibias"]
    with pytest.raises(benches.BenchError, match="no node"):
        benches.pair_include_text(RUN, "switch_cell", ports, "wells.spice", ["vdd"], {"c": "c_somewhere"}, 1e-6)
