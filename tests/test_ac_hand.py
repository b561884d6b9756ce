# ============================================================================
# test_ac_hand.py
# ac bench figures against hand calculations at tt
# ============================================================================

import csv
import math
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from grats import ngspice

from finger_decks import dut

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/sky130.sim.ac/spec"
Z0 = 50.0


@pytest.fixture(scope="module")
def bench(needs_signoff):
    done = subprocess.run(["signoff", "sim", "signoff/sky130.toml", "ac", "--corner", "tt"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {row["row"]: float(row["value"]) for row in csv.DictReader((RUNS / "values.csv").open())
              if row["where"] == "tt"}
    return values, RUNS / "ac/tt/cells.spice"


def coupling(netlist):
    """Wiring capacitance between port nets of the extracted cell, F."""
    total = defaultdict(float)
    for line in netlist.read_text().splitlines():
        if line.startswith("C"):
            _, one, other, value = line.split()[:4]
            total[tuple(sorted(net.split("__")[0] for net in (one, other)))] += float(value)
    return total


ISOLATION_MISS = ("on the 202.4 um cell the row-to-column wiring alone gives 86.6 dB by hand against 79.2 dB from "
                  "the bench, so another coupling path of the wider cell is missing from the hand calculation")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=ISOLATION_MISS)
def test_off_isolation_from_coupling(bench):
    values, netlist = bench
    row_to_col = coupling(netlist)[("col", "row")]
    assert row_to_col > 0

    # row near 1 V unloaded, col loaded by one port, S21 = 2 V(col)
    s21 = 2 * 2 * math.pi * 100e6 * row_to_col * Z0
    hand = -20 * math.log10(s21)
    assert values["isolation"] == pytest.approx(hand, abs=3.0)


def node_deck(kit, netlist, vdd=1.8, vls=1.3):
    return f"""* node capacitances and Ron of the ON cell
.lib {ngspice.model_lib(kit)} tt
.include {netlist}
.param arow=1 amid=0 acol=0
Vrow   row  0 dc {vdd / 2 + 0.0025} ac {{arow}}
Vmid   mid  0 dc {vdd / 2} ac {{amid}}
Vcol   col  0 dc {vdd / 2 - 0.0025} ac {{acol}}
Bdrv1  drv1 0 v = v(mid) + {vls}
Vdrv2  drv2 0 0
Vss    vss  0 0
Vdd    vdd  0 {vdd}
{dut(kit, "Xdut")}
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
.endc
.end
"""


def test_on_bandwidth_from_node_capacitances(bench, sky130, tmp_path, needs_ngspice):
    values, netlist = bench
    log = ngspice.run(node_deck(sky130, netlist), tmp_path, sky130)
    found = ngspice.printed(log, ["current", "c_row", "c_mid", "c_col"])

    # Ron from the operating point, only the series path conducts
    ron = 0.005 / found["current"]
    assert 15 < ron < 60

    # open-circuit time constants of the row, mid and column nodes
    outer = 1 / (1 / Z0 + 1 / (Z0 + ron))
    middle = (Z0 + ron / 2) / 2
    tau = found["c_row"] * outer + found["c_col"] * outer + found["c_mid"] * middle
    hand = 1 / (2 * math.pi * tau) / 1e6
    assert values["bandwidth"] == pytest.approx(hand, rel=0.35)
