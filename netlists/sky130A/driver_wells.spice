* ==========================================================================
* driver_wells.spice
* well junctions of driver on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 382.145 x 40.800 um, footprint 382.145 x 40.800 um at the deep n-well spacing

.subckt driver_wells vdd vss
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=243.2360 perim=69.2400
.ends driver_wells
.subckt driver_wells_inside c vdd
Xpw c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=176.1624 perim=61.0000
.ends driver_wells_inside
