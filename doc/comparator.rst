Hysteresis comparator (asdm_comparator)
=======================================

asdm_comparator is the comparator of the asdm loop. It compares the
integrator outputs and holds its decision inside a hysteresis window of
+-h that a 7-bit code trims. An nmos input pair with a mirrored tail drives
two pmos loads. Each load is a diode-connected device (dc) in parallel with a
cross-coupled device (cc), and the ratio delta = (W/L)cc / (W/L)dc sets the
hysteresis. The cc of each side is a fixed part a little larger than dc plus
seven groups of switched fingers of binary weight. A pmos output stage with
an nmos mirror converts the load nodes to one signal, and inverters give the
complementary outputs.

A trim bit switches its finger group at the gate. When the bit is set, a
pmos pass switch joins the group's gates to the opposite load node, so the
fingers add cc width. When the bit is clear, a pmos pull-up holds the gates at
vdd and the fingers are off. Both switches are driven from the bit through an
inverter inside the cell, so a set bit raises h. Switching at the gate keeps
the capacitance of unused fingers off the moving load node, which holds the
overshoot at the loop slope down.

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
       22 times into the tail
   * - trim[6:0]
     - input
     - static hysteresis code, 0 or vdd, a set bit adds cc width
   * - outp, outn
     - output
     - complementary full-swing outputs, outp high once inp - inn has
       passed the upper trip point and until it passes the lower one

Devices
-------

Every device is a thick-oxide ``g5v0d10v5`` transistor. W is the total over
the fingers, and the finger width is W / nf.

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
     - 66
     - 2
     - 66
     - tail, 33 times MB (33 uA)
   * - M1, M2
     - nfet
     - 30
     - 1
     - 8
     - input pair, ABBA with end dummies
   * - MD1, MD2
     - pfet
     - 17.1
     - 0.65
     - 38
     - diode-connected loads (dc)
   * - MC1, MC2
     - pfet
     - 18
     - 0.65
     - 40
     - fixed cross-coupled loads (cc), delta = 1.053 at code 0
   * - MFPk, MFNk
     - pfet
     - 0.45 x 2^k
     - 1.4
     - 2^k
     - switched cc fingers of bit k, one group a side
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

The layout is built from the library's primitives only (see the library
manual). Each transistor group sits in its own guard ring: the tail mirror,
the input pair and the nmos logic in p+ rings, and the pmos logic, the trim
switches, the loads and two groups of trim fingers in n+ rings. Rows of the
loads and of the trim fingers hold one side each, so that each row carries only
one load node, and a vdd track runs between every two signal tracks. The
groups are stacked in one column with the routing channel on its left, and
every port is labelled on its met4 spine.

Performance
-----------

The figures below are from ``signoff run signoff/asdm.toml`` on commit
8acc699, which ended SIGNOFF OPEN, on the extracted netlist of the layout
(2373 fF of wiring, 21472 um2). The trim bench drives 1.0 uA into ibias from
vdd and the input at 1.4 V common mode, and it feeds the trim pins from the
corner's vdd.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (tt, 3.3 V, 27 C)
     - slow (ss, 3.0 V, 125 C)
     - fast (ff, 3.6 V, -40 C)
     - limit
   * - h at code 0, trim_low (mV)
     - 0.30
     - 0.14
     - 0.37
     - at most 5
   * - h at code 127, trim_high (mV)
     - 34.6
     - 57.3
     - 20.1
     - at least 17
   * - h at code 1 minus code 0 (mV)
     - 0.26
     - 0.36
     - 0.15
     - at least 0.05 (project row)
   * - code nearest 5 mV, its h (mV)
     - 15, 5.08
     - 9, 4.80
     - 26, 4.96
     -
   * - step near 5 mV (mV)
     - 0.33
     - 0.58
     - 0.18
     -
   * - trip-point asymmetry at that code (mV)
     - 0.0001
     - 0.0001
     - 0.0002
     -
   * - overshoot at 6 mV/us (mV)
     - 2.08
     - 2.57
     - 1.86
     - at most 1.2 (project row, unmet)
   * - delay at 6 mV/us (ns)
     - 346
     - 429
     - 310
     - 20 (stretch, unmet)
   * - supply current, ibias excluded (uA)
     - 34.0
     - 34.0
     - 34.3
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
     - 127
   * - tt (mV)
     - 0.30
     - 0.56
     - 0.84
     - 1.45
     - 2.74
     - 5.41
     - 10.60
     - 19.91
     - 34.65
   * - slow (mV)
     - 0.14
     - 0.50
     - 0.95
     - 1.98
     - 4.22
     - 8.88
     - 17.83
     - 33.45
     - 57.27
   * - fast (mV)
     - 0.37
     - 0.52
     - 0.68
     - 1.01
     - 1.71
     - 3.16
     - 6.02
     - 11.33
     - 20.13

