* two cells, one with a device line continued
.subckt asdm_comparator vdd vss inp inn ibias trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] outp outn
X0 outp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X1 outn inn vss vss
+ sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=2
X2 outp outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=0.5
C0 outp vss 1.5f
.ends
.subckt asdm_integrator vdd vss inp inn ibias vintp vintn
X0 vintp vintn sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X1 vintp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
R0 vintp vintn 1g
.ends
