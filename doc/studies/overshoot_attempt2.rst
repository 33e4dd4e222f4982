Comparator overshoot, attempt 2
===============================

Layout of commit 1b7b000. Each row of the loads and of the trim fingers holds
one side, so that a row carries one load node, the tracks of those rows are at
1.5 um pitch, the groups on the load nodes are stacked next to each other, and
the trim unit is 0.45/1.4 um (shorter rows, and the trim range at fast). The
extracted netlist carries 227 fF of wiring on loadp, 43 fF of it to loadn.

The trim bench on the extracted netlist (``signoff sim signoff/asdm.toml trim
--corner tt,slow,fast --samples 0``) gave an overshoot of 2.08 mV at tt,
2.57 mV at slow and 1.86 mV at fast.

On the tt netlist at code 15 (static trip point 5.075 mV), removing the wiring
capacitors of the load nodes gave 1.25 mV, and removing all wiring capacitors
gave 0.86 mV. A layout with vdd shield tracks between the load-node tracks at
0.74 um pitch (commit 724f27d) was extracted too and carried 250 fF on loadp,
which is no better, so it was not taken further.
