* ==========================================================================
* driver_wells.spice
* well junctions of driver on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 1264.985 x 48.800 um, footprint 1264.985 x 48.800 um at the deep n-well spacing

.subckt driver_wells vdd vss
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=503.1320 perim=122.2800
.ends driver_wells
.subckt driver_wells_inside c vdd
Xpw c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=381.4272 perim=114.0400
.ends driver_wells_inside
