# ============================================================================
# test_figures.py
# Bench figures and the agreement of deck and script
# ============================================================================

import numpy as np
import pytest

from grats import figures
from grats.figures import FigureError, disagreements


# ----------------------------------------------------------------------------
# agreement check
# ----------------------------------------------------------------------------

def test_agreeing_figures_pass():
    deck = {"ron_max_ohm": 40.0, "isolation_db": 60.0, "state_ok": 1.0, "bw_lower_bound": 0.0}
    script = {"ron_max_ohm": 40.39, "isolation_db": 60.49, "state_ok": 1.0, "bw_lower_bound": 0.0}
    assert disagreements(deck, script) == []


@pytest.mark.parametrize("script_value", [40.41, 39.59])
def test_relative_just_past_tolerance_fails_both_ways(script_value):
    assert disagreements({"ron_max_ohm": 40.0}, {"ron_max_ohm": script_value})
    assert disagreements({"ron_max_ohm": script_value}, {"ron_max_ohm": 40.0})


@pytest.mark.parametrize("script_value", [60.51, 59.49])
def test_decibels_just_past_tolerance_fail_both_ways(script_value):
    assert disagreements({"isolation_db": 60.0}, {"isolation_db": script_value})
    assert disagreements({"isolation_db": script_value}, {"isolation_db": 60.0})


@pytest.mark.parametrize("script_value", [60.49, 59.51])
def test_decibels_just_inside_tolerance_pass(script_value):
    assert not disagreements({"isolation_db": 60.0}, {"isolation_db": script_value})


@pytest.mark.parametrize("one, other, fails", [(0.0, 0.0099, False), (0.0, 0.0101, True),
                                               (0.0101, 0.0, True), (2.0, 2.0199, False), (2.0, 2.021, True)])
def test_flatness_floor_of_a_hundredth_of_a_point(one, other, fails):
    assert bool(disagreements({"flatness_pct": one}, {"flatness_pct": other})) == fails


def test_lower_bound_must_agree():
    deck = {"bw_mhz": 50000.0, "bw_lower_bound": 1.0}
    assert disagreements(deck, {"bw_mhz": 50000.0, "bw_lower_bound": 0.0})
    assert disagreements({"bw_mhz": 50000.0, "bw_lower_bound": 0.0}, deck)


def test_missing_or_odd_figure_fails():
    assert disagreements({"ron_max_ohm": 40.0}, {})
    assert disagreements({}, {"ron_max_ohm": 40.0})
    assert disagreements({"ron_max_ohm": float("nan")}, {"ron_max_ohm": float("nan")})
    assert disagreements({"state_ok": 1.0}, {"state_ok": 0.0})


# ----------------------------------------------------------------------------
# bandwidth
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(6, np.log10(50e9), 95)


def single_pole(f3db):
    return 20 * np.log10(1 / np.abs(1 + 1j * FREQUENCY / f3db))


def test_bandwidth_of_a_single_pole():
    width, lower = figures.bandwidth(FREQUENCY, single_pole(2e9))
    assert not lower
    assert width == pytest.approx(2000, rel=0.02)


def test_no_crossing_gives_labelled_sweep_end():
    width, lower = figures.bandwidth(FREQUENCY, single_pole(1e12))
    assert lower
    assert width == pytest.approx(50000)


def test_crossing_at_first_point():
    gain = np.full(len(FREQUENCY), -10.0)
    gain[0] = 0.0
    width, lower = figures.bandwidth(FREQUENCY, gain)
    assert not lower
    assert FREQUENCY[0] / 1e6 < width < FREQUENCY[1] / 1e6
    log_f = np.log10(FREQUENCY[0]) + 0.3 * (np.log10(FREQUENCY[1]) - np.log10(FREQUENCY[0]))
    assert width == pytest.approx(10 ** log_f / 1e6)


def test_falling_sweep_is_refused():
    with pytest.raises(FigureError):
        figures.bandwidth(FREQUENCY[::-1], single_pole(2e9))


