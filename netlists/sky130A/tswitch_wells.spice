* ==========================================================================
* tswitch_wells.spice
* well junctions of tswitch on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 47.040 x 15.965 um, footprint 48.325 x 17.250 um at the deep n-well spacing

.subckt tswitch_wells mid vss vdd
Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=270.0356 perim=86.6700
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=363.5493 perim=94.9100
.ends tswitch_wells
