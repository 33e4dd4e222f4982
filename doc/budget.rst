Simulation budget of the loop
=============================

Every bench of the whole modulator simulates the extracted comparator and
integrator in a closed loop, and CI pays each device and time point of that
loop in every one of its runs. This section gives what a limit cycle of the
loop costs, how the cost depends on the trim code and the tolerances, and the
estimate of the CI items of the plan on two cores.

Unit of cost
------------

The cost bench (benches/cost, ``make cost``) runs the two extracted cells in a
zero-input loop closed by a bench-only feedback current of 240 nA, for 3
settling and 6 measured limit cycles at two trim codes, and a fixed yardstick
deck of kit devices before and after the loops, all on one core. A cost is the
transient CPU time of a measured cycle divided by that of the yardstick. The
time points are counts and repeat exactly; the CPU times do not, because these
machines are shared. In the runs below the yardstick took 2.0 to 6.8 s, and
the same deck gave a cost within about 15% in two runs of the same cells
under the same load. The cost itself rises with the load of the machine: the
cells of commit 3aefeb9 cost 1.30 yardstick runs a nominal cycle when the
yardstick took 3.3 to 6.8 s, and 0.93 when it took 2.0 s. Costs are
therefore compared only between runs made under the same load.

A cycle at a code of period T costs

    points a cycle = points_edges + points_us * T (us)

and, at reltol 1e-5 and a 20 ns maximum step, points_edges = 153 and
points_us = 53.6 on the redrawn comparator (run ``make cost`` on commit
1299f38), so a cycle at code 96 (12.7 us) takes 2.2 times the points of one at
the nominal code 19 (4.1 us).

Before and after the redraws
----------------------------

.. list-table::
   :header-rows: 1

   * - cells
     - MOSFETs, comparator + integrator
     - nominal code, fc (kHz)
     - points a cycle
     - cost a cycle (yardstick runs)
     - code 96: points, cost
     - run
   * - comparator of revision 4 (abd1f70)
     - 520 + 261
     - 16, 240.1
     - 377
     - 2.03 and 1.73 (two runs)
     - 919, 4.50 and 4.87
     - ``make cost`` on a copy of abd1f70, twice, loaded machine
   * - redrawn comparator (1299f38)
     - 199 + 261
     - 19, 244.7
     - 372
     - 1.30
     - 831, 2.47
     - ``make cost`` on 1299f38, loaded machine
   * - the same cells (3aefeb9)
     - 199 + 261
     - 19, 244.7
     - 372
     - 0.93
     - 831, 1.73
     - ``make cost`` on a copy of 3aefeb9, yardstick 2.04 s
   * - integrator loads in wide stacks (59cf143)
     - 199 + 132
     - 19, 245.6
     - 370
     - 0.58 and 0.60 (two runs)
     - 828, 1.05 and 1.03
     - ``make cost`` on 59cf143, twice, yardstick 2.03 and 2.05 s

The comparator redraw takes the loop from 781 to 460 MOSFETs and the cost of a
nominal cycle from 1.73 to 2.03 down to 1.30 yardstick runs, a factor of 1.3
to 1.6. The integrator's loads in wide stacks take it on to 331 MOSFETs and
the cost down by a further 1.53 to 1.59 under the same load. The points a
cycle do not change, because they are set by the maximum step and the edges.
The integrator's change gains more than its device count (1.39 times). The
removed load stacks held about 110 inner nodes, each an unknown of the
matrix, while most fingers removed from the comparator sat in parallel on
shared nodes. The two effects were not measured apart.

Convergence of the loop
-----------------------

