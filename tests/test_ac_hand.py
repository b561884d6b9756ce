# ============================================================================
# test_ac_hand.py
# ac bench figures against hand calculations at tt
# ============================================================================

import json
import math
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from grats import benches, kits, ngspice

from finger_decks import dut
from test_benches import environment

ROOT = Path(__file__).resolve().parents[1]
Z0 = 50.0


@pytest.fixture(scope="module")
def bench(needs_signoff, tmp_path_factory):
    """The ac bench on the T-switch alone, extracted, with the bench source on drv1, at tt."""
    # its own folders, so that a sign-off run beside the tests keeps build/signoff/sky130
    folder = tmp_path_factory.mktemp("ac_hand")
    done = subprocess.run(["signoff", "extract", "signoff/sky130.toml", "tswitch", "--out", str(folder / "signoff"),
                           "--to", str(folder / "extracted")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "extracted" / "tswitch.spice"
    env = environment(kits.load("sky130A"), folder, netlist)
    assert benches.run("ac", "sky130A", "tswitch", env, ROOT) == 0
    found = ngspice.printed((folder / "run" / "ngspice.log").read_text(), ["isolation_db", "bw_mhz"])
    return {"isolation": found["isolation_db"], "bandwidth": found["bw_mhz"]}, netlist


def coupling(netlist):
    """Wiring capacitance between port nets of the extracted cell, F."""
    total = defaultdict(float)
    for line in netlist.read_text().splitlines():
        if line.startswith("C"):
            _, one, other, value = line.split()[:4]
            total[tuple(sorted(net.split("__")[0] for net in (one, other)))] += float(value)
    return total


ISOLATION_MISS = ("on the body-tied 202.4 um cell the row-to-column wiring alone gives 86.8 dB by hand against 77.5 "
                  "dB from the bench at tt; the hand calculation leaves out the path from row through mid to the "
                  "column across the shunt")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=ISOLATION_MISS)
def test_off_isolation_from_coupling(bench):
    values, netlist = bench
    row_to_col = coupling(netlist)[("col", "row")]
    assert row_to_col > 0

    # row near 1 V unloaded, col loaded by one port, S21 = 2 V(col)
    s21 = 2 * 2 * math.pi * 100e6 * row_to_col * Z0
    hand = -20 * math.log10(s21)
    assert values["isolation"] == pytest.approx(hand, abs=3.0)


def node_deck(kit, netlist, wells, drive, vdd=1.8):
    return f"""* node capacitances and Ron of the ON cell
.lib {ngspice.model_lib(kit)} tt
.include {netlist}
.include {wells}
.param arow=1 amid=0 acol=0
Vrow   row  0 dc {vdd / 2 + 0.0025} ac {{arow}}
Vmid   mid  0 dc {vdd / 2} ac {{amid}}
Vcol   col  0 dc {vdd / 2 - 0.0025} ac {{acol}}
Bdrv1  drv1 0 v = v(mid) + {drive}
Vdrv2  drv2 0 0
Vss    vss  0 0
Vdd    vdd  0 {vdd}
{dut(kit, "Xdut")}
Xwells wmid wvss wvdd tswitch_wells
Vwmid  mid  wmid 0
Vwvss  vss  wvss 0
Vwvdd  vdd  wvdd 0
.control
op
let current = -i(vrow)
print current
ac lin 1 1e6 1e6
let c_row = imag(-i(vrow)) / (2 * pi * 1e6)
print c_row
alterparam arow=0
alterparam amid=1
reset
ac lin 1 1e6 1e6
let c_mid = imag(-i(vmid)) / (2 * pi * 1e6)
print c_mid
alterparam amid=0
alterparam acol=1
reset
ac lin 1 1e6 1e6
let c_col = imag(-i(vcol)) / (2 * pi * 1e6)
print c_col
alterparam arow=1
alterparam amid=1
reset
ac lin 1 1e6 1e6
let c_ground = imag(-i(vrow) - i(vmid) - i(vcol)) / (2 * pi * 1e6)
print c_ground
.endc
.end
"""


def test_on_bandwidth_from_node_capacitances(bench, sky130, tmp_path, needs_ngspice):
    values, netlist = bench
    sizes = json.loads((ROOT / "sizes" / "sky130A.json").read_text())
    drive = sizes["figures"]["tt"]["v_ls_v"] - sizes["budget"]["follower_offset_v"]
    wells = ROOT / "build" / "sky130A" / "spice" / "tswitch_wells.spice"
    log = ngspice.run(node_deck(sky130, netlist, wells, drive), tmp_path, sky130)
    found = ngspice.printed(log, ["current", "c_row", "c_mid", "c_col", "c_ground"])
    print("tt node capacitances, fF:", *(f"{name} {found[name] * 1e15:.1f}"
                                         for name in ("c_row", "c_mid", "c_col", "c_ground")))

    # Ron from the operating point, only the series path conducts
    ron = 0.005 / found["current"]
    assert 15 < ron < 60

    # The body on mid and drv1 following mid bootstrap the channel, junction and gate capacitances, so the pole
    # is set by what row, mid and column together see to ground, driven from both ports through half the path.
    tau = found["c_ground"] * (Z0 + ron / 2) / 2
    hand = 1 / (2 * math.pi * tau) / 1e6
    print(f"ON bandwidth at tt: Ron {ron:.2f} ohm, hand {hand:.0f} MHz, bench {values['bandwidth']:.0f} MHz")
    assert values["bandwidth"] == pytest.approx(hand, rel=0.35)
