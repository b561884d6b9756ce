# ============================================================================
# test_benches.py
# Bench runner, gate drive, H4 stress and well junctions
# ============================================================================

import copy
import itertools
import json
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from grats import benches, figures, kits, ngspice
from grats.benches import BenchError
from grats.figures import FigureError
from grats.size import equations, level_drives

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "sizes" / "sky130A.json"
WELLS = CASES / "tswitch_wells_sky130.spice"
EMPTY_WELLS = CASES / "tswitch_wells_empty.spice"
DIODES = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
FET_TT = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
TT = {"corner": "tt", "process": "tt", "vdd": 1.8, "vhv": 3.3, "temp": 27.0}


def sizes_copy(tmp_path, change):
    data = json.loads(SIZES.read_text())
    change(data)
    path = tmp_path / "sky130A.json"
    path.write_text(json.dumps(data))
    return path


# ----------------------------------------------------------------------------
# Gate drive
# ----------------------------------------------------------------------------

def test_drive_equals_that_of_sizing():
    data = json.loads(SIZES.read_text())
    budget = data["budget"]
    offset, vsd = budget["follower_offset_v"], budget["source_vsd_v"][budget["source"]]
    capped = 0
    for name, point in data["points"].items():
        v_ls = data["figures"][name]["v_ls_v"]
        for level, drive in level_drives(point, budget, v_ls):
            room = point["vhv"] - level - offset - vsd
            assert equations.gate_drive(level, v_ls, point["vhv"], offset, vsd) == drive == min(v_ls, room) - offset
            capped += room < v_ls
    assert capped > 0


def test_drive_against_hand_values():
    # tt at half of vdd: V_LS 1.06984 V stands, less the 20 mV offset
    assert equations.gate_drive(0.9, 1.06984, 3.3, 0.02, 0.2) == pytest.approx(1.04984, abs=1e-9)

    # hv_cold at 90% of 1.98 V: 3.0 - 1.782 - 0.02 - 0.2 = 0.998 V cuts V_LS 1.29909 V
    assert equations.gate_drive(1.782, 1.29909, 3.0, 0.02, 0.2) == pytest.approx(0.978, abs=1e-9)


def test_sg13g2_drive_is_the_former_fixed_offset():
    limits = tomllib.loads((ROOT / "signoff" / "sg13g2.limits.toml").read_text())
    vdds = [corner["vdd"] for corner in limits["corner"]]
    vhvs = [corner["params"]["vhv"] for corner in limits["corner"]]
    assert (min(vdds), max(vdds), min(vhvs), max(vhvs)) == (1.08, 1.32, 3.0, 3.6)
    table = kits.load("ihp-sg13g2").BENCH_DRIVE
    for vdd, vhv in itertools.product(vdds, vhvs):
        for k in range(1, 10):
            drive = equations.gate_drive(vdd * k / 10, table["v_ls_v"], vhv, table["follower_offset_v"],
                                       table["source_vsd_v"])
            assert drive == 1.1


def test_drive_from_sizes_file():
    drive = benches.bench_drive("sky130A", TT, SIZES)
    assert (drive["v_ls"], drive["offset"], drive["vsd"]) == (1.20424, 0.02, 0.17)


def test_drive_from_kit_table_without_sizes(tmp_path):
    drive = benches.bench_drive("ihp-sg13g2", dict(TT, vdd=1.2), tmp_path / "none.json")
    assert (drive["v_ls"], drive["offset"], drive["vsd"]) == (1.1, 0.0, 0.2)


def test_kit_with_neither_fails(tmp_path):
    with pytest.raises(BenchError, match="no sizes file"):
        benches.bench_drive("sky130A", TT, tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda data: data["figures"].pop("ss_hot"),
    lambda data: data["figures"]["ss_hot"].pop("v_ls_v"),
    lambda data: data["points"].pop("ss_hot"),
], ids=["figures", "v_ls", "point"])
def test_corner_just_missing_from_sizes_fails(tmp_path, change):
    ss_hot = {"corner": "ss_hot", "process": "ss", "vdd": 1.62, "vhv": 3.0, "temp": 125.0}
    assert benches.bench_drive("sky130A", ss_hot, SIZES)["v_ls"] == 1.14832
    with pytest.raises(BenchError, match="no V_LS for corner ss_hot"):
        benches.bench_drive("sky130A", ss_hot, sizes_copy(tmp_path, change))


@pytest.mark.parametrize("change", [dict(vhv=3.0), dict(vdd=1.62), dict(temp=125.0), dict(process="ss")])
def test_corner_at_other_conditions_than_sized_fails(change):
    with pytest.raises(BenchError, match="sized it at"):
        benches.bench_drive("sky130A", dict(TT, **change), SIZES)


