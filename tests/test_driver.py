# ============================================================================
# test_driver.py
# Driver cell, its sizing and its benches
# ============================================================================

import copy
import json
from pathlib import Path

import pytest

from grats import driver_benches as benches
from grats.circuits import driver
from grats.driver_benches import BenchError
from grats.size import driver as driver_size
from grats.size.equations import SizeError
from grats.views import spice

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "sky130A.json"
FLATNESS_MISS = ("at vdd 1.98 V with vhv 3.00 V and -40 C node a meets the I_LS source's compliance at the top "
                 "level and V_LS falls there, the crossing miss of 'Grats crosspoint tile: architecture', section 2.3")


@pytest.fixture(scope="module")
def committed():
    return json.loads(SIZES.read_text())


def subckt_lines(cell, kit):
    return spice.subcircuit(cell, kit)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def test_ports_and_kit_devices_only(sky130, committed):
    cell = driver.describe(sky130, committed)
    assert cell.ports == ["en", "mid", "drv1", "drv2", "vdd", "vhv", "vss", "ibias"]
    lines = subckt_lines(cell, sky130)
    assert lines[0] == ".subckt driver en mid drv1 drv2 vdd vhv vss ibias"
    body = lines[1:-1]
    allowed = set(driver.models(sky130).values())
    assert body and all(line.startswith("X") for line in body)
    assert {line.split()[5] for line in body} <= allowed
    assert not any(" m=" in line for line in lines)


def test_follower_and_level_shift_devices(sky130, committed):
    devices = {device.name: device for device in driver.describe(sky130, committed).devices}
    for name in ("Mpc", "Mpm", "Mtp", "Mils", "Mbufp"):
        assert devices[name].model == sky130.HV_PMOS
    for name in ("Mnc", "Mnm", "Mtn", "Mout", "Mbufn"):
        assert devices[name].model == sky130.HV_NMOS
    stack = committed["replica"]
    replicas = [name for name in driver.REPLICAS if name in devices]
    assert len(replicas) == stack["count"]
    for name in replicas:
        device = devices[name]
        assert device.model == sky130.SWITCH and device.bulk.name == "c"
        assert (device.width, device.length, device.fingers) == (stack["width_um"], stack["length_um"],
                                                                  stack["fingers"])
    assert devices[replicas[-1]].source.name == "c"
    assert (devices["Mbufp"].source.name, devices["Mbufp"].bulk.name) == ("a", "a")
    assert devices["Mils"].drain.name == "a" and devices["Mils"].source.name == "vhv"
    table = sky130.SIZE["driver"]
    unit = table["units"]["hv_p"]
    units = round(stack["i_ls_a"] / driver_size.unit_currents(table, committed["driver"]["ibias_a"])["hv_p"])
    assert devices["Mils"].fingers == units * unit[2]
    assert devices["Mils"].width == pytest.approx(units * unit[0])


def stack_of(committed, element):
    stack = {key: value for key, value in committed["replica"].items() if key != "element"}
    if element:
        stack.update(count=1, element={"model": "sky130_fd_pr__nfet_01v8_lvt", "width_um": 16.0, "length_um": 8.0,
                                       "fingers": 2})
    else:
        stack["count"] = 2
    return stack


def test_both_stack_forms_between_a_and_c(sky130, committed):
    replicas = driver.describe(sky130, dict(committed, replica=stack_of(committed, False)))
    devices = {device.name: device for device in replicas.devices}
    assert [(devices[name].drain.name, devices[name].source.name, devices[name].bulk.name)
            for name in ("Mrep1", "Mrep2")] == [("a", "s1", "c"), ("s1", "c", "c")]
    assert driver.ELEMENT not in devices

    element = driver.describe(sky130, dict(committed, replica=stack_of(committed, True)))
    devices = {device.name: device for device in element.devices}
    shift, replica = devices[driver.ELEMENT], devices["Mrep1"]
    assert shift.model == sky130.LVT_NMOS
    assert (shift.drain.name, shift.gate.name, shift.source.name, shift.bulk.name) == ("a", "a", "s1", "s1")
    assert (replica.drain.name, replica.source.name, replica.bulk.name) == ("s1", "c", "c")
    assert (shift.width, shift.length, shift.fingers) == (16.0, 8.0, 2)
    assert "Mrep2" not in devices


