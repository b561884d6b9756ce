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

from grats import ngspice, size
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


def test_bandwidth_gate_follows_mid():
    # the gates follow mid: with the channel near zero the port and mid move together, so the port's
    # capacitance to the gates carries no current, while the same capacitance to ground makes one pole of
    # 25 ohm against both ports' capacitance
    c = 200e-15
    assert eq.on_bandwidth_hz(1e-3, 0.0, 1e-18, 0.0, c_gate=c, stop=1e9) == 1e9
    hand = 1 / (2 * math.pi * 25 * 2 * c)
    assert eq.on_bandwidth_hz(1e-3, 0.0, 1e-18, c) == pytest.approx(hand, rel=0.02)
    # through a channel the gates, held at V(mid), feed the column: the band differs from that with no gate
    # capacitance and lies above that with the same capacitance to ground (the size check compares the figure
    # with ngspice at every point)
    c, c_mid = 400e-15, 400e-15
    gate = eq.on_bandwidth_hz(20.0, 0.0, c_mid, 0.0, c_gate=c)
    none = eq.on_bandwidth_hz(20.0, 0.0, c_mid, 0.0)
    assert eq.on_bandwidth_hz(20.0, 0.0, c_mid, c) < gate
    assert abs(gate - none) > 0.05 * none


def test_well_junction_against_hand_calculation():
    junction = {"cj_f_per_um2": 0.4e-15, "mj": 0.5, "pb_v": 0.6, "cjsw_f_per_um": 0.3e-15, "mjsw": 0.25, "php_v": 0.5}
    hand = 0.4e-15 * 100 / math.sqrt(1 + 0.9 / 0.6) + 0.3e-15 * 40 / (1 + 0.9 / 0.5) ** 0.25
    assert eq.well_junction_f(100, 40, junction, 0.9) == pytest.approx(hand, rel=1e-9)


def test_well_junction_at_a_corner_by_hand():
    junction = {"cj_f_per_um2": 0.4e-15, "mj": 0.5, "pb_v": 0.6, "cjsw_f_per_um": 0.3e-15, "mjsw": 0.25,
                "php_v": 0.5, "process_cj_f_per_um2": {"tt": 0.4e-15, "ff": 0.3e-15}, "tnom_c": 27.0,
                "cta": 0.002, "ctp": 0.001, "tpb": 0.003, "tphp": 0.002}
    hot = eq.well_junction_at(junction, "ff", 127.0)
    assert hot["cj_f_per_um2"] == pytest.approx(0.3e-15 * 1.2, rel=1e-12)
    assert hot["cjsw_f_per_um"] == pytest.approx(0.3e-15 * 0.75 * 1.1, rel=1e-12)
    assert (hot["pb_v"], hot["php_v"]) == (pytest.approx(0.3), pytest.approx(0.3))
    assert eq.well_junction_at(junction, "tt", 27.0) == junction
    with pytest.raises(SizeError, match="process nokit"):
        eq.well_junction_at(junction, "nokit", 27.0)


@pytest.mark.parametrize("process, temp", [("ff", 125), ("ss", -40)])
def test_well_junction_at_a_corner_against_the_kit_diode(tmp_path, needs_ngspice, sky130, process, temp):
    from grats import ngspice

    area, perimeter, reverse = 300.0, 80.0, 0.9
    deck = "\n".join([
        "* pw2dn at a corner", ngspice.lib_line(sky130, process), f".temp {temp}",
        f"Vr c 0 dc {reverse} ac 1",
        f"Xd 0 c {sky130.SIZE['well_diode']} area={area} perim={perimeter}",
        ".control", "ac lin 1 1e6 1e6", "let cap = imag(-i(vr)) / (2 * pi * 1e6)", "print cap", ".endc", ".end", ""])
    simulated = ngspice.printed(ngspice.run(deck, tmp_path, sky130), ["cap"])["cap"]
    junction = eq.well_junction_at(sky130.SIZE["well_junction"], process, temp)
    assert eq.well_junction_f(area, perimeter, junction, reverse) == pytest.approx(simulated, rel=0.01)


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


def test_equations_agree_with_ngspice(committed):
    assert size.check_failures(committed) == []


def test_stack_sigma_check_within_its_limit(committed):
    row = next(row for row in committed["checks"]["rows"] if row["quantity"] == "stack_sigma_v")
    assert row["difference"] < size.CHECK_LIMIT


