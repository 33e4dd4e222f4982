* two cap_mim_m3_1 of 2 units of 5 x 5 um, common centroid in a 2 x 2 grid in a ring of dummies
.subckt prim_mim_pair_small a_top a_bot b_top b_bot vss
XCdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCa1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCb1 b_top b_bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCb2 b_top b_bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCa2 a_top a_bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
