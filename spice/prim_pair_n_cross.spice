* nmos cross-quad pair test cell, two units a side in each row
.subckt prim_pair_n_cross inp inn outp outn tail vss
XMa outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=8
XMb outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=8
.ends
