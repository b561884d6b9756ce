* ==========================================================================
* driver.spice
* driver on sky130A, written by grats build
* ==========================================================================

.subckt driver en mid drv1 drv2 vdd vhv vss ibias
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
XMdrv2p drv2 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
XMdrv2n drv2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XMlsn1 off_hv en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
XMlsn2 on_hv enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2
XMlsp1 off_hv on_hv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
XMlsp2 on_hv off_hv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1
XMbn0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 nf=1
XMnpass ibias on_hv nbs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMnclamp nbs off_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMbn1 pb nbs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=4
XMbp0 pb pb vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=192 l=12 nf=8
XMppass pbs off_hv pb vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMpclamp pbs on_hv vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1
XMtp tp pbs vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=64 l=4 nf=4
XMpc x1 c tp tp sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4 nf=6
XMpm g mid tp tp sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4 nf=6
XMtn tn nbs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=4
XMnc dc c tn vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=4 nf=2
XMnm dm mid tn vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=4 nf=2
XMdc dc dc vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=9 nf=1
XMdm dm dm vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=9 nf=1
XMfc g dc vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=9 nf=1
XMfm x1 dm vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=6 l=9 nf=1
XMn3 x1 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=15 nf=3
XMn4 g x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=15 nf=3
XMout c g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=4
XMext c pbs vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=192 l=4 nf=8
XMzero g vhv z vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=2
XMcomp c z c c sky130_fd_pr__pfet_g5v0d10v5 w=240 l=10 nf=10
XMcomq z c z z sky130_fd_pr__pfet_g5v0d10v5 w=240 l=10 nf=10
XMils a pbs vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w=576 l=12 nf=24
XMshift a a s1 s1 sky130_fd_pr__nfet_01v8_lvt w=11.2 l=8 nf=2
XMrep1 s1 s1 c c sky130_fd_pr__nfet_01v8 w=210 l=0.15 nf=42
XMbufp drv1 off_hv a a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1
XMbufn drv1 off_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
XMclg g off_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMclc c off_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMcla a off_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends driver
