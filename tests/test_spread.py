# ============================================================================
# test_spread.py
# Driver mismatch: spread bench, linearised sigma, record
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from grats import benches, figures, spread
from grats.figures import FigureError
from grats.size import load_sizes
from grats.spread import SpreadError
from sample_inputs import environ

ROOT = Path(__file__).resolve().parents[1]
FET = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
MC_HEADER = ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n.option seed=7\n"
NOMINAL_HEADER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n.option seed=1\n"
SIGMA = {"offset_10_mv": 3.0, "offset_mv": 2.5, "offset_90_mv": 2.6, "v_ls_10_mv": 6.0, "v_ls_mv": 6.1,
         "v_ls_90_mv": 6.2}


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

def test_kit_coefficients_of_the_driver_models():
    assert spread.kit_coefficient("sky130_fd_pr__nfet_g5v0d10v5") == 8.2e-3
    assert spread.kit_coefficient("sky130_fd_pr__pfet_g5v0d10v5") == 12.0e-3
    assert spread.kit_coefficient("sky130_fd_pr__nfet_01v8") == 3.356e-3


def test_geometry_factor_against_hand_values():
    # the 1.8 V NMOS scales its random term with L and W, the 5 V devices add it as it stands
    hand = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 80 + 0.965) * (0.001 * 56 / 12 + 0.999)
    assert spread.geometry_factor("sky130_fd_pr__nfet_01v8", 0.15, 80) == pytest.approx(hand, rel=1e-12)
    assert spread.geometry_factor("sky130_fd_pr__nfet_g5v0d10v5", 2, 10) == 1.0
    assert spread.geometry_factor("sky130_fd_pr__pfet_g5v0d10v5", 2, 20) == 1.0


def test_sigma_as_drawn_against_hand_values():
    from grats.model import Device, Net

    # 42 fingers of 5 um: each finger drawn alone and scaled at 5 um, so the device's sigma is c g(5 um) / sqrt(W L)
    net = Net("x")
    replica = Device("Mrep1", "sky130_fd_pr__nfet_01v8", net, net, net, net, 210.0, 0.15, 42)
    finger = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 0.75 + 0.999)
    whole = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 210 + 0.965) * (0.001 * 56 / 31.5 + 0.999)
    sigma = spread.kit_sigmas([replica])["Mrep1"]
    assert sigma == pytest.approx(3.356e-3 * finger / (0.15 * 210) ** 0.5, rel=1e-12)
    assert sigma == pytest.approx(0.9235e-3, rel=1e-3)
    assert spread.draw_ratio(replica) == pytest.approx(finger / whole, rel=1e-12)
    assert spread.draw_ratio(replica) > 1.12
    # a 5 V device adds its draw as it stands, so its fingers change nothing
    mirror = Device("Mils", "sky130_fd_pr__pfet_g5v0d10v5", net, net, net, net, 576.0, 12.0, 24)
    assert spread.draw_ratio(mirror) == 1.0


def test_drawn_copy_changes_only_the_random_term():
    model = "sky130_fd_pr__nfet_g5v0d10v5"
    kit_lines = spread.kit_subckt(model).splitlines()
    drawn = spread.drawn_subckt(model)
    changed = [(one, other) for one, other in zip(kit_lines, drawn) if one != other]
    assert len(drawn) == len(kit_lines) and len(changed) == 3
    assert drawn[0].endswith("mult=1 draw=0") and drawn[-1] == f".ends {model}__drawn"
    assert "*mismatch_factor*draw/sqrt(l*w*mult)" in changed[1][1]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,2.0,1)/sqrt(l*w*mult)}"),
    lambda text: text.replace("+ delvto = {", "+ delvto = {AGAUSS(0,1.0,1)+"),
    lambda text: text.replace(".subckt  sky130_fd_pr__nfet_g5v0d10v5 ", ".subckt  other "),
], ids=["other_draw", "second_draw", "no_subckt"])
def test_kit_text_unlike_the_expected_fails(change):
    import os

    text = Path(os.path.expandvars(FET)).read_text()
    with pytest.raises(SpreadError):
        spread.drawn_subckt("sky130_fd_pr__nfet_g5v0d10v5", change(text))


