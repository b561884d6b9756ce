* ==========================================================================
* driver_wells.spice
* well junctions of driver on sky130A, measured on the drawn layout by grats build
* ==========================================================================

* cell 1273.125 x 48.800 um, footprint 1273.125 x 48.800 um at the deep n-well spacing

.subckt driver_wells vdd vhv vss
Xdn1 vss vhv sky130_fd_pr__model__parasitic__diode_ps2dn area=232.1280 perim=65.4400
Xdn2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=264.7960 perim=73.6400
.ends driver_wells
.subckt driver_wells_inside c s1 vdd vhv
Xpw1 s1 vhv sky130_fd_pr__model__parasitic__diode_pw2dn area=168.9684 perim=57.2000
Xpw2 c vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=193.1904 perim=65.4000
.ends driver_wells_inside
