* stand-in for asdm_comparator: an ideal hysteresis of 1 mV plus 0.1 mV a code step, 1 ns output pole
.subckt asdm_comparator vdd vss inp inn ibias t7 t6 t5 t4 t3 t2 t1 t0 outp outn
rbias ibias vss 100k
mbias vss ibias vss vss standin_nfet w=1u l=1u
.model standin_nfet nmos level=1
bcode code vss v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5) + 64 * v(t6) + 128 * v(t7)) / v(vdd)
bstate state vss v = v(vdd) / 2 * (1 + tanh(1e5 * (v(inp) - v(inn) + (1m + 0.1m * v(code)) * (v(outp) - v(outn)) / v(vdd))))
rdelay state outp 1k
cdelay outp vss 1p
boutn outn vss v = v(vdd) - v(outp)
.ends
