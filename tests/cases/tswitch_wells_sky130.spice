* tswitch_wells: junctions of a body-tied SKY130 cell, a test case for the bench runner
* p-well on mid to the deep n-well on vdd, and the substrate on vss to the deep n-well
.subckt tswitch_wells mid vdd vss
Xpw mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=287.64 perim=98.2
Xdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=435.3 perim=109.4
.ends tswitch_wells
