Comparator candidates
=====================

The redrawn comparator is candidate b: an nmos preamplifier of gain 4 with
nmos diode loads ahead of the cross-coupled stage. On its schematic, with
capacitors that stand for the wiring of a compact layout, it overshoots by
0.66, 0.85 and 0.54 mV at tt, slow and fast at 6 mV/us, and it keeps h at
code 0 under 2.8 mV and h at code 127 above 22 mV in every one of 40 mismatch
samples. Candidate a, one stage with smaller loads, overshoots by 0.98 to
1.17 mV and lets h at code 0 pass 4 mV in 6 of 40 samples at slow. An eighth
trim bit is taken.

Both candidates keep the trim of the first comparator: seven binary groups of
equal fingers on each side, each switched at the gate by a pmos pass switch
and a pull-up that an inverter inside the cell drives, so that a set bit adds
cross-coupled width. The output stage (M5 to M8 and four inverters) is the
first comparator's. The schematics are xschem/study_comparator_a.sch and
xschem/study_comparator_b.sch, written with their symbols by
``benches/comparator_study/candidates.py``. They are study cells and are not
part of any signed-off configuration. The first comparator's schematic was
asdm_comparator at the time of the study. The redraw took that name, so the
study now reads the first comparator from xschem/study_comparator_first.sch,
which is the same file renamed.

Sizes
-----

Every device is a thick-oxide ``g5v0d10v5`` transistor. W is the total over
the fingers. The tails are legs of the ibias mirror, whose diode MB is two
1/2 um fingers at 1.0 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - device
     - first comparator
     - candidate a
     - candidate b
   * - tail of the cross-coupled stage
     - 33 uA, 66 fingers
     - 31 uA, 62 fingers
     - 28 uA, 56 fingers
   * - input pair of that stage (W/L, nf)
     - 30/1, 8
     - 10/0.5, 4
     - 5/0.5, 2
   * - diode loads dc
     - 17.1/0.65, 38
     - 6/0.5, 12
     - 10/0.5, 20
   * - fixed cross-coupled loads cc
     - 18/0.65, 40
     - 6.96/0.5, 12
     - 12.1/0.5, 20
   * - W/L of cc over dc, drawn
     - 1.053
     - 1.16
     - 1.21
   * - trim unit, one finger a unit
     - 0.45/1.4
     - 0.45/1.2
     - 0.45/0.5
   * - preamplifier tail
     -
     -
     - 4 uA, 8 fingers
   * - preamplifier pair
     -
     -
     - 8/1, 4
   * - preamplifier loads, gate and drain at vdd
     -
     -
     - 0.5/3.5, 1

In candidate b the drain of the preamplifier device on inn drives the input
of the inp side, so the polarity of the outputs is that of the first
comparator. The gain is the square root of the pair's W/L over the loads'
W/L, less the loads' body effect, and holds over the corners because both
are nmos in saturation.

The table is from the deck benches/comparator_study/gain.sp (build/study/gain).

.. list-table::
   :header-rows: 1

   * - candidate b at zero input
     - tt
     - slow
     - fast
   * - preamplifier gain, from a DC sweep of +-1 mV
     - 4.00
     - 3.99
     - 4.00
   * - the same, pair gm over the load's gm, gmbs and gds
     - 3.99
     - 3.99
     - 3.98
   * - preamplifier output common mode (V)
     - 1.53
     - 1.21
     - 1.83
   * - tail node of the cross-coupled stage (V)
     - 0.53
     - 0.30
     - 0.79

Each multi-finger device is written as that many single-finger devices with
shared diffusions, because that is what the extraction of a layout holds. The
kit's ss model gives a multi-finger pfet more current per finger than a single
finger (2.21 against 2.03 uA per finger at nf = 8, L = 0.5 um, ss, 125 C, in
a DC operating point), while the tt model gives the same current. Written as
one device of nf = 2^k, the trim group of bit 3 of candidate b was about 9%
stronger than the sum of bits 0 to 2 at slow, and the step from code 7 to code
8 was 0.94 mV against 0.57 mV either side.

