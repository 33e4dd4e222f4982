Gm-C integrator (asdm_integrator)
=================================

asdm_integrator is the integrator of the asdm loop. A fully differential
transconductor Gm1 drives the integrating capacitor C_int, which is two 20 pF
MIM arrays connected anti-parallel between vintp and vintn, so that each
output carries the bottom plate of one array. The outputs are the inputs of
the comparator, and the feedback bridge steers its current into the same two
nodes.

Gm1 is a pmos pair with one tail of 4 uA and a triode pmos in series with
each source. The triode devices have their gates at vss, so they act as
resistors of about 250 kOhm, and the pair works with a loop gain of about 10
around them. inp drives the side whose drain is vintn, so vintp - vintn rises
with inp - inn. The tail is common-mode, so its noise and mismatch do not
reach the differential output.

The loads are nmos current sources of 2 uA per side at an overdrive of about
1.1 V, so their transconductance, and with it their current noise, is low.
Each load is a fixed part of seven units and a controlled part of one unit.
The fixed part takes its gate from a diode of the same unit. The controlled
part takes its gate from the common-mode feedback, which needs to supply only
the difference between the tail and the fixed loads. A load unit is two
1/100 um devices in series, because the kit's models end at 100 um.

The common-mode feedback compares vintp and vintn with vref in two nmos
pairs. The vref halves of both pairs draw their current from the CMFB node,
which a pmos source feeds and an nmos diode of two control units holds. When
the output common mode rises, the pairs take less from that node, its
voltage rises and the controlled loads sink more. vref is the source of a
pmos diode in a well of its own, at the current density where its voltage is
almost the same at the slow corner (ss, 125 C) as at the fast one (ff,
-40 C). A MOS capacitor of 1.8 pF on each output sets the dominant pole of the
common-mode loop, which C_int does not load.

One nmos unit at ibias (1 uA) sets every current. An nmos leg feeds the pmos
mirror that gives the tail, vref, the fixed-load diode and the CMFB source.
The CMFB tails are nmos units of that mirror.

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
     - 3.3 V supply and ground
   * - inp, inn
     - input
     - differential input, common mode 0.8 V
   * - ibias
     - input
     - 1.0 uA reference current, sunk to vss by the cell
   * - vintp, vintn
     - output
     - integrator outputs, common mode 1.4 V

Devices
-------

Sizes are per finger. The kit's models of the thick-oxide devices end at a
length of 20.2 um, so every longer device is a stack of fingers in series.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - device
     - size
     - current
   * - input pair MP1, MP2
     - 8 fingers of 10/1 um each side, ABBA
     - 2 uA each
   * - degeneration MRP, MRN
     - 8/52 um as four 8/13 um in series, gate at vss
     - 2 uA each
   * - fixed loads MLP, MLN
     - 7 units each, a unit 1/200 um as ten 1/20 um in series
     - 1.75 uA each
   * - controlled loads MCP, MCN
     - 0.5/100 um as five 0.5/20 um in series
     - 0.25 uA each at balance
   * - CMFB diode MZ
     - two of the controlled load's size
     - 0.5 uA at balance
   * - CMFB pairs MA1, MA2, MB1, MB2
     - 4/20 um
     - 0.125 uA each at balance
   * - reference MREF
     - pmos diode 1.7/10 um, body on its source
     - 0.5 uA
   * - output capacitors MKP, MKN
     - nmos, 8 fingers of 10/8 um, 1.83 pF at 1.4 V (tt, ac run of one
       device)
     - none
   * - mirror units
     - nmos and pmos 2/8 um
     - 0.25 uA each
   * - C_int
     - 12 + 12 units of 28.7 x 28.7 um, 25 dummies
     - none

Gm1 is set by the degeneration, and a triode device follows mobility and
threshold, so Gm1 and the full scale I_fb / Gm1 move with the corner
(design review R8). The tail is 4 uA, not the 3 uA of the plan's budget,
because at 3 uA the third harmonic at the fast corner, where Gm1 is highest,
came within 1 dB of its row for a Gm1 of 1.4 uS at tt. The cell draws 7.75 uA
from vdd with the 1 uA reference, against about 5 uA that the plan's budget
gives the integrator and its share of the bias mirrors.

The offset is set by the loads and the degeneration, in about equal parts.
Both were made larger until the worst of 40 samples of the schematic fell to
about 70% of the row (fixed loads of 1400 um2 a side, degeneration of 416 um2
each).

Layout
------

The cell is a column of guarded groups with a channel of met4 spines on its
left, and the C_int array left of the channel. The array's three nets take
the spines next to it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - group
     - rows
   * - bias (nfet)
     - the ibias diode and the leg to the pmos mirror as two-finger units in
       ABBA order between dummies, and the two CMFB tails
   * - cmfb (nfet)
     - the CMFB pairs, and the output capacitors
   * - loads0 to loads5 (nfet)
     - one fixed load a row in the order P N N P P N N D P N P P N P N, so
       that both sides have their centroid on the diode's row, then the
       controlled loads and the CMFB diode, three rows a ring
   * - mirror (pfet)
     - the pmos units in two rows of t t d t t between dummies and a row of
       the vref, vbl and cmfb legs
   * - gm (pfet)
     - the degeneration, and the input pair with each two-finger unit in its
       own diffusion in a b b a order, because the two sides have separate
       sources
   * - vref (pfet)
     - the reference diode, in a ring tied to vref

