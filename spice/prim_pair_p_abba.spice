* pmos ABBA pair test cell, two units a side, 2 um fingers, L = 2 um
.subckt prim_pair_p_abba inp inn outp outn tail vdd
XMa outn inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=4
XMb outp inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=8 nf=4
.ends
