* ${title}
.include "${header}"
.include "${netlist}"
.option ${options}

vsupply vdd 0 {vdd}
ireference vdd ibias 1u

* the differential input rides on a common mode of 0.8 V
vcommon common 0 0.8
vdiff diff 0 ${input}
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

${trims}

xdut vdd 0 inp inn ibias trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vintp vintn asdm

${initial}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
${control}
.endc
.end
