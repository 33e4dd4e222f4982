* 1:4 pmos mirror test cell, 1 um fingers, L = 2 um
.subckt prim_mirror_p4_small ref out vdd
XMref ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=2
XMout out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=8
.ends