Wiring
------

The benches put a capacitor on each net for its wiring. The first layout
carried 227 fF on each load node, 43 fF of it to the other load node, over 205
finger terminals in eight groups stacked in one column, about 1.1 fF a
terminal. A redrawn cross-coupled stage of candidate b has 167 finger
terminals on each load node. With the dc, cc and trim fingers of one side in
one row, as the plan asks, 60 fF a node (0.36 fF a terminal) stands for the
expected layout.

.. list-table::
   :header-rows: 1

   * - net
     - capacitance (fF)
     - to
   * - loadp, loadn
     - 60 each
     - vdd
   * - between loadp and loadn
     - 5
     -
   * - prep, pren (candidate b)
     - 30 each
     - vss
   * - pretail (candidate b)
     - 10
     - vss
   * - tail
     - 20
     - vss
   * - mirror, sense, buffer, outpb
     - 10 each
     - vss
   * - gate net of each trim group
     - 5 each
     - vdd

The first comparator is benched with the first layout's load-node wiring
only. Its schematic then overshoots 1.80, 2.14 and 1.57 mV against 2.08,
2.57 and 1.86 mV on the extracted layout, so these capacitors give 83 to 87%
of the extracted overshoot, and the rest comes from the other nets, which the
candidates' wiring includes.

Results
-------

The figures are from the trim bench, run by the study bench on each
schematic netlist with the wiring above (the nominal run of ``make study``,
build/study/nominal). The overshoot and delay are those of the code nearest
5 mV under a 6 mV/us ramp, and the step is the mean step over the codes
either side of it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 8 8 8 8 8

   * - figure
     - first tt
     - first slow
     - first fast
     - a tt
     - a slow
     - a fast
     - b tt
     - b slow
     - b fast
   * - overshoot (mV)
     - 1.80
     - 2.14
     - 1.57
     - 0.98
     - 1.17
     - 0.87
     - 0.66
     - 0.85
     - 0.54
   * - delay (ns)
     - 301
     - 357
     - 261
     - 163
     - 194
     - 144
     - 109
     - 142
     - 89
   * - supply current, ibias excluded (uA)
     - 34.0
     - 35.1
     - 32.6
     - 32.7
     - 33.0
     - 32.7
     - 32.7
     - 32.0
     - 33.2
   * - h at code 0 (mV)
     - 0.30
     - 0.14
     - 0.36
     - 0.02
     - 0.64
     - 0
     - 0.52
     - 1.48
     - 0
   * - h at code 1 minus code 0 (mV)
     - 0.26
     - 0.32
     - 0.18
     - 0.24
     - 0.79
     - 0
     - 0.53
     - 0.71
     - 0.24
   * - h at code 127 (mV)
     - 34.8
     - 53.0
     - 23.1
     - 47.5
     - 84.7
     - 21.8
     - 30.3
     - 39.5
     - 23.7
   * - code nearest 5 mV
     - 15
     - 10
     - 22
     - 11
     - 5
     - 30
     - 8
     - 5
     - 12
   * - step near 5 mV (mV)
     - 0.34
     - 0.52
     - 0.22
     - 0.53
     - 1.02
     - 0.21
     - 0.51
     - 0.68
     - 0.38

Candidate b meets the overshoot row of 1.2 mV at every corner with 0.35 mV
to spare at slow, and it is 0.06 mV over the aim of 0.6 mV at tt. It meets
the targets for the current (at most 34 uA), code 0 at tt (at most 0.6 mV)
and code 127 (at least 30 mV at tt and 18.5 mV at fast). Its step near 5 mV
at tt is 0.51 mV against the target of 0.3 mV. At fast, h at code 0 is zero
and the increment of bit 1 is 2.7 times that of bit 0, just inside the 1.4 to
2.8 of the calibration's weight check.