@pytest.mark.parametrize("count, element", [(2, True), (1, False), (3, False)])
def test_stack_count_that_does_not_fit_its_form_refused(sky130, committed, count, element):
    stack = dict(stack_of(committed, element), count=count)
    with pytest.raises(driver.DriverError, match="does not fit"):
        driver.describe(sky130, dict(committed, replica=stack))


def test_element_well_isolated_on_vhv_and_replica_well_on_vdd(sky130, committed):
    from grats.views import wells

    cell = driver.build(sky130, dict(committed, replica=stack_of(committed, True)))
    found = {(anode, cathode) for name, anode, cathode, _, _ in wells.junctions(cell, sky130)
             if name.startswith("Xpw")}
    assert found == {("s1", "vhv"), ("c", "vdd")}
    assert any(shape.layer == "lvtn" for shape in cell.shapes)


def test_switched_mirror_gates_clamped_to_their_rails(sky130, committed):
    devices = {device.name: device for device in driver.describe(sky130, committed).devices}
    assert (devices["Mnclamp"].drain.name, devices["Mnclamp"].source.name) == ("nbs", "vss")
    assert (devices["Mpclamp"].drain.name, devices["Mpclamp"].source.name) == ("pbs", "vhv")
    assert devices["Mnclamp"].gate.name == devices["Mppass"].gate.name == "off_hv"
    assert devices["Mpclamp"].gate.name == devices["Mnpass"].gate.name == "on_hv"
    mirrored = [device for device in devices.values() if device.gate.name in ("nbs", "pbs")]
    assert {device.name for device in mirrored} == {"Mtn", "Mbn1", "Mtp", "Mext", "Mils"}


def test_switch_cell_holds_both_instances(sky130, committed):
    cell = driver.switch_cell(sky130, committed)
    assert cell.ports == driver.SWITCH_PORTS and not cell.devices
    names = {instance.cell.name: [net.name for net in instance.nets] for instance in cell.instances}
    assert names["tswitch"] == ["row", "col", "mid", "drv1", "drv2", "vss", "vdd"]
    assert names["driver"] == ["en", "mid", "drv1", "drv2", "vdd", "vhv", "vss", "ibias"]
    text = "\n".join(driver.netlist(cell, sky130))
    assert text.count(".subckt tswitch ") == 1 and text.count(".subckt driver ") == 1
    assert " m=" not in text


def test_open_loop_variant_differs_only_at_the_inverting_input(sky130, committed):
    closed = {device.name: device for device in driver.describe(sky130, committed).devices}
    opened = {device.name: device for device in driver.describe(sky130, committed, feedback="fb").devices}
    changed = {name for name in closed if closed[name] != opened[name]}
    assert changed == {"Mpc", "Mnc"}
    assert opened["Mpc"].gate.name == opened["Mnc"].gate.name == "fb"


def test_missing_or_garbled_sizes_refused(sky130, committed):
    without = {key: value for key, value in committed.items() if key != "driver"}
    with pytest.raises(driver.DriverError):
        driver.describe(sky130, without)
    garbled = copy.deepcopy(committed)
    garbled["driver"]["devices"]["Mout"]["w_um"] = "wide"
    with pytest.raises(driver.DriverError):
        driver.describe(sky130, garbled)
    negative = copy.deepcopy(committed)
    negative["driver"]["devices"]["Mtn"]["l_um"] = -1
    with pytest.raises(driver.DriverError):
        driver.describe(sky130, negative)
    with pytest.raises(driver.DriverError):
        driver.describe(sky130, committed, pairs="pn+")


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

SHARE = 40e-6     # the driver_current row's 50 uA at the design share of 0.8


def solved_driver(sky130, committed, stack=None, share=SHARE):
    section = committed["driver"]
    return driver_size.solve_driver(sky130, stack or committed["replica"], share, section["follower"]["choice"],
                                    section["compensation"]["shape"])


def test_level_shift_current_must_be_a_multiple_of_ibias(sky130, committed):
    stack = dict(committed["replica"], i_ls_a=2.5e-6)
    with pytest.raises(SizeError):
        solved_driver(sky130, committed, stack)
    solved = solved_driver(sky130, committed)
    # 12 uA from PMOS units of 1 uA, each drawn in two fingers
    assert committed["replica"]["i_ls_a"] == pytest.approx(12e-6)
    assert solved["devices"]["Mils"]["nf"] == 24
    assert solved["currents_a"]["Mils"] == committed["replica"]["i_ls_a"]


