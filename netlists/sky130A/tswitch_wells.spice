* ==========================================================================
* tswitch_wells.spice
* well junctions of tswitch on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 55.200 x 15.830 um, footprint 56.485 x 17.115 um at the deep n-well spacing

.subckt tswitch_wells mid vss vdd
Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=325.6695 perim=102.7200
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=435.7147 perim=110.9600
.ends tswitch_wells
