* trim bench of asdm_comparator, ${title}
.include "${header}"
.include "${netlist}"
.option ${options}

vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vdd}
ireference reference ibias 1u

vcommon common 0 1.4
vdiff diff 0 pwl(0 0 1 0)
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

vtrim7 trim7 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdd vss inp inn ibias trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn asdm_comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
${control}
.endc
.end
