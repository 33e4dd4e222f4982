* nmos ABBA pair test cell, two units a side
.subckt prim_pair_n_abba inp inn outp outn tail vss
XMa outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=4
XMb outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=4
.ends