def test_committed_driver_section_is_the_solved_one(sky130, committed):
    solved = solved_driver(sky130, committed)
    for key in ("devices", "currents_a", "ibias_a", "stack_well"):
        assert _close(solved[key], committed["driver"][key]), key


def test_tails_take_what_the_share_leaves(sky130, committed):
    # by hand: 40 uA less Mbn1 4, Mext 12 and I_LS 12 leaves 12 uA for three tails of 1 uA units: 4 each
    assert driver_size.solve_tails(sky130, committed["replica"], 40e-6) == {"Mtp": 4, "Mtn": 4}
    # 3 uA more of share buys one unit more; 2.9 uA does not
    assert driver_size.solve_tails(sky130, committed["replica"], 43e-6) == {"Mtp": 5, "Mtn": 5}
    assert driver_size.solve_tails(sky130, committed["replica"], 42.9e-6) == {"Mtp": 4, "Mtn": 4}
    # just under the kit's least of four units each
    with pytest.raises(SizeError):
        driver_size.solve_tails(sky130, committed["replica"], 39.9e-6)
    # five units: Mtp drawn at the unit's W/L in one finger per unit
    solved = solved_driver(sky130, committed, share=43e-6)
    assert solved["devices"]["Mtp"] == {"w_um": 80.0, "l_um": 4.0, "nf": 5}
    assert solved["currents_a"]["Mtn"] == pytest.approx(5e-6)
    assert solved["static_vhv_a"] == pytest.approx(43e-6)


def test_solved_driver_takes_the_follower_shapes(sky130, committed):
    stage = {"p": (100.0, 4.0, 5), "n": (45.0, 4.0, 3), "fold": (4.0, 6.0, 1), "mirror": (8.0, 5.0, 1)}
    solved = driver_size.solve_driver(sky130, committed["replica"], SHARE, stage, (60.0, 10.0, 3))
    assert solved["devices"]["Mpm"] == {"w_um": 100.0, "l_um": 4.0, "nf": 5}
    assert solved["devices"]["Mnc"] == {"w_um": 45.0, "l_um": 4.0, "nf": 3}
    assert solved["devices"]["Mfm"] == {"w_um": 4.0, "l_um": 6.0, "nf": 1}
    assert solved["devices"]["Mn4"] == {"w_um": 8.0, "l_um": 5.0, "nf": 1}
    assert solved["devices"]["Mcomq"] == {"w_um": 60.0, "l_um": 10.0, "nf": 3}
    with pytest.raises(SizeError, match="fold"):
        driver_size.solve_driver(sky130, committed["replica"], SHARE, {"p": stage["p"], "n": stage["n"],
                                                                        "mirror": stage["mirror"]}, (60.0, 10.0, 3))


def _close(fresh, stored):
    if isinstance(fresh, dict):
        return fresh.keys() == stored.keys() and all(_close(fresh[k], stored[k]) for k in fresh)
    if isinstance(fresh, (int, float)):
        return fresh == pytest.approx(stored, rel=5e-3)
    return fresh == stored


def test_committed_headroom_holds_where_required(committed):
    assert driver_size.h_failures(committed["driver"]["headroom"]) == []
    for name, row in committed["driver"]["headroom"].items():
        assert row["h2_covered"], name
        assert row["h3_gain_margin_db"] >= 0, name


def h_row(**changes):
    row = {"h1_margin_v": 0.1, "h1_required": True, "h2_margin_v": 0.2, "h2_covered": True,
           "h3_offset_margin_v": 0.01, "h3_gain_margin_db": 5.0, "h4_margin_v": 0.5, "h5_margin_v": 0.01,
           "h6_margin_v": 0.0, "loop_disagreements": []}
    row.update(changes)
    return row


@pytest.mark.parametrize("key, value", [("h1_margin_v", -1e-4), ("h2_margin_v", -1e-4), ("h3_offset_margin_v", -1e-6),
                                        ("h3_gain_margin_db", -0.01), ("h4_margin_v", -1e-4),
                                        ("h5_margin_v", -1e-6), ("h6_margin_v", -1e-4)])
def test_each_h_margin_just_past_its_limit_fails(key, value):
    assert driver_size.h_failures({"tt": h_row()}) == []
    assert len(driver_size.h_failures({"tt": h_row(**{key: value})})) == 1