def test_mismatch_row_before_layout(committed):
    """The row's statistic from the Pelgrom table with the follower at its 1.1 mV budget."""
    assert committed["budget"]["follower_v"] == pytest.approx(1.1e-3)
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


def test_shunt_fingers_stay_in_the_fitted_bin():
    # 17.26 um: two fingers of 8.63 um leave the bin, so four of 5 um (20 um) are drawn
    assert size.shunt_fingers(17.26, (5.0, 7.0)) == (4, 5.0)
    assert size.shunt_fingers(21.8, (5.0, 7.0)) == (4, 5.45)
    # just under and at the bin's top
    assert size.shunt_fingers(13.99, (5.0, 7.0)) == (2, 6.995)
    assert size.shunt_fingers(14.0, (5.0, 7.0)) == (4, 5.0)
    # a tie in total width goes to fewer fingers, whichever count is tried first
    assert size.shunt_fingers(100.0, (5.0, 7.0)) == (16, 6.25)
    assert size.shunt_fingers(60.0, (5.0, 7.0)) == (10, 6.0)


def test_shunt_fingers_refuse_garbled_input():
    for width, bin_um in ((0.0, (5.0, 7.0)), (-1.0, (5.0, 7.0)), (10.0, (7.0, 5.0)), (10.0, (0.0, 7.0))):
        with pytest.raises(SizeError):
            size.shunt_fingers(width, bin_um)


# ----------------------------------------------------------------------------
# replica stacks compared by the path sigma of Ron
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return size.load_kit("sky130A")


def test_static_current_less_source_against_hand_sum(kit):
    # Mbn1 4 uA, Mtp 4 uA, the NMOS tail twice (its pair's loads and their mirror) 8 uA, Mext 12 uA
    assert size.static_without_source(kit) == pytest.approx(28e-6)


def test_whole_units_of_the_source(kit):
    assert size.whole_units(kit, 12e-6)
    assert size.whole_units(kit, 1e-6)
    assert not size.whole_units(kit, 2.5e-6)
    assert not size.whole_units(kit, 0.5e-6)
    assert not size.whole_units(kit, 0.0)


def points_with(first, second):
    base = {"process": "tt", "temp": 27, "vdd": 1.8, "vhv": 3.3, "h1": True, "signoff": True}
    return {"one": dict(base, fit=first), "two": dict(base, fit=second), "off": dict(base, fit="x", signoff=False)}


@pytest.mark.parametrize("first, second, expected", [("low", "high", "two"), ("high", "low", "one")])
def test_binding_sensitivity_takes_the_largest_in_both_orders(monkeypatch, first, second, expected):
    values = {"low": 0.2, "high": 0.3, "x": 9.0}
    fits = {"corners": {name: {"triode_table": name} for name in values}}
    monkeypatch.setattr(size.eq, "ron_sensitivity", lambda table, drive: values[table])
    budget = {"follower_offset_v": 0.02, "source_vsd_v": {"simple": 0.2}, "source": "simple"}
    found = {name: (1.0, 1.0, 2.0) for name in ("one", "two", "off")}
    value, corner = size.binding_sensitivity(fits, points_with(first, second), budget, found)
    assert corner == expected and value == pytest.approx(0.3)


def stack_inputs(kit, fits, share):
    limits, rows = size.read_limits(kit)
    fits = dict(fits, switch_length=kit.SWITCH_LENGTH_MIN)
    points = size.sizing_points(kit, fits, limits)
    budget = dict(kit.SIZE["budget"], lines_ohm=size.lines_ohm(kit), driver_current_a=50e-6,
                  driver_current_share=share)
    return fits, points, budget


def test_stack_choice_holds_the_current_share_just_under_it(kit, fits):
    # a share that leaves 11.9 uA for I_LS: the 12 uA stacks drop out
    fits, points, budget = stack_inputs(kit, fits, (28e-6 + 11.9e-6) / 50e-6)
    stack, _, compared = size.choose_stack(kit, fits, points, budget, 50.0)
    assert stack["i_ls_a"] <= 11.9e-6 and all(entry["i_ls_a"] <= 11.9e-6 for entry in compared)


def test_stack_choice_ranks_by_path_sigma(kit, fits):
    fits, points, budget = stack_inputs(kit, fits, 0.8)
    stack, _, compared = size.choose_stack(kit, fits, points, budget, 50.0)
    paths = [entry["path_sigma_pct"] for entry in compared]
    assert paths == sorted(paths)
    best = compared[0]
    assert (best["width_um"], best["i_ls_a"]) == (stack["width_um"], stack["i_ls_a"])
    # the path sigma is the sensitivity (percent per 10 mV) times the drive sigma (mV) over 10
    assert best["path_sigma_pct"] == pytest.approx(best["sensitivity_per_10mv_pct"] * best["drive_sigma_v"] * 1e3 / 10)


