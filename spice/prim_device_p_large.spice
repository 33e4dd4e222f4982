* guarded pmos test cell, three 4 um fingers, L = 2 um
.subckt prim_device_p_large d g s vdd
XM d g s vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=12 nf=3
.ends