Candidate a misses the aim of 0.6 mV by 0.38 mV and keeps 0.03 mV under the
row at slow. At fast, codes 0 to 4 all give no hysteresis, so h at code 1 is
not above h at code 0, which the project row h_code1_above_code0 requires.
Its trim needs a unit finger of small W/L next to the small loads, and that
finger's gate area, on the opposite load node when the bit is set, cancels
most of what the smaller loads save. A sizing run with a shorter trim unit
(0.45/0.7 um) beside the same kind of loads gave about 0.5 mV at tt without
wiring capacitors, but steps of about 1 mV; that run was not kept.

Candidate b moves the stage's work to a larger h. Near code 8 the stage sees
20 mV of hysteresis at four times the input slope, and its input pair and
loads can be small and short, which makes the load nodes fast, while the
trim units stay coarse relative to the loads.

Wiring budget
-------------

The runs of ``make study`` in build/study/budget_loads, budget_coupling and
budget_preamp vary one wiring entry of candidate b and keep the others as
benched.

.. list-table::
   :header-rows: 1

   * - wiring changed
     - overshoot at tt (mV)
     - overshoot at slow (mV)
   * - load nodes 30 fF each
     - 0.59
     - 0.77
   * - as benched (load nodes 60 fF, coupling 5 fF, preamplifier outputs 30 fF)
     - 0.66
     - 0.85
   * - load nodes 90 fF each
     - 0.72
     - 0.93
   * - load nodes 120 fF each
     - 0.77
     - 1.01
   * - load nodes 150 fF each
     - 0.83
     - 1.08
   * - coupling between the load nodes 15 fF
     - 0.70
     - 0.91
   * - coupling between the load nodes 30 fF
     - 0.77
     - 0.99
   * - preamplifier outputs 90 fF each
     - 0.69
     - 0.90

The layout of candidate b must hold at most 60 fF on each load node, at most
5 fF between the two load nodes, at most 30 fF on each preamplifier output,
and the other nets within the table of the wiring section. The overshoot is
then 0.66, 0.85 and 0.54 mV on the schematic. About 30 fF a load node reaches
the aim of 0.6 mV at tt. Coupling between the load nodes costs about twice as
much as the same capacitance to a rail, so the two load-node rows should not
run side by side.

Hand estimate
-------------

The architecture's form of the overshoot is sqrt(2 C dV S / gm): after the
crossing the input drives the off-side load node with a current that grows as
gm S t, and the trip comes when the node has moved by dV.
``benches/comparator_study/hand.py`` takes C, dV and gm from the operating
point 0.1 mV below the upper trip point at the tt code nearest 5 mV, on the
nominal run folder of each cell. C is the capacitance of loadp at 20 MHz with
loadn held at its voltage, dV is half the difference between loadp and loadn,
and gm is the current that the input drives into loadp held at its voltage.

.. list-table::
   :header-rows: 1

   * - cell at tt
     - C (fF)
     - dV (mV)
     - gm (uS)
     - estimate (mV)
     - trim bench (mV)
     - ratio
   * - first comparator, first layout's wiring
     - 334
     - 109
     - 266
     - 1.28
     - 1.80
     - 0.71
   * - candidate a
     - 145
     - 96
     - 246
     - 0.82
     - 0.98
     - 0.85
   * - candidate b
     - 146
     - 116
     - 845
     - 0.49
     - 0.66
     - 0.75

The estimate reads 15 to 29% under the bench, because the regeneration sets in
before the node reaches the midpoint, and it ranks the three circuits as the
bench does. The gm of candidate b is the preamplifier's gain of 4 times the
stage's input pair.

Mismatch
--------

The mismatch samples are signoff's seeds 1 to 40 (``signoff sim --samples
40``), each crossing one code down to the fine pass. The review draw is
``--seed 9001`` with 24 samples, which signoff numbers 90010001 to 90010024.
The records of the review's draw on the extracted first comparator (2.31 to
8.93 mV at code 15) do not say how its seeds were given, so the review draw
here may be another draw.

