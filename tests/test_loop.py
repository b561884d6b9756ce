# ============================================================================
# test_loop.py
# Follower loop opened in the extracted switch cell
# ============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from grats import benches, kits
from grats.benches import BenchError
from grats.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
SIZES = json.loads((ROOT / "sizes" / "sky130A.json").read_text())
HV_P, HV_N = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"

# one finger of each opened device, a compensation device with its gate on c, and the nodes of the ports
EXTRACTED = f"""* switch_cell, extracted by Magic
.subckt switch_cell row col en vdd vhv vss ibias
X1 xdriver_tp__w_1t1 xdriver_c__w_2t1 xdriver_x1__a_3t1 xdriver_tp__w_1t2 {HV_P} w=5 l=2
X2 xdriver_tn__a_4t1 xdriver_c__w_2t2 xdriver_dc xdriver_tn__a_4t2 {HV_N} w=5 l=1
X3 vhv__label4xt1 xdriver_pbs__a_5t1 xdriver_tp vhv__label4xt2 {HV_P} w=16 l=4
X4 xdriver_tn xdriver_nbs__a_8t1 vss__label5xt1 vss__label5xt2 {HV_N} w=2 l=2
X5 xdriver_z__w_6t1 xdriver_c__w_2t3 xdriver_z__w_6t1 xdriver_z {HV_P} w=10 l=10
X6 xdriver_g mid xdriver_tp__w_1t3 xdriver_tp__w_1t4 {HV_P} w=5 l=2
Rw1 xdriver_c xdriver_c__w_2t1 5.0
Rw2 xdriver_c xdriver_c__w_2t2 5.0
Rw3 xdriver_c xdriver_c__w_2t3 5.0
Rw4 mid mid__w_7t1 3.0
.ends switch_cell
"""


@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130A")


def one_finger():
    sizes = copy.deepcopy(SIZES)
    for name in ("Mpc", "Mnc", "Mtp", "Mtn"):
        sizes["driver"]["devices"][name]["nf"] = 1
    return sizes


def devices_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


# ----------------------------------------------------------------------------
# Opening the netlist
# ----------------------------------------------------------------------------

def test_inputs_take_their_gates_from_fb(sky130):
    opened = devices_of(benches.open_loop(EXTRACTED, "switch_cell", sky130, one_finger()))
    assert opened["X1"][2] == "fb" and opened["X2"][2] == "fb"
    assert opened["X1"][1] == "xdriver_tp__w_1t1" and opened["X1"][3] == "xdriver_x1__a_3t1"


def test_tails_give_their_drains_in_either_order(sky130):
    opened = devices_of(benches.open_loop(EXTRACTED, "switch_cell", sky130, one_finger()))
    assert opened["X3"][1:5] == ["vhv__label4xt1", "xdriver_pbs__a_5t1", "tail_p", "vhv__label4xt2"]
    assert opened["X4"][1:5] == ["tail_n", "xdriver_nbs__a_8t1", "vss__label5xt1", "vss__label5xt2"]


def test_other_devices_on_c_stay(sky130):
    opened = devices_of(benches.open_loop(EXTRACTED, "switch_cell", sky130, one_finger()))
    closed = devices_of(EXTRACTED)
    assert opened["X5"] == closed["X5"] and opened["X6"] == closed["X6"]


def test_opened_cell_adds_its_ports(sky130):
    text = benches.open_loop(EXTRACTED, "switch_cell", sky130, one_finger())
    header = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert header == [".subckt switch_cell_open row col en vdd vhv vss ibias xdriver_c fb mid xdriver_tp tail_p "
                      "xdriver_tn tail_n"]
    assert text.rstrip().endswith(".ends switch_cell_open")


def test_finger_count_other_than_the_sizes_fails(sky130):
    sizes = one_finger()
    sizes["driver"]["devices"]["Mnc"]["nf"] = 2
    with pytest.raises(BenchError, match="Mnc is 1 devices"):
        benches.open_loop(EXTRACTED, "switch_cell", sky130, sizes)


def test_missing_port_node_fails(sky130):
    text = EXTRACTED.replace("X4 xdriver_tn ", "X4 xdriver_tn__a_4t3 ")
    with pytest.raises(BenchError, match="no node xdriver_tn"):
        benches.open_loop(text, "switch_cell", sky130, one_finger())


def test_node_already_named_fb_fails(sky130):
    text = EXTRACTED.replace("Rw4 mid mid__w_7t1", "Rw4 mid fb")
    with pytest.raises(BenchError, match="already names a node fb"):
        benches.open_loop(text, "switch_cell", sky130, one_finger())


@pytest.mark.parametrize("text", ["", "* nothing\n", EXTRACTED.replace(".ends switch_cell", ""),
                                  EXTRACTED + EXTRACTED])
