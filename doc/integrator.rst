Gm-C integrator (asdm_integrator)
=================================

asdm_integrator is the integrator of the asdm loop. A fully differential
transconductor Gm1 drives the integrating capacitor C_int, which is two 20 pF
MIM arrays connected anti-parallel between vintp and vintn, so that each
output carries the bottom plate of one array. The outputs are the inputs of
the comparator, and the feedback bridge steers its current into the same two
nodes.

Gm1 is a pmos pair with one tail of 4 uA and a triode pmos in series with
each source. The triode devices have their gates at vss, so they act as
resistors of about 250 kOhm, and the pair works with a loop gain of about 10
around them. inp drives the side whose drain is vintn, so vintp - vintn rises
with inp - inn. The tail is common-mode, so its noise and mismatch do not
reach the differential output.

The loads are nmos current sources of 2 uA per side at an overdrive of about
1.1 V, so their transconductance, and with it their current noise, is low.
Each load is a fixed part of seven units and a controlled part of one unit.
The fixed part takes its gate from a diode of the same unit. The controlled
part takes its gate from the common-mode feedback, which needs to supply only
the difference between the tail and the fixed loads. A load unit is two
1/100 um devices in series, because the kit's models end at 100 um.

The common-mode feedback compares vintp and vintn with vref in two nmos
pairs. The vref halves of both pairs draw their current from the CMFB node,
which a pmos source feeds and an nmos diode of two control units holds. When
the output common mode rises, the pairs take less from that node, its
voltage rises and the controlled loads sink more. vref is the source of a
pmos diode in a well of its own, at the current density where its voltage is
almost the same at the slow corner (ss, 125 C) as at the fast one (ff,
-40 C). A MOS capacitor of 2 pF on each output sets the dominant pole of the
common-mode loop, which C_int does not load.

One nmos unit at ibias (1 uA) sets every current. An nmos leg feeds the pmos
mirror that gives the tail, vref, the fixed-load diode and the CMFB source.
The CMFB tails are nmos units of that mirror.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.3 V supply and ground
   * - inp, inn
     - input
     - differential input, common mode 0.8 V
   * - ibias
     - input
     - 1.0 uA reference current, sunk to vss by the cell
   * - vintp, vintn
     - output
     - integrator outputs, common mode 1.4 V
