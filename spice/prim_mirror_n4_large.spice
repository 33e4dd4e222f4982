* 1:4 nmos mirror test cell, 2 um fingers, L = 8 um
.subckt prim_mirror_n4_large ref out vss
XMref ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=2
XMout out ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=16 nf=8
.ends