fc and h_loop = S alpha beta / (alpha + beta), with S = 240 nA / 40 pF, were
measured at codes 19 and 96 at tt (runs in build/converge of ``signoff sim
benches/cost/cost.toml cost --at ...`` on commit 1299f38, each on a core of
its own) and compared with a tight run in which every tolerance is divided by
10 (reltol 1e-6, maximum step 2 ns, abstol, vntol and chgtol a tenth of
ngspice's). The calibration may use a setting that keeps fc within 0.1% and
h_loop within 0.5% of the tight run at both codes.

.. list-table::
   :header-rows: 1

   * - reltol, maximum step
     - fc error, code 19 / 96
     - h_loop error, code 19 / 96
     - points a cycle, code 19 / 96
     - cost a cycle, code 19 / 96
     - meets both
   * - 1e-5, 20 ns (the trim bench)
     - +0.123% / +0.039%
     - -0.122% / -0.042%
     - 372 / 831
     - 1.28 / 1.93
     - no (fc)
   * - 1e-5, 50 ns
     - +0.119% / +0.035%
     - -0.119% / -0.037%
     - 266 / 466
     - 1.23 / 1.54
     - no (fc)
   * - 1e-5, 100 ns
     - +0.094% / +0.032%
     - -0.093% / -0.032%
     - 236 / 350
     - 1.02 / 1.41
     - yes
   * - 1e-5, 200 ns
     - +0.110% / +0.030%
     - -0.109% / -0.032%
     - 226 / 306
     - 1.50 / 1.59
     - no (fc)
   * - 1e-4, 20 ns
     - +0.377% / +0.096%
     - -0.373% / -0.100%
     - 276 / 724
     - 0.89 / 1.90
     - no (fc)
   * - 1e-4, 200 ns
     - +5.75% / +2.44%
     - -5.44% / -2.38%
     - 97 / 127
     - 0.60 / 0.76
     - no
   * - 1e-6, 2 ns (tight)
     - 0
     - 0
     - 2586 / 6949
     - 3.11 / 9.35
     -

The error at reltol 1e-5 is about 0.1% in fc at every maximum step, so reltol
sets it. Only the 100 ns step passes, with 6% of the fc limit to spare, so the
calibration takes reltol 1e-5 and a 100 ns maximum step, which needs 0.63
times the points of the trim bench's setting at the nominal code. The costs of
this table come from seven runs made at the same time on a loaded machine, so
they compare only with each other; the yardstick took 4.3 to 6.8 s in them.
At 200 ns the rejected points and iterations grow, so the cost rises again.

CI items
--------

The counts are those of the plan of the loop (architecture, section 9),
revised for the search from the committed table (about 4 codes a sample) and
for 2 settling and 2 measured cycles a code, which the calibration's own
recorded run must still confirm. A cycle is counted at the nominal period; the
full calibrations at the nominal corners include the long top codes.

.. list-table::
   :header-rows: 1

   * - CI item
     - count
     - cycles
   * - calibration of a mismatch sample, 4 codes of 4 cycles
     - 120 samples
     - 1,920
   * - full calibration at a nominal corner, weight check included
     - 3
     - 500
   * - sndr, 0.5 ms settling and 2 ms of tone
     - 3
     - 1,700
   * - supply, startup, overload
     - 3 each
     - 1,000
   * - the code searches of sndr, supply, startup and overload
     - 12
     - 192
   * - total
     -
     - 5,312

.. list-table::
   :header-rows: 1

   * - estimate, 5,312 cycles
     - cost a cycle (yardstick runs)
     - core-hours at a 3.4 s yardstick
     - hours on two cores
   * - cells of revision 4
     - 1.73 to 2.03
     - 8.7 to 10.2
     - 4.3 to 5.1
   * - redrawn comparator, 20 ns step
     - 1.30
     - 6.5
     - 3.3
   * - and a 100 ns step (0.80)
     - 1.04
     - 5.2
     - 2.6
   * - and the integrator's loads in wide stacks (0.64)
     - 0.67
     - 3.4
     - 1.7

The last row takes the integrator's factor from the runs on a quiet machine
and the earlier rows from a loaded one. With every figure from the quiet runs
(0.59 yardstick runs a cycle, 0.47 with the 100 ns step, and a yardstick of
2.04 s), the 5,312 cycles take 1.4 core-hours.

The fixed costs are small beside these. Loading the models and finding the
operating point took about 2 s of the 46 s of the code 19 run, so 141 runs of
the whole modulator add about 0.1 core-hours. The trim bench now crosses 106
trip points a nominal corner instead of 180, and the whole specification group
of ``signoff run signoff/asdm.toml``, with both cells' benches and 120 mismatch
samples of the supply current, took 143 s on eight cores on commit 1299f38.

Two cores have about 1.5 core-hours for simulation in 60 minutes, so the
estimate with every lever measured so far is 2.2 times too large at the
yardstick of the earlier estimate, and just inside the limit on a quiet
machine of today.
The levers that are left are the count of cycles of the sndr, supply, startup
and overload runs, which dominate once the calibration is cut, and the
tolerances of each bench from its own convergence run.

CI time
-------

.ci/run on a clean clone of commit 812b40e with an empty HOME, pinned to two
cores (``taskset -c 0,1``), passed in 757 s: 641 s of it in the specification
group of signoff/asdm.toml, which holds the comparator's and the integrator's
own benches but not yet the loop. The architecture's figure for revision 4 of
the comparator was 1015 s, 952 s of it in that group.

The whole modulator
-------------------

The benches of the whole modulator (see its datasheet) now run in CI on the
extracted asdm, 393 MOSFETs: the integrator's 132, the comparator's 199, the
feedback bridge's 32 and the bias block's 30. The cost bench now also runs
the whole cell (bench cost_asdm of ``make cost``, the drawn feedback and bias
in place of the bench-only feedback current). Run at the same time as the
bench of the two cells, each on a core of its own, on commit a82aa2e with the
changes of the next commit:

.. list-table::
   :header-rows: 1

   * - loop
     - MOSFETs
     - points a cycle, code 19 / 96
     - cost a cycle, code 19 / 96 (yardstick runs)
     - yardstick
   * - comparator and integrator, bench-only feedback
     - 331
     - 370.7 / 827.7
     - 0.633 / 1.144
     - 2.08 s
   * - whole asdm
     - 393
     - 393.5 / 849.2
     - 0.848 / 1.326
     - 2.01 s

The feedback bridge and the bias block add 62 MOSFETs and a third to the cost
of a nominal cycle, and 23 points a cycle, which the edges of the bridge's
switches take (points_edges 176 against 153). The wall times below are of
single runs of the benches on an eight-core machine that ran five to seven
such runs at once.

.. list-table::
   :header-rows: 1

   * - run
     - simulated time
     - cycles, about
     - wall time
   * - code sweep, five codes of 24 us after 16 us (nine codes in the runs)
     - 136 us
     - 30
     - 3 min for nine codes
   * - full scale, +50 mV and -50 mV for 72 us each
     - 144 us
     - 33
     - 1 min
   * - sndr tone, 0.5 ms settling and 4 periods of 1 kHz
     - 4.54 ms
     - 950
     - 26 min
   * - overload, 200 us at 1.2 FS and ten edges
     - 270 us
     - 20
     - 1 min
   * - start-up, 10 us ramp and ten edges
     - 40 us
     - 5
     - 15 s

The sndr bench needs four tone periods, not the two of the plan's count,
because with two the lobes of the harmonics cover every bin of the band and no
bin is left for SNR. Its three runs are therefore about 1.5 core-hours of the
1.5 that two cores have in 60 minutes, and they alone set the CI time. The
levers that are left are the tolerances of the sndr run from its own
convergence run (reltol 1e-6 gave the ideal loop's SNDR to 0.01 dB at half the
cost, and the loop's edge scatter must stay within 0.3 ns), and a settling
time shorter than 0.5 ms, which the run of the cycle-to-cycle change after a
code change must show.
