Feedback bridge (asdm_feedback)
===============================

asdm_feedback closes the asdm loop. A pmos source and an nmos sink, each of
I_fb = 240 nA, are steered by the comparator outputs so that I_fb flows into
one integrating node and out of the other. The bridge adds no common-mode
current, and a 1-bit feedback has two levels only, so its own mismatch gives
gain and offset error and no distortion.

While outp is high the nmos switch on vintp and the pmos switch on vintn are
on, so the bridge pulls vintp down and pushes vintn up. The integrator pushes
current into vintp for a positive inp - inn, so a high outp works against it.
While outp is low the other two switches carry the same currents the other
way.

The current at ibias is the bias block's feedback output of 240 nA
(see the bias block's datasheet). It is sunk in an nmos diode, which the sink mirrors one to one
and which feeds a pmos diode through a leg of the same unit. The source
mirrors the pmos diode one to one. Every mirror device is one unit, a stack of
four 4/20 um fingers, so the source and the sink each carry the current at
ibias and differ only by the drain voltages and by mismatch. The switches run
in triode with their gates at the rails.

Each switch has two fingers of 0.42/0.5 um, and each has a dummy of one such
finger with its drain and source on the switch's node and its gate on the
opposite phase. The dummy's gate edge on the node equals the switch's, so the
overlap charge of the two cancels, and its channel is half the switch's, which
takes up the half of the switch's channel charge that goes to the node.

Charge per edge
---------------

The differential charge that an edge puts into vintp and vintn has two parts.
In a symmetric bridge the difference between the nodes changes sign with the
feedback from one edge to the next. That part moves the level at which the
integrator turns back, so it acts as a narrower hysteresis window, by q / C_int
(0.1 mV for 4 fC), and leaves the alpha-beta reconstruction exact. The part
that keeps its sign from edge to edge is an error current q f(t), and 0.1 fC of
it is -72 dB of the 960 fC that I_fb moves in a cycle (plan, section 4).

On the extracted layout the second part comes almost wholly from wiring that
couples outp and outn unequally to pfeed, nfeed and pbias. A kick on one of
these nodes reaches whichever integrating node the next switch connects, and
that node changes with the edge, so the charge keeps its sign. The first
layout, with the two switches of a kind in one row, put 2.26 fC of it in at tt.
The layout therefore draws each quad as a cross-quad in two rows, with outp on
the gate track nearest the fingers in one row and outn in the other, and puts
the outp and outn spines next to the groups, so that the stubs of pfeed, nfeed
and pbias cross both spines or neither.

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
   * - ibias
     - input
     - 240 nA from the bias block, sunk to vss by the cell
   * - outp, outn
     - input
     - complementary full-swing comparator outputs
   * - vintp, vintn
     - output
     - integrating nodes, about 1.4 V

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - device
     - size
     - current
   * - ibias diode MND, sink MNS, leg MNL
     - nmos 4/80 um as four 4/20 um in series each
     - 240 nA each
   * - pmos diode MPD, source MPS
     - pmos 4/80 um as four 4/20 um in series each
     - 240 nA each
   * - switches MSPP, MSPN, MSNP, MSNN
     - two fingers of 0.42/0.5 um each
     - 240 nA when on
   * - dummies MDPP, MDPN, MDNP, MDNN
     - one finger of 0.42/0.5 um, drain and source on the node
     - none

The schematic holds 32 MOSFETs, and so does the extracted layout. The mirror
units are as long as they are because the kit's mismatch of a current mirror
in strong inversion falls with length and hardly with width: a one-to-one
mirror of 240 nA spreads by 1.8% (sigma) as single 2/20 um devices, 0.85% as
stacks of two, and 0.6% as stacks of three at a width of 1, 2 or 4 um (30
samples at tt, kit devices alone). With stacks of three in both cells the
spread of I_fb over 40 samples was 2.7% (three sigma), over the plan's 2%.

The schematic is a top sheet of two blocks, mirror (the five stacks) and
switches (the switches and dummies), each with its own sheet and symbol,
written by ``python3 -m lavtrimcells.cells.feedback_devices``, whose sizes the
layout reads. tests/test_feedback.py netlists the sheets with xschem and
compares them device for device with the generator.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - group
     - rows
   * - nmos (nfet)
     - the sink and the diode sharing their vss stripe and the leg in a
       diffusion of its own, then the sink's switch quad in two rows
   * - pmos (pfet)
     - the source and the pmos diode around vdd, then the source's switch
       quad in two rows

A quad row holds a switch of either node around the feed stripe and one
dummy, and the second row is the first with vintp and vintn, and outp and
outn, exchanged. The cell is 258.7 x 41.8 um (10813 um2). drc, lvs and pex pass
and the guard-ring check passes with all 32 gates in a ring.

Results
-------

The feedback bench holds vintp and vintn with voltage sources and feeds the
cell from asdm_bias, which takes 1.0 uA from an ideal source. I_fb is half the
difference of the node currents, positive when the bridge pulls vintp down
while outp is high, and is printed for both states. The charge runs use edges
of 1 ns on outp and outn in antiphase, and integrate each node's current from
0.2 us before the middle of an edge to 6 us after it, less the steady currents
before and after. The figures come from ``signoff sim signoff/asdm.toml bias
feedback feedback_noise`` on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - slow
     - fast
     - row
   * - I_fb, both states, nodes at 1.4 V (nA)
     - 239.99
     - 239.44
     - 240.73
     - 235.2 to 244.8
   * - I_fb with both nodes at 1.3 V (nA)
     - 240.02
     - 239.47
     - 240.74
     -
   * - I_fb with both nodes at 1.5 V (nA)
     - 239.96
     - 239.41
     - 240.69
     -
   * - greatest change of I_fb over 1.3 to 1.5 V (%)
     - 0.015
     - 0.013
     - 0.017
     - at most 1
   * - common-mode current, source less sink (nA)
     - 0.40
     - -0.02
     - 0.91
     - magnitude at most 4.8
   * - charge into vintp, outp rising (fC)
     - 0.899
     - 0.772
     - 1.091
     -
   * - charge into vintn, outp rising (fC)
     - 0.353
     - 0.370
     - 0.269
     -
   * - charge into vintp, outp falling (fC)
     - -0.843
     - -0.708
     - -1.057
     -
   * - charge into vintn, outp falling (fC)
     - -0.419
     - -0.441
     - -0.327
     -
   * - difference between the nodes, rising and falling (fC)
     - 0.547, -0.424
     - 0.401, -0.267
     - 0.822, -0.730
     -
   * - part that follows the feedback's sign (fC)
     - 0.485
     - 0.334
     - 0.776
     - magnitude at most 4
   * - part that keeps its sign, uncancelled (fC)
     - 0.061
     - 0.067
     - 0.046
     - at most 0.1
   * - supply current (uA)
     - 0.480
     - 0.479
     - 0.482
     - at most 0.5
   * - differential current noise, 10 Hz to 10 kHz (pA rms)
     - 26.96
     - 27.50
     - 26.52
     -

The charge window was set by a run at tt: the uncancelled part moved from
0.036 to 0.059 fC as the window after the edge grew from 1.8 to 3.8 us,
because an edge kicks pbias, which settles over microseconds, and by 0.001 fC
from 3.8 to 7.8 us. Tolerances ten times tighter moved it by 0.0015 fC.
Trapezoidal integration rings on the held nodes after an edge by tens of nA,
so the bench uses Gear integration.

The noise is half the difference of the node currents with outp low, the
bias block included, from ``noise`` in ngspice, and the same with outp high.
With an ideal 240 nA at ibias instead of the bias block it is 19.6 pA at tt.
The plan's noise budget has no line for the feedback path. Added in power to
the integrator's 25.35 pA, it gives about 37 pA against the 34 pA that the
budget allows the integrator alone.

``make characterise-feedback`` runs the benches at the corners of the supply
and temperature range and over 40 mismatch samples at tt, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - I_fb (nA)
     - uncancelled (fC)
     - window part (fC)
     - supply (uA)
   * - ss, 3.0 V, -40 C
     - 239.26
     - 0.066
     - 0.294
     - 0.479
   * - ss, 3.6 V, 125 C
     - 240.36
     - 0.065
     - 0.613
     - 0.481
   * - ff, 3.0 V, 125 C
     - 239.67
     - 0.063
     - 0.395
     - 0.479
   * - ff, 3.6 V, -40 C
     - 240.73
     - 0.046
     - 0.776
     - 0.482
   * - sf, 3.3 V, 27 C
     - 239.91
     - 0.053
     - 0.552
     - 0.480
   * - fs, 3.3 V, 27 C
     - 240.07
     - 0.068
     - 0.436
     - 0.480
   * - sf, 3.0 V, -40 C
     - 239.28
     - 0.058
     - 0.369
     - 0.479
   * - fs, 3.6 V, 125 C
     - 240.52
     - 0.069
     - 0.610
     - 0.481

Over 40 mismatch samples of both cells at tt, the mean of the two states' I_fb
lies within 235.27 to 245.12 nA three sigma either side of its mean (4.93 nA,
2.05% of 240 nA), just outside the 235.2 to 244.8 nA of the characterisation's
row. The bias block's output alone spreads by 3.85 nA.

Limits
------

The edges of the bench are ideal and simultaneous. The comparator drives outn
through two inverters and outp through three, so in the loop the two phases
are one inverter delay apart. While both switches of a kind are off the feed
node rises or falls and its charge reaches the node that is switched on next.
This skew is not measured here.
