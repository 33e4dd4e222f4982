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
Each load is a fixed part of seven units of current and a controlled part of
one unit. The fixed part is one stack of 6.6/200 um a side and takes its gate
from a diode stack of 3/200 um that carries three units. The controlled part
takes its gate from the common-mode feedback, which needs to supply only the
difference between the tail and the fixed loads.

The ratio of the fixed load to its diode is set by width, not by equal units,
to keep the device count low. A wide stack carries more current per um than a
narrow one, and the excess moves with process and temperature: between 1 and
6.2 um it is 13% to 24% over the seven corners of the plan, between 3 and
7 um 2.5% to 3.5%. The diode is therefore 3 um wide, and the fixed load is
drawn at 6.6 um instead of 7 so that the controlled loads sit near the middle
of their range. The CMFB absorbs the rest, because its range is about half a
unit either way.

The common-mode feedback compares vintp and vintn with vref in two nmos
pairs. The vref halves of both pairs draw their current from the CMFB node,
which a pmos source feeds and an nmos diode of twice the controlled load's
width holds. When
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
     - 6.6/200 um as ten 6.6/20 um in series
     - 1.75 uA each
   * - fixed-load diode MLD
     - 3/200 um as ten 3/20 um in series
     - 0.75 uA
   * - controlled loads MCP, MCN
     - 0.5/100 um as five 0.5/20 um in series
     - 0.25 uA each at balance
   * - CMFB diode MZ
     - 1/100 um as five 1/20 um in series
     - 0.5 uA at balance
   * - CMFB pairs MA1, MA2, MB1, MB2
     - 4/20 um
     - 0.125 uA each at balance
   * - reference MREF
     - pmos diode 1.7/10 um, body on its source
     - 0.5 uA
   * - output capacitors MKP, MKN
     - nmos, 5 fingers of 16/8 um, 80/8 um in all (1.83 pF at 1.4 V, tt,
       from an ac run of the earlier 8 fingers of 10/8 um)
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
came within 1 dB of its row for a Gm1 of 1.4 uS at tt. The cell draws 8.29 uA
from vdd with the 1 uA reference, against about 5 uA that the plan's budget
gives the integrator and its share of the bias mirrors. 0.5 uA of it is the
wider fixed-load diode, which replaced seven equal units a side to cut the
cell from 251 to 120 MOSFETs in the schematic (132 extracted, 261 before).

The schematic is a top sheet of six blocks, each with its own sheet and
symbol: bias (the mirror from ibias and its current legs), input (the input
pair with its degeneration stacks), loads (the fixed and controlled load
stacks and the fixed load's diode), cmfb (the sensing and reference pairs,
their diode and the output gate capacitors), reference (the reference diode)
and capacitor (C_int). They are written by ``python3 -m
lavtrimcells.cells.integrator_devices``, whose sizes the layout reads, and the
generator is named in each sheet's title. A stack of equal devices is one
instance array, its inner nodes a bus label such as ``mlp_0[9:1]``. A test
netlists the sheets with xschem and compares the flattened device list, names
aside, with the generator's, and LVS compares the layout with that netlist.
The figures are exported from the sheets by ``make figures``.

.. figure:: figures/asdm_integrator.svg

   Top sheet: the input pair drives vintp and vintn, where the loads, the
   common-mode feedback and C_int sit; the bias currents run on tracks below
   the blocks.

.. figure:: figures/asdm_integrator_bias.svg

   Bias: the mirror from ibias, the pmos legs that feed the tail, the fixed
   loads' diode, the cmfb diode and the reference, and the nmos tails of the
   cmfb pairs.

.. figure:: figures/asdm_integrator_input.svg

   Input: the pmos pair with a triode stack from each source to the tail.

.. figure:: figures/asdm_integrator_loads.svg

   Loads: on each output one fixed stack on vbl and one controlled stack on
   cmfb, and the diode of the fixed loads.

.. figure:: figures/asdm_integrator_cmfb.svg

   Common-mode feedback: two pairs comparing each output with vref, the diode
   that sets cmfb, and the output gate capacitors.

.. figure:: figures/asdm_integrator_reference.svg

   Reference: the diode that sets vref.

.. figure:: figures/asdm_integrator_capacitor.svg

   C_int: the cap_mim_m3_1 units in both orientations between vintp and vintn,
   and the dummies.