def test_netlist_without_one_cell_fails(sky130, text):
    with pytest.raises(BenchError, match="no single subcircuit"):
        benches.open_loop(text, "switch_cell", sky130, one_finger())


# ----------------------------------------------------------------------------
# Figures of one level
# ----------------------------------------------------------------------------

def ideal_columns(frequency, loop):
    """Both copies and the closed one at an ideal break, where fb takes no current."""
    fb_a = 1 / (1 + loop)
    c_a = -loop * fb_a
    zero, one = np.zeros_like(loop), np.ones_like(loop)
    c_c = loop / (1 + loop)
    return [c_a, fb_a, zero, one * 0.3, one, c_c, one]


def two_poles(frequency, gain_db=80.0, first=100.0, second=2e6):
    s = 1j * frequency
    return 10 ** (gain_db / 20) / ((1 + s / first) * (1 + s / second))


def hand_two_poles(gain_db=80.0, first=100.0, second=2e6):
    """Crossover and phase margin of the two-pole loop, solved on a fine grid."""
    grid = np.logspace(3, 8, 500001)
    magnitude = np.abs(two_poles(grid, gain_db, first, second))
    unity = grid[np.argmin(np.abs(magnitude - 1))]
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def test_level_against_hand_two_poles():
    frequency = np.logspace(0, 9, 181)
    found = benches.loop_level(frequency, ideal_columns(frequency, two_poles(frequency)))
    unity, margin = hand_two_poles()
    assert found["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert found["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["tian_margin_deg"] == pytest.approx(found["phase_margin_deg"], abs=1e-6)
    assert found["closed_miss_db"] == pytest.approx(found["predicted_miss_db"], abs=1e-6)


def test_second_pole_lower_gives_less_margin():
    frequency = np.logspace(0, 9, 181)
    near = benches.loop_level(frequency, ideal_columns(frequency, two_poles(frequency, second=1e6)))
    far = benches.loop_level(frequency, ideal_columns(frequency, two_poles(frequency, second=4e6)))
    assert near["phase_margin_deg"] < far["phase_margin_deg"] - 10


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(FigureError, match="never crosses"):
        benches.loop_level(frequency, ideal_columns(frequency, two_poles(frequency, gain_db=-3.0)))


def test_loop_over_0_db_to_the_sweep_end_claims_no_margin():
    # a floor of +2 dB above the second pole, as a Miller capacitor at a hundredth of its size leaves
    frequency = np.logspace(0, 9, 181)
    loop = two_poles(frequency) + 10 ** (2 / 20)
    found = benches.loop_level(frequency, ideal_columns(frequency, loop))
    assert found["phase_margin_deg"] == benches.NO_MARGIN_DEG
    assert found["unity_hz"] == frequency[-1]


def test_sweep_not_from_1_hz_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(FigureError, match="not 1 Hz"):
        benches.loop_level(frequency, ideal_columns(frequency, two_poles(frequency)))


@pytest.mark.parametrize("values, expected", [([1.0, -1.0], 1.5), ([-1.0, 1.0], 1.5), ([0.5, 0.25], None),
                                              ([2.0, 0.0, -1.0], 2.0)])
def test_crossing(values, expected):
    assert benches.crossing(np.array([1.0, 2.0, 3.0][:len(values)]), np.array(values)) == expected


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def shares(count):
    """PMOS tail falling and NMOS tail rising between 0.5 and 1.0 V over the sweep."""
    sweep = 1.8 * (0.1 + 0.8 * np.arange(count) / (count - 1))
    return sweep, np.clip((sweep - 0.5) / 0.5, 0, 1)


def write_run(folder, gains, margins_second=None, sweep_gain=None):
    """wrdata files of nine levels of the ideal two-pole loop, the DC sweep and its hand-over points."""
    frequency = np.logspace(0, 9, 181)
    with open(folder / "loop_ac.txt", "w") as out:
        for k, gain in enumerate(gains):
            second = 2e6 if margins_second is None else margins_second[k]
            columns = ideal_columns(frequency, two_poles(frequency, gain, second=second))
            for row, f in enumerate(frequency):
                out.write(" ".join(f"{f:.8e} {value[row].real:.8e} {value[row].imag:.8e}"
                                   for value in columns) + "\n")
    sweep, share = shares(benches.SWEEP_POINTS)
    with open(folder / "sweep_op.txt", "w") as out:
        for level, part in zip(sweep, share):
            out.write(f" {level:.8e} {level:.8e} {level:.8e} {4e-6 * (1 - part):.6e} {level:.8e} "
                      f"{4e-6 * part:.6e}\n")
    gains_sweep = sweep_gain if sweep_gain is not None else [90.0] * benches.SWEEP_POINTS
    with open(folder / "sweep_ac.txt", "w") as out:
        for gain, part in zip(gains_sweep, share):
            if 0.05 < part < 0.95:
                loop = 10 ** (gain / 20)
                fb = 1 / (1 + loop)
                out.write(f" 1 {-loop * fb:.10e} 0 1 {fb:.10e} 0\n")


def compute(folder):
    return benches.loop_compute(folder, {}, 3.3, vdd=1.8)


def test_run_takes_the_least_gain_over_the_levels(tmp_path):
    write_run(tmp_path, [80, 70, 80, 80, 80, 80, 80, 80, 80])
    assert compute(tmp_path)["loop_gain_db"] == pytest.approx(70, abs=0.01)


@pytest.mark.parametrize("point, gain, least, handover", [(10, 60.0, 60.0, 60.0), (0, 55.0, 80.0, 90.0)])
def test_sweep_gain_counts_only_in_the_hand_over(tmp_path, point, gain, least, handover):
    """Point 10 lies in the hand-over and point 0 outside it, where the levels give the least gain."""
    sweep = [90.0] * benches.SWEEP_POINTS
    sweep[point] = gain
    write_run(tmp_path, [80] * 9, sweep_gain=sweep)
    found = compute(tmp_path)
    assert found["loop_gain_db"] == pytest.approx(least, abs=0.01)
    assert found["handover_gain_db"] == pytest.approx(handover, abs=0.01)


def test_run_takes_the_least_margin_in_either_order(tmp_path):
    seconds = [2e6] * 9
    seconds[2] = 1e6
    write_run(tmp_path, [80] * 9, margins_second=seconds)
    low = compute(tmp_path)["phase_margin_deg"]
    seconds = [1e6] + [2e6] * 8
    write_run(tmp_path, [80] * 9, margins_second=seconds)
    assert compute(tmp_path)["phase_margin_deg"] == pytest.approx(low, abs=0.01)
    write_run(tmp_path, [80] * 9)
    assert compute(tmp_path)["phase_margin_deg"] > low + 5


def test_hand_over_points_other_than_the_tails_fail(tmp_path):
    write_run(tmp_path, [80] * 9)
    lines = (tmp_path / "sweep_ac.txt").read_text().splitlines()
    (tmp_path / "sweep_ac.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FigureError, match="expected"):
        compute(tmp_path)


def test_sweep_off_its_levels_fails(tmp_path):
    write_run(tmp_path, [80] * 9)
    with pytest.raises(FigureError, match="10% to 90%"):
        benches.loop_compute(tmp_path, {}, 3.3, vdd=1.62)


def closed_copy_off_by(folder, factor):
    """The closed copy's c, real part, scaled in every row."""
    lines = (folder / "loop_ac.txt").read_text().splitlines()
    changed = []
    for line in lines:
        words = line.split()
        words[16] = f"{float(words[16]) * factor:.8e}"
        changed.append(" ".join(words))
    (folder / "loop_ac.txt").write_text("\n".join(changed) + "\n")


def test_openings_that_disagree_fail(tmp_path):
    write_run(tmp_path, [80] * 9)
    closed_copy_off_by(tmp_path, 1.3)
    with pytest.raises(FigureError, match="disagree"):
        compute(tmp_path)


@pytest.mark.parametrize("name", ["loop_ac.txt", "sweep_op.txt", "sweep_ac.txt"])
def test_missing_or_garbled_file_fails(tmp_path, name):
    write_run(tmp_path, [80] * 9)
    (tmp_path / name).unlink()
    with pytest.raises(FigureError, match="missing"):
        compute(tmp_path)
    write_run(tmp_path, [80] * 9)
    with open(tmp_path / name, "a") as out:
        out.write(" 1 2 x\n")
    with pytest.raises(FigureError):
        compute(tmp_path)


def test_missing_vdd_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [80] * 9)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(FigureError, match="SIGNOFF_VDD"):
        benches.loop_compute(tmp_path, {}, 3.3)


def test_levels_on_other_grids_fail(tmp_path):
    write_run(tmp_path, [80] * 9)
    lines = (tmp_path / "loop_ac.txt").read_text().splitlines()
    del lines[5]
    (tmp_path / "loop_ac.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="not nine sweeps|another frequency grid"):
        compute(tmp_path)


@pytest.mark.parametrize("second, compared", [(2.5e5, False), (3e5, True)])
def test_openings_compared_only_with_margin(tmp_path, second, compared):
    """A second pole at 250 kHz leaves 28.1 degrees, at 300 kHz 30.6."""
    write_run(tmp_path, [80] * 9, margins_second=[second] * 9)
    margin = benches.loop_level(np.logspace(0, 9, 181), ideal_columns(np.logspace(0, 9, 181),
                                two_poles(np.logspace(0, 9, 181), second=second)))["phase_margin_deg"]
    assert (margin >= benches.MARGIN_COMPARED_DEG) == compared
    closed_copy_off_by(tmp_path, 1.3)
    if compared:
        with pytest.raises(FigureError, match="disagree"):
            compute(tmp_path)
    else:
        assert compute(tmp_path)["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
