* behavioural stand-ins of the bias block and of a bridge that steers 240 nA with outp and outn
* sign = -1 reverses the steering, the source's current moves by slope_low or slope_high per volt at
* its node in either state, coupling joins outp to vintp, and injection puts charge into vintp on a
* rising outp only
.subckt asdm_bias vdd vss ibias ibias_comparator ibias_integrator ibias_feedback
rreference ibias vss 1meg
icomparator vdd ibias_comparator 1u
iintegrator vdd ibias_integrator 1u
ifeedback vdd ibias_feedback 240n
.ends
.subckt asdm_feedback vdd vss ibias outp outn vintp vintn
rbias ibias vss 1meg
bsourcep vdd vintp i = {sign} * 240n * v(outn, vss) / v(vdd, vss) * (1 + {slope_low} * (v(vintp, vss) - 1.4))
bsinkn vintn vss i = {sign} * 240n * v(outn, vss) / v(vdd, vss)
bsourcen vdd vintn i = {sign} * 240n * v(outp, vss) / v(vdd, vss) * (1 + {slope_high} * (v(vintn, vss) - 1.4))
bsinkp vintp vss i = {sign} * 240n * v(outp, vss) / v(vdd, vss)
ccoupling outp vintp {coupling}
binject vss vintp i = {injection} * max(ddt(v(outp, vss)), 0)
.ends
