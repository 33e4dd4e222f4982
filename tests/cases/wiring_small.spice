* wiring test case, capacitors of an extracted netlist in both value forms
.subckt small vdd vss a b
X0 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.06525 pd=0.74 as=0.06525 ps=0.74 w=0.45 l=0.5
Cw0 a vdd 4.5e-15
Cw1 b a 1.25f
Cw2 vss a 0.75e-15
Cw3 b vss 2f
Cw4 vdd b 3e-16
.ends