def test_h1_not_judged_where_not_required():
    assert driver_size.h_failures({"hv_cold": h_row(h1_margin_v=-0.3, h1_required=False)}) == []
    assert driver_size.h_failures({"tt": h_row(h2_covered=False)}) != []


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def loop_series(gains, sweep=None):
    sweep = sweep or [70.0] * 65
    tail_p = [4e-6 if k < 30 else (4e-6 * (40 - k) / 10 if k < 40 else 0.0) for k in range(65)]
    tail_n = [0.0 if k < 25 else (4e-6 * (k - 25) / 10 if k < 35 else 4e-6) for k in range(65)]
    return {"loop_gain_db": list(gains), "sweep_gain_db": list(sweep), "sweep_level_v": [0.1 + 0.02 * k for k in
                                                                                         range(65)],
            "sweep_tail_p_a": tail_p, "sweep_tail_n_a": tail_n, "phase_margin_deg": [70.0] * 9,
            "tian_margin_deg": [69.0] * 9, "unity_hz": [1e7] * 9, "tian_unity_hz": [1.02e7] * 9,
            "closed_miss_db": [-21.0] * 9, "predicted_miss_db": [-21.1] * 9}


def test_loop_gain_just_under_50_db_fails_in_both_orders():
    gains = [49.99, 60, 70, 80, 90, 90, 90, 90, 90]
    for order in (gains, gains[::-1]):
        found = benches.loop_figures(loop_series(order), 50.0)
        assert found["gain_min_db"] == 49.99 and found["gain_margin_db"] < 0
    found = benches.loop_figures(loop_series([50.01] + [90] * 8), 50.0)
    assert found["gain_margin_db"] > 0


def test_hand_over_dip_is_found_in_both_orders():
    sweep = [90.0] * 65
    sweep[33] = 49.0
    found = benches.loop_figures(loop_series([80] * 9, sweep), 50.0)
    assert found["handover_gain_min_db"] == 49.0 and found["gain_margin_db"] < 0
    series = loop_series([80] * 9, sweep)
    for key in ("sweep_gain_db", "sweep_level_v", "sweep_tail_p_a", "sweep_tail_n_a"):
        series[key] = series[key][::-1]
    assert benches.loop_figures(series, 50.0)["handover_gain_min_db"] == 49.0


def test_no_hand_over_refused():
    series = loop_series([80] * 9)
    series["sweep_tail_n_a"] = [0.0] * 65
    with pytest.raises(BenchError):
        benches.loop_figures(series, 50.0)


def test_second_simulation_catches_a_factor_of_two():
    series = loop_series([80] * 9)
    assert benches.loop_figures(series, 50.0)["disagreements"] == []
    halved = dict(series, unity_hz=[5e6] + [1e7] * 8)
    assert len(benches.loop_figures(halved, 50.0)["disagreements"]) == 1
    doubled = dict(series, predicted_miss_db=[-27.1] + [-21.1] * 8)
    assert len(benches.loop_figures(doubled, 50.0)["disagreements"]) == 1


def test_drive_current_just_past_50_ua_fails_in_both_orders():
    on = [10e-6, 20e-6, 49.0e-6]
    for order in (on, on[::-1]):
        found = benches.drive_figures({"on_vhv_a": order, "off_vhv_a": [1e-11] * 3, "off_drv1_v": [0.0] * 3},
                                      1.01e-6, 50.0)
        assert found["idrv_ua"] == pytest.approx(50.01) and found["idrv_margin_ua"] < 0
    found = benches.drive_figures({"on_vhv_a": [48.99e-6], "off_vhv_a": [1e-11], "off_drv1_v": [0.0]}, 1e-6, 50.0)
    assert found["idrv_margin_ua"] > 0


def ron_series(rows):
    names = ("ron_ohm", "node_a_v", "v_ls_v", "drive_v", "src_v", "row_v", "col_v", "mid_v", "drv1_v")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def ron_row(level, ron):
    current = 0.001 / 50
    row_v = level + 0.005 - 0.001
    col_v = row_v - ron * current
    return (ron, level + 2.1, 1.1, 1.1, level + 0.005, row_v, col_v, (row_v + col_v) / 2, (row_v + col_v) / 2 + 1.1)


def test_ron_worst_level_in_both_orders_and_recomputed():
    rows = [ron_row(0.18 * (k + 1), 20.0 + k) for k in range(9)]
    for order in (rows, rows[::-1]):
        found = benches.ron_figures(ron_series(order), 44.52)
        assert found["ron_max_ohm"] == pytest.approx(28.0)
        assert found["flatness_pct"] == pytest.approx(40.0)
    past = [ron_row(0.18 * (k + 1), 44.53 if k == 4 else 30.0) for k in range(9)]
    assert benches.ron_figures(ron_series(past), 44.52)["ron_margin_ohm"] < 0
    wrong = ron_series(rows)
    wrong["ron_ohm"][3] *= 1.02
    with pytest.raises(BenchError):
        benches.ron_figures(wrong, 44.52)


