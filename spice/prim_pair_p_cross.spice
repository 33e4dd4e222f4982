* pmos cross-quad pair test cell, one unit a side in each row
.subckt prim_pair_p_cross inp inn outp outn tail vdd
XMa outn inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4
XMb outp inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=8 nf=4
.ends