.. list-table::
   :header-rows: 1

   * - h (mV), least to greatest, sigma
     - first comparator
     - candidate a
     - candidate b
   * - code 0 at slow, 40 samples
     - 0 to 3.81, 1.11
     - 0 to 5.64, 1.70; 6 samples above 4 mV
     - 0.08 to 2.75, 0.70
   * - code 127 at fast, 40 samples
     - 17.6 to 28.2, 2.32
     - 14.7 to 29.2, 3.66
     - 22.2 to 25.8, 0.95
   * - nearest code at tt (15, 11, 8), 40 samples
     - 0 to 9.99, 2.20
     - 0.92 to 11.34, 2.79
     - 2.71 to 6.53, 0.84
   * - the same code, review draw of 24 samples
     - 1.75 to 8.54, 2.00
     - 0.59 to 12.67, 3.15
     - 3.32 to 6.80, 0.91

Each row was run once (build/study/slow_code0, fast_code127, tt_first,
tt_single, tt_preamp and review_first, review_single, review_preamp). Every
sample of candidate b keeps code 0 at most 4 mV and code 127 at least 6 mV.
Candidate a misses the code-0 bound in samples 7, 13, 18, 27, 28 and 39 at
slow. In sample 39 of the first comparator at tt the trip points of code 15
coincide, so the printed h is 0.

The stage of candidate b works at a drawn delta of 1.57 at code 8, against
1.24 for the first comparator at code 15, where h moves less with a dc/cc
mismatch, and its mismatch is divided by the preamplifier's gain. The preamplifier's own offset adds to the
trip-point asymmetry (sigma 4.8 mV at tt), which is offset and leaves h
alone.

Eighth trim bit
---------------

Half a step near 5 mV at slow is 0.34 mV (6.8%) for candidate b with seven
bits, against the 5.8% of the plan's budget. The eighth bit is taken. It is
a new least significant group of half the unit's weight, and every other
group moves up one bit, so that the step falls to about 0.25 mV at tt and
0.34 mV at slow and the range stays. Its size is set in the redraw, for
example two unit fingers in series.

Held code over temperature
--------------------------

A code found at 27 C was held while the temperature moved, at tt and 3.3 V
(build/study/held_temperature).

.. list-table::
   :header-rows: 1

   * - cell and held code
     - -40 C
     - 27 C
     - 125 C
   * - first comparator, code 15
     - 3.84 mV
     - 5.10 mV
     - 6.69 mV
   * - candidate b, code 8
     - 3.74 mV
     - 4.86 mV
     - 6.21 mV

Both leave 4 to 6 mV inside the specified range of temperature, so the code
must be found again after a change of temperature. The span that a held code
keeps comes with the calibration.

What the redraw must hold
-------------------------

- The wiring budget above, read from the extracted netlist.
- Trim groups of equal unit fingers, so that the weights are binary in the
  extraction, and an eighth group of half weight.
- The trim bench's allowance for one crossing. An earlier sizing of candidate
  b (cc of 11.6 um, each device of several fingers written as one) at fast
  crossed the falling trip point of code 32 at the medium rate 4 to 14 uV
  before its static trip point, which a hold at fixed levels put between
  -10.78 and -10.79 mV, so the fine pass of the trim bench missed its ramp.
  The study bench allows 20 uV. A run of the trim bench with its own 5 uV on
  the chosen sizing, with the benched wiring, passed at tt and slow and failed
  at fast on the rising trip point of code 32 in the same way (a single run
  outside ``make study``). The signed-off trim bench will therefore fail on
  the redrawn comparator at fast until its allowance is settled.
- h at code 0 of 1.48 mV at slow and zero at fast, with the weight ratio of
  the first two bits at 2.7 at fast. A lower cc ratio lowers the first and
  raises the second.