@pytest.mark.parametrize("text", ["", "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = x\n",
                                  "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 0\n"])
def test_garbled_kit_coefficient_fails(text):
    with pytest.raises(SpreadError):
        spread.kit_coefficient("sky130_fd_pr__nfet_01v8", text)


# ----------------------------------------------------------------------------
# Runner of the spread bench
# ----------------------------------------------------------------------------

def write_points(folder, vdd, offsets, shifts):
    levels = [vdd * step / 10 for step in benches.SPREAD_STEPS]
    rows = []
    for level, offset, shift in zip(levels, offsets, shifts):
        mid = level - 1e-6
        values = [level + 0.005, mid, mid + offset * 1e-3, mid + offset * 1e-3 + shift * 1e-3]
        rows.append(" ".join(f"{0.0:.8e} {value:.8e}" for value in values))
    (folder / "spread_points.txt").write_text("\n".join(rows) + "\n")


def test_spread_figures_from_wrdata(tmp_path, capsys):
    write_points(tmp_path, 1.8, [0.5, -1.25, 2.0], [1071.0, 1070.0, 1069.0])
    found = benches.spread_compute(tmp_path, environ(tmp_path, MC_HEADER))
    assert found["offset_mv"] == pytest.approx(-1.25, abs=1e-4)
    assert found["offset_90_mv"] == pytest.approx(2.0, abs=1e-4)
    assert found["v_ls_10_mv"] == pytest.approx(1071.0, abs=1e-4)
    table = capsys.readouterr().out.splitlines()
    assert len(table) == 4 and "=" not in "".join(table) and table[0].endswith("sample")


@pytest.mark.parametrize("header", [NOMINAL_HEADER, MC_HEADER.replace("mismatch_factor=1", "mismatch_factor=0"), ""])
def test_sample_without_the_kit_mismatch_fails(tmp_path, header):
    write_points(tmp_path, 1.8, [0.5, -1.25, 2.0], [1071.0, 1070.0, 1069.0])
    with pytest.raises(FigureError, match="mismatch"):
        benches.spread_compute(tmp_path, environ(tmp_path, header))
    assert benches.spread_compute(tmp_path, environ(tmp_path, header, seed=""))["offset_mv"] < 0


def test_sample_with_unreadable_header_fails(tmp_path):
    write_points(tmp_path, 1.8, [0.5, -1.25, 2.0], [1071.0, 1070.0, 1069.0])
    env = environ(tmp_path, MC_HEADER)
    env["SIGNOFF_HEADER"] = str(tmp_path / "none.spice")
    with pytest.raises(FigureError, match="header"):
        benches.spread_compute(tmp_path, env)


def test_spread_at_other_levels_fails(tmp_path):
    write_points(tmp_path, 1.8, [0.5, -1.25, 2.0], [1071.0, 1070.0, 1069.0])
    with pytest.raises(FigureError, match="level"):
        benches.spread_compute(tmp_path, environ(tmp_path, MC_HEADER, vdd="1.62"))


@pytest.mark.parametrize("text", ["", "1 2 3\n", "0 0.9 0 0.9 0 0.9 0 x\n" * 3])
def test_garbled_spread_points_fail(tmp_path, text):
    (tmp_path / "spread_points.txt").write_text(text)
    with pytest.raises(FigureError):
        benches.spread_compute(tmp_path, environ(tmp_path, MC_HEADER))


SPREAD = {"offset_10_mv": 0.5, "offset_mv": -1.25, "offset_90_mv": 2.0, "v_ls_10_mv": 1071.0, "v_ls_mv": 1070.0,
          "v_ls_90_mv": 1069.0}


