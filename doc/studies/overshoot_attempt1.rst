Comparator overshoot, attempt 1
===============================

Layout of commit 838a27c. Every row of the loads and of the trim fingers holds
both sides, the met3 tracks are at 0.74 um pitch, and the trim unit is
0.45/1.75 um. The extracted netlist carries 335 fF of wiring on loadp and
343 fF on loadn, 165 fF of it between the two nodes.

The trim bench on the extracted netlist gave an overshoot at 6 mV/us of
3.04 mV at tt, 3.56 mV at slow and 2.81 mV at fast, against at most 1.2 mV.
The schematic gives 0.92 mV at tt.

A second simulation located the excess. The tt netlist was run at code 20
(static trip point 4.99 mV) under the same ramp, with the wiring capacitors
of one group of nets removed at a time:

.. list-table::
   :header-rows: 1

   * - wiring removed
     - input at the output edge (mV)
     - overshoot (mV)
   * - none
     - 7.99
     - 3.00
   * - output stage nets
     - 7.71
     - 2.72
   * - trim group gate nets
     - 7.54
     - 2.55
   * - load nodes
     - 6.54
     - 1.56
   * - all
     - 5.88
     - 0.89

The wiring of the load nodes is the largest part, and the coupling between
them counts twice while the latch regenerates.
