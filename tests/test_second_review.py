# ============================================================================
# test_second_review.py
# Cases 3 and 5 of the second review on the T-switch
# ============================================================================

import pytest

from grats import ngspice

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
X1 row col mid drv1 drv2 vss tswitch
.control
op
let from_mid = v(drv1) - v(mid)
let from_col = v(drv1) - v(col)
let from_row = v(drv1) - v(row)
let ron = (v(row) - v(col)) / (v(col) / 50)
print from_mid from_col from_row ron
.endc
.end
"""


def test_case5_h4_from_lowest_terminal(sky130, built_sky130, tmp_path, needs_ngspice):
    log = ngspice.run(h4_deck(sky130, built_sky130 / "spice" / "tswitch.spice"), tmp_path, sky130)
    values = ngspice.printed(log, ["from_mid", "from_col", "from_row", "ron"])
    assert values.pop("ron") == pytest.approx(26.0, rel=0.03)
    assert values["from_mid"] == pytest.approx(V_LS, abs=1e-6)

    # the column end carries the highest oxide stress, not mid
    assert values["from_col"] > values["from_mid"] + 0.1
    assert max(values.values()) == values["from_col"]
    assert values["from_col"] <= H4_SKY130


def headroom_deck(kit, netlist, temp):
    return f"""* Ron at vdd maximum with vhv minimum
.lib {ngspice.model_lib(kit)} ss
.temp {temp}
.include {netlist}
.param vs=1.782 vls={V_LS}
Vrow row 0 {{vs+0.005}}
Vcol col 0 {{vs-0.005}}
Bdrive drv1 0 v=v(mid)+vls
Vshunt drv2 0 0
Vss vss 0 0
X1 row col mid drv1 drv2 vss tswitch
.control
op
let ron_sized = -0.01 / i(vrow)
print ron_sized
alterparam vls=1.02
reset
op
let ron_h1 = -0.01 / i(vrow)
print ron_h1
.endc
.end
"""


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="second review case 3, open: at vdd 1.98 V and vhv 3.00 V H1 leaves 1.02 V "
                                       "of level shift, and the T-switch sized for 1.34 V exceeds 50 ohm")
@pytest.mark.parametrize("temp", [125, -40])
def test_case3_ron_at_high_vdd_low_vhv(sky130, built_sky130, tmp_path, needs_ngspice, temp):
    log = ngspice.run(headroom_deck(sky130, built_sky130 / "spice" / "tswitch.spice", temp), tmp_path, sky130)
    values = ngspice.printed(log, ["ron_sized", "ron_h1"])
    assert values["ron_sized"] < 50
    assert values["ron_h1"] <= 50
