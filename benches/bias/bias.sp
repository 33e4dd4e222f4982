Bias block into copies of the ibias diodes of the comparator, the integrator and the feedback bridge
vsupply vdd 0 {vdd}
vbias vddb 0 {vdd}
ireference vdd ibias 1u
xdut vddb 0 ibias outc outi outf asdm_bias

* each output through a 0 V sense source into a copy of its load's diode: the comparator's two
* fingers of 1/2 um, the integrator's four units of 2/8 um, the feedback bridge's stack of four 4/20 um
vcomparator outc diodec 0
xdiodec0 diodec diodec 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1
xdiodec1 diodec diodec 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1
vintegrator outi diodei 0
xdiodei0 diodei diodei 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
xdiodei1 diodei diodei 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
xdiodei2 diodei diodei 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
xdiodei3 diodei diodei 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1
vfeedback outf diodef 0
xdiodef0 diodef diodef stackf1 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20 nf=1
xdiodef1 stackf1 diodef stackf2 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20 nf=1
xdiodef2 stackf2 diodef stackf3 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20 nf=1
xdiodef3 stackf3 diodef 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=20 nf=1

.option reltol=1e-6 abstol=1e-15

.control
set num_threads=1
op
let comparator = i(vcomparator) * 1e6
let integrator = i(vintegrator) * 1e6
let feedback = i(vfeedback) * 1e9
let idd = -i(vbias) * 1e6
let ibias_v = v(ibias)
let comparator_v = v(diodec)
let integrator_v = v(diodei)
let feedback_v = v(diodef)
echo "bias_comparator_ua = $&comparator"
echo "bias_integrator_ua = $&integrator"
echo "bias_feedback_na = $&feedback"
echo "bias_idd_ua = $&idd"
echo "bias_ibias_v = $&ibias_v"
echo "bias_comparator_v = $&comparator_v"
echo "bias_integrator_v = $&integrator_v"
echo "bias_feedback_v = $&feedback_v"
.endc
.end
