Hysteresis comparator (asdm_comparator)
=======================================

asdm_comparator is the comparator of the asdm loop. It compares the
integrator outputs and holds its decision inside a hysteresis window of +-h
that an 8-bit code trims. An nmos preamplifier of gain 4 drives a
cross-coupled stage. The stage is an nmos input pair with a mirrored tail and
two pmos loads, each a diode-connected device (dc) in parallel with a
cross-coupled device (cc), and the ratio delta = (W/L)cc / (W/L)dc sets the
stage's own hysteresis h_s. Referred to the input, h = h_s / A, where A is the
preamplifier gain. The cc of each side is a fixed part a little larger than
dc plus eight groups of switched fingers of binary weight. A pmos output stage
with an nmos mirror converts the load nodes to one signal, and inverters give
the complementary outputs.

The preamplifier is an nmos pair with nmos diode loads, so its gain is the
square root of a W/L ratio and holds over the corners (4.00, 3.99 and 4.00 at
tt, slow and fast). The stage then works at about four times the input slope
and four times the hysteresis, where delta is further from 1, so the
overshoot at the loop slope is smaller and h depends less on a dc/cc mismatch.

A trim bit switches its finger group at the gate. When the bit is set, a pmos
pass switch joins the group's gates to the opposite load node, so the fingers
add cc width. When the bit is clear, a pmos pull-up holds the gates at vdd and
the fingers are off. Both switches are driven from the bit through an inverter
inside the cell, so a set bit raises h. Bit k of 1 to 7 is 2^(k-1) unit
fingers of 0.45/0.5 um, and bit 0 is two unit fingers in series. The stack
gives less than half a unit because of its body effect. In the run below, h
at code 1 rises from code 0 by 0.37 to 0.38 of the rise to code 2 at the three
corners.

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
     - 3.0 to 3.6 V supply and ground
   * - inp, inn
     - input
     - differential input at 1.4 V common mode (the integrator outputs)
   * - ibias
     - input
     - 1.0 uA reference current into the pin, sunk by a diode and mirrored
       28 times into the stage's tail and 4 times into the preamplifier's
   * - trim[7:0]
     - input
     - static hysteresis code, 0 or vdd, a set bit adds cc width
   * - outp, outn
     - output
     - complementary full-swing outputs, outp high once inp - inn has
       passed the upper trip point and until it passes the lower one

Devices
-------

Every device is a thick-oxide ``g5v0d10v5`` transistor. W is the total over
the fingers, and the finger width is W / nf. The schematic
xschem/asdm_comparator.sch holds each finger as a device of its own with
shared diffusions, as the extraction of the layout does, because the kit's ss
and ff models give a multi-finger device more current per finger than single
fingers. It is generated with its symbol by ``python3 -m
lavtrimcells.cells.comparator_devices``, whose sizes the layout reads as well.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 10 8 42

   * - device
     - kind
     - W (um)
     - L (um)
     - nf
     - role
   * - MB
     - nfet
     - 2
     - 2
     - 2
     - ibias diode
   * - MT
     - nfet
     - 56
     - 2
     - 56
     - tail of the cross-coupled stage, 28 uA
   * - MTA
     - nfet
     - 8
     - 2
     - 8
     - tail of the preamplifier, 4 uA
   * - MA1, MA2
     - nfet
     - 8
     - 1
     - 4
     - preamplifier pair, ABBA with end dummies
   * - MAL1, MAL2
     - nfet
     - 0.5
     - 3.5
     - 1
     - preamplifier loads, gate and drain at vdd, source on the output
   * - M1, M2
     - nfet
     - 5
     - 0.5
     - 4
     - input pair of the cross-coupled stage, ABBA with end dummies
   * - MD1, MD2
     - pfet
     - 10
     - 0.5
     - 20
     - diode-connected loads (dc)
   * - MC1, MC2
     - pfet
     - 11.5
     - 0.5
     - 23
     - fixed cross-coupled loads (cc), delta = 1.15 drawn at code 0
   * - MFP0, MFN0
     - pfet
     - 0.45
     - 0.5
     - 1
     - bit 0, two devices in series on each side
   * - MFPk, MFNk
     - pfet
     - 0.45 x 2^(k-1)
     - 0.5
     - 2^(k-1)
     - switched cc fingers of bit k = 1 to 7, one group a side
   * - MSPk, MSNk
     - pfet
     - 0.5
     - 0.5
     - 1
     - pass switch from the opposite load node to the group's gates
   * - MRPk, MRNk
     - pfet
     - 0.5
     - 0.5
     - 1
     - pull-up of the group's gates to vdd
   * - MIPk, MINk
     - pfet, nfet
     - 1, 0.5
     - 0.5
     - 1
     - trim inverters
   * - M5, M6
     - pfet
     - 2
     - 0.5
     - 2
     - output stage
   * - M7, M8
     - nfet
     - 1
     - 2
     - 2
     - output mirror
   * - MPA to MPD, MNA to MND
     - pfet, nfet
     - 1, 0.5
     - 0.5
     - 1
     - output inverters

