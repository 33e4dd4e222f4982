* guarded nmos test cell, four 4 um fingers, L = 2 um
.subckt prim_device_n_large d g s vss
XM d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=16 nf=4
.ends
