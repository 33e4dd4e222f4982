* cost bench, zero-input loop of the whole extracted asdm, ${title}
.include "${header}"
.include "${netlist}"
.option ${options}

vsupply vdd 0 {vdd}
vground vss 0 0
ireference vdd ibias 1u

vinp inp 0 0.8
vinn inn 0 0.8

vtrim7 trim7 0 ${trim7}
vtrim6 trim6 0 ${trim6}
vtrim5 trim5 0 ${trim5}
vtrim4 trim4 0 ${trim4}
vtrim3 trim3 0 ${trim3}
vtrim2 trim2 0 ${trim2}
vtrim1 trim1 0 ${trim1}
vtrim0 trim0 0 ${trim0}

xdut vdd vss inp inn ibias trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vintp vintn asdm

* vintp - vintn starts at 60 mV, outside the window of every code, so outp starts high
.ic v(vintp)=1.43 v(vintn)=1.37

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
${control}
.endc
.end
