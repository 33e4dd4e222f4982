Common-centroid MIM pair test cell, capacitance of each side and their ratio at 1 MHz
vsupply supply 0 {vdd}
va a_top supply dc 0 ac 1
vb b_top supply dc 0 ac 0
vsensea a_bot 0 0
vsenseb b_bot 0 0
xdut a_top a_bot b_top b_bot 0 prim_mim_pair_large

.control
set num_threads=1

* each side is driven alone and sensed at its own bottom plate, so coupling to the other nets stays out
ac lin 1 1meg 1meg
let ca = imag(i(vsensea)) / (2 * pi * 1e6)
set cafarad = $&ca
alter @va[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 1meg 1meg
let ca = $cafarad
let cb = imag(i(vsenseb)) / (2 * pi * 1e6)

* figures only when both sides read a capacitance
if (ca > 0) & (cb > 0)
  let capf = ca * 1e12
  let cbpf = cb * 1e12
  let signed = (ca / cb - 1) * 100
  let magnitude = abs(signed)
  echo "ratio_error_pct = $&magnitude"
  echo "ratio_error_signed_pct = $&signed"
  echo "ca_pf = $&capf"
  echo "cb_pf = $&cbpf"
else
  echo "error: a side of the pair reads no capacitance"
end
.endc
.end
