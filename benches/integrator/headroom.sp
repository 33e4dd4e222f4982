Headroom of the integrator's tail and input pair, outputs shorted, at zero input
vsupply vdd 0 {vdd}
ireference vdd ibias 1u

vcommon common 0 0.8
vdiff diff 0 dc 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

vshort vintp vintn 0
xdut vdd 0 inp inn ibias vintp vintn asdm_integrator

.nodeset v(vintp)=1.4 v(vintn)=1.4
.option reltol=1e-6 abstol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* the sources of the input pair are inner nets of the cell: xdut.sourcep in the extracted layout,
* xdut.xinput.sourcep on the schematic, whose input pair is a sub-block
op
let tail_vsd = v(vdd) - v(xdut.tail)
let pair_vsd = min(v(xdut.sourcep) - v(vintn), v(xdut.sourcen) - v(vintp))
echo "tail_vsd_v = $&tail_vsd"
echo "pair_vsd_v = $&pair_vsd"
.endc
.end
