Feedback bridge fed by the bias block: steered current, common-mode current and charge per edge, nodes held by sources
vsupply vdd 0 {vdd}
vfeedback vddf 0 {vdd}
ireference vdd ibias 1u
xbias vdd 0 ibias ibias_comparator ibias_integrator ibias_feedback asdm_bias
vcomparator ibias_comparator 0 0.9
vintegrator ibias_integrator 0 0.9
vsense ibias_feedback ifeedback 0

* i(vholdp) is the current that the bridge pushes into vintp
xdut vddf 0 ifeedback outp outn vintp vintn asdm_feedback
vholdp vintp 0 1.4
vholdn vintn 0 1.4
* edges of 1 ns at 2 and 10 us
voutp outp 0 pwl(0 0 2u 0 2.001u {vdd} 10u {vdd} 10.001u 0)
voutn outn 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 10u 0 10.001u {vdd})

* trapezoidal integration rings on the held nodes after an edge, by tens of nA
.option reltol=1e-6 abstol=1e-15 method=gear

.control
set num_threads=1

* each op starts a new plot, so values that later lines use are kept as variables
* outp low: the source feeds vintp and the sink drains vintn
op
let supply = v(vdd)
set supply = "$&supply"
let ibias_na = i(vsense) * 1e9
let idd_ua = -i(vfeedback) * 1e6
echo "feedback_ibias_na = $&ibias_na"
echo "feedback_idd_ua = $&idd_ua"
let low_p = i(vholdp)
let low_n = i(vholdn)
set low_p = "$&low_p"
set low_n = "$&low_n"

alter @voutp[pwl] = [ 0 $supply 1 $supply ]
alter @voutn[pwl] = [ 0 0 1 0 ]
op

* i_fb is positive when the bridge pulls vintp down while outp is high
let ifb_low = ($low_p - $low_n) / 2 * 1e9
let ifb_high = (i(vholdn) - i(vholdp)) / 2 * 1e9
let icm_low = ($low_p + $low_n) * 1e9
let icm_high = (i(vholdp) + i(vholdn)) * 1e9
echo "feedback_ifb_na = $&ifb_low"
echo "feedback_ifb_na = $&ifb_high"
let ifb_mean = (ifb_low + ifb_high) / 2
echo "feedback_ifb_mean_na = $&ifb_mean"
echo "feedback_icm_signed_na = $&icm_low"
echo "feedback_icm_signed_na = $&icm_high"
let icm_low_magnitude = abs(icm_low)
let icm_high_magnitude = abs(icm_high)
echo "feedback_icm_na = $&icm_low_magnitude"
echo "feedback_icm_na = $&icm_high_magnitude"
set ifb_low = "$&ifb_low"
set ifb_high = "$&ifb_high"

* the same with both nodes at 1.3 and at 1.5 V, outp high, then low
alter vholdp 1.3
alter vholdn 1.3
op
let ifb_1v3_high = (i(vholdn) - i(vholdp)) / 2 * 1e9
set ifb_1v3_high = "$&ifb_1v3_high"
alter vholdp 1.5
alter vholdn 1.5
op
let ifb_1v5_high = (i(vholdn) - i(vholdp)) / 2 * 1e9
set ifb_1v5_high = "$&ifb_1v5_high"
alter @voutp[pwl] = [ 0 0 1 0 ]
alter @voutn[pwl] = [ 0 $supply 1 $supply ]
op
let ifb_1v5_low = (i(vholdp) - i(vholdn)) / 2 * 1e9
set ifb_1v5_low = "$&ifb_1v5_low"
alter vholdp 1.3
alter vholdn 1.3
op
let ifb_1v3_low = (i(vholdp) - i(vholdn)) / 2 * 1e9
echo "feedback_ifb_1v3_na = $&ifb_1v3_low"
echo "feedback_ifb_1v3_na = $ifb_1v3_high"
echo "feedback_ifb_1v5_na = $ifb_1v5_low"
echo "feedback_ifb_1v5_na = $ifb_1v5_high"
let changes = vector(4)
let changes[0] = abs(ifb_1v3_low / $ifb_low - 1) * 100
let changes[1] = abs($ifb_1v5_low / $ifb_low - 1) * 100
let changes[2] = abs($ifb_1v3_high / $ifb_high - 1) * 100
let changes[3] = abs($ifb_1v5_high / $ifb_high - 1) * 100
let change = maximum(changes)
echo "feedback_ifb_node_pct = $&change"
alter vholdp 1.4
alter vholdn 1.4

* charge per edge: the integral of the node current over a window about the edge, less the
* steady currents before and after the middle of the edge. An edge kicks pbias, which settles
* over microseconds, so the window runs 6 us past the edge: at tt the uncancelled part moved
* from 0.036 to 0.059 fC between 1.8 and 3.8 us, and by 0.001 fC from 3.8 to 7.8 us.
alter @voutp[pwl] = [ 0 0 2u 0 2.001u $supply 10u $supply 10.001u 0 ]
alter @voutn[pwl] = [ 0 $supply 2u $supply 2.001u 0 10u 0 10.001u $supply ]
tran 0.1n 18u 0 2n
let before = 0.2u
let after = 6u
let start_rise = 2.0005u - before
let end_rise = 2.0005u + after
let start_fall = 10.0005u - before
let end_fall = 10.0005u + after
meas tran flow_p_rise integ i(vholdp) from=$&start_rise to=$&end_rise
meas tran flow_n_rise integ i(vholdn) from=$&start_rise to=$&end_rise
meas tran flow_p_fall integ i(vholdp) from=$&start_fall to=$&end_fall
meas tran flow_n_fall integ i(vholdn) from=$&start_fall to=$&end_fall
meas tran p_start_rise find i(vholdp) at=$&start_rise
meas tran n_start_rise find i(vholdn) at=$&start_rise
meas tran p_end_rise find i(vholdp) at=$&end_rise
meas tran n_end_rise find i(vholdn) at=$&end_rise
meas tran p_start_fall find i(vholdp) at=$&start_fall
meas tran n_start_fall find i(vholdn) at=$&start_fall
meas tran p_end_fall find i(vholdp) at=$&end_fall
meas tran n_end_fall find i(vholdn) at=$&end_fall
let qp_rise = (flow_p_rise - p_start_rise * before - p_end_rise * after) * 1e15
let qn_rise = (flow_n_rise - n_start_rise * before - n_end_rise * after) * 1e15
let qp_fall = (flow_p_fall - p_start_fall * before - p_end_fall * after) * 1e15
let qn_fall = (flow_n_fall - n_start_fall * before - n_end_fall * after) * 1e15
echo "feedback_qp_rise_fc = $&qp_rise"
echo "feedback_qn_rise_fc = $&qn_rise"
echo "feedback_qp_fall_fc = $&qp_fall"
echo "feedback_qn_fall_fc = $&qn_fall"

* the difference between the nodes changes sign with the feedback in a symmetric bridge, which
* only narrows the hysteresis window; the part that keeps its sign is an error current
let difference_rise = qp_rise - qn_rise
let difference_fall = qp_fall - qn_fall
let window = (difference_rise - difference_fall) / 2
let error = abs(difference_rise + difference_fall) / 2
echo "feedback_qdiff_rise_fc = $&difference_rise"
echo "feedback_qdiff_fall_fc = $&difference_fall"
echo "feedback_qwindow_fc = $&window"
let window_magnitude = abs(window)
echo "feedback_qwindow_magnitude_fc = $&window_magnitude"
echo "feedback_quncancelled_fc = $&error"
.endc
.end