def test_printed_series_must_be_whole():
    groups = [(("gain", "phase"), 2)]
    log = "gain = 1.0\nphase = 2.0\ngain = 3.0\nphase = 4.0\n"
    assert benches.printed_series(log, groups) == {"gain": [1.0, 3.0], "phase": [2.0, 4.0]}
    for broken in ("gain = 1.0\nphase = 2.0\ngain = 3.0\n", "gain = 1.0\nphase = 2.0\ngain = 3.0\nphase = x\n",
                   "gain = 1.0\nphase = 2.0\ngain = nan\nphase = 4.0\n"):
        with pytest.raises(BenchError):
            benches.printed_series(broken, groups)


def test_bench_without_driver_sizes_fails(tmp_path, committed, capsys):
    without = {key: value for key, value in committed.items() if key != "driver"}
    path = tmp_path / "sky130A.json"
    path.write_text(json.dumps(without))
    assert benches.run("drive", "sky130A", tmp_path / "runs", path, ["tt"]) == 1
    assert "driver section" in capsys.readouterr().err
    assert benches.run("drive", "sky130A", tmp_path / "runs", SIZES, ["nowhere"]) == 1


# ----------------------------------------------------------------------------
# Benches in ngspice
# ----------------------------------------------------------------------------

def test_drive_bench_at_tt(tmp_path, committed, needs_ngspice, sky130):
    series = benches.run_point("drive", sky130, committed, "tt", tmp_path)
    found = benches.drive_figures(series, committed["driver"]["ibias_a"], 50.0)
    assert 5 < found["idrv_ua"] < 50
    assert found["off_vhv_ua"] < 0.01 and found["off_drv1_v"] < 0.01


def test_ron_bench_at_ss_hot(tmp_path, committed, needs_ngspice, sky130):
    series = benches.run_point("ron", sky130, committed, "ss_hot", tmp_path)
    found = benches.ron_figures(series, 50.0 - committed["budget"]["lines_ohm"])
    assert found["ron_margin_ohm"] > 0 and found["state_ok"] == 1
    assert found["flatness_pct"] < committed["spec"]["flatness_pct"]
    assert min(series["v_ls_v"]) > 0.85


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=FLATNESS_MISS)
def test_ron_flatness_at_hv_cold(tmp_path, committed, needs_ngspice, sky130):
    series = benches.run_point("ron", sky130, committed, "hv_cold", tmp_path)
    found = benches.ron_figures(series, 50.0 - committed["budget"]["lines_ohm"])
    assert found["ron_margin_ohm"] > 0
    assert found["flatness_pct"] < committed["spec"]["flatness_pct"]


def test_mirror_units_in_fingers():
    assert driver_size.mirror_entry((4.0, 20.0), 4) == {"w_um": 16.0, "l_um": 20.0, "nf": 4}
    assert driver_size.mirror_entry((48.0, 12.0, 2), 4) == {"w_um": 192.0, "l_um": 12.0, "nf": 8}


@pytest.mark.parametrize("width, fails", [(64.0, False), (64.1, True), (63.9, True)])
def test_mirror_shape_keeps_the_ratio_of_its_units(width, fails):
    if fails:
        with pytest.raises(SizeError, match="W/L"):
            driver_size.mirror_shape("Mtp", (48.0, 12.0, 2), 4, (width, 4.0, 4))
    else:
        assert driver_size.mirror_shape("Mtp", (48.0, 12.0, 2), 4, (width, 4.0, 4)) == {
            "w_um": 64.0, "l_um": 4.0, "nf": 4}


def test_unit_currents_by_hand(sky130):
    # 1 uA into one NMOS unit, four units in Mbn1 feed four PMOS units in Mbp0: 1 uA per PMOS unit
    table = sky130.SIZE["driver"]
    assert driver_size.unit_currents(table, 1e-6) == pytest.approx({"hv_n": 1e-6, "hv_p": 1e-6})
    doubled = dict(table, mirrors=dict(table["mirrors"], Mbn1=("hv_n", 8)))
    assert driver_size.unit_currents(doubled, 1e-6)["hv_p"] == pytest.approx(2e-6)