def write_case(path, text):
    """A garbled input, as text or as raw bytes."""
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    SIZES.read_text()[:5000],
    b"\x89PNG\r\n\x1a\n\xff\xfe",
    json.dumps(dict(json.loads(SIZES.read_text()), generator="by hand")),
    json.dumps(dict(json.loads(SIZES.read_text()), kit="ihp-sg13g2")),
    json.dumps({key: value for key, value in json.loads(SIZES.read_text()).items() if key != "budget"}),
], ids=["truncated", "binary", "generator", "kit", "budget"])
def test_garbled_sizes_file_fails(tmp_path, text):
    with pytest.raises(BenchError):
        benches.bench_drive("sky130A", TT, write_case(tmp_path / "sky130A.json", text))


def test_source_vsd_follows_the_chosen_source(tmp_path):
    def cascoded(data):
        data["budget"]["source"] = "cascoded"

    assert benches.bench_drive("sky130A", TT, sizes_copy(tmp_path, cascoded))["vsd"] == 0.3

    def unknown(data):
        data["budget"]["source"] = "mirror"

    with pytest.raises(BenchError):
        benches.bench_drive("sky130A", TT, sizes_copy(tmp_path, unknown))


def test_drive_errors_flag_a_drive_off_the_equation():
    mid = np.array([0.18, 0.9, 1.62])
    drive = mid + equations.gate_drive(mid, 1.06984, 3.3, 0.02, 0.2)
    assert figures.drive_errors(mid, drive, 1.06984, 3.3, 0.02, 0.2) == []
    for k in range(3):
        for error in (2e-4, -2e-4):
            wrong = drive.copy()
            wrong[k] += error
            assert len(figures.drive_errors(mid, wrong, 1.06984, 3.3, 0.02, 0.2)) == 1
    assert len(figures.drive_errors(mid, mid + 1.3, 1.06984, 3.3, 0.02, 0.2)) == 3


# ----------------------------------------------------------------------------
# H4 stress
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_stress_is_the_largest_over_levels(order):
    drive = np.array([1.0, 1.1, 1.2, 1.3, 1.5])[::order]
    zero = np.zeros(5)
    assert figures.stress_v(drive, zero, zero, zero) == 1.5
    peak = np.array([1.0, 1.4, 1.2, 1.1, 1.0])[::order]
    assert figures.stress_v(peak, zero, zero, zero) == 1.4


@pytest.mark.parametrize("values", list(itertools.permutations([0.30, 0.20, 0.25])))
def test_stress_takes_the_lowest_terminal(values):
    row, mid, col = (np.array([value]) for value in values)
    assert figures.stress_v(np.array([1.5]), row, mid, col) == pytest.approx(1.3)


def test_stress_pairs_each_drive_with_its_own_level():
    drive = np.array([1.3, 2.0])
    row = np.array([0.1, 1.0])
    col = np.array([0.05, 0.9])
    assert figures.stress_v(drive, row, row, col) == pytest.approx(1.25)
    assert figures.stress_v(drive[::-1], row[::-1], row[::-1], col[::-1]) == pytest.approx(1.25)


# ----------------------------------------------------------------------------
# Ports of the cell and of its wells
# ----------------------------------------------------------------------------

def test_ports_in_netlist_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt other a b\n.ends other\n.SUBCKT tswitch vdd row\n+ col mid drv1 drv2 vss"
                    " w=1\nR1 row col 1\n.ends tswitch\n")
    assert benches.subckt_ports(path, "tswitch") == ["vdd", "row", "col", "mid", "drv1", "drv2", "vss"]
    assert benches.subckt_ports(path, "other") == ["a", "b"]
    assert benches.subckt_ports(WELLS, "tswitch_wells") == ["mid", "vdd", "vss"]
    assert benches.subckt_ports(EMPTY_WELLS, "tswitch_wells") == ["vss"]


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nR1 a b 1\n",
    ".subckt tswitch_core row col\n.ends tswitch_core\n",
    ".subckt tswitch row col\nR1 row col 1\n",
    ".ends\n.subckt tswitch row col\nR1 row col 1\n",
    ".subckt tswitch row col\n.ends tswitch\n.subckt tswitch row col\n.ends tswitch\n",
    ".subckt tswitch row col row\n.ends tswitch\n",
    b"\xff\xfe\x00\x81.subckt",
], ids=["empty", "none", "other", "no_ends", "ends_before", "twice", "repeated_port", "binary"])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(BenchError):
        benches.subckt_ports(write_case(tmp_path / "cell.spice", text), "tswitch")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        benches.subckt_ports(tmp_path / "none.spice", "tswitch")


