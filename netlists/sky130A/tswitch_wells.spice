* ==========================================================================
* tswitch_wells.spice
* well junctions of tswitch on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 55.200 x 15.790 um, footprint 56.485 x 17.075 um at the deep n-well spacing

.subckt tswitch_wells mid vss vdd
Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=323.9115 perim=102.6400
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=433.8743 perim=110.8800
.ends tswitch_wells
