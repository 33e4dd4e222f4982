* guarded nmos test cell, two 1 um fingers, L = 0.5 um
.subckt prim_device_n_small d g s vss
XM d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=2
.ends
