Gm-C integrator input offset: the differential input at which the shorted outputs carry no current
vsupply vdd 0 {vdd}
ireference vdd ibias 1u

vcommon common 0 0.8
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

vshort vintp vintn 0
xdut vdd 0 inp inn ibias vintp vintn asdm_integrator

.nodeset v(vintp)=1.4 v(vintn)=1.4

.control
set num_threads=1
dc vdiff -40m 40m 0.5m
meas dc offset_v when i(vshort)=0
let signed = offset_v * 1e3
let magnitude = abs(signed)
echo "offset_mv = $&magnitude"
echo "offset_signed_mv = $&signed"
.endc
.end