@pytest.mark.parametrize("name, value", [("offset_mv", -1.25 * 1.0102), ("offset_90_mv", 2.0 / 1.0102),
                                         ("v_ls_mv", 1070.0 * 1.0102), ("offset_10_mv", 0.5 + 0.0051)])
def test_spread_disagreement_just_past_tolerance_fails(tmp_path, name, value):
    def post(deck, script):
        (tmp_path / "ngspice.log").write_text("".join(f"{key} = {number:.9g}\n" for key, number in deck.items()))
        return figures.post("spread", benches.NAMES["spread"], lambda folder: dict(script), folder=tmp_path,
                            log="ngspice.log")

    assert post(SPREAD, SPREAD) == 0
    assert post(SPREAD, dict(SPREAD, **{name: value})) == 1
    assert post(dict(SPREAD, **{name: value}), SPREAD) == 1


def test_offset_near_zero_agrees_within_wrdata_digits(tmp_path):
    (tmp_path / "ngspice.log").write_text("".join(f"{key} = {value:.9g}\n" for key, value in
                                                  dict(SPREAD, offset_mv=2e-6).items()))
    assert figures.post("spread", benches.NAMES["spread"], lambda folder: dict(SPREAD, offset_mv=-3e-6),
                        folder=tmp_path, log="ngspice.log") == 0


# ----------------------------------------------------------------------------
# Monte Carlo record
# ----------------------------------------------------------------------------

def signoff_folder(tmp_path, samples, judged=None):
    for k, sample in enumerate(samples, 1):
        run = tmp_path / "spec" / "spread" / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "command.log").write_text("spread: drv1 from the cell's own driver\n"
                                         + "".join(f"{name} = {value:.6g}\n" for name, value in sample.items()))
    judged = judged or {name: spread.sample_sigma([sample[name] for sample in samples])
                        for name in ("offset_mv", "v_ls_mv")}
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"follower_offset_sigma,\"tt, sigma of 30 samples\",{judged['offset_mv']!r},mV,layout\n"
        f"v_ls_sigma,\"tt, sigma of 30 samples\",{judged['v_ls_mv']!r},mV,layout\n")
    return tmp_path


def drawn_samples(count=30, seed=3):
    draws = np.random.default_rng(seed).normal(size=(count, 2))
    return [{"offset_10_mv": 3 * a, "offset_mv": 3 * a, "offset_90_mv": 3 * a + b, "v_ls_10_mv": 1070 + 6 * b,
             "v_ls_mv": 1069 + 6 * b, "v_ls_90_mv": 1068 + 6 * b} for a, b in draws]


def test_record_of_a_signoff_run(tmp_path):
    samples = drawn_samples()
    data = spread.record(signoff_folder(tmp_path, samples))
    assert len(data["samples"]) == 30 and data["generated"].startswith("Generated by")
    hand = float(np.std([float(f"{sample['offset_mv']:.6g}") for sample in samples], ddof=1))
    assert data["sigma"]["offset_mv"] == pytest.approx(hand, rel=1e-12)


def test_record_of_samples_without_mismatch_fails(tmp_path):
    # mismatch that was not applied leaves every sample the nominal cell
    samples = [drawn_samples()[0]] * 30
    with pytest.raises(SpreadError, match="samples differ"):
        spread.record(signoff_folder(tmp_path, samples, judged={"offset_mv": 0.0, "v_ls_mv": 0.0}))


def test_record_that_signoff_judged_otherwise_fails(tmp_path):
    samples = drawn_samples()
    judged = {"offset_mv": spread.sample_sigma([sample["offset_mv"] for sample in samples]) * 1.001,
              "v_ls_mv": spread.sample_sigma([sample["v_ls_mv"] for sample in samples])}
    with pytest.raises(SpreadError, match="judged"):
        spread.record(signoff_folder(tmp_path, samples, judged))


