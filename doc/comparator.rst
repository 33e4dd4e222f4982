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
inside the cell, so a set bit raises h.

Every finger of dc, cc and the trim has one size, 1.6/0.5 um. At the loads'
current density (about 0.5 uA/um) the kit's models give a 1.8 um finger 0.44,
0.61 and 0.29 times the current per um of a 0.45 um finger at tt, slow and
fast, so bits drawn in fingers of different width would not keep their weight
ratios over the corners. Bits 3 to 6 are 1, 2, 4 and 8 fingers, and bit 7 is 20 fingers
rather than 16, because h bends over at the high codes and the ratio of bit 7
to bit 6 would otherwise fall to about 1.55. The bits below one finger are
ladders of fingers from the load node to vdd:

.. list-table::
   :header-rows: 1

   * - bit
     - ladder, load node to vdd
     - current of a finger at the loads' density, tt / slow / fast
   * - 2
     - two fingers in parallel, then one
     - 0.51 / 0.56 / 0.45
   * - 1
     - three fingers in series
     - 0.26 / 0.28 / 0.24
   * - 0
     - five fingers in series
     - 0.15 / 0.16 / 0.13

The current shares are from a DC sweep of the devices alone with the gate and
drain joined, on 1.6 um fingers. A stack of
two gives 0.38 to 0.44, which would put the ratio of
the bit above it near 2.6, above the 2.5 of the project's row.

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
       into the stage's tail (24.5 uA drawn) and the preamplifier's (3.5 uA
       drawn)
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
the fingers, and the finger width is W / nf. The schematic holds each finger
as a device of its own with shared diffusions, as the extraction of the layout
does, because the kit's ss and ff models give a multi-finger device more
current per finger than single fingers. A device of several fingers is drawn
as one instance array, such as MC1[6:0]. The schematic holds 195 devices and
the extracted layout 199, the four more being the end dummies of the two load
rows.

The schematic is a top sheet of five blocks, each with its own sheet and
symbol: bias (the ibias mirror and both tails), preamplifier, cross (the
cross-coupled stage: pair, dc and the fixed cc fingers), trim (for each bit the
inverter, the pull-up and pass switches and the finger groups of both sides)
and output (the mirror stage and the inverters). All of them are written by
``python3 -m lavtrimcells.cells.comparator_devices``, whose sizes the layout
reads as well, and the generator is named in each sheet's title. A test
netlists the sheets with xschem and compares the flattened device list, names
aside, with the generator's, and LVS compares the layout with that netlist.
The figures are exported from the sheets by ``make figures``.

.. figure:: figures/asdm_comparator.svg

   Top sheet: the preamplifier drives the cross-coupled stage, the trim bank
   loads its load nodes, and the output stage gives outp and outn.

.. figure:: figures/asdm_comparator_bias.svg

   Bias: the ibias mirror and the tail legs of the preamplifier and the stage.

.. figure:: figures/asdm_comparator_preamplifier.svg

   Preamplifier: the nmos input pair with its diode-connected loads.

.. figure:: figures/asdm_comparator_cross.svg

   Cross-coupled stage: the input pair and, on each load node, dc and the
   fixed cc fingers.

.. figure:: figures/asdm_comparator_trim.svg

   Trim bank: eight bits, each an inverter, a pull-up and a pass switch for
   each side and its cc finger groups or ladders.

.. figure:: figures/asdm_comparator_output.svg

   Output stage: the pmos stage, its nmos mirror and the inverters.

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
     - 49
     - 2
     - 4
     - tail of the cross-coupled stage, 24.5 uA at MB's current density
   * - MTA
     - nfet
     - 7
     - 2
     - 1
     - tail of the preamplifier, 3.5 uA at MB's current density
   * - MA1, MA2
     - nfet
     - 8
     - 1
     - 2
     - preamplifier pair, one finger a side each way (ABBA)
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
     - 2
     - input pair of the cross-coupled stage, ABBA
   * - MD1, MD2
     - pfet
     - 9.6
     - 0.5
     - 6
     - diode-connected loads (dc)
   * - MC1, MC2
     - pfet
     - 11.2
     - 0.5
     - 7
     - fixed cross-coupled loads (cc), delta = 7/6 drawn at code 0
   * - MFP0, MFN0
     - pfet
     - 1.6
     - 0.5
     - 1
     - bit 0, five devices in series on each side
   * - MFP1, MFN1
     - pfet
     - 1.6
     - 0.5
     - 1
     - bit 1, three devices in series on each side
   * - MFP2, MFN2
     - pfet
     - 1.6
     - 0.5
     - 1
     - bit 2, two devices in parallel at the load node and one to vdd
   * - MFPk, MFNk
     - pfet
     - 1.6 x n
     - 0.5
     - n
     - bits 3 to 7, n = 1, 2, 4, 8 and 20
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
     - 1
     - output stage
   * - M7, M8
     - nfet
     - 1
     - 2
     - 1
     - output mirror
   * - MPA to MPD, MNA to MND
     - pfet, nfet
     - 1, 0.5
     - 0.5
     - 1
     - output inverters

