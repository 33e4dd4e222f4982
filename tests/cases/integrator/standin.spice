* behavioural stand-in of the integrator: a transconductor with a cubic term and an offset, outputs held at 1.4 V through rload
.subckt asdm_integrator vdd vss inp inn ibias vintp vintn
bpush vss vintp i = {g1} * (v(inp, inn) - {offset}) + {g3} * (v(inp, inn) - {offset}) * (v(inp, inn) - {offset}) * (v(inp, inn) - {offset})
bpull vintn vss i = {g1} * (v(inp, inn) - {offset}) + {g3} * (v(inp, inn) - {offset}) * (v(inp, inn) - {offset}) * (v(inp, inn) - {offset})
rcommonp vintp common {rload}
rcommonn vintn common {rload}
vcommon common vss 1.4
rbias ibias vss 1meg
.ends
