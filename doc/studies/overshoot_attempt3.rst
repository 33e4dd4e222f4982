Comparator overshoot, attempt 3
===============================

The extracted tt netlist of attempt 2 was run at code 15 with the reference
current raised from 1.0 to 1.33 uA, which raises the tail from 33 to 44 uA and
the supply current (reference included) from 32.8 to 43.5 uA. The static trip point,
from a 0.06 mV/us ramp, moved from 5.16 to 5.75 mV (lag included in both).
At 6 mV/us the output edge came at 7.51 mV against 7.15 mV, so the overshoot
fell from 2.08 mV to about 1.85 mV, 11% for a third more current.

Halving the overshoot this way would need several times the current, and the
block's supply limit is 60 uA.

Conclusion of the three attempts
--------------------------------

With no wiring capacitance at all the extracted comparator overshoots by
0.86 mV at tt, and the schematic by 1.09 mV at slow, so this sizing leaves
less than 0.1 mV at slow for the wiring. The load-node wiring of attempt 2
(about 200 fF a node) adds about 0.8 mV at tt. The drains of 127 trim fingers
and 39 load units on each side span several hundred um of wire, so no
arrangement of the same devices brings that wiring near the 20 fF or so that
the row would allow. Meeting the row needs a comparator with less capacitance
on its load nodes, which is a change of the plan and its review.