The tail fingers of 12.25 and 7 um carry about 10% more current per um than
MB's 1 um fingers at tt (1.00 to 1.17 times over the corners of the
specification), so the tails are drawn at 24.5 and 3.5 uA of MB's density to
hold the comparator's current near its budget of 34 uA.

In the preamplifier the drain of the device on inn drives the input of the
inp side of the stage, so the polarity of the outputs is that of an inp-driven
stage.

Layout
------

The layout is built from the library's primitives only (see the library
manual). Eight groups, each in its own guard ring, are stacked in one column
with the routing channel on its left: the bias, the nmos logic with M7 and M8,
the pmos logic with M5 and M6, the trim switches of the n side, the loads of
the n side, the preamplifier with the stage's input pair, the loads of the p
side, and the trim switches of the p side. Every port is labelled on its met4
spine. The area is 21337 um2.

- The dc, cc and trim fingers of one side sit in one row, so that the row
  carries one load node. The ladders of bits 0 to 2 and the finger of bit 3
  are at the left end, where their gate tracks end, then the units of two
  fingers of bits 4 to 7 and of dc and cc between end dummies, and the odd cc
  finger at the right end. The dc gates are joined to their drain on met1
  beside the finger and take no track. The middle node of the bit 2 ladder has
  two stripes, joined by a track that stays inside the row.
- The pairs are single-finger ABBA rows without end dummies, and so are the
  bias and output stage rows. Their mismatch moves the middle of the
  hysteresis window or the tail current, which neither h nor the loop's duty
  cycle sees, while every device is paid in each transient of the loop. The
  load rows keep their dummies, because the match of dc, cc and the trim sets
  h.
- The output chain has a row of its own in each logic group, and the output
  stage sits next to the output mirror. In the channel, the load nodes take
  the spines next to the groups, and the nets that move at a decision and the
  gate nets have an empty slot either side.

The bench ``wiring`` of signoff/asdm.toml reads the wiring capacitance from
the extracted netlist, and stretch rows print it against the budget of the
comparator study (doc/studies/comparator_candidates.rst). Figures from
``signoff run signoff/asdm.toml`` on commit 1299f38:

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - previous layout (fF)
     - study budget (fF)
   * - loadp, to every other net
     - 68.9
     - 102.0
     - 60
   * - loadn, to every other net
     - 68.4
     - 99.9
     - 60
   * - between loadp and loadn
     - 3.6
     - 13.0
     - 5
   * - prep, pren (preamplifier outputs)
     - 25.0, 27.9
     - 32.0, 31.8
     - 30 each
   * - between prep and pren
     - 9.5
     - 12.1
     -

Each load node has about 65 finger terminals against about 170 on the
previous layout. The load nodes still miss the budget by about 15%.

Performance
-----------

