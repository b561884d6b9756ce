* ==========================================================================
* tswitch.spice
* tswitch on ihp-sg13g2, written by grats build
* ==========================================================================

.subckt tswitch row col mid drv1 drv2 vss
XMs1 row drv1 mid vss sg13_lv_nmos w=64u l=0.13u ng=16
XMs2 col drv1 mid vss sg13_lv_nmos w=64u l=0.13u ng=16
XMsh mid drv2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends tswitch