# ----------------------------------------------------------------------------
# ron figures, worst and least in both orders
# ----------------------------------------------------------------------------

def ron_points(rons, level=0.9, current=0.001):
    rons = np.array(rons, dtype=float)
    row = np.full(len(rons), level)
    source = row + current * figures.Z0
    col = row - current * rons
    mid = (row + col) / 2
    return source, row, col, mid, mid + 1.3


@pytest.mark.parametrize("rons", [[30.0, 33.0], [33.0, 30.0]])
def test_ron_max_and_flatness_either_order(rons):
    result = figures.ron_figures(*ron_points(rons))
    assert result["ron_max_ohm"] == pytest.approx(33.0)
    assert result["flatness_pct"] == pytest.approx(10.0)
    assert result["state_ok"] == 1.0


def test_state_ok_counts_a_low_drive():
    source, row, col, mid, drive = ron_points([30.0, 31.0])
    drive[1] = mid[1] + 0.4
    assert figures.ron_figures(source, row, col, mid, drive)["state_ok"] == 0.0


@pytest.mark.parametrize("lost, fails", [(0.0095, False), (0.0105, True), (-0.0095, False), (-0.0105, True)])
def test_current_lost_between_source_and_load(lost, fails):
    source, row, col, mid, drive = ron_points([30.0, 31.0, 32.0])
    load = col - 0.001 * figures.Z0
    load[1] = col[1] - 0.001 * (1 - lost) * figures.Z0
    if fails:
        with pytest.raises(FigureError, match="level 2"):
            figures.ron_figures(source, row, col, mid, drive, load=load)
    else:
        assert figures.ron_figures(source, row, col, mid, drive, load=load)["ron_max_ohm"] == pytest.approx(32.0)


def test_reversed_current_is_refused():
    source, row, col, mid, drive = ron_points([30.0, 31.0])
    with pytest.raises(FigureError):
        figures.ron_figures(row - 0.05, row, col, mid, drive)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(FigureError):
        figures.read_wrdata(tmp_path / "none.txt", 5)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3 4 x 6 7 8 9 10\n", "1 2 3 4 5 6 7 8 9 nan\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "ron_points.txt"
    path.write_text(text)
    with pytest.raises(FigureError):
        figures.read_wrdata(path, 5)


def test_wrdata_short_file_fails(tmp_path):
    path = tmp_path / "ron_points.txt"
    path.write_text("0 1 0 2 0 3 0 4 0 5\n")
    assert figures.read_wrdata(path, 5)[1][4][0] == 5.0
    with pytest.raises(FigureError):
        figures.read_wrdata(path, 5, rows=9)


def test_wrdata_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 0.5 0.1 1e6 0.25 -0.1 1e6 0.1 0\n2e6 0.5 0.2 2e6 0.25 -0.2 2e6 0.1 0\n")
    scale, (row, col, mid) = figures.read_wrdata(path, 3, complex_values=True)
    assert list(scale) == [1e6, 2e6]
    assert col[1] == 0.25 - 0.2j


def test_run_log_without_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ron_max_ohm = 31.9\n")
    with pytest.raises(FigureError):
        figures.deck_values(log, ["ron_max_ohm", "flatness_pct"])
    with pytest.raises(FigureError):
        figures.deck_values(tmp_path / "missing.log", ["ron_max_ohm"])


# ----------------------------------------------------------------------------
# S-parameters of a known two-port
# ----------------------------------------------------------------------------