The offset is set by the loads and the degeneration, in about equal parts.
Both were made larger until the worst of 40 samples of the schematic fell to
about 70% of the row (fixed loads of 1400 um2 a side, degeneration of 416 um2
each). The wide fixed loads have 1320 um2 a side.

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
   * - loads0 and loads1 (nfet)
     - the fixed loads a row each with their diode between them, then the
       controlled loads and the CMFB diode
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

The figures come from ``signoff run signoff/asdm.toml`` on commit 59cf143,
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
     - 1.452
     - 1.012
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
     - 25.35
     - 25.29
     - 25.57
     - at most 34
   * - of which the loads (pA rms)
     - 16.64
     - 16.46
     - 16.70
     -
   * - CMFB phase margin (degrees)
     - 76.1
     - 79.1
     - 75.5
     - at least 60
   * - CMFB unity-gain frequency (kHz)
     - 56.7
     - 40.7
     - 73.6
     -
   * - CMFB loop gain at DC (dB)
     - 51.6
     - 34.8
     - 57.8
     -
   * - output common mode (V)
     - 1.406
     - 1.371
     - 1.411
     - 1.3 to 1.5
   * - supply current with ibias (uA)
     - 8.29
     - 8.28
     - 8.33
     -
   * - tail source-drain voltage (V)
     - 0.811
     - 0.563
     - 1.075
     -
   * - input pair source-drain voltage (V)
     - 0.684
     - 0.540
     - 0.806
     -

Over 40 mismatch samples at tt the input offset lies between -2.47 and
+3.60 mV, with a mean of 0.51 mV and a sigma of 1.64 mV (row: every sample
within 7.5 mV). The samples are not those of the earlier loads, because
ngspice draws mismatch in instance order and the device list changed.

Second methods
--------------

The third harmonic is measured twice in every run, by ngspice ``fourier`` over
the last of five periods of a 1 kHz transient and by a polynomial of degree 7
fitted to a DC sweep and driven with the same sine. The two agree within
0.002 dB at every corner.

The noise of the loads is compared with 4kT (2/3) gm of the load devices,
read from the operating point of the schematic at tt
(``make characterise-integrator`` on commit 59cf143). The .noise run gives
15.43 pA for the loads' thermal part and the hand figure is 13.99 pA (gm
7.09 uS in all), a ratio of 1.103, or an effective gamma of 0.81 in the kit's
model.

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
     - 1.464
   * - third harmonic (dBc)
     - -74.3
     - -83.9
     - -79.3
     - -79.2
     - -79.4
     - -79.2
   * - noise (pA rms)
     - 25.40
     - 25.52
     - 25.33
     - 25.36
     - 25.22
     - 25.48
   * - CMFB phase margin (degrees)
     - 75.9
     - 80.3
     - 75.7
     - 76.8
     - 76.4
     - 75.9
   * - output common mode (V)
     - 1.496
     - 1.290
     - 1.483
     - 1.328
     - 1.448
     - 1.364
   * - tail source-drain voltage (V)
     - 0.525
     - 0.641
     - 0.738
     - 0.884
     - 0.772
     - 0.850
   * - input pair source-drain voltage (V)
     - 0.681
     - 0.548
     - 0.679
     - 0.689
     - 0.679
     - 0.689

The figures come from the run on commit 59cf143. At ff, 3.0 V and 125 C the
output common mode is 1.290 V, under the 1.3 V of its row, and the
study:crossings row of signoff/pending names it. The reference diode holds
1.37 to 1.40 V at the three corners of the specification because process and
temperature move it in opposite directions there, while at this crossing both
lower it. The loads stay in saturation there, so the integrator keeps working.
With seven equal load units a side the same crossing gave 1.252 V. The fixed
load's width sets where the common mode sits between this crossing and
ss, 3.0 V, -40 C (1.496 V), and 6.6 um puts the corners of the specification
at 1.37 to 1.41 V. At ss, 3.0 V and -40 C, where the plan expected the least
headroom, the tail keeps 0.53 V and the input pair 0.68 V.

Not run
-------

The integrator has not yet been simulated in the loop with the comparator
and the feedback bridge. Offset over mismatch was run at tt only, as its row
asks, and the other figures were not run over mismatch.