The figures below are from ``signoff run signoff/asdm.toml`` on commit
1299f38, which ended SIGNOFF OPEN only on the rows of the parts not yet
built, on the extracted netlist of the layout. The trim bench drives 1.0 uA
into ibias from vdd and the input at 1.4 V common mode, and it feeds the trim
pins from the corner's vdd. In CI it crosses only the codes that its rows
judge (code 0, each bit alone, code 255 and the three codes around the one
nearest 5 mV, 106 crossings a corner); the whole table of every code is made
by ``make characterise``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (tt, 3.3 V, 27 C)
     - slow (ss, 3.0 V, 125 C)
     - fast (ff, 3.6 V, -40 C)
     - limit
   * - h at code 0, trim_low (mV)
     - 0.33
     - 0.51
     - 0.19
     - at most 5
   * - h at code 255, trim_high (mV)
     - 30.0
     - 39.6
     - 23.2
     - at least 17
   * - h at code 1 minus code 0 (mV)
     - 0.25
     - 0.35
     - 0.17
     - at least 0.05 (project row)
   * - code nearest 5 mV, its h (mV)
     - 19, 4.90
     - 14, 5.12
     - 27, 4.96
     -
   * - step near 5 mV, mean over the code either side (mV)
     - 0.24
     - 0.33
     - 0.16
     - at most 0.3 at tt (project row)
   * - bit-weight ratios, least and greatest
     - 1.73, 2.16
     - 1.73, 2.16
     - 1.74, 2.17
     - 1.6 to 2.5 (project rows)
   * - overshoot at 6 mV/us (mV)
     - 0.83
     - 0.96
     - 0.73
     - at most 1.2 (project row)
   * - delay at 6 mV/us (ns)
     - 139
     - 160
     - 122
     - 20 (stretch, unmet)
   * - supply current, ibias excluded (uA)
     - 32.3
     - 33.6
     - 29.4
     -

A bit-weight ratio is the rise of h over code 0 with one bit set, over that of
the bit below. From bit 1 up they are:

.. list-table::
   :header-rows: 1

   * - corner
     - 1/0
     - 2/1
     - 3/2
     - 4/3
     - 5/4
     - 6/5
     - 7/6
   * - tt
     - 1.81
     - 2.16
     - 1.97
     - 2.00
     - 1.88
     - 1.73
     - 1.78
   * - slow
     - 1.79
     - 2.16
     - 1.87
     - 1.99
     - 1.88
     - 1.73
     - 1.78
   * - fast
     - 1.84
     - 2.17
     - 2.11
     - 2.02
     - 1.90
     - 1.74
     - 1.79

h against code at every corner is in ``doc/comparator_h.csv``, which
``benches/trim/datasheet.py`` writes from the whole trim tables of ``make
characterise`` (build/characterise/nominal) on commit 1299f38. Its source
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
     - 0.33
     - 0.58
     - 0.78
     - 1.31
     - 2.25
     - 4.17
     - 7.55
     - 12.84
     - 22.60
     - 30.00
   * - slow (mV)
     - 0.51
     - 0.86
     - 1.13
     - 1.86
     - 3.04
     - 5.56
     - 10.02
     - 16.97
     - 29.82
     - 39.59
   * - fast (mV)
     - 0.19
     - 0.36
     - 0.50
     - 0.87
     - 1.63
     - 3.10
     - 5.72
     - 9.81
     - 17.42
     - 23.19

h at a fixed code is about 1.3 times tt at slow and 0.75 times tt at fast near
5 mV. At slow, codes 15 and 16 differ by only 0.06 mV, because bit 4 there
adds little more than bits 0 to 3 together; h still rises with every code.

The hysteresis is found from slow transient ramps, not from a DC sweep, because
the ngspice DC analysis restarts from a fresh operating point when Newton
fails and then lands on either branch of the latch. The bench's README gives
the passes and their rates.

The overshoot is the input beyond the DC trip point at the output edge under
a 6 mV/us ramp at the code nearest 5 mV, the larger of the two directions, and
the delay is the time from the trip point to the edge. The loop sees the same
lag, which is why the calibration subtracts the overshoot of each code.

The 120 mismatch samples of the specification's Monte Carlo rows run the bench
in its short form in CI, which measures only the supply current (23.9 to
34.8 uA over the three corners).

Hysteresis over mismatch
------------------------

``make characterise`` ran the trim bench on the extracted layout of commit
1299f38 over 40 mismatch samples at each corner, with the seeds that signoff
uses for its samples (1 to 40), crossing both trip points of code 0, of the
corner's nominal code nearest 5 mV and of code 255 (build/characterise/tt,
slow and fast). The figures are least, greatest and sigma as signoff prints
them, in mV. These samples are the comparator's own bench; the same seed
gives another sample inside the loop, because ngspice draws mismatch in
instance order.

