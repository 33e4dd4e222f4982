* cost bench yardstick, a ring of 101 inverters of kit devices, never to be changed once committed
.include "${header}"
.option reltol=1e-5

* a fixed supply rather than the corner's vdd, so that the unit does not move with it
vsupply vdd 0 3.3

.subckt inverter in out vdd
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload out 0 50f
.ends

.subckt ten in out vdd
x1 in n1 vdd inverter
x2 n1 n2 vdd inverter
x3 n2 n3 vdd inverter
x4 n3 n4 vdd inverter
x5 n4 n5 vdd inverter
x6 n5 n6 vdd inverter
x7 n6 n7 vdd inverter
x8 n7 n8 vdd inverter
x9 n8 n9 vdd inverter
x10 n9 out vdd inverter
.ends

x1 ring0 ring1 vdd ten
x2 ring1 ring2 vdd ten
x3 ring2 ring3 vdd ten
x4 ring3 ring4 vdd ten
x5 ring4 ring5 vdd ten
x6 ring5 ring6 vdd ten
x7 ring6 ring7 vdd ten
x8 ring7 ring8 vdd ten
x9 ring8 ring9 vdd ten
x10 ring9 ring10 vdd ten
x11 ring10 ring0 vdd inverter

* one held node starts the edge round the ring
.ic v(ring0)=0

.control
set num_threads=1
tran 0.1n 40n 0 20n
let now = time[length(time) - 1]
echo "usage 1 at $$&now"
rusage accept rejected trantime traniter
.endc
.end
