Bias block (asdm_bias)
======================

asdm_bias takes the chip's reference current of 1.0 uA at ibias and gives
each part of asdm its bias current. The reference is sunk in an nmos diode of
four units, and a leg of one unit, 0.25 uA, feeds a pmos diode. pmos outputs
mirror it into the ibias pins of the comparator and the integrator, 1.0 uA
each, and of the feedback bridge, 240 nA. Each of those pins is an nmos diode
to vss, so the outputs source their current into it.

Every ratio on the path to the feedback bridge is set by equal devices or by
a small change of length, because a ratio of widths moves with the corner:
between 8 and 2 um wide at L = 20 um the kit's models give 0.84 to 0.93 of the
expected nmos ratio and 0.85 to 0.97 of the pmos one over the corners of the
plan. A ratio of lengths near one holds. The feedback output is a unit of
4 x 20.05 um against the pmos diode's 4 x 19.2 um, which gives 0.96 of the
unit's 0.25 uA. The two 1 uA outputs are single devices of the unit's width
and 19.9 um long, about a quarter of the unit's length. As single devices
against a stack they carry 0.99 to 1.01 of four units' current over every
corner run, for one device each instead of sixteen.

The nmos diode is four units rather than one stack of a quarter of the
unit's length, which the kit's models put up to 4.5% off the ratio of four,
depending on the corner.
Every unit is a stack of four fingers of 2/19.2 um, because the spread of a
mirror in strong inversion falls with length (see the feedback bridge's datasheet).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 3.3 V supply and ground
   * - ibias
     - input
     - 1.0 uA reference current, sunk to vss by the cell
   * - ibias_comparator
     - output
     - 1.0 uA into the comparator's ibias
   * - ibias_integrator
     - output
     - 1.0 uA into the integrator's ibias
   * - ibias_feedback
     - output
     - 240 nA into the feedback bridge's ibias

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - device
     - size
     - current
   * - ibias diode MB
     - four units, each nmos 2/76.8 um as four 2/19.2 um in series
     - 1.0 uA
   * - leg ML
     - one nmos unit
     - 0.25 uA
   * - pmos diode MPD
     - one pmos unit, 2/76.8 um as four 2/19.2 um in series
     - 0.25 uA
   * - feedback output MPF
     - pmos 2/80.2 um as four 2/20.05 um in series
     - 240 nA
   * - comparator and integrator outputs MPC, MPI
     - pmos 2/19.9 um
     - 1.0 uA each

The schematic holds 30 MOSFETs, and so does the extracted layout. It is a top
sheet of two blocks, sink (the diode and the leg) and sources (the pmos diode
and the outputs), each with its own sheet and symbol, written by ``python3 -m
lavtrimcells.cells.bias_devices``, whose sizes the layout reads.
tests/test_bias.py netlists the sheets with xschem and compares them device for
device with the generator.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - group
     - rows
   * - nmos (nfet)
     - two diode units sharing their vss stripe, then a diode unit either side
       of the leg
   * - pmos (pfet)
     - the pmos diode, the feedback output and the two 1 uA outputs, a row
       for each length

The cell is 247.3 x 32.4 um (8007 um2). drc, lvs and pex pass and the
guard-ring check passes with all 30 gates in a ring.

Results
-------

The bias bench feeds ibias from an ideal 1.0 uA source and loads each output,
through a 0 V source, with a copy of the diode at the pin it drives: the
comparator's two fingers of 1/2 um, the integrator's four units of 2/8 um and
the feedback bridge's stack of four 4/20 um. tests/test_bias.py holds the
copies equal to the generators' diodes. The supply current is the cell's own,
the reference aside. The figures come from ``signoff sim signoff/asdm.toml
bias feedback feedback_noise`` on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - slow
     - fast
     - row
   * - comparator output (uA)
     - 0.9955
     - 1.0002
     - 0.9967
     - 0.95 to 1.05
   * - integrator output (uA)
     - 0.9955
     - 1.0003
     - 0.9965
     - 0.95 to 1.05
   * - feedback output (nA)
     - 239.72
     - 239.33
     - 240.19
     - 235.2 to 244.8
   * - supply current (uA)
     - 2.481
     - 2.490
     - 2.484
     - at most 2.5
   * - voltage at ibias (V)
     - 1.286
     - 1.310
     - 1.262
     -
   * - comparator pin (V)
     - 0.923
     - 0.866
     - 0.950
     -
   * - integrator pin (V)
     - 0.923
     - 0.848
     - 0.967
     -
   * - feedback pin (V)
     - 1.133
     - 1.108
     - 1.142
     -

``make characterise-feedback`` runs the bench at the corners of the supply and
temperature range, where the load diodes sit from 0.79 to 1.18 V.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - comparator (uA)
     - integrator (uA)
     - feedback (nA)
     - supply (uA)
   * - ss, 3.0 V, -40 C
     - 0.9892
     - 0.9892
     - 239.27
     - 2.468
   * - ss, 3.6 V, 125 C
     - 1.0045
     - 1.0046
     - 239.94
     - 2.499
   * - ff, 3.0 V, 125 C
     - 1.0021
     - 1.0020
     - 239.49
     - 2.494
   * - ff, 3.6 V, -40 C
     - 0.9967
     - 0.9965
     - 240.19
     - 2.484
   * - sf, 3.3 V, 27 C
     - 0.9954
     - 0.9952
     - 239.69
     - 2.480
   * - fs, 3.3 V, 27 C
     - 0.9955
     - 0.9957
     - 239.74
     - 2.481
   * - sf, 3.0 V, -40 C
     - 0.9899
     - 0.9896
     - 239.32
     - 2.469
   * - fs, 3.6 V, 125 C
     - 1.0053
     - 1.0055
     - 240.02
     - 2.501

At fs, 3.6 V and 125 C the supply current is 2.501 uA, 1 nA over the plan's
2.5 uA. Over 40 mismatch samples at tt the feedback output lies within 235.85
to 243.55 nA three sigma either side of its mean (3.85 nA, 1.6%).