In the preamplifier the drain of the device on inn drives the input of the
inp side of the stage, so the polarity of the outputs is that of an inp-driven
stage.

Layout
------

The layout is built from the library's primitives only (see the library
manual). Eight groups, each in its own guard ring, are stacked in one column
with the routing channel on its left: the tail mirror, the nmos logic with M7
and M8, the pmos logic with M5 and M6, the trim switches of the n side, the
loads and trim fingers of the n side, the preamplifier with the stage's input
pair, the loads and trim fingers of the p side, and the trim switches of the p
side. Every port is labelled on its met4 spine. The area is 21799 um2.

The wiring of the load nodes, of the trim gate nets and of the output stage
sets the overshoot, so the layout keeps it short:

- Each row of the loads holds one side only, so that it carries one load node.
  The dc gates are joined to their drain on met1 beside the finger and take no
  track.
- The trim fingers of bits 0 to 6 sit in one row in the order of the bits,
  with the lowest at the left end, and their gate tracks end at their last
  finger. The codes near 5 mV set only low bits, and a set bit's gate net
  hangs on the opposite load node.
- The output chain has a row of its own in each logic group, apart from the
  trim inverters, and the output stage sits next to the output mirror.
- In the channel, the load nodes take the spines next to the groups, between
  the vss and vdd spines, and the nets that move at a decision and the gate
  nets have an empty slot either side. A gate net and a net of the output
  stage share a slot, because one lies above the logic and the other within
  it.

The bench ``wiring`` of signoff/asdm.toml reads the wiring capacitance from
the extracted netlist. The comparator study set a budget for each net
(doc/studies/comparator_candidates.rst), which stretch rows print. The figures
are from the extracted netlist of commit 811626b.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - study budget (fF)
   * - loadp, to every other net
     - 102.0
     - 60
   * - loadn, to every other net
     - 99.9
     - 60
   * - between loadp and loadn
     - 13.0
     - 5
   * - prep, pren (preamplifier outputs)
     - 32.0, 31.8
     - 30 each
   * - between prep and pren
     - 12.1
     -
   * - gate nets of bits 0 to 3, p and n side
     - 7.9 to 17.5
     - 5 each
   * - sense, mirror, buffer, outpb
     - 20.4, 16.4, 18.6, 21.6
     - 10 each
   * - tail of the stage, of the preamplifier
     - 90.4, 50.0
     - 20, 10

The load nodes miss the budget by two thirds. Each load node has about 170
finger terminals (dc, cc and trim fingers, the switches and the output stage),
and an exploratory extraction of a single row of 64 unit fingers, not kept in
the repository, gave about 0.25 fF for each terminal's stripe, via stack and
stub, so the rows alone hold about 45 fF before any routing. Exploratory runs of the study bench during the layout, which are not kept in
the repository, pointed at the gate nets of the set bits and at the nets of
the output stage as the wiring that cost most overshoot beyond the load nodes,
so the layout was shortened there first.

A second calculation of the wiring figure, at one point: an ngspice AC run on
the capacitors of the same extracted netlist alone, with every other net
grounded, gives 102.03 fF at loadp and 99.93 fF at loadn, the figures that
``lavtrimcells.measure.wiring`` sums (tests/test_wiring.py holds the same
comparison on a small case).

Performance
-----------

The figures below are from ``signoff run signoff/asdm.toml`` on commit
811626b, which ended SIGNOFF OPEN, on the extracted netlist of the layout. The
trim bench drives 1.0 uA into ibias from vdd and the input at 1.4 V common
mode, and it feeds the trim pins from the corner's vdd.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (tt, 3.3 V, 27 C)
     - slow (ss, 3.0 V, 125 C)
     - fast (ff, 3.6 V, -40 C)
     - limit
   * - h at code 0, trim_low (mV)
     - 0.47
     - 0.53
     - 0.38
     - at most 5
   * - h at code 255, trim_high (mV)
     - 31.2
     - 40.5
     - 24.5
     - at least 17
   * - h at code 1 minus code 0 (mV)
     - 0.20
     - 0.25
     - 0.16
     - at least 0.05 (project row)
   * - code nearest 5 mV, its h (mV)
     - 16, 4.94
     - 13, 5.07
     - 21, 4.94
     -
   * - step near 5 mV, mean over the code either side (mV)
     - 0.26
     - 0.35
     - 0.20
     -
   * - trip-point asymmetry at that code (mV)
     - 0.00002
     - 0.00004
     - 0.00007
     -
   * - overshoot at 6 mV/us (mV)
     - 0.88
     - 1.12
     - 0.75
     - at most 1.2 (project row)
   * - delay at 6 mV/us (ns)
     - 146
     - 187
     - 124
     - 20 (stretch, unmet)
   * - supply current, ibias excluded (uA)
     - 32.7
     - 32.0
     - 33.2
     -

