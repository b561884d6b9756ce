* ==========================================================================
* tswitch.spice
* tswitch on sky130A, written by grats build
* ==========================================================================

.subckt tswitch row col mid drv1 drv2 vss vdd
XMs1 row drv1 mid mid sky130_fd_pr__nfet_01v8 w=135.07 l=0.15 nf=26
XMs2 col drv1 mid mid sky130_fd_pr__nfet_01v8 w=135.07 l=0.15 nf=26
XMsh mid drv2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
.ends tswitch
