* ==========================================================================
* switch_cell_wells.spice
* well junctions of switch_cell on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 439.845 x 42.205 um, footprint 439.845 x 42.205 um at the deep n-well spacing

.subckt switch_cell_wells vdd vss
Xdn1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=435.7147 perim=110.9600
Xdn2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=243.2360 perim=69.2400
.ends switch_cell_wells
.subckt switch_cell_wells_inside c mid vdd
Xpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=325.6695 perim=102.7200
Xpw2 c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=176.1624 perim=61.0000
.ends switch_cell_wells_inside