def test_no_stack_within_a_share_below_the_other_currents(kit, fits):
    fits, points, budget = stack_inputs(kit, fits, 28e-6 / 50e-6)
    with pytest.raises(SizeError, match="current share"):
        size.choose_stack(kit, fits, points, budget, 50.0)


# ----------------------------------------------------------------------------
# stack elements
# ----------------------------------------------------------------------------

def small_grid(kit):
    """The kit with the stack grid cut to one finger count and two currents, to keep the search short."""
    import types

    fields = {name: getattr(kit, name) for name in dir(kit) if name.isupper()}
    grid = dict(kit.SIZE["replica"], counts=[2], fingers=[42], currents_a=[10e-6, 12e-6], trims_ohm=[0.0])
    fields["SIZE"] = dict(kit.SIZE, replica=grid)
    return types.SimpleNamespace(**fields)


def element_entry(committed, sigma_v, width_um=11.2, shift_v=0.0):
    element = committed["replica"]["element"]
    return {"model": element["model"], "width_um": width_um, "length_um": element["length_um"],
            "fingers": element["fingers"], "sigma_v": sigma_v,
            "points": {name: {current: (element["vgs_v"][name] + shift_v, element["slope_v"][name])
                              for current in (10e-6, 12e-6)} for name in element["vgs_v"]}}


@pytest.mark.parametrize("flip", [False, True])
def test_stack_choice_takes_the_element_of_least_sigma_in_either_order(kit, fits, committed, flip):
    fits, points, budget = stack_inputs(kit, fits, 0.8)
    quiet, loud = element_entry(committed, 0.2e-3, 11.2), element_entry(committed, 1.0e-3, 16.0)
    elements = [loud, quiet] if flip else [quiet, loud]
    stack, _, compared = size.choose_stack(small_grid(kit), fits, points, budget, 50.0, elements)
    assert stack["element"]["width_um"] == 11.2 and stack["count"] == 1
    labels = {entry["element"] for entry in compared}
    assert {"11.2/8", "16/8", "-"} <= labels


def test_element_that_breaks_h1_is_not_a_candidate(kit, fits, committed):
    # 0.5 V more than the simulated element leaves no H1 room at ss_cold
    fits, points, budget = stack_inputs(kit, fits, 0.8)
    stack, _, compared = size.choose_stack(small_grid(kit), fits, points, budget, 50.0,
                                           [element_entry(committed, 0.2e-3, shift_v=0.5)])
    assert "element" not in stack and {entry["element"] for entry in compared} == {"-"}


def test_stack_sigma_and_slope_with_an_element_by_hand(kit, fits, committed):
    stack = committed["replica"]
    bare = {key: value for key, value in stack.items() if key != "element"}
    replica = size.stack_sigma(fits["mismatch"], bare)
    assert size.stack_sigma(fits["mismatch"], stack) == pytest.approx(math.hypot(replica,
                                                                                 stack["element"]["sigma_v"]))
    point = committed["points"]["ss_hot"]
    alone = size.stack_slope(fits, point, bare)
    assert size.stack_slope(fits, point, stack, "ss_hot") == pytest.approx(alone + stack["element"]["slope_v"]["ss_hot"])
    # the chain's term is its current sigma through that slope
    chain = size.chain_sigma(dict(fits, points=committed["points"]), committed["budget"], stack, "ss_hot")
    assert chain == pytest.approx(committed["budget"]["i_ls_current_sigma"] * (alone + stack["element"]["slope_v"]["ss_hot"]))


def test_element_missing_a_point_or_a_current_fails(committed):
    stack = committed["replica"]
    with pytest.raises(SizeError, match="no simulated Vgs at nowhere"):
        size.element_drop(stack, "nowhere")
    assert size.element_drop({key: value for key, value in stack.items() if key != "element"}, "nowhere") == 0.0
    with pytest.raises(SizeError, match="not simulated at 7e-06"):
        size.element_at(element_entry(committed, 1e-3), 7e-6)


