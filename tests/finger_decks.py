# ============================================================================
# finger_decks.py
# ngspice decks of one switch finger for the tests
# ============================================================================

from grats import ngspice
from grats.circuits import tswitch
from grats.fit.decks import device


def ron_w_table(kit, process, temp, vdd, vgs, finger, bulk="0"):
    """Ron*W of one finger at 10%, 50% and 90% of vdd, printed as ronw0 to ronw2; bulk "s" ties the body."""
    levels = " ".join(f"{vdd * k / 10:.4f}" for k in (1, 5, 9))
    return f"""* switch finger Ron*W over the range
{ngspice.lib_line(kit, process)}
.temp {temp}
.param level=0.9
Vg g 0 {{level+{vgs}}}
Vd d 0 {{level+0.0025}}
Vs s 0 {{level-0.0025}}
{device(kit, "M1", f"d g s {bulk}", kit.SWITCH, finger, kit.SWITCH_LENGTH_MIN)}
.control
let k = 0
foreach v {levels}
  alterparam level=$v
  reset
  op
  let ronw$&k = 0.005 / i(vs) * {finger}
  print ronw$&k
  let k = k + 1
end
.endc
.end
"""


def shunt_ron_w(kit, process, temp, vgs, finger):
    return f"""* shunt finger Ron*W
{ngspice.lib_line(kit, process)}
.temp {temp}
Vg g 0 {vgs}
Vd d 0 0.0025
Vs s 0 -0.0025
{device(kit, "M1", "d g s 0", kit.SWITCH, finger, kit.SWITCH_LENGTH_MIN)}
.control
op
let ronw = 0.005 / i(vs) * {finger}
print ronw
.endc
.end
"""


def dut(kit, name="X1"):
    """The T-switch instance with the kit's ports on same-named nodes."""
    return f"{name} {' '.join(tswitch.ports(kit))} tswitch"


def cell_ron(kit, netlist, level, vls):
    """Series Ron of the T-switch at one level, drv1 held at V(mid) + vls, printed as ron."""
    return f"""* T-switch series Ron
{ngspice.lib_line(kit, "tt")}
.include {netlist}
Vrow row 0 {level + 0.0025}
Vcol col 0 {level - 0.0025}
Bdrive drv1 0 v=v(mid)+{vls}
Vshunt drv2 0 0
Vss vss 0 0
Vdd vdd 0 1.8
{dut(kit)}
.control
op
let ron = -0.005 / i(vrow)
print ron
.endc
.end
"""


def channel_coupling(kit, process, temp, width, fingers, levels):
    """Drain-to-source capacitance of an OFF device, gate and source at 0 V, printed as cds0, cds1, ..."""
    words = " ".join(f"{level:.4f}" for level in levels)
    return f"""* OFF channel coupling
{ngspice.lib_line(kit, process)}
.temp {temp}
.param level=0.9
Vd d 0 dc {{level}} ac 1
Vg g 0 0
Vs s 0 0
X1 d g s 0 {kit.SWITCH} w={width:g} l={kit.SWITCH_LENGTH_MIN:g} nf={fingers}
.control
let k = 0
foreach v {words}
  alterparam level=$v
  reset
  ac lin 1 100e6 100e6
  let cds$&k = abs(imag(i(vs))) / (2 * pi * 100e6)
  print cds$&k
  let k = k + 1
end
.endc
.end
"""
