* asdm_integrator, extracted by Magic
.subckt asdm_integrator vdd vss inp inn ibias vintp vintn
X0 vintp a_10_20# vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=1 l=20
X1 a_10_20# a_10_20# vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=1 l=20
X2 a_300_40# cmfb vintp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X3 a_300_40# cmfb a_300_80# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X4 a_300_120# cmfb a_300_80# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X5 a_300_120# cmfb a_300_160# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X6 vss cmfb a_300_160# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X7 vintn cmfb a_500_40# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X8 a_500_80# cmfb a_500_40# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X9 a_500_80# cmfb a_500_120# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X10 a_500_160# cmfb a_500_120# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X11 vss cmfb a_500_160# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X12 vss a_10_20# vintn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=1 l=20
X13 cmfb cmfb a_700_40# vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X14 a_700_40# cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=1.29 as=0.0725 ps=1.29 w=0.5 l=20
X15 vintn inp sourcep vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X16 vss vintp vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=8
X17 vintp vintn sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
Cw0 cmfb vss 1.2e-15
Cw1 a_300_80# vss 2.1e-17
Cw2 cmfb vintp 3.3e-17
Cw3 a_500_120# cmfb 4e-18
.ends asdm_integrator
