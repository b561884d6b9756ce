* ==========================================================================
* tswitch.spice
* tswitch on sky130A, written by grats build
* ==========================================================================

.subckt tswitch row col mid drv1 drv2 vss vdd
XMs1 row drv1 mid mid sky130_fd_pr__nfet_01v8 w=166.24 l=0.15 nf=32
XMs2 col drv1 mid mid sky130_fd_pr__nfet_01v8 w=166.24 l=0.15 nf=32
XMsh mid drv2 vss vss sky130_fd_pr__nfet_01v8 w=21.24 l=0.15 nf=6
.ends tswitch