.. list-table::
   :header-rows: 1

   * - corner
     - h at code 0
     - h at the nominal code (code)
     - h at code 255
     - trip-point asymmetry at the nominal code
   * - tt
     - 0 to 2.35, 0.51
     - 2.64 to 6.89, 0.82 (19)
     - 27.8 to 32.5, 1.01
     - -12.5 to 10.7, 5.19
   * - slow
     - 0 to 2.71, 0.58
     - 3.00 to 7.65, 0.87 (14)
     - 37.2 to 42.2, 1.08
     - -12.6 to 10.4, 5.29
   * - fast
     - 0 to 2.08, 0.44
     - 3.19 to 6.77, 0.73 (27)
     - 21.2 to 25.6, 0.95
     - -12.6 to 10.4, 5.23

No sample has h at code 0 above 4 mV or h at code 255 below 6 mV, so every
sample can reach 5 mV with some code. 7, 4 and 11 of the 40 samples at tt, slow
and fast have no hysteresis at code 0, because their mismatch takes delta
below 1 there. At the nominal code the samples spread over about +-2 mV,
which is up to about 10 codes either way, so the calibration searches the whole
code range. The asymmetry is the comparator's input offset, which shifts the
window of the integrator output and not its width.

The whole trim bench over mismatch samples 1 to 10 at tt
(build/characterise/table) gives an overshoot of 0.76 to 0.89 mV at each
sample's code nearest 5 mV (mean 0.82 mV), against the nominal 0.83 mV that
the calibration subtracts, so -1.4% to +1.1% of 5 mV in the trimmed h. Over
the same samples the bit-weight ratios range from 1.57 to 2.98. In one sample
h is zero at codes 0 and 1, so it has no ratios, and in another bit 1 over bit
0 is 2.98, past the 2.8 of the calibration's weight check. The project's ratio
rows and the weight check are judged at the nominal corners only, where the
mismatch search of the calibration does not run the check.

The review draw of the comparator study (``--seed 9001``, 24 samples, tt) at
code 19 gives 2.86 to 6.53 mV with sigma 1.04 mV (build/characterise/review),
against 2.42 to 7.21 mV with sigma 1.22 mV for the previous layout at its
nominal code 16.

Hand check of the hysteresis
----------------------------

The hysteresis of the cross-coupled stage is often estimated from the
square-law expression, divided here by the preamplifier gain A:

    h = 2 sqrt(I_tail / (uCox (W/L)q)) (sqrt(delta) - 1) / (sqrt(delta) + 1) / A

The deck benches/trim/hand.sp (``make characterise``, build/characterise/hand,
schematic at tt) gives A = 4.028 from a DC sweep of +-1 mV and uCox =
113.2 uA/V2 from the slope of sqrt(Id) against Vgs of one 2.5/0.5 um input
finger at 6.125 uA with its source at 0.5 V (the stage's tail node sits at
0.53 V). With I_tail = 24.5 uA and (W/L)q = 10, the first factor is 0.294 V.

The drawn delta is the cc fingers over the dc fingers, counting a ladder by the
current share of the table above. The measured delta is taken from drain
currents at the trip point. With the input rising, side a is loadp, whose pair
device takes the rising input. Just before the upper trip point the cc fingers
of side a and the dc device of side b share their gate (loadn), and the
measured delta is the current of the cc fingers of side a (fixed and enabled
trim) over that of the dc device of side b. The bench ``trip`` of
benches/trim/characterise.toml (``make characterise``, build/characterise/trip,
schematic at tt) crosses the upper trip point as the trim bench does, holds the
input 5 uV inside it and reads the currents at that operating point. I1 / I2 is
the ratio of the stage's pair currents there. The bench h is that of the whole
trim tables on the extracted layout (the h table above). The schematic's own
trip points in the same run give h within 0.4% of it at all four codes.

.. list-table::
   :header-rows: 1

   * - code
     - delta, drawn
     - h, square law with drawn delta (mV)
     - delta, from currents
     - I1 / I2
     - h, second model (mV)
     - h, trim bench at tt (mV)
     - ratio, second model to bench
   * - 0
     - 1.167
     - 2.81
     - 1.121
     - 1.059
     - 2.08
     - 0.330
     - 6.31
   * - 19
     - 1.568
     - 8.18
     - 1.455
     - 1.401
     - 6.83
     - 4.899
     - 1.39
   * - 64
     - 2.500
     - 16.45
     - 2.278
     - 2.194
     - 14.82
     - 12.84
     - 1.155
   * - 255
     - 7.153
     - 33.29
     - 6.309
     - 6.053
     - 31.44
     - 30.00
     - 1.048