The hysteresis is found from slow transient ramps, not from a DC sweep, because
the ngspice DC analysis restarts from a fresh operating point when Newton
fails and then lands on either branch of the latch. The bench's README gives
the passes and their rates. A second simulation at tt, on the schematic of the
sizing step before the trim unit was shortened (the input held at fixed levels
and bisected to the static trip point), agreed with the bench within 7 uV at
codes 0 and 20.

The overshoot is the input beyond the DC trip point at the output edge under
a 6 mV/us ramp at the code nearest 5 mV, the larger of the two directions, and
the delay is the time from the trip point to the edge, so the delay is the
overshoot over the slope. The loop sees the same lag, which is why the
calibration subtracts the overshoot of each code.

The 120 mismatch samples of the specification's Monte Carlo rows run the bench
in its short form, which measures only the supply current (28.4 to 38.2 uA over
the three corners) because the calibrated rows come with the calibration.

Hand check of the hysteresis
----------------------------

The hysteresis of this comparator is often estimated from the square-law
expression

    h = 2 sqrt(I_tail / (uCox (W/L)q)) (sqrt(delta) - 1) / (sqrt(delta) + 1)

With the drawn sizes, I_tail = 33 uA (MT over MB is 66/2 at 1 uA), (W/L)q =
30 and uCox = 74.8 uA/V2 (the slope of sqrt(Id) against Vgs of one 3.75/1 um
input finger at Vgs = 1.6 V, tt, 27 C), the first factor is 2 x 0.1213 V.
delta is (W/L)cc / (W/L)dc = (27.69 + 0.3214 code) / 26.31.

.. list-table::
   :header-rows: 1

   * - code
     - delta, drawn
     - h, square law (mV)
     - h, trim bench at tt (mV)
     - ratio
     - delta that gives the bench's h
   * - 0
     - 1.053
     - 3.11
     - 0.303
     - 0.097
     - 1.005
   * - 15
     - 1.236
     - 12.83
     - 5.075
     - 0.396
     - 1.087

The expression gives two and a half to ten times the measured hysteresis. The
operating region of the input pair explains only a small part of that. At
16.5 uA each input device runs in moderate inversion with gm/Id = 15.2 /V,
against 16.5 /V from the square law, which lowers h by about 8%. The larger
part comes from the loads. At the trip point the cross-coupled device of the
off side leaves the triode region with its node still high, while the
diode-connected device of the other side sits at Vsd = Vsg = 1.02 V. A DC sweep
of the drawn dc load (17.1/0.65 um in 38 fingers) at the diode's gate voltage gives 16.4 uA at
Vsd = 1.0 V and 14.5 uA at 0.5 V, so a few percent of output conductance are
taken off delta, and near delta = 1 that is most of delta - 1. The effective
delta in the last column is the one that the expression needs to give the
measured h.

Corners outside the specification's table
-----------------------------------------

The trim bench was run once, outside CI, on the extracted netlist at the
crossing corners (``signoff sim`` with four extra corners, ``--samples 0``).
The comparator works at each of them, trim_low and trim_high hold, and the
overshoot and delay follow the nominal corners.

.. list-table::
   :header-rows: 1

   * - corner
     - h code 0 (mV)
     - h code 127 (mV)
     - code nearest 5 mV
     - overshoot (mV)
     - delay (ns)
     - current (uA)
   * - ss, 3.0 V, -40 C
     - 0.35
     - 30.3
     - 16
     - 1.92
     - 320
     - 33.1
   * - ff, 3.0 V, 125 C
     - 0.08
     - 40.3
     - 15
     - 2.36
     - 394
     - 34.5
   * - sf, 3.3 V, 27 C
     - 0.35
     - 45.5
     - 10
     - 2.18
     - 363
     - 34.3
   * - fs, 3.3 V, 27 C
     - 0.24
     - 25.2
     - 22
     - 2.21
     - 369
     - 33.5

Open items
----------

.. list-table::
   :header-rows: 1

   * - item
     - state
   * - overshoot at most 1.2 mV (project row)
     - unmet, 1.86 to 2.57 mV extracted, out of reach with this sizing after
       three recorded attempts (doc/studies/overshoot_attempt1.rst to 3).
       The extracted netlist with no wiring capacitance gives 0.86 mV at tt,
       so a comparator with less load-node capacitance is needed. The
       comparator study (doc/studies/comparator_candidates.rst) chose a
       preamplifier of gain 4 ahead of the cross-coupled stage for the
       redraw.
   * - delay at most 20 ns (stretch)
     - unmet, 310 to 429 ns, because the delay is the overshoot over the slope
   * - step near 5 mV
     - 0.33 mV at tt and 0.58 mV at slow against the plan's 0.2 and 0.28 mV. Half a step is still 3.3% and 5.8% of 5 mV, inside the 20% of the specification.
   * - hysteresis over mismatch
     - not run on the layout. The sizing study on the schematic (earlier trim
       unit of 0.45/1.75 um) gave a sigma of h of 0.98 mV at code 0 and
       1.48 mV near 5 mV at tt over 12 samples, and at slow code 0 stayed
       below 4.1 mV over 40 samples. The 40-sample rows come with the
       calibration.
