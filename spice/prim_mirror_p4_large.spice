* 1:4 pmos mirror test cell, 2 um fingers, L = 4 um
.subckt prim_mirror_p4_large ref out vdd
XMref ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=2
XMout out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=8
.ends
