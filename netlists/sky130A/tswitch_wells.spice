* ==========================================================================
* tswitch_wells.spice
* well junctions of tswitch on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 39.900 x 15.965 um, footprint 41.185 x 17.250 um at the deep n-well spacing

.subckt tswitch_wells mid vss vdd
Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=223.8602 perim=74.4300
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=304.7667 perim=82.6700
.ends tswitch_wells
