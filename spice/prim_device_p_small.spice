* guarded pmos test cell, two 1 um fingers, L = 0.5 um
.subckt prim_device_p_small d g s vdd
XM d g s vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=2
.ends
