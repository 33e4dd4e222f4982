* hand check of the comparator's hysteresis: preamplifier gain, tail node and the input pair's uCox
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vdd}
ireference reference ibias 1u
vcommon common 0 1.4
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut vdd vss inp inn ibias 0 0 0 0 0 0 0 0 outp outn asdm_comparator

* one finger of the cross-coupled stage's input pair, its source at the tail's level
vgate gate 0 1.5
vdrain drain 0 2.0
vsource source 0 0.5
xfinger drain gate source 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.5 nf=1 ad='W*0.145' pd='W+0.29' as='W*0.145' ps='W+0.29' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0

.control
set num_threads=1
dc vdiff -1m 1m 1m
let swing = v(xdut.prep) - v(xdut.pren)
let preamp_gain = (swing[2] - swing[0]) / 2m
let latch_tail_v = v(xdut.tail)[1]
print preamp_gain latch_tail_v
* 6.125 uA, half of the half tail as drawn (24.5 uA), is the current of one finger; the slope of sqrt(Id) there gives uCox
dc vgate 1.0 2.5 0.005
let root = sqrt(-i(vdrain))
let slope = deriv(root)
let current = -i(vdrain)
meas dc gate_at_finger find v(gate) when current=6.125e-6
meas dc finger_slope find slope when current=6.125e-6
let ucox_ua_v2 = 2 * finger_slope * finger_slope / (2.5 / 0.5) * 1e6
let vgs_at_finger = gate_at_finger - 0.5
print ucox_ua_v2 vgs_at_finger
.endc
.end
