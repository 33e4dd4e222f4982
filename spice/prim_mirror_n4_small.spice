* 1:4 nmos mirror test cell, 1 um fingers, L = 2 um
.subckt prim_mirror_n4_small ref out vss
XMref ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=2
XMout out ref vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=8 nf=8
.ends