def test_s_matrix_of_a_series_resistor():
    # port 1 driven through 50 ohm into R in series with the 50 ohm port 2
    resistance = 30.0
    current = 1 / (100 + resistance)
    row, col = 1 - 50 * current, 50 * current
    frequency = np.array([1e6, 1e8])
    runs = [[np.full(2, row), np.full(2, col)], [np.full(2, col), np.full(2, row)]]
    s = figures.s_matrix(runs)
    assert s[0, 1, 0] == pytest.approx(2 * 50 / (100 + resistance))
    assert s[0, 0, 0] == pytest.approx(resistance / (100 + resistance))
    assert s[0, 0, 1] == pytest.approx(s[0, 1, 0])
    assert figures.at_frequency(frequency, np.array([0.0, 10.0]), 5.05e7) == pytest.approx(5.0)
    with pytest.raises(FigureError):
        figures.at_frequency(frequency, np.array([0.0, 10.0]), 2e8)


# ----------------------------------------------------------------------------
# post script body
# ----------------------------------------------------------------------------

def write_ron_run(folder, rons, printed):
    source, row, col, mid, drive = ron_points(rons)
    lines = [" ".join(f"0 {value:.9e}" for value in values) for values in zip(source, row, col, mid, drive)]
    (folder / "ron_points.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))


def ron_compute(folder):
    _, columns = figures.read_wrdata(folder / "ron_points.txt", 5, rows=9)
    return figures.ron_figures(*columns)


NAMES = ["ron_max_ohm", "flatness_pct", "state_ok"]


def test_post_agrees_and_disagrees(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rons = [30.0 + k for k in range(9)]
    write_ron_run(tmp_path, rons, {"ron_max_ohm": 38.0, "flatness_pct": 26.6667, "state_ok": 1})
    assert figures.post("ron_post", NAMES, ron_compute) == 0
    assert "ron_max_ohm = 38" in capsys.readouterr().out
    write_ron_run(tmp_path, rons, {"ron_max_ohm": 38.5, "flatness_pct": 26.6667, "state_ok": 1})
    assert figures.post("ron_post", NAMES, ron_compute) == 1


def test_post_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.post("ron_post", NAMES, ron_compute) == 1
    write_ron_run(tmp_path, [30.0] * 9, {"ron_max_ohm": 30.0})
    assert figures.post("ron_post", NAMES, ron_compute) == 1


# ----------------------------------------------------------------------------
# drive bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_drive_takes_the_largest_current_either_order(order):
    on = np.array([20e-6, 20.5e-6, 19e-6])[::order]
    off = np.array([1e-9, 3e-9, 2e-9])[::order]
    found = figures.drive_figures(on, off, 1e-6)
    assert found["idrv_ua"] == pytest.approx(21.5)
    assert found["ioff_na"] == pytest.approx(3.0)


def test_drive_without_on_current_is_refused():
    with pytest.raises(FigureError):
        figures.drive_figures(np.array([20e-6, 0.0]), np.array([1e-9, 1e-9]), 1e-6)


# ----------------------------------------------------------------------------
# ac current conservation
# ----------------------------------------------------------------------------

def conserved_runs(share_1=1.0, share_2=1.0):
    """Both ON runs of a lossless 10 ohm path, the far port taking the given share of the current."""
    given = 1 / (100 + 10)
    near = np.array([1 - 50 * given, 0.5])
    runs = []
    for share in (share_1, share_2):
        far = np.array([50 * given * share, 0.2])
        runs.append([near, far, far] if len(runs) == 0 else [far, near, far])
    return runs


@pytest.mark.parametrize("share_1, share_2", [(1.0, 1.0), (0.991, 1.0), (1.0, 1.009)])
def test_ac_current_conserved_within_the_limit(share_1, share_2):
    figures.ac_conservation(conserved_runs(share_1, share_2))


@pytest.mark.parametrize("share_1, share_2", [(0.989, 1.0), (1.0, 1.011), (1.011, 1.0), (1.0, 0.989)])
def test_ac_current_lost_just_past_the_limit_fails(share_1, share_2):
    with pytest.raises(FigureError, match="lowest frequency"):
        figures.ac_conservation(conserved_runs(share_1, share_2))


def test_ac_run_with_no_current_fails():
    runs = conserved_runs()
    runs[0][0] = np.array([1.0, 1.0])
    with pytest.raises(FigureError):
        figures.ac_conservation(runs)