def test_record_with_a_sample_short_fails(tmp_path):
    with pytest.raises(SpreadError, match="29 samples"):
        spread.record(signoff_folder(tmp_path, drawn_samples(29)))


def write_record(path, change=None, text=None):
    data = {"generated": "test", "samples": [{}] * 30, "sigma": dict(SIGMA)}
    if change:
        change(data)
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text if text is not None else json.dumps(data))
    return path


@pytest.mark.parametrize("change, text", [
    (None, ""), (None, "{\"sigma\": "), (None, b"\xff\xfe{"),
    (lambda data: data["sigma"].pop("v_ls_mv"), None),
    (lambda data: data["sigma"].update(offset_mv="wide"), None),
    (lambda data: data["sigma"].update(offset_mv=0.0), None),
    (lambda data: data["sigma"].update(v_ls_mv=math.nan), None),
    (lambda data: data.update(samples=[{}] * 29), None),
], ids=["empty", "cut", "bytes", "missing_figure", "word", "zero", "nan", "short"])
def test_garbled_record_fails(tmp_path, change, text):
    assert spread.read_record(write_record(tmp_path / "good.json")) == SIGMA
    with pytest.raises(SpreadError):
        spread.read_record(write_record(tmp_path / "record.json", change, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(SpreadError):
        spread.read_record(tmp_path / "none.json")


# ----------------------------------------------------------------------------
# Agreement of the two sigmas
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [1.3501, 1 - 0.3501, 2.0, 0.5])
def test_sigma_just_past_tolerance_fails(factor):
    assert spread.disagreements(SIGMA, SIGMA) == []
    assert spread.disagreements({name: value * 1.3499 for name, value in SIGMA.items()}, SIGMA) == []
    assert spread.disagreements({name: value * (1 - 0.3499) for name, value in SIGMA.items()}, SIGMA) == []
    found = spread.disagreements(dict(SIGMA, offset_mv=SIGMA["offset_mv"] * factor), SIGMA)
    assert len(found) == 1 and found[0].startswith("offset_mv")


def test_zero_or_missing_sigma_fails():
    assert len(spread.disagreements(dict(SIGMA, v_ls_mv=0.0), SIGMA)) == 1
    assert len(spread.disagreements(SIGMA, dict(SIGMA, v_ls_mv=0.0))) == 1
    with pytest.raises(KeyError):
        spread.disagreements({name: value for name, value in SIGMA.items() if name != "offset_mv"}, SIGMA)


@pytest.fixture(scope="module")
def linear(sky130, tmp_path_factory):
    return spread.linearised(sky130, load_sizes("sky130A"), tmp_path_factory.mktemp("spread"))


def test_linearised_sigma_agrees_with_monte_carlo(linear, needs_ngspice):
    monte_carlo = spread.read_record()
    print()
    print(spread.table(linear, monte_carlo))
    assert spread.disagreements(monte_carlo, linear["sigma"]) == []


def test_linearised_run_draws_every_driver_device(linear, sky130, needs_ngspice):
    from grats.circuits import driver

    names = [device.name for device in driver.describe(sky130, load_sizes("sky130A")).devices]
    assert list(linear["contributions"]) == names
    assert linear["nominal"]["v_ls_mv"] == pytest.approx(1202.6, abs=1.0)
    assert abs(linear["nominal"]["offset_mv"]) < 1.0
    stack = [linear["contributions"][name]["v_ls_mv"] for name in ("Mshift", "Mrep1", "Mrep2")
             if name in linear["contributions"]]
    assert all(0.5 < abs(change) < 2.0 for change in stack)


# ----------------------------------------------------------------------------
# Monte Carlo of I_LS
# ----------------------------------------------------------------------------

def currents_with(sigma_pct, mean=4e-6, count=spread.I_LS_SAMPLES):
    """Distinct currents whose sigma (n - 1) is exactly sigma_pct of their mean."""
    draws = np.random.default_rng(3).normal(size=count)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return [float(value) for value in mean * (1 + sigma_pct / 100 * draws)]


@pytest.mark.parametrize("sigma_pct, missed", [(1.49, False), (1.501, True), (1.5, True), (0.8, False)])
def test_current_sigma_just_past_the_limit_fails(sigma_pct, missed):
    found = spread.current_sigma_pct(currents_with(sigma_pct))
    assert found == pytest.approx(sigma_pct, rel=1e-9)
    assert bool(spread.current_misses(found)) == missed


@pytest.mark.parametrize("change", ["short", "long", "nan", "zero", "negative", "text", "repeated"])
def test_garbled_current_samples_fail(change):
    currents = currents_with(1.0)
    if change == "short":
        currents = currents[:-1]
    elif change == "long":
        currents = currents + [4e-6]
    elif change == "repeated":
        currents[7] = currents[3]
    else:
        currents[5] = {"nan": math.nan, "zero": 0.0, "negative": -4e-6, "text": "4e-6"}[change]
    with pytest.raises(SpreadError):
        spread.current_sigma_pct(currents)


def test_current_sigma_that_is_not_a_number_is_a_miss():
    assert spread.current_misses(math.nan) and spread.current_misses(math.inf)


@pytest.mark.parametrize("log", ["", "i_ls_a = 4e-06\ni_ls_a = 4e-06\n", "i_ls_a = x\n", "i_ls_a = -4e-06\n",
                                 "i_ls_a = 0\n", "i_ls_a = nan\n", "Error: no such vector\n"])
def test_garbled_or_missing_current_run_fails(log):
    assert spread.sample_current("i_ls_a = 4.0123e-06\n") == pytest.approx(4.0123e-6)
    with pytest.raises(SpreadError):
        spread.sample_current(log)


def test_mismatch_header_from_a_missing_or_unlike_library_fails(tmp_path):
    from types import SimpleNamespace

    kit = SimpleNamespace(MODEL_LIB=str(tmp_path / "none.lib.spice"))
    with pytest.raises(SpreadError):
        spread.mismatch_header(kit, "tt", 1)
    library = tmp_path / "plain.lib.spice"
    library.write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    kit = SimpleNamespace(MODEL_LIB=str(library))
    with pytest.raises(SpreadError, match="MC_MM_SWITCH"):
        spread.mismatch_header(kit, "tt", 1)
    with pytest.raises(SpreadError, match="section"):
        spread.mismatch_header(kit, "ss", 1)


def test_mismatch_header_switches_the_kit_mismatch_on(sky130):
    lines = spread.mismatch_header(sky130, "tt", 12)
    assert ".param MC_MM_SWITCH=1" in lines and ".param mismatch_factor=1" in lines
    assert lines[-1] == ".option seed=12"
    assert not any("MC_MM_SWITCH=0" in line for line in lines)
    assert all(Path(line.split()[1]).is_absolute() for line in lines if line.startswith(".include"))


@pytest.fixture(scope="module")
def current_run(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("current")
    return spread.current_monte_carlo(sky130, load_sizes("sky130A"), folder), folder


def test_i_ls_sigma_under_its_limit(current_run, needs_ngspice):
    found, folder = current_run
    assert found["seeds"] == list(range(1, spread.I_LS_SAMPLES + 1))
    deck = (folder / "sample_1" / "spread_current.sp").read_text()
    assert ".param MC_MM_SWITCH=1" in deck and ".option seed=1" in deck
    mean = sum(found["currents_a"]) / len(found["currents_a"])
    print(f"\nI_LS mean {mean * 1e6:.4f} uA, sigma {found['sigma_pct']:.3f}% of 30 samples")
    assert mean == pytest.approx(load_sizes("sky130A")["replica"]["i_ls_a"], rel=0.1)
    assert spread.current_misses(found["sigma_pct"]) == []
