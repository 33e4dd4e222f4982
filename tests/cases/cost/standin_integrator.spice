* stand-in for asdm_integrator: 40 pF between the outputs, held at 1.4 V common mode, with an
* offset current of 0.2 of the feedback into vintp
.subckt asdm_integrator vdd vss inp inn ibias vintp vintn
rbias ibias vss 100k
mbias vss ibias vss vss standin_pfet w=1u l=1u
mload vss ibias vss vss standin_pfet w=1u l=1u
.model standin_pfet pmos level=1
vcommon common vss 1.4
rp vintp common 1g
rn vintn common 1g
cp vintp vss 1p
cn vintn vss 1p
cint vintp vintn 40p
ioffset vintn vintp 48n
.ends