h against code at every corner is in ``doc/comparator_h.csv``, which
``benches/trim/datasheet.py`` writes from the run's trim tables. Its source
columns say how each value was found (see the bench's README). Selected codes:

.. list-table::
   :header-rows: 1

   * - code
     - 0
     - 1
     - 2
     - 4
     - 8
     - 16
     - 32
     - 64
     - 128
     - 255
   * - tt (mV)
     - 0.47
     - 0.68
     - 1.02
     - 1.59
     - 2.74
     - 4.94
     - 8.75
     - 14.56
     - 22.26
     - 31.21
   * - slow (mV)
     - 0.53
     - 0.79
     - 1.20
     - 1.91
     - 3.36
     - 6.16
     - 11.05
     - 18.60
     - 28.68
     - 40.49
   * - fast (mV)
     - 0.38
     - 0.54
     - 0.82
     - 1.28
     - 2.21
     - 3.97
     - 6.99
     - 11.56
     - 17.56
     - 24.48

h at a fixed code is 1.25 times tt at slow and 0.80 times tt at fast near
5 mV, against 1.66 and 0.58 for the first comparator, because delta at code 0
is drawn from dc and cc fingers of the same width, so that the narrow-width
effects of the two cancel at every corner.

The hysteresis is found from slow transient ramps, not from a DC sweep, because
the ngspice DC analysis restarts from a fresh operating point when Newton
fails and then lands on either branch of the latch. The bench's README gives
the passes and their rates.

The overshoot is the input beyond the DC trip point at the output edge under
a 6 mV/us ramp at the code nearest 5 mV, the larger of the two directions, and
the delay is the time from the trip point to the edge, so the delay is the
overshoot over the slope. The loop sees the same lag, which is why the
calibration subtracts the overshoot of each code.

The 120 mismatch samples of the specification's Monte Carlo rows run the bench
in its short form in CI, which measures only the supply current (26.7 to
35.9 uA over the three corners).

Hysteresis over mismatch
------------------------

``make characterise`` ran the trim bench on the extracted layout of commit
811626b over 40 mismatch samples at each corner, with the seeds that signoff
uses for its samples (1 to 40), crossing both trip points of code 0, of the
corner's nominal code nearest 5 mV and of code 255 (build/characterise/tt,
slow and fast). The figures are least, greatest and sigma as signoff prints
them, in mV.

.. list-table::
   :header-rows: 1

   * - corner
     - h at code 0
     - h at the nominal code (code)
     - h at code 255
     - trip-point asymmetry at the nominal code
   * - tt
     - 0 to 2.53, 0.60
     - 3.22 to 7.05, 0.97 (16)
     - 28.9 to 33.0, 0.93
     - -13.6 to 12.2, 5.20
   * - slow
     - 0 to 2.62, 0.63
     - 3.42 to 7.27, 0.98 (13)
     - 38.1 to 42.2, 0.97
     - -14.5 to 12.8, 5.27
   * - fast
     - 0 to 2.33, 0.55
     - 3.29 to 6.99, 0.92 (21)
     - 22.3 to 26.4, 0.89
     - -13.5 to 12.2, 5.09

No sample has h at code 0 above 4 mV or h at code 255 below 6 mV, so every
sample can reach 5 mV with some code. Six of the 40 samples at each corner
have no hysteresis at code 0, because their mismatch takes delta below 1 there;
their h rises from a higher code on. At the nominal code the samples spread
over about +-2 mV, which at 0.2 to 0.35 mV a step is up to about 10 codes
either way, so the calibration searches the whole code range (lavtrimcells
architecture, section 6). The asymmetry is the comparator's input offset,
which shifts the window of the integrator output and not its width.

The whole trim bench over mismatch samples 1 to 10 at tt
(build/characterise/table) gives an overshoot of 0.84 to 0.98 mV at each
sample's code nearest 5 mV (mean 0.92 mV, sigma 0.047 mV). Against the
nominal 0.88 mV, which the calibration subtracts, the samples lie 0.03 mV
below to 0.11 mV above, -0.6% to +2.2% of 5 mV in the trimmed h. That is the
budget's row for the overshoot spread over mismatch. In one of the ten samples h is zero at codes 0 and 1, so the
rise from code 0 to code 1 is zero there, while the row on that rise is judged
at the nominal corners only.

Against the schematic of candidate b in the comparator study (7 bits, code 0
at slow 0.08 to 2.75 mV with sigma 0.70 mV, code 127 at fast 22.2 to 25.8 mV
with sigma 0.95 mV), the layout keeps the same spread.