def test_element_values_need_every_printed_line():
    currents = [10e-6, 12e-6]
    lines = [f"vgs_{k}_{tag} = {0.69 + 0.001 * k + step:.6f}" for k in range(2)
             for tag, step in (("lo", -0.0014), ("mid", 0.0), ("hi", 0.0014))]
    values = decks.element_values("\n".join(lines), currents)
    assert values[12e-6][0] == pytest.approx(0.691)
    # 2.8 mV over 2% of current: 140 mV per unit of ln I
    assert values[10e-6][1] == pytest.approx(0.14)
    with pytest.raises(ngspice.SimulationError, match="vgs_1_hi"):
        decks.element_values("\n".join(lines[:-1]), currents)
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        decks.element_values("\n".join(lines[:-1] + ["vgs_1_hi = nan?"]), currents)
    with pytest.raises(ngspice.SimulationError, match="Vgs at 1e-05 A"):
        decks.element_values("\n".join(line.replace("vgs_0_mid = 0.690000", "vgs_0_mid = 2.500000")
                                        for line in lines), currents)


def test_committed_element_stack_agrees_with_its_ngspice_stack(committed):
    # each point's V_LS, the element simulated alone plus the replica's fit, against the whole stack in ngspice
    rows = [row for row in committed["checks"]["rows"] if row["quantity"] == "v_ls_v"]
    assert committed["replica"].get("element") and len(rows) == len(committed["points"])
    assert all(row["difference"] < 0.01 for row in rows)


def test_solve_refuses_limits_without_a_driver_current_row(kit, fits, monkeypatch):
    limits, rows = size.read_limits(kit)
    rows = {name: row for name, row in rows.items() if name != "driver_current"}
    spec = size.parse_spec("50", "10%", "50dB@100MHz", "400MHz")
    with pytest.raises(SizeError, match="driver_current"):
        size.solve(kit, json.loads((ROOT / "fits" / "sky130A.json").read_text()), spec, limits, rows)


# ----------------------------------------------------------------------------
# matched drive: the pair predicted from the linearised sigmas
# ----------------------------------------------------------------------------

def linear_with(offset_mv, v_ls_mv):
    sigma = {}
    for suffix in ("_10", "", "_90"):
        sigma[f"offset{suffix}_mv"], sigma[f"v_ls{suffix}_mv"] = offset_mv, v_ls_mv
    return {"sigma": sigma}


def test_pair_prediction_against_hand_calculation():
    # drive sqrt(0.8^2 + 1.2^2) = 1.4422 mV with the series pair's 0.6 mV: 1.5620 mV at 0.25% per mV is 0.3905%;
    # with 0.1% of the series pair's own Ron the path is 0.4031%, and 3 sqrt(2) times that is 1.7103%
    values = size.pair_prediction(linear_with(0.8, 1.2), [2.5, 2.5, 2.5], 0.6e-3, 0.001)
    assert values == pytest.approx([1.7103] * 3, abs=2e-4)


def test_pair_prediction_scales_with_the_sensitivity():
    low = size.pair_prediction(linear_with(0.8, 1.2), [2.5, 2.5, 2.5], 0.6e-3, 0.0)
    high = size.pair_prediction(linear_with(0.8, 1.2), [5.0, 5.0, 5.0], 0.6e-3, 0.0)
    assert high == pytest.approx([2 * value for value in low])


def test_pair_prediction_refuses_a_sensitivity_that_is_not_positive():
    from grats.pair import PairError

    with pytest.raises(PairError):
        size.pair_prediction(linear_with(0.8, 1.2), [0.0, 2.5, 2.5], 0.6e-3, 0.001)


@pytest.mark.parametrize("value, verdict", [(2.76, "meets"), (2.77, "misses")])
def test_matched_report_verdict_at_the_limit(value, verdict):
    found = {"pair_limit_pct": 2.76, "sensitivity_per_10mv_pct": {"tt": [2.5, 2.5, 2.5]},
             "points": {"tt": {"devices": {}, "i_ls_sigma_pct": 0.7, "pair_pct": [1.0, value, 1.0],
                               "sigma_mv": {key: 1.0 for key in ("offset_10_mv", "offset_mv", "offset_90_mv",
                                                                 "v_ls_10_mv", "v_ls_mv", "v_ls_90_mv")}}}}
    assert size.matched_report(found)[-1].endswith(verdict)


def test_committed_matched_drive_names_both_pair_corners(committed):
    found = committed["matched_drive"]
    assert set(found["points"]) == {"tt", "ss_hot"}
    assert set(found["sensitivity_per_10mv_pct"]) == set(committed["points"])