The cell is 455.0 x 222.2 um (101080 um2), of which the array with its dummy
ring takes 232.6 x 222.0 um. drc, lvs and pex pass, and the guard-ring check
passes with every gate in a ring. Extraction adds 2.08 pF between vintp and
vintn, most of it from Magic counting met4 over met3 under each top plate
(doc/library.rst), and 0.34 pF from each output to vss.

Results
-------

The figures come from ``signoff run signoff/asdm.toml`` on commit 9613374,
on the extracted layout. The outputs are shorted differentially by a 0 V
source, so the benches measure the current that the cell delivers into the
integrating nodes (benches/integrator/README.md gives every definition).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - slow
     - fast
     - row
   * - Gm1 (uS)
     - 1.451
     - 1.011
     - 2.007
     - report, 1.33 to 2.0 stretch
   * - full scale I_fb / Gm1 (mV)
     - 165
     - 237
     - 120
     -
   * - third harmonic at 120 mV, transient (dBc)
     - -79.3
     - -84.0
     - -75.0
     - at most -72
   * - third harmonic from the fitted DC curve (dBc)
     - -79.3
     - -84.0
     - -75.0
     -
   * - current noise, 10 Hz to 10 kHz (pA rms)
     - 25.15
     - 25.12
     - 25.35
     - at most 34
   * - of which the loads (pA rms)
     - 16.34
     - 16.20
     - 16.36
     -
   * - CMFB phase margin (degrees)
     - 83.9
     - 87.0
     - 85.1
     - at least 60
   * - CMFB unity-gain frequency (kHz)
     - 49.4
     - 37.6
     - 58.3
     -
   * - CMFB loop gain at DC (dB)
     - 48.5
     - 32.2
     - 53.7
     -
   * - output common mode (V)
     - 1.378
     - 1.349
     - 1.381
     - 1.3 to 1.5
   * - supply current with ibias (uA)
     - 7.74
     - 7.75
     - 7.75
     -
   * - tail source-drain voltage (V)
     - 0.811
     - 0.563
     - 1.075
     -
   * - input pair source-drain voltage (V)
     - 0.712
     - 0.562
     - 0.836
     -

Over 40 mismatch samples at tt the input offset lies between -4.29 and
+5.04 mV, with a mean of 0.22 mV and a sigma of 2.27 mV (row: every sample
within 7.5 mV).

Second methods
--------------

The third harmonic is measured twice in every run, by ngspice ``fourier`` over
the last of five periods of a 1 kHz transient and by a polynomial of degree 7
fitted to a DC sweep and driven with the same sine. The two agree within
0.002 dB at every corner.

The noise of the loads is compared with 4kT (2/3) gm of the load devices,
read from the operating point of the schematic at tt
(``make characterise-integrator``). The .noise run gives 15.21 pA for the
loads' thermal part and the hand figure is 13.86 pA (gm 6.96 uS in all), a
ratio of 1.097, or an effective gamma of 0.80 in the kit's model.

The loop gain of the common-mode loop is found by double injection at the
gates of the controlled loads, which cmfb.py cuts in a copy of the netlist.
The method gives a VCVS loop of known gain to 1e-4 in a test, where voltage
injection alone reads twice the gain.

Crossing corners
----------------

``make characterise-integrator`` runs the benches on the extracted layout at
the crossings of the plan, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - figure
     - ss 3.0 V -40 C
     - ff 3.0 V 125 C
     - sf
     - fs
     - ss cap low
     - ff cap high
   * - Gm1 (uS)
     - 1.986
     - 1.025
     - 1.442
     - 1.461
     - 1.440
     - 1.463
   * - third harmonic (dBc)
     - -74.3
     - -83.9
     - -79.3
     - -79.2
     - -79.4
     - -79.2
   * - noise (pA rms)
     - 25.06
     - 25.51
     - 25.13
     - 25.17
     - 24.95
     - 25.35
   * - CMFB phase margin (degrees)
     - 82.3
     - 90.6
     - 83.9
     - 84.6
     - 82.8
     - 85.0
   * - output common mode (V)
     - 1.477
     - 1.252
     - 1.454
     - 1.302
     - 1.426
     - 1.331
   * - tail source-drain voltage (V)
     - 0.526
     - 0.641
     - 0.739
     - 0.884
     - 0.773
     - 0.850
   * - input pair source-drain voltage (V)
     - 0.701
     - 0.585
     - 0.708
     - 0.716
     - 0.701
     - 0.722

At ff, 3.0 V and 125 C the output common mode is 1.252 V, under the 1.3 V of
its row, and the study:crossings row of signoff/pending names it. The
reference diode holds 1.37 to 1.40 V at the three corners of the
specification because process and temperature move it in opposite directions
there, while at this crossing both lower it. The loads stay in saturation there, so the integrator keeps
working. At ss, 3.0 V and -40 C, where the plan expected the least headroom,
the tail keeps 0.53 V and the input pair 0.70 V.

Not run
-------

The integrator has not yet been simulated in the loop with the comparator
and the feedback bridge. Offset over mismatch was run at tt only, as its row
asks, and the other figures were not run over mismatch.
