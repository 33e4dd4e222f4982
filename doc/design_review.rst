Design review
=============

The plan of the asdm (revision 1) was reviewed before any design work by three
independent passes, each given only the requirements and the plan. The faults
that they could show with a failing case are listed below with the fix that
revision 2 of the plan carries. No requirement was eased. The last column names
the bench, row or run that covers each finding, or says ``open`` where a later
part of the block brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 4 uA comparator with 4/4 um loads trips 0.35 to 0.85 us late under a
       5 mV/us ramp (overshoot 3.3 to 4.2 mV), so the loop runs at half the
       cycle frequency that equation (2-5) gives with the DC hysteresis, and
       the calibration trims the DC h to about 3.3 mV.
     - blocks h_trimmed, h_trimmed_mc, calibration
     - Comparator sized for overshoot (16 uA tail, small loads). The
       calibration uses h_loop from alpha and beta minus the nominal overshoot
       of each code. The delay stays a stretch row.
     - trim bench figures overshoot_mv and delay_ns at every corner, project
       row overshoot (at most 1.2 mV). The extracted comparator gives 1.86 to
       2.57 mV, so the row is open, recorded out of reach with this sizing in
       doc/studies/overshoot_attempt1.rst to 3. Equation (2-5) with the drawn
       comparator: open (calibration).
   * - R2
     - h of a fixed code scales with absolute temperature, so 22 mV at the top
       code of six bits gives 16.3 to 17.1 mV at fast, the step near 5 mV is
       0.5 mV at slow, and dc/cc mismatch lifts code 0 to 6.1 mV at slow.
     - blocks trim_high, h_trimmed_mc
     - Seven binary bits, fixed cc equal to dc so that code 0 is near zero,
       code 127 at least 25 mV at tt, step near 5 mV about 0.2 mV at tt.
     - trim bench figures h_code_min_mv and h_code_max_mv at every corner
       (rows trim_low and trim_high, met with 0.14 to 0.37 mV and 20.1 to
       57.3 mV). Code 0 and code 127 over mismatch: open (calibration).
   * - R3
     - A pmos trim switch driven straight from trim[k] turns off when the bit
       is set, so a higher code gives a smaller h and the bit-weight check
       fails at every corner.
     - blocks calibration
     - Each switch gate is driven through an inverter inside the cell.
     - project row h_code1_above_code0 at every corner, met with 0.15 to
       0.36 mV.
   * - R4
     - The nmos loads of Gm1 refer 37 to 148 uV rms to the input over 10 kHz,
       which a transient bench cannot see.
     - blocks sndr on silicon
     - Noise budgeted as current into C_int (34 pA rms). The sndr figure adds
       the integrated noise of a .noise run.
     - noise bench of the integrator and its row integrator_noise, met with
       25.1 to 25.4 pA on the extracted layout at the three corners. The loads
       give 16.2 to 16.4 pA of it and the degeneration most of the rest. The
       sndr bench of the whole modulator adds the input-referred noise of a
       .noise run of the extracted asdm (18 to 37 uV rms) and meets its row
       with 62.4 to 65.8 dB (the modulator's datasheet, Results).
   * - R5
     - Load and tail mismatch gives an input offset of 12 to 19% of full
       scale, and a frequency-based estimate then trims h 18% low.
     - blocks h_trimmed_mc, erodes sndr
     - h_loop from alpha and beta, exact for any offset. Sources sized for a
       3 sigma offset of 5% of full scale. Offset row over 40 samples.
     - offset bench of the integrator and its row integrator_offset over 40
       mismatch samples at tt on the extracted layout, met with 5.04 mV at
       worst (sigma 2.27 mV). The estimator and the offset row of the
       modulator: open (calibration).
   * - R6
     - At ss, -40 C and 3.0 V a pmos input device needs 1.4 V of Vsg, which
       leaves nothing for tail and degeneration with the input at 1.2 V.
     - erodes margin
     - Input common mode 0.8 V with one tail, output common mode 1.4 V.
     - integrator benches at the crossings, outside CI (make
       characterise-integrator). At ss, 3.0 V, -40 C the tail keeps 0.53 V
       and the input pair 0.70 V of source-drain voltage, and every row of
       the integrator holds. At ff, 3.0 V, 125 C the output common mode
       falls to 1.25 V, under its row, which the study:crossings row of
       signoff/pending names.
   * - R7
     - With delta below one the weight check fails, no code is chosen and
       h_trimmed is never printed, so the planted fault rests on a missing
       figure.
     - blocks a planted fault
     - The trim bench sweeps at a defined code and prints h as 0 when the
       trip points coincide.
     - the comparator trim bench prints 0 for coinciding trip points; the
       fault itself is open (calibration).
   * - R8
     - Gm1 follows mobility while the feedback current follows ibias, so full
       scale is 227 mV at slow and 103 mV at fast, and the input overloads.
     - stretch row unmet, overload in use
     - None to full scale in this revision. Overload row added.
     - the sndr and overload benches of the whole modulator: FS is 165, 237
       and 120 mV at tt, slow and fast, the stretch row stays unmet at slow,
       and the loop recovers from 1.2 FS in 66 to 68 us (row 500 us).
   * - R9
     - 120 mismatch samples of a full calibration take 70 to 120 CPU-minutes.
     - blocks the 60-minute CI limit
     - Full calibration at the nominal corners only, mismatch samples search
       near the nominal code, long forms outside CI.
     - CI time in every closing note; open for the calibration counts.
   * - R10
     - 40 pF of 30 x 30 um units needs a 7 x 7 grid with its dummy ring,
       about 220 um, against 160 um in the floorplan.
     - minor
     - The floorplan holds about 225 x 225 um for C_int.
     - the C_int array of asdm_integrator, 12 + 12 units of 28.7 um on a 5 x 5
       grid with its dummy ring, is 232.6 x 222.0 um.

Revision 3 of the plan followed the first sign-off of the comparator, two
cases from a second reading of the plan and one more review pass, which worked
cases by hand and ran no simulation. The rows below keep the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - The drawn comparator overshoots 2.08, 2.57 and 1.86 mV at tt, slow and
       fast, and the calibration subtracts only the tt value, so h comes out
       about 10% low at slow.
     - blocks h_trimmed at slow
     - Overshoot row kept at 1.2 mV with 0.6 mV at tt as the aim, and the
       comparator redrawn.
     - the project row overshoot, met at every corner on the extracted
       redrawn comparator (0.75 to 1.12 mV, signoff run on commit 811626b).
       The aim of 0.6 mV at tt is missed (0.88 mV); see the comparator's
       datasheet section.
   * - R12
     - Fresh mismatch samples spread h at the nominal code over 2 to 20 codes,
       wider than the search window of revision 2.
     - blocks h_trimmed_mc
     - Every sample searches the whole code range; code 0 at most 4 mV and
       code 127 at least 6 mV in every sample.
     - h at code 0, at the nominal code and at code 255 over 40 samples at
       each corner on the extracted layout (``make characterise``, in the
       comparator's datasheet section). The search: open (calibration).
   * - R13
     - The calibration derives the integrator slope from 1.0 uA at ibias. A
       bias block that delivers 1.15 uA leaves h near 5.8 mV before the other
       errors, and 0.85 uA takes it below 4 mV the same way. The benches feed
       an exact 1.0 uA, so no row sees it.
     - erodes h_trimmed on silicon
     - The measured ibias is an input of the calibration, and a bench
       calibrates with 1.15 and 0.85 uA while the routine is told 1.0 uA.
     - open (calibration); the reason of the pending row of the calibration
       names the runs.
   * - R14
     - h at a held code follows absolute temperature. A code found at 27 C
       gives about 6.6 mV at 125 C and 3.9 mV at -40 C, outside 4 to 6 mV,
       while the trim rows recalibrate at each corner and stay met.
     - datasheet, silicon
     - The calibration runs at power-up and after a change of temperature,
       and the datasheet gives the span of a held code.
     - the first comparator's schematic at tt with the code held (the
       study's held-temperature run). The span bench: open (calibration).
   * - R15
     - With the devices alone at 0.86 mV at tt and slow at 1.24 times tt, no
       wiring target reaches 1.2 mV at slow.
     - blocks the overshoot row
     - A schematic study picks a faster comparator before the layout.
     - the comparator study, then the overshoot row at every corner on the
       extracted layout.
   * - R16
     - The trim targets used the corner ratios of revision 2, so code 127 at
       25 mV at tt gives 14.5 mV at fast, and code 0 at 1.5 mV at tt plus the
       mismatch part passes 5 mV at slow.
     - blocks trim_high at fast and code 0 over mismatch at slow
     - Code 127 at least 30 mV at tt and 18.5 mV at fast, code 0 at most
       0.6 mV at tt and 4 mV in every sample at slow.
     - trim_low and trim_high at every corner on the extracted layout (code
       255 at 31.2 mV at tt and 24.5 mV at fast, code 0 at 0.47 mV at tt),
       and h at code 0 over 40 samples at slow (``make characterise``).
   * - R17
     - An error in the assumed slope lands whole in h, so relative to h it
       grows by h_loop / h.
     - erodes margin
     - The budget carries the factor.
     - open (calibration)
   * - R18
     - ibias drifts between test and recalibration, and a 5% drift at 125 C
       puts the worst part at slow below 4 mV.
     - erodes margin on silicon
     - ibias held within 3% or measured again; a bench calibrates with the tt
       value shifted by 3%.
     - open (calibration)
   * - R19
     - The span of a held code was taken from a nominal part at exactly
       5.0 mV, while a calibrated extreme sample leaves the window sooner.
     - minor
     - The span is measured on calibrated extreme samples.
     - open (calibration)

Revision 4 of the plan followed the sign-off of the redrawn comparator and of
the integrator and a timed run of the two extracted cells in a closed loop
(R20 to R26), with one review pass against the budgets (R27 to R31). No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - The extracted comparator (520 devices) and integrator (310) in a
       zero-input loop cost 5.4 s of one core a cycle, so the locked counts
       need about 14.5 core-hours against about 1.5 on two cores.
     - blocks the 60-minute limit
     - A cost bench with a fixed yardstick deck, cells drawn for a device
       target, the calibration inside one transient, tolerances from
       convergence runs, the full trim table out of CI.
     - the cost bench and doc/budget.rst: the redrawn comparator has 199
       extracted MOSFETs and the integrator 132 (261 before); under one load
       the nominal cycle costs 0.58 to 0.60 yardstick runs against 0.93 for
       the cells before the integrator's change. The estimate is 3.4
       core-hours at the earlier yardstick, 1.4 with every cost from a quiet
       machine. study:ci_time stays pending.
   * - R21
     - With one seed the comparator gives another mismatch sample inside the
       loop than alone, because ngspice draws mismatch in instance order.
     - misleads comparisons
     - Figures of one sample are compared only within one bench.
     - the mismatch tables of doc/comparator.rst name their bench
   * - R22
     - The comparator schematic is a device list of 492 transistors and 1968
       labels on one sheet.
     - readability
     - Hierarchical sheets with instance arrays and wires.
     - the schematic sheets of asdm_comparator (bias, preamplifier, cross,
       trim, output) and asdm_integrator (bias, input, loads, cmfb,
       reference, capacitor), with instance arrays and wires, their figures
       in the datasheets of both cells, and
       tests/test_schematic_sheets.py, which compares the flattened netlist
       with the generator's device list; LVS of both cells on that netlist
   * - R23
     - The extracted C_int is about 42 pF where 40 pF is drawn.
     - erodes h_trimmed
     - The calibration's capacitance is an input.
     - open (calibration); the cost bench's h_loop uses 40 pF and reads
       about 8% above the vint peak
   * - R24
     - The integrator's common mode is 1.252 V at ff, 3.0 V, 125 C.
     - erodes integrator_cm at a crossing
     - The whole modulator's crossing run decides.
     - open, study:crossings; with the wide load stacks the crossing gives
       1.290 V, and 1.285 V in the whole modulator, where the loop starts and
       runs at every crossing of the plan (the modulator's datasheet,
       Crossing corners)
   * - R25
     - The square-law check of h gives 1.6 to 6 times the bench's h.
     - weak hand check
     - A second model with delta from the drain currents at the trip point.
     - tests/test_hand.py and the trip bench of ``make characterise``: the
       second model meets 15% at code 255 only (1.048); codes 0, 19 and 64
       give 6.31, 1.39 and 1.155 and are listed misses, because the
       expression leaves out the output conductance of the stage's input
       pair. The case with the gain doubled fails.
   * - R26
     - The integrator draws 7.75 uA against 4 uA planned.
     - budget
     - The supply table carries the drawn figures.
     - the supply bench of the whole modulator: 43.9, 46.3 and 40.7 uA at
       tt, slow and fast against 60 uA, and the supply table of the modulator's datasheet adds
       the drawn parts to within 0.1% of it
   * - R27
     - The named levers give about 3 times, not 10.
     - blocks the 60-minute limit
     - Each lever measured for each CI item; a device target for every cell.
     - doc/budget.rst: the comparator's devices 1.3 to 1.6 times, the
       integrator's load stacks 1.53 to 1.59 times, a 100 ns step 1.25 times
       (the only setting that meets the convergence limits), reltol 1e-4
       fails them
   * - R28
     - The fixed costs of each run were not counted.
     - budget
     - Rows for them in the budget; one session a sample.
     - doc/budget.rst: model load and operating point about 2 s a run; the
       trim bench crosses 106 trip points a nominal corner instead of 180
   * - R29
     - sndr and overload each calibrate again.
     - budget
     - Only the search runs there, counted in the budget.
     - doc/budget.rst counts 192 cycles for these searches
   * - R30
     - The own mismatch rows of codes 0 and the top code cost 0.45
       core-hours as separate runs.
     - budget
     - Both codes in the calibration's session.
     - open (calibration)
   * - R31
     - A search code does not cost the nominal cycle.
     - budget
     - The cost bench prices a code by its period.
     - the cost bench: 153 points a pair of edges and 53.6 a microsecond at
       the trim bench's tolerances, so code 96 costs 2.2 times code 19
   * - R32
     - The sndr bench's .noise run shorts vintp and vintn, which hides the
       comparator's noise, and the transient holds none.
     - overstates sndr margin
     - None in the circuit. The datasheet says sndr_db excludes it.
     - no bench measures it
