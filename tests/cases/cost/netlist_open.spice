* a cell without its .ends
.subckt asdm_integrator vdd vss inp inn ibias vintp vintn
X1 vintp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
