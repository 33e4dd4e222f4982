* nmos preamplifier test cell at the comparator's sizes
.subckt prim_preamp_large inp inn outp outn tail vdd vss
XMa outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=4
XMb outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=8 nf=4
XLa vdd vdd outn vss sky130_fd_pr__nfet_g5v0d10v5 L=3.5 W=0.5 nf=1
XLb vdd vdd outp vss sky130_fd_pr__nfet_g5v0d10v5 L=3.5 W=0.5 nf=1
.ends
