1:4 nmos mirror test cell, current ratio at 1 uA
vsupply vdd 0 {vdd}
iref vdd sense 1u
vsense sense ref 0
vout out 0 1.4
xdut ref out 0 prim_mirror_n4_large

.control
set num_threads=1
op
let ratio = -i(vout) / i(vsense)
let signed = (ratio / 4 - 1) * 100
let magnitude = abs(signed)
echo "ratio_error_pct = $&magnitude"
echo "ratio_error_signed_pct = $&signed"
echo "diode_v = $&v(ref)"
.endc
.end
