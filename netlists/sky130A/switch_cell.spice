* ==========================================================================
* switch_cell.spice
* switch_cell on sky130A, written by grats build
* ==========================================================================

.subckt switch_cell row col en vdd vhv vss ibias
Xswitch row col mid drv1 drv2 vss vdd tswitch
Xdriver en mid drv1 drv2 vdd vhv vss ibias driver
.ends switch_cell
