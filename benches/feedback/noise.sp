Feedback bridge fed by the bias block: differential current noise into the held nodes, outp low
vsupply vdd 0 {vdd}
ireference vdd ibias 1u
xbias vdd 0 ibias ibias_comparator ibias_integrator ibias_feedback asdm_bias
vcomparator ibias_comparator 0 0.9
vintegrator ibias_integrator 0 0.9
xdut vdd 0 ibias_feedback outp outn vintp vintn asdm_feedback
vholdp vintp 0 1.4
vholdn vintn 0 1.4
voutp outp 0 0
voutn outn 0 {vdd}

* half the difference of the node currents, as the integrator's benches count their noise
hsensep sensep 0 vholdp 0.5
hsensen sensen 0 vholdn 0.5
vstimulus stimulus 0 dc 0 ac 1

.control
set num_threads=1
noise v(sensep, sensen) vstimulus dec 20 10 10k 1
setplot noise2
let noise_pa = onoise_total * 1e12
echo "feedback_noise_pa = $&noise_pa"
.endc
.end
