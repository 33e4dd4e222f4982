Gm-C integrator with its outputs shorted: Gm1, output common mode, supply current and the third harmonic
vsupply vdd 0 {vdd}
ireference vdd ibias 1u

vcommon common 0 0.8
vdiff diff 0 dc 0 sin(0 0.12 1k)
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

* i(vshort) is the current that the cell pushes into vintp, and the one it pulls out of vintn
vshort vintp vintn 0
xdut vdd 0 inp inn ibias vintp vintn asdm_integrator

.nodeset v(vintp)=1.4 v(vintn)=1.4
.option reltol=1e-6 abstol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let vcm = (v(vintp) + v(vintn)) / 2
let idd = -i(vsupply) * 1e6
echo "vcm_v = $&vcm"
echo "idd_ua = $&idd"

* slope at zero input, and the sweep that fit.py reads
dc vdiff -0.2 0.2 1m
let gm = (i(vshort)[201] - i(vshort)[199]) / 2m * 1e6
echo "gm1_us = $&gm"
let current = i(vshort)
wrdata sweep.dat current

* four periods to settle, then the last period
tran 1u 5m 3m 1u
set fourgridsize=1000
fourier 1k i(vshort)
let hd3 = db(fourier11[1][3] / fourier11[1][1])
echo "hd3_dbc = $&hd3"
.endc
.end
