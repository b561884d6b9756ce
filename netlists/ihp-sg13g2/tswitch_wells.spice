* ==========================================================================
* tswitch_wells.spice
* well junctions of tswitch on ihp-sg13g2, measured on the drawn layout by grats build
* ==========================================================================

* cell 23.840 x 14.460 um, footprint 23.840 x 14.460 um at the deep n-well spacing

.subckt tswitch_wells vss
.ends tswitch_wells
