* preamplifier gain of study_comparator_b
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vdd}
ireference reference ibias 1u
vcommon common 0 1.4
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut vdd vss inp inn ibias 0 0 0 0 0 0 0 outp outn study_comparator_b

.control
set num_threads=1
dc vdiff -1m 1m 1m
let swing = v(xdut.prep) - v(xdut.pren)
let preamp_gain = (swing[2] - swing[0]) / 2m
let preamp_output_v = (v(xdut.prep)[1] + v(xdut.pren)[1]) / 2
let latch_tail_v = v(xdut.tail)[1]
print preamp_gain preamp_output_v latch_tail_v

* second method: pair gm over the load's gm, gmbs and gds and the pair's gds, at the operating point
op
let gm_pair = 4 * @m.xdut.xma1_0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds_pair = 4 * @m.xdut.xma1_0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let load = @m.xdut.xmal1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdut.xmal1.msky130_fd_pr__nfet_g5v0d10v5[gmbs] + @m.xdut.xmal1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let preamp_gain_op = gm_pair / (load + gds_pair)
print preamp_gain_op
.endc
.end
