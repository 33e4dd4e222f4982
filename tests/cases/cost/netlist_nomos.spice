* an integrator of capacitors only
.subckt asdm_integrator vdd vss inp inn ibias vintp vintn
X0 vintp vintn sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
C0 vintp vss 1.5f
.ends
