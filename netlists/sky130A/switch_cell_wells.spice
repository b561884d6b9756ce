* ==========================================================================
* switch_cell_wells.spice
* well junctions of switch_cell on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 1315.525 x 50.205 um, footprint 1315.525 x 50.205 um at the deep n-well spacing

.subckt switch_cell_wells vdd vhv vss
Xdn1 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=304.7667 perim=82.6700
Xdn2 vss vhv sky130_fd_pr__model__parasitic__diode_ps2dn area=232.1280 perim=65.4400
Xdn3 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=264.7960 perim=73.6400
.ends switch_cell_wells
.subckt switch_cell_wells_inside c mid s1 vdd vhv
Xpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=223.8602 perim=74.4300
Xpw2 s1 vhv sky130_fd_pr__model__parasitic__diode_pw2dn area=168.9684 perim=57.2000
Xpw3 c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=193.1904 perim=65.4000
.ends switch_cell_wells_inside
