* nmos preamplifier test cell, ABBA pair of two units a side with one diode load a side
.subckt prim_preamp_small inp inn outp outn tail vdd vss
XMa outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=4
XMb outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=4
XLa vdd vdd outn vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.5 nf=1
XLb vdd vdd outp vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.5 nf=1
.ends