The review draw of the comparator study (``--seed 9001``, 24 samples, tt) at
code 16 gives 2.42 to 7.21 mV with sigma 1.22 mV (build/characterise/review),
against 2.31 to 8.93 mV with sigma 1.6 mV for the first comparator's layout at
its nominal code 15 in the design review. The review's own seed numbering could
not be confirmed from its records, so this may be a different draw from the
review's.

Hand check of the hysteresis
----------------------------

The hysteresis of the cross-coupled stage is often estimated from the
square-law expression, divided here by the preamplifier gain A:

    h = 2 sqrt(I_tail / (uCox (W/L)q)) (sqrt(delta) - 1) / (sqrt(delta) + 1) / A

The deck benches/trim/hand.sp (``make characterise``, build/characterise/hand,
schematic at tt) gives A = 4.0036 from a DC sweep of +-1 mV and uCox =
113.9 uA/V2 from the slope of sqrt(Id) against Vgs of one 1.25/0.5 um input
finger at 3.5 uA with its source at 0.5 V (the stage's tail node sits at
0.53 V). With I_tail = 28 uA and (W/L)q = 10, the first factor is 0.3135 V.
delta is (W/L)cc / (W/L)dc = (11.5 + 0.225 code) / 10 with drawn widths, taking
bit 0 as half a unit.

.. list-table::
   :header-rows: 1

   * - code
     - delta, drawn
     - h_s, square law (mV)
     - h = h_s / A (mV)
     - h, trim bench at tt (mV)
     - ratio
     - delta that gives the bench's h
   * - 0
     - 1.150
     - 10.95
     - 2.74
     - 0.474
     - 0.173
     - 1.025
   * - 16
     - 1.510
     - 32.19
     - 8.04
     - 4.943
     - 0.615
     - 1.288

The expression gives 1.6 to 6 times the measured hysteresis, the same pattern
as on the first comparator (2.5 to 10 times). At the trip point the cc device
of the off side leaves the triode region while the dc device of the other side
sits at Vsd = Vsg, and the output conductance of the loads takes a few percent
off delta, which near delta = 1 is most of delta - 1. The unit trim finger of
0.45 um carries more current per um than the 0.5 um fingers of dc and cc
(narrow-width effect), which the drawn delta does not count either. The last
column is the delta that the expression needs to give the measured h. The
check would catch a preamplifier gain of 2 or 8 (h off by a factor of 2) or a
trim that lowers h.

Corners outside the specification's table
-----------------------------------------

The trim bench was run once, outside CI, on the extracted layout of commit
811626b at the crossing corners of the plan (``make characterise``,
build/characterise/crossings). The comparator holds no resistor or
capacitor device, so the corners of passives against transistors are those
of its transistors and were not run apart. trim_low, trim_high and the
overshoot row hold at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - h code 0 (mV)
     - h code 255 (mV)
     - code nearest 5 mV
     - overshoot (mV)
     - delay (ns)
     - current (uA)
   * - ss, 3.0 V, -40 C
     - 0.52
     - 24.1
     - 21
     - 0.83
     - 139
     - 30.6
   * - ff, 3.0 V, 125 C
     - 0.28
     - 42.8
     - 13
     - 1.07
     - 179
     - 32.8
   * - sf, 3.3 V, 27 C
     - 0.43
     - 30.1
     - 17
     - 0.88
     - 147
     - 33.4
   * - fs, 3.3 V, 27 C
     - 0.50
     - 32.4
     - 15
     - 0.90
     - 151
     - 31.9

study:crossings stays pending for the whole block, whose other cells are not
drawn yet.

Open items
----------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - overshoot at most 0.6 mV at tt (the plan's aim)
     - 0.88 mV. The row of 1.2 mV is met at every corner (1.12 mV at slow).
   * - wiring budget of the comparator study
     - missed on the load nodes (102 and 100 fF against 60 fF), between them
       (13 fF against 5 fF) and on the preamplifier outputs (32 fF against
       30 fF), printed by the stretch rows.
   * - delay at most 20 ns (stretch)
     - unmet, 124 to 187 ns, because the delay is the overshoot over the slope
   * - step near 5 mV
     - 0.26 mV at tt and 0.35 mV at slow, against the plan's 0.3 mV at tt.
       Half a step is 2.6% and 3.5% of 5 mV.
   * - bit weights for the calibration's check
     - the increment of h of each bit alone over the one below is 2.62 to
       2.72 for bit 1 over bit 0 and 1.54 to 2.07 for the others (trim tables
       of the run above), inside the check's 1.4 to 2.8 but near its top for
       bit 1 and its foot for bit 7. h bends down at the high codes, since
       the steps shrink as delta grows.
