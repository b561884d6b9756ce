* ==========================================================================
* switch_cell_wells.spice
* well junctions of switch_cell on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 1314.525 x 50.205 um, footprint 1314.525 x 50.205 um at the deep n-well spacing

.subckt switch_cell_wells vdd vss
Xdn1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=363.5493 perim=94.9100
Xdn2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=503.1320 perim=122.2800
.ends switch_cell_wells
.subckt switch_cell_wells_inside c mid vdd
Xpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=270.0356 perim=86.6700
Xpw2 c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=381.4272 perim=114.0400
.ends switch_cell_wells_inside
