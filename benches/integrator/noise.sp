Gm-C integrator noise: differential current into the shorted integrating nodes, 10 Hz to 10 kHz, inputs at AC ground
vsupply vdd 0 {vdd}
ireference vdd ibias 1u

vcommon common 0 0.8
vdiff diff 0 dc 0 ac 1
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

* one ohm turns the short-circuit current i(vshort) into the output voltage of the noise analysis
vshort vintp vintn 0
hsense sense 0 vshort 1
xdut vdd 0 inp inn ibias vintp vintn asdm_integrator

.nodeset v(vintp)=1.4 v(vintn)=1.4

.control
set num_threads=1
noise v(sense) vdiff dec 20 10 10k 1
setplot noise2
let total = onoise_total * 1e12
echo "noise_pa = $&total"
* every contribution, integrated, for noise.py
print all > contributions.txt
.endc
.end
