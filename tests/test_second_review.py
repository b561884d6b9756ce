# ============================================================================
# test_second_review.py
# Cases 3 and 5 of the second review on the T-switch
# ============================================================================

import json
from pathlib import Path

import pytest

from grats import ngspice

from finger_decks import dut

ROOT = Path(__file__).resolve().parents[1]
H4_SKY130 = 1.98
V_LS = 1.34


def h4_deck(kit, netlist):
    return f"""* H4 at each terminal, 50 ohm source and load
.lib {ngspice.model_lib(kit)} tt
.include {netlist}
Vsource source 0 1.62
Rsource source row 50
Rload col 0 50
Bdrive drv1 0 v=v(mid)+{V_LS}
Vshunt drv2 0 0
Vss vss 0 0
Vdd vdd 0 1.8
{dut(kit)}
.control
op
let from_mid = v(drv1) - v(mid)
let from_col = v(drv1) - v(col)
let from_row = v(drv1) - v(row)
let ron = (v(row) - v(col)) / (v(col) / 50)
let current = v(col) / 50
print from_mid from_col from_row ron current
.endc
.end
"""


def test_case5_h4_from_lowest_terminal(sky130, built_sky130, tmp_path, needs_ngspice):
    log = ngspice.run(h4_deck(sky130, built_sky130 / "spice" / "tswitch.spice"), tmp_path, sky130)
    values = ngspice.printed(log, ["from_mid", "from_col", "from_row", "ron", "current"])
    ron, current = values.pop("ron"), values.pop("current")
    # the series pair of the committed sizes, 135.07 um
    assert ron == pytest.approx(16.87, rel=0.03)
    assert values["from_mid"] == pytest.approx(V_LS, abs=1e-6)

    # the column end carries the highest oxide stress, by near half the path's drop; the column-side device has
    # the higher Vgs and so the lower share of the drop
    assert 0.25 * current * ron < values["from_col"] - values["from_mid"] < 0.5 * current * ron
    assert max(values.values()) == values["from_col"]
    assert values["from_col"] <= H4_SKY130


def headroom_deck(kit, netlist, temp, drive):
    return f"""* Ron at vdd maximum with vhv minimum
.lib {ngspice.model_lib(kit)} ss
.temp {temp}
.include {netlist}
.param vs=1.782 vls={drive}
Vrow row 0 {{vs+0.005}}
Vcol col 0 {{vs-0.005}}
Bdrive drv1 0 v=v(mid)+vls
Vshunt drv2 0 0
Vss vss 0 0
Vdd vdd 0 1.98
{dut(kit)}
.control
op
let ron_crossing = -0.01 / i(vrow)
print ron_crossing
.endc
.end
"""


@pytest.mark.parametrize("point, temp", [("hv_hot", 125), ("hv_cold", -40)])
def test_case3_ron_at_high_vdd_low_vhv(sky130, built_sky130, tmp_path, needs_ngspice, point, temp):
    sizes = json.loads((ROOT / "sizes" / "sky130A.json").read_text())
    drive = sizes["figures"][point]["drive_top_v"]
    log = ngspice.run(headroom_deck(sky130, built_sky130 / "spice" / "tswitch.spice", temp, drive), tmp_path, sky130)
    ron = ngspice.printed(log, ["ron_crossing"])["ron_crossing"]
    print(f"case 3 at {point}: drive {drive:.3f} V, Ron {ron:.1f} ohm of channel")
    assert ron + sizes["budget"]["contacts_ohm"] + sizes["budget"]["lines_ohm"] <= 50
