* ==========================================================================
* driver_wells.spice
* well junctions of driver on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 736.645 x 48.800 um, footprint 736.645 x 48.800 um at the deep n-well spacing

.subckt driver_wells vdd vss
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=293.2160 perim=79.4400
.ends driver_wells
.subckt driver_wells_inside c vdd
Xpw c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=215.6364 perim=71.2000
.ends driver_wells_inside