def test_port_unknown_to_the_bench_fails():
    benches.check_ports(["row", "col", "mid", "drv1", "drv2", "vss", "vdd"], benches.NODES, "tswitch", "x")
    with pytest.raises(BenchError, match="vbias"):
        benches.check_ports(["row", "col", "mid", "drv1", "drv2", "vss", "vbias"], benches.NODES, "tswitch", "x")


# ----------------------------------------------------------------------------
# Whole runs on the schematic
# ----------------------------------------------------------------------------

def wrapped_cell(built, tmp_path, ports):
    """The built schematic under a cell with its ports in the given order."""
    text = (built / "spice" / "tswitch.spice").read_text()
    core = benches.subckt_ports(built / "spice" / "tswitch.spice", "tswitch")
    text = re.sub(r"^\.subckt tswitch ", ".subckt tswitch_core ", text, flags=re.M | re.I)
    text = re.sub(r"^\.ends tswitch\b", ".ends tswitch_core", text, flags=re.M | re.I)
    text += (f"\n.subckt tswitch {' '.join(ports)}\nX1 {' '.join(core)} tswitch_core\n"
             ".ends tswitch\n")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def environment(kit, tmp_path, netlist, run=TT):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {run['corner']}", *ngspice.lib_lines(kit, run["process"]), ".option seed=1",
                                 f".temp {run['temp']:g}", f".param vdd={run['vdd']}",
                                 f".param vhv={run['vhv']}", ""]))
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": run["corner"], "SIGNOFF_PROCESS": run["process"], "SIGNOFF_VDD": str(run["vdd"]),
            "SIGNOFF_VHV": str(run["vhv"]), "SIGNOFF_TEMP": f"{run['temp']:g}", "SIGNOFF_SEED": ""}