The second model exceeds the measured h by a nearly fixed 1.5 to 2.0 mV at the
input (7 to 8 mV at the stage input), so it holds within 15% only at code 255.
The expression leaves out the output conductance of the stage's input pair.
At the trip point the pair's drains lie 0.11 to 0.27 V apart, and the square
law of the measured I1 / I2 asks for 2.9 to 5.4 mV more stage input than the
preamplifier delivers (4.24 against 1.31 mV at code 0). This is two thirds of
the excess from code 19 up and 40% at code 0. The rest comes from the loads.
Near the fold the dc device of side a and the cc fingers of side b still carry
15% and 20% of the pair currents at code 0 (under 5% from code 64 up), so the
latch trips with I1 / I2 below the measured delta. The preamplifier's gain at
the trip point falls only from 4.028 to 3.976 at code 255. Note that the
expression is the square law of the pair only near delta = 1. The square law
gives sqrt(2 I_tail / (uCox (W/L)q)) (sqrt(delta) - 1) / sqrt(1 + delta), which
is 2% lower at delta = 2.3 and 8% lower at delta = 6.3. With the drawn delta
the check would catch a preamplifier gain of 2 or 8 at code 19 only. With the
measured delta it fails for a doubled gain at code 255.

Corners outside the specification's table
-----------------------------------------

The trim bench was run once, outside CI, on the extracted layout of commit
1299f38 at the crossing corners of the plan (``make characterise``,
build/characterise/crossings). The comparator holds no resistor or capacitor
device, so the corners of passives against transistors are those of its
transistors and were not run apart. trim_low, trim_high, the overshoot and the
ratio rows hold at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - h code 0 (mV)
     - h code 255 (mV)
     - code nearest 5 mV
     - step near 5 mV (mV)
     - ratios, least and greatest
     - overshoot (mV)
     - delay (ns)
     - current (uA)
   * - ss, 3.0 V, -40 C
     - 0.40
     - 22.8
     - 25
     - 0.15
     - 1.71, 2.12
     - 0.66
     - 110
     - 36.3
   * - ff, 3.0 V, 125 C
     - 0.19
     - 42.4
     - 14
     - 0.36
     - 1.76, 2.27
     - 1.04
     - 173
     - 27.9
   * - sf, 3.3 V, 27 C
     - 0.27
     - 30.2
     - 20
     - 0.24
     - 1.74, 2.18
     - 0.88
     - 146
     - 27.1
   * - fs, 3.3 V, 27 C
     - 0.37
     - 30.0
     - 19
     - 0.25
     - 1.72, 2.14
     - 0.76
     - 126
     - 37.9

The comparator draws 36.3 and 37.9 uA at ss and cold and at fs, over the 34 uA
of its budget, because the wide tail fingers carry up to 1.33 times MB's
current per um there. study:crossings stays pending for the whole block, whose
other cells are not drawn yet.

Open items
----------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - devices of the extracted layout
     - 199, at the 200 of the loop's budget; the trim needs equal fingers for
       its weight ratios, so bits 5 to 7 hold 28 fingers a side
   * - overshoot at most 0.6 mV at tt (the plan's aim)
     - 0.83 mV. The row of 1.2 mV is met at every corner (0.96 mV at slow).
   * - wiring budget of the comparator study
     - missed on the load nodes (69 fF against 60 fF), printed by the stretch
       rows
   * - delay at most 20 ns (stretch)
     - unmet, 122 to 160 ns, because the delay is the overshoot over the slope
   * - step near 5 mV at slow
     - 0.33 mV (0.24 mV at tt, where the row holds). Half a step is 3.3% of
       5 mV.
   * - second hand model of h
     - within 15% of the trim bench at code 255 only (ratios 6.31, 1.39,
       1.155 and 1.048 at codes 0, 19, 64 and 255), because the expression
       leaves out the output conductance of the stage's input pair
   * - current at the crossing corners
     - 36.3 and 37.9 uA at ss and cold and at fs, against the 34 uA budget
