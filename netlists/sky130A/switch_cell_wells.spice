* ==========================================================================
* switch_cell_wells.spice
* well junctions of switch_cell on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 794.345 x 50.205 um, footprint 794.345 x 50.205 um at the deep n-well spacing

.subckt switch_cell_wells vdd vss
Xdn1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=433.8743 perim=110.8800
Xdn2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=293.2160 perim=79.4400
.ends switch_cell_wells
.subckt switch_cell_wells_inside c mid vdd
Xpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=323.9115 perim=102.6400
Xpw2 c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=215.6364 perim=71.2000
.ends switch_cell_wells_inside