def printed(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def ron_run(built_sky130, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("ron")
    netlist = wrapped_cell(built_sky130, tmp_path, ["vdd", "row", "col", "mid", "drv1", "drv2", "vss"])
    env = environment(kits.load("sky130A"), tmp_path, netlist)
    return env, benches.run("ron", "sky130A", "tswitch", env, ROOT, wells=WELLS, sizes=SIZES)


def test_ron_run_passes_with_the_sized_drive(ron_run, needs_ngspice):
    env, code = ron_run
    assert code == 0
    folder = Path(env["SIGNOFF_DIR"])
    include = (folder / "bench.spice").read_text()
    assert "Xdut   vdd row col mid drv1 drv2 vss tswitch" in include
    assert "Xwells wmid wvdd wvss tswitch_wells" in include
    assert all(f"Vw{port} {port} w{port} 0" in include for port in ("mid", "vdd", "vss"))
    assert ("set wells_rs = ( xwells.xpw:diodeint xwells.xdn:sky130_fd_pr__model__parasitic__diode_ps2dn_diode )"
            in include.splitlines())
    assert "set wells_rs_value = 1" in include.splitlines()
    assert ".param vls = 1.20424" in include
    _, (source, row, col, mid, drive) = figures.read_wrdata(folder / "ron_points.txt", 5, rows=9)
    assert drive - mid == pytest.approx(np.full(9, 1.18424), abs=1e-6)

    # the column end is lowest while the row source drives the path
    deck = ngspice.printed((folder / "ngspice.log").read_text(), benches.NAMES["ron"])
    assert deck["stress_v"] == pytest.approx(float(np.max(drive - col)), rel=1e-4)
    assert deck["stress_v"] > 1.04984


def test_ron_run_prints_every_figure(ron_run, needs_ngspice, capsys):
    env, _ = ron_run
    code = figures.post("ron", benches.NAMES["ron"],
                        lambda folder: benches.ron_compute(folder, benches.bench_drive("sky130A", TT, SIZES), 3.3),
                        folder=env["SIGNOFF_DIR"], log="ngspice.log")
    assert code == 0
    assert sorted(printed(capsys.readouterr().out)) == sorted(benches.NAMES["ron"])


def test_ron_run_with_the_drive_of_another_corner_fails(ron_run, needs_ngspice):
    env, _ = ron_run
    other = benches.bench_drive("sky130A", {"corner": "ff_cold", "process": "ff", "vdd": 1.98, "vhv": 3.6,
                                            "temp": -40.0}, SIZES)
    with pytest.raises(FigureError, match="not the driver's"):
        benches.ron_compute(Path(env["SIGNOFF_DIR"]), other, 3.3)


def ac_run(built, tmp_path, ports, wells):
    tmp_path.mkdir()
    netlist = wrapped_cell(built, tmp_path, ports)
    env = environment(kits.load("sky130A"), tmp_path, netlist)
    code = benches.run("ac", "sky130A", "tswitch", env, ROOT, wells=wells, sizes=SIZES)
    assert code == 0
    return ngspice.printed((Path(env["SIGNOFF_DIR"]) / "ngspice.log").read_text(), benches.NAMES["ac"])


def mid_on(folder):
    """|V(mid)| of the ON cell driven from the row, at the top of the sweep."""
    frequency, (_, _, mid) = figures.read_wrdata(Path(folder) / "run" / "ac_on_1.txt", 3, complex_values=True)
    return frequency[-1], abs(mid[-1])


PORTS = ["row", "col", "mid", "drv1", "drv2", "vss", "vdd"]
SHUFFLED = ["drv2", "vdd", "mid", "row", "vss", "col", "drv1"]


def test_ac_run_follows_the_port_order(built_sky130, tmp_path, needs_ngspice):
    plain = ac_run(built_sky130, tmp_path / "plain", PORTS, EMPTY_WELLS)
    shuffled = ac_run(built_sky130, tmp_path / "shuffled", SHUFFLED, EMPTY_WELLS)
    assert shuffled == pytest.approx(plain, rel=1e-6)


def test_ac_run_adds_the_well_junctions(built_sky130, tmp_path, needs_ngspice):
    plain = ac_run(built_sky130, tmp_path / "plain", PORTS, EMPTY_WELLS)
    wells = ac_run(built_sky130, tmp_path / "wells", SHUFFLED, WELLS)

    # about 0.1 pF more on mid pulls it down at 50 GHz, and leaves the operating point within ngspice's tolerance
    frequency, bare = mid_on(tmp_path / "plain")
    _, loaded = mid_on(tmp_path / "wells")
    assert frequency == pytest.approx(50e9)
    assert loaded < 0.9 * bare
    assert wells["stress_v"] == pytest.approx(plain["stress_v"], abs=1e-3)
    assert wells["stress_v"] == pytest.approx(1.18424, abs=2e-3)


# ----------------------------------------------------------------------------
# Failing runs
# ----------------------------------------------------------------------------

@pytest.fixture
def plain_env(built_sky130, tmp_path):
    netlist = wrapped_cell(built_sky130, tmp_path, ["row", "col", "mid", "drv1", "drv2", "vss", "vdd"])
    return environment(kits.load("sky130A"), tmp_path, netlist)


def test_run_without_its_wells_file_fails(plain_env, tmp_path, capsys):
    assert benches.run("ron", "sky130A", "tswitch", plain_env, ROOT, wells=tmp_path / "none.spice",
                       sizes=SIZES) == 1
    assert "cannot read" in capsys.readouterr().err


def test_run_with_garbled_wells_file_fails(plain_env, tmp_path, capsys):
    path = tmp_path / "wells.spice"
    path.write_text(".subckt tswitch_wells mid vdd\nXpw mid vdd diode area=1 perim=1\n")
    assert benches.run("ron", "sky130A", "tswitch", plain_env, ROOT, wells=path, sizes=SIZES) == 1
    assert "no .ends" in capsys.readouterr().err


def test_wells_port_that_the_cell_lacks_fails(built_sky130, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    text = (built_sky130 / "spice" / "tswitch.spice").read_text()
    netlist.write_text(re.sub(r"^(\.subckt tswitch .*) vdd$", r"\1", text, flags=re.M))
    assert benches.subckt_ports(netlist, "tswitch") == ["row", "col", "mid", "drv1", "drv2", "vss"]
    env = environment(kits.load("sky130A"), tmp_path, netlist)
    assert benches.run("ron", "sky130A", "tswitch", env, ROOT, wells=WELLS, sizes=SIZES) == 1
    assert "tswitch lacks" in capsys.readouterr().err


def test_cell_port_unknown_to_the_bench_fails(built_sky130, tmp_path, capsys):
    netlist = wrapped_cell(built_sky130, tmp_path, ["row", "col", "mid", "drv1", "drv2", "vss", "vdd", "vbias"])
    env = environment(kits.load("sky130A"), tmp_path, netlist)
    assert benches.run("ron", "sky130A", "tswitch", env, ROOT, wells=EMPTY_WELLS, sizes=SIZES) == 1
    assert "vbias" in capsys.readouterr().err


def test_run_with_missing_netlist_fails(plain_env, tmp_path, capsys):
    env = dict(plain_env, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert benches.run("ron", "sky130A", "tswitch", env, ROOT, wells=EMPTY_WELLS, sizes=SIZES) == 1
    assert "cannot read" in capsys.readouterr().err


def test_run_at_corner_missing_from_sizes_fails(plain_env, tmp_path, capsys):
    sizes = sizes_copy(tmp_path, lambda data: data["figures"].pop("tt"))
    assert benches.run("ron", "sky130A", "tswitch", plain_env, ROOT, wells=EMPTY_WELLS, sizes=sizes) == 1
    assert "no V_LS for corner tt" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VHV", "SIGNOFF_CORNER"])
def test_run_outside_signoff_fails(plain_env, key, capsys):
    env = {name: value for name, value in plain_env.items() if name != key}
    assert benches.run("ron", "sky130A", "tswitch", env, ROOT, wells=EMPTY_WELLS, sizes=SIZES) == 1
    assert key in capsys.readouterr().err


def test_ngspice_error_fails_the_run(plain_env, tmp_path, needs_ngspice, capsys):
    # the kit's junction with one node too few, which only ngspice notices
    path = tmp_path / "wells.spice"
    path.write_text(".subckt tswitch_wells mid vdd\n"
                    "Xpw mid sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=1\n.ends tswitch_wells\n")
    assert benches.run("ron", "sky130A", "tswitch", plain_env, ROOT, wells=path, sizes=SIZES) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_unknown_junction_fails_the_run_before_ngspice(plain_env, tmp_path, capsys):
    path = tmp_path / "wells.spice"
    path.write_text(".subckt tswitch_wells mid vdd\nXpw mid vdd no_such_diode area=1 perim=1\n.ends tswitch_wells\n")
    assert benches.run("ron", "sky130A", "tswitch", plain_env, ROOT, wells=path, sizes=SIZES) == 1
    assert "the kit names no model inside no_such_diode" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Error: no such vector v(mid)", "  error: unknown subckt", "could not find x",
                                  "run simulation(s) aborted"])
def test_ngspice_error_lines(line):
    assert ngspice.failed(f"Circuit: * ron\n{line}\nDone\n") == line.strip()
    assert ngspice.failed("Circuit: * ron\nNote: No compatibility mode selected!\nDone\n") is None


# ----------------------------------------------------------------------------
# Agreement of deck and script
# ----------------------------------------------------------------------------

RON = {"ron_max_ohm": 40.0, "flatness_pct": 20.0, "state_ok": 1.0, "stress_v": 1.2}
AC = {"isolation_db": 80.0, "isolation_mid_db": 50.0, "bw_mhz": 9000.0, "bw_lower_bound": 0.0, "stress_v": 1.05}
PAST = [
    ("ron", "ron_max_ohm", 40.0 * 1.0102), ("ron", "ron_max_ohm", 40.0 / 1.0102),
    ("ron", "flatness_pct", 20.0 * 1.0102), ("ron", "stress_v", 1.2 * 1.0102), ("ron", "stress_v", 1.2 / 1.0102),
    ("ron", "state_ok", 0.0),
    ("ac", "isolation_db", 80.51), ("ac", "isolation_db", 79.49), ("ac", "isolation_mid_db", 50.51),
    ("ac", "bw_mhz", 9000.0 * 1.0102), ("ac", "bw_lower_bound", 1.0),
    ("ac", "stress_v", 1.05 * 1.0102), ("ac", "stress_v", 1.05 / 1.0102),
]


def agreement(tmp_path, bench, deck, script):
    (tmp_path / "ngspice.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in deck.items()))
    return figures.post(bench, benches.NAMES[bench], lambda folder: dict(script), folder=tmp_path, log="ngspice.log")


@pytest.mark.parametrize("bench, name, value", PAST)
def test_disagreement_just_past_tolerance_fails(tmp_path, bench, name, value):
    values = {"ron": RON, "ac": AC}[bench]
    assert agreement(tmp_path, bench, values, values) == 0
    assert agreement(tmp_path, bench, values, dict(values, **{name: value})) == 1
    assert agreement(tmp_path, bench, dict(values, **{name: value}), values) == 1


@pytest.mark.parametrize("bench", ["ron", "ac"])
def test_figure_missing_from_the_deck_fails(tmp_path, bench):
    values = {"ron": RON, "ac": AC}[bench]
    deck = {name: value for name, value in values.items() if name != "stress_v"}
    assert agreement(tmp_path, bench, deck, values) == 1


# ----------------------------------------------------------------------------
# Well junctions against the kit's diode parameters
# ----------------------------------------------------------------------------

def model_parameters(subckt):
    """Junction parameters of one of the kit's diode subcircuits at tt, F per um2 and F per um."""
    text = Path(os.path.expandvars(DIODES)).read_text()
    body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends\s+{subckt}\s*$", text, re.M | re.S | re.I)
    assert body, f"{subckt} is not in {DIODES}"
    fields = dict(re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", body[0], re.M))
    tt = Path(os.path.expandvars(FET_TT)).read_text()
    names = {}
    for name in ("sw_pw_dnw_cj", "sw_dnw_sub_cj"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([0-9.e+-]+)\+corner_factor\*", tt, re.M)
        assert match, f"{name} is not in {FET_TT}"
        names[name] = float(match[1])
    names["sw_func_pw_dnw_cj"] = names["sw_pw_dnw_cj"] / 3.824e-4
    names["sw_func_dnw_sub_cj"] = names["sw_dnw_sub_cj"] / 7.743e-5

    def value(key):
        word = fields[key].strip("{}")
        assert re.fullmatch(r"[\w.*+/-]+", word), word
        return float(eval(word, {"__builtins__": {}}, names))

    return {key: value(key) for key in ("cj", "mj", "pb", "cjsw", "mjsw", "php")}


def hand_capacitance(parameters, area, perimeter, reverse):
    return (area * parameters["cj"] / (1 + reverse / parameters["pb"]) ** parameters["mj"]
            + perimeter * parameters["cjsw"] / (1 + reverse / parameters["php"]) ** parameters["mjsw"])


def junction_deck(kit, wells, mid, vdd, ports=("mid", "vdd", "vss")):
    return f"""* well junctions at one bias
{ngspice.lib_line(kit, "tt")}
.temp 27
.include {wells}
Vmid mid 0 dc {mid} ac 1
Vvdd vdd 0 {vdd}
Vss  vss 0 dc 0 ac 1
Xwells {" ".join(ports)} tswitch_wells
.control
ac lin 1 1e6 1e6
let c_mid = imag(-i(vmid)) / (2 * pi * 1e6)
let c_vss = imag(-i(vss)) / (2 * pi * 1e6)
let g_mid = real(-i(vmid))
print c_mid c_vss g_mid
.endc
.end
"""


def test_kit_table_is_the_model_file():
    parameters = model_parameters("sky130_fd_pr__model__parasitic__diode_pw2dn")
    table = kits.load("sky130A").SIZE["well_junction"]
    assert parameters["cj"] * 1e15 == pytest.approx(table["cj_f_per_um2"] * 1e15, rel=1e-6)
    assert parameters["cjsw"] * 1e15 == pytest.approx(table["cjsw_f_per_um"] * 1e15, rel=1e-6)
    for key, column in (("mj", "mj"), ("pb", "pb_v"), ("mjsw", "mjsw"), ("php", "php_v")):
        assert parameters[key] == table[column]


def test_junction_of_a_small_well(sky130, tmp_path, needs_ngspice):
    wells = tmp_path / "wells.spice"
    wells.write_text(".subckt tswitch_wells mid vdd vss\n"
                     "Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40\n"
                     ".ends tswitch_wells\n")
    found = ngspice.printed(ngspice.run(junction_deck(sky130, wells, 0.9, 1.8), tmp_path, sky130), ["c_mid"])
    assert found["c_mid"] * 1e15 == pytest.approx(39.78, rel=0.005)


def test_well_junctions_against_hand_calculation(sky130, tmp_path, needs_ngspice):
    found = ngspice.printed(ngspice.run(junction_deck(sky130, WELLS, 0.9, 1.8), tmp_path, sky130),
                            ["c_mid", "c_vss", "g_mid"])
    pw2dn = model_parameters("sky130_fd_pr__model__parasitic__diode_pw2dn")
    ps2dn = model_parameters("sky130_fd_pr__model__parasitic__diode_ps2dn")

    # mid 0.9 V below the deep n-well, the substrate 1.8 V below it, at the areas of the case's two junctions
    hand_mid = hand_capacitance(pw2dn, 287.64, 98.2, 0.9)
    hand_vss = hand_capacitance(ps2dn, 435.3, 109.4, 1.8)
    assert found["c_mid"] * 1e15 == pytest.approx(hand_mid * 1e15, rel=0.02)
    assert found["c_vss"] * 1e15 == pytest.approx(hand_vss * 1e15, rel=0.02)
    assert abs(found["g_mid"]) < 1e-9


def test_swapped_junction_is_far_from_hand(sky130, tmp_path, needs_ngspice):
    text = WELLS.read_text().replace("Xpw mid vdd", "Xpw vdd mid").replace("Xdn vss vdd", "Xdn vdd vss")
    wells = tmp_path / "swapped.spice"
    wells.write_text(text)
    found = ngspice.printed(ngspice.run(junction_deck(sky130, wells, 0.9, 1.8), tmp_path, sky130),
                            ["c_mid", "c_vss"])
    well = json.loads(SIZES.read_text())["well"]
    hand_mid = hand_capacitance(model_parameters("sky130_fd_pr__model__parasitic__diode_pw2dn"),
                                well["area_um2"], well["perimeter_um"], 0.9)
    hand_vss = hand_capacitance(model_parameters("sky130_fd_pr__model__parasitic__diode_ps2dn"), 435.3, 109.4, 1.8)
    assert not found["c_mid"] * 1e15 == pytest.approx(hand_mid * 1e15, rel=0.5)
    assert not found["c_vss"] * 1e15 == pytest.approx(hand_vss * 1e15, rel=0.5)


def test_built_well_junctions_against_hand_calculation(sky130, built_sky130, tmp_path, needs_ngspice):
    wells = built_sky130 / "spice" / "tswitch_wells.spice"
    sizes = {match[1]: (float(match[2]), float(match[3]))
             for match in re.finditer(r"^(X\w+) \S+ \S+ \S+ area=(\S+) perim=(\S+)$", wells.read_text(), re.M)}
    assert set(sizes) == {"Xpw", "Xdn"}
    ports = benches.subckt_ports(wells, "tswitch_wells")
    found = ngspice.printed(ngspice.run(junction_deck(sky130, wells, 0.9, 1.8, ports), tmp_path, sky130),
                            ["c_mid", "c_vss"])
    hand_mid = hand_capacitance(model_parameters("sky130_fd_pr__model__parasitic__diode_pw2dn"), *sizes["Xpw"], 0.9)
    hand_vss = hand_capacitance(model_parameters("sky130_fd_pr__model__parasitic__diode_ps2dn"), *sizes["Xdn"], 1.8)
    print(f"drawn well at tt: mid {found['c_mid'] * 1e15:.2f} fF (hand {hand_mid * 1e15:.2f}), "
          f"vss {found['c_vss'] * 1e15:.2f} fF (hand {hand_vss * 1e15:.2f})")
    assert found["c_mid"] * 1e15 == pytest.approx(hand_mid * 1e15, rel=0.02)
    assert found["c_vss"] * 1e15 == pytest.approx(hand_vss * 1e15, rel=0.02)


# ----------------------------------------------------------------------------
# Driven switch cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, net, node", [("R1 mid__a mid 1\n", "mid", "xdut.mid"),
                                             ("R1 xdriver_c__w xdriver_c 1\n", "c", "xdut.xdriver_c")])
def test_inner_net_found_by_its_extracted_name(text, net, node):
    assert benches.inner_node(net, text) == node


@pytest.mark.parametrize("text", ["R1 x y 1\n", "R1 c xdriver_c 1\n", "R1 c__a xdriver_c__b 1\n"])
def test_inner_net_named_no_way_or_two_ways_fails(text):
    with pytest.raises(BenchError, match="inner net c"):
        benches.inner_node("c", text)


def test_inner_junctions_hang_on_sense_sources():
    lines = benches.inside_lines("switch_cell", {"c": "xdut.xdriver_c", "mid": "xdut.mid", "vdd": "vdd"})
    assert lines == ["Xwells_inside w_c w_mid w_vdd switch_cell_wells_inside",
                     "Vw_c xdut.xdriver_c w_c 0", "Vw_mid xdut.mid w_mid 0", "Vw_vdd vdd w_vdd 0"]
    assert benches.inside_lines("tswitch", {}) == []


WELLS_TEXT = """* two junction subcircuits as grats build writes them
.subckt cell_wells vdd vss
Xdn1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=363.5 perim=94.9
.ends cell_wells
.subckt cell_wells_inside c mid vdd
Xpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=270.0 perim=86.7
Xpw2 c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=381.4 perim=114.0
.ends cell_wells_inside
"""


def test_junction_models_named_per_copy(tmp_path):
    wells = tmp_path / "cell_wells.spice"
    wells.write_text(WELLS_TEXT)
    kit = kits.load("sky130A")
    found = benches.well_models(kit, wells, benches.well_instances("cell", ("a", "b"), True))
    assert found == [f"{instance}.{name}:{model}"
                     for copy in ("a", "b")
                     for instance, name, model in ((f"xwells_{copy}", "xdn1",
                                                    "sky130_fd_pr__model__parasitic__diode_ps2dn_diode"),
                                                   (f"xwells_inside_{copy}", "xpw1", "diodeint"),
                                                   (f"xwells_inside_{copy}", "xpw2", "diodeint"))]
    lone = benches.well_models(kit, wells, benches.well_instances("cell", ("",), False))
    assert lone == ["xwells.xdn1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode"]
    lines = benches.wells_rs_text(kit, lone).splitlines()
    assert f"set wells_rs = ( {lone[0]} )" in lines and "set wells_rs_value = 1" in lines


def test_wells_without_junctions_give_an_empty_list(tmp_path):
    wells = tmp_path / "tswitch_wells.spice"
    wells.write_text(".subckt tswitch_wells vss\n.ends tswitch_wells\n")
    kit = kits.load("ihp-sg13g2")
    assert benches.well_models(kit, wells, [("Xwells", "tswitch_wells")]) == []
    assert "set wells_rs = (  )" in benches.wells_rs_text(kit, []).splitlines()


@pytest.mark.parametrize("text, instances, message", [
    (WELLS_TEXT, [("Xwells", "other_wells")], "has no subcircuit other_wells"),
    (WELLS_TEXT.replace("diode_ps2dn", "diode_nokit"), [("Xwells", "cell_wells")], "names no model"),
    (WELLS_TEXT.replace("Xdn1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn", "Xdn1"),
     [("Xwells", "cell_wells")], "unreadable junction line"),
])
def test_junction_models_refuse_what_they_cannot_name(tmp_path, text, instances, message):
    wells = tmp_path / "cell_wells.spice"
    wells.write_text(text)
    with pytest.raises(BenchError, match=message):
        benches.well_models(kits.load("sky130A"), wells, instances)


def test_junctions_without_a_series_resistance_fail():
    kit = kits.load("ihp-sg13g2")
    with pytest.raises(BenchError, match="no series resistance"):
        benches.wells_rs_text(kit, ["xwells.xpw:somemodel"])


def test_junction_models_are_the_kits_own():
    text = Path(os.path.expandvars(DIODES)).read_text()
    kit = kits.load("sky130A")
    assert set(kit.WELL_MODELS) == set(kit.WELL_JUNCTIONS.values())
    for subckt, model in kit.WELL_MODELS.items():
        body = re.search(rf"^\.subckt\s+{subckt}\s.*?^\.ends {subckt}$", text, re.M | re.S)
        assert body and re.search(rf"^\.model {model} d\s", body[0], re.M)
        # the kit's series resistance, far below the benches' value
        assert re.search(r"^\+ rs = \{900\*1e-12\}", body[0], re.M)


def write_wrdata(path, columns):
    """An op wrdata file: one row per point, each vector behind its own scale column."""
    rows = zip(*columns)
    path.write_text("".join(" ".join(f"{0.0:.8e} {value:.8e}" for value in row) + "\n" for row in rows))


def test_drive_bench_with_another_bias_fails(tmp_path):
    write_wrdata(tmp_path / "drive_on.txt", [[20e-6] * 9, [1e-6] * 9])
    write_wrdata(tmp_path / "drive_off.txt", [[1e-9] * 9])
    assert benches.drive_compute(tmp_path, {}, 3.3, ibias=1e-6)["idrv_ua"] == pytest.approx(21.0)
    with pytest.raises(FigureError, match="bias current"):
        benches.drive_compute(tmp_path, {}, 3.3, ibias=1.1e-6)
    with pytest.raises(FigureError, match="bias current"):
        benches.drive_compute(tmp_path, {}, 3.3, ibias=None)


def test_driven_ron_prints_node_a_and_v_ls(tmp_path, capsys):
    levels = np.linspace(0.18, 1.62, 9)
    current = 0.010 / (50 + 20 + 50)
    source = levels + 0.005
    row = source - current * 50
    col = row - current * 20
    mid = (row + col) / 2
    write_wrdata(tmp_path / "ron_points.txt", [source, row, col, mid, mid + 1.07, mid + 1.07, mid])
    found = benches.ron_driven_compute(tmp_path, {}, 3.3)
    assert found["ron_max_ohm"] == pytest.approx(20.0, rel=1e-4)
    assert found["stress_v"] == pytest.approx(1.07 + current * 10, abs=1e-6)
    table = capsys.readouterr().out.splitlines()
    assert len(table) == 10 and "=" not in "".join(table)
    assert table[1].split()[3] == "1.0700"


# ----------------------------------------------------------------------------
# Loop bench: junctions of inner nets on every copy
# ----------------------------------------------------------------------------

def test_loop_copies_reach_an_inner_well_net_by_its_extracted_name():
    run = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    ports = ["row", "col", "en", "vdd", "vhv", "vss", "ibias"]
    inside = {"c": "xdut.xdriver_c", "s1": "xdut.xdriver_s1", "vdd": "vdd"}
    text = benches.loop_include_text(run, "switch_cell", ports, "wells.spice", ["vdd", "vss"], inside, 1e-6)
    for copy in benches.LOOP_COPIES:
        assert f"Vw_s1_{copy} x{copy}.xdriver_s1 w_s1_{copy} 0" in text
    assert "Vw_c_a ca w_c_a 0" in text and "Vw_c_c xc.xdriver_c w_c_c 0" in text
    with pytest.raises(benches.BenchError, match="inner net s1 has no node"):
        benches.loop_include_text(run, "switch_cell", ports, "wells.spice", ["vdd", "vss"], ["c", "s1"], 1e-6)
