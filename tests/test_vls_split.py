# ============================================================================
# test_vls_split.py
# V_LS split study: groups, decks and the extracted cell's devices
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

from grats import kits, ngspice, spread
from grats.sizes_file import load_sizes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import vls_split as study  # noqa: E402


@pytest.fixture(scope="module")
def cell():
    kit = kits.load("sky130A")
    return kit, load_sizes("sky130A")


def test_every_device_in_one_group(cell):
    kit, sizes = cell
    names = list(study.instances(kit, sizes))
    groups = study.groups_of(names)
    parts = [name for group in ("stack", "chain", "follower", "rest") for name in groups[group]]
    assert sorted(parts) == sorted(names) and len(parts) == len(set(parts))
    for gone in ("Mrep1", "Mils"):
        with pytest.raises(study.StudyError, match=gone):
            study.groups_of([name for name in names if name != gone])


def test_sigma_by_hand():
    assert study.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(study.StudyError):
        study.sigma([1.0])
    with pytest.raises(study.StudyError):
        study.sigma([1.0, float("nan")])


def test_quiet_devices_lose_their_draw(cell):
    kit, sizes = cell
    lines = study.netlist(kit, sizes, {"Mrep1"})
    rows = {line.split()[0]: line for line in lines if line.startswith("XM")}
    assert rows["XMrep1"].split()[5] == "sky130_fd_pr__nfet_01v8"
    assert rows["XMils"].split()[5].endswith("__drawn") and rows["XMils"].endswith("draw=0")


def test_split_fingers_keep_the_width():
    lines = study.split_line("XMrep1 a a s1 c sky130_fd_pr__nfet_01v8 w=210 l=0.15 nf=42".split(), 42)
    assert len(lines) == 42
    assert all(" w=5 " in line and line.endswith("nf=1") and " l=0.15 " in line for line in lines)


def test_drain_and_source_swap_is_one_device():
    one = study.terminal_key("n", ["d", "g", "s", "b"])
    assert one == study.terminal_key("n", ["s", "g", "d", "b"])
    assert one != study.terminal_key("n", ["d", "s", "g", "b"])


def test_extracted_devices_named_and_stranger_fails(cell):
    kit, sizes = cell
    keys = study.schematic_keys(kit, sizes)
    cells = ("X1 xdriver_s1__a_1t95 xdriver_s1__a_1t94 xdriver_c__w_1t54 xdriver_c__w_1t53 "
             "sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
             "X2 xdriver_a__a_2t1 xdriver_pbs__a_3t2 vhv__a_4 vhv__w_5 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=12\n")
    lowest = "Mrep2" if sizes["replica"]["count"] == 2 else "Mrep1"
    assert study.extracted_devices(cells, keys) == {0: lowest, 1: "Mils"}
    with pytest.raises(study.StudyError, match="matches no schematic device"):
        study.extracted_devices(cells + "X3 nowhere__a g__b s__c b__d sky130_fd_pr__nfet_01v8 w=1 l=1\n", keys)


def test_one_sample_of_the_stack_moves_v_ls_only(cell, tmp_path, needs_ngspice):
    kit, sizes = cell
    groups = study.groups_of(list(study.instances(kit, sizes)))
    found = []
    for seed in (1, 2):
        log = ngspice.run(study.deck(kit, sizes, "stack", groups["stack"], seed, "tt"), tmp_path / str(seed), kit,
                          600, name="vls_split.sp")
        found.append(spread.read_run(log, [])[0])
    assert found[0]["v_ls_mv"] != found[1]["v_ls_mv"]
    # the follower carries no draw, so its offset stays within a microvolt
    assert found[0]["offset_mv"] == pytest.approx(found[1]["offset_mv"], abs=1e-3)
