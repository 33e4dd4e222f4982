Layout library
==============

lavtrimcells.layout draws the thick-oxide devices of SKY130
(``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``) into
matched groups. The devices are drawn by Magic's SKY130 generators and are
placed and wired with klayout.db. A row holds the fingers of one or more
devices in a line, a group puts rows inside a tap guard ring and brings their
nets out on met3, and pairs and mirrors are groups built from interdigitated
rows. Every block of the project is drawn from these parts.

Lengths are in um and every coordinate is snapped to the 5 nm manufacturing
grid. Rule values are those of the kit's periphery rules for the 5 V devices
and are kept in ``lavtrimcells.layout.tech``.

Devices
-------

``devices.load(layout, kind, w, l, nf)`` returns a ``Device``, drawing it
first if it is not yet in the layout.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - parameter
     - meaning
   * - kind
     - ``nfet`` or ``pfet``, any other name raises ``ValueError``
   * - w
     - width of one finger, at least 0.42 um
   * - l
     - gate length, at least 0.50 um
   * - nf
     - number of fingers, at least 1

Each set of parameters is drawn once by Magic (no guard ring, full metal,
contacts on every stripe and gate) and cached as GDS in ``build/devices``, or
in the folder that ``LAVTRIMCELLS_CACHE`` names. The cache can be shared by
several processes, because each process draws under private file names and
renames the result. Drawing needs ``magic`` and ``$PDK_ROOT``. A missing kit
raises ``RuntimeError``.

The ``Device`` gives the diffusion box, the nf + 1 source and drain contact
stripes on met1, left to right, and the nf gate pads above the diffusion.

Rows
----

``row.build(layout, name, kind, w, l, segments, source_net)`` draws a row as a
new cell. ``segments`` is a list of (stripe nets, gate nets), one device in its
own diffusion for each, placed left to right 0.5 um apart. A segment of n gate
nets has n + 1 stripe nets.

Stripes of ``source_net`` reach a met1 bar under the diffusion. Every other
stripe net gets a met3 track below the bar and every gate net a met3 track
above the gate pads (0.34 um wide, 0.74 um pitch). Each track runs the whole
row and is reached by a met2 stub and a via stack. A net that is both a drain
and a gate (a diode) has one track of each. ``Row.tracks`` maps
``("drain", net)`` and ``("gate", net)`` to the height of the track.

``pitch`` sets the track pitch. The comparator's load nodes use 1.5 um,
because coupling between them acts twice over while the latch regenerates.

A stripe net of ``None`` is left unwired. It is the shared diffusion between
two fingers in series, such as the two devices of a stack. The gates of a net
named in ``local`` are joined on met1 to the stripe of the same net beside
them and get no gate track. A diode-connected unit then needs no wiring of its
own above the row. A local gate with no stripe of its net beside it raises
``ValueError``. With ``partial=True`` a track ends 0.3 um past its net's last
via instead of at the row's end, and ``Row.ends`` gives each track's right
end. Nets whose fingers sit at the left end of such a row keep short tracks.
A net named in ``internal`` gets its track as any other, but the track is left
out of ``Row.tracks``, so a group does not bring it out. It joins the two
stripes of a node inside one device, such as the middle node of a trim ladder
with two fingers in parallel at the load node.

Two helpers write the segments:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - helper
     - result
   * - ``row.interdigitated(pattern)``
     - stripe and gate labels for units of two fingers that share a drain
       (S D S), one unit for each label of ``pattern``
   * - ``row.unit_nets(pattern, drains, gates, source)``
     - the same units with each label's drain and gate mapped to nets
   * - ``row.with_dummies(stripes, gates, rail, source, dummies=1)``
     - the segments with ``dummies`` fingers at each end, wired wholly to
       ``rail``

Where the source is the rail the dummies share the diffusion. Otherwise each
end gets a device of its own, so that no dummy touches a signal net.

Groups and guard rings
----------------------

``group.new(layout, name, kind, rail)`` starts a group of one device kind.
``Group.stack(rows, gap=0.8)`` places (row, source net) pairs bottom to top,
and ``Group.add(row, x, y, source)`` places one row anywhere.
``Group.finish()`` draws the ring and the wiring and returns the group:

* A closed tap ring surrounds the rows, at least 0.40 um clear of them (p+
  in the substrate for nfet groups, n+ in nwell for pfet groups). The ring is
  0.29 um wide and carries li and met1 all round, and the thick-oxide marker
  covers it.
* A source bar of the rail is run to the ring on met1. Any other source bar
  goes up to met3 at both ends of its row.
* A rail track is tied to the ring where it meets it.
* Every signal track is carried on met3 through the left side of the ring to
  at least 0.6 um past it. A net on more than one track is joined by a met2
  column on the left, outside the ring.

``Group.finish(join=False)`` leaves out the met2 columns, for a block whose
channel joins every track of a net anyway. ``Group.terminals`` maps each
signal net to the (x, y) left ends of its met3 tracks and the rail to the
ring's outer box. ``guard.ring(cell, region, kind)``
draws a ring alone.

Channels
--------

A block is a column of groups with a routing channel on its left.
``channel.stack(top, groups, gap=3.0)`` places the groups bottom to top with
their left edges aligned, ties each group's rail up to met3 at the bottom-left
corner of its ring, and returns the left terminals of every net.
``channel.route_nets(top, terminals, right, order)`` draws one met4 spine for
each net, left of ``right`` in the given order at 0.74 um pitch, and runs each
terminal's met3 stub left to its spine. A terminal may also lie left of the
spines, as those of a MIM array placed beside the channel do, and its stub
then runs right, past the spine's via. An entry of ``order`` that names no
net (``None``) leaves its slot empty, which puts space beside a spine. An
entry that is a tuple of nets puts them in one slot, which suits nets in
different groups. Their spines must then lie at least a met4 space apart
along the slot, or ``ValueError`` is raised. Two
groups must not share a terminal height, which stacking ensures. The block
labels its ports on the spines.

Pairs
-----

``pair.pair(layout, name, kind, w, l, units, gates, drains, source, rail,
style="abba", dummies=1)`` draws a matched pair of two-finger units.
``gates`` and ``drains`` map the sides ``a`` and ``b`` to nets.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - style
     - layout
   * - abba
     - one row of a b b a repeated, ``units`` units a side (an even number)
   * - cross
     - two rows, a b over b a, ``units`` units a side in each row
   * - single
     - one row of single fingers a b b a, with the b drain shared and the a
       drain at both ends (``units`` must be 1), for a pair of two fingers
       a side

The end dummies of a pair are separate devices on the rail, because the
source of a pair is a signal net. ``pair.rows`` with the same arguments
returns the rows alone, so that a group can hold a pair beside other rows.
Both take ``pitch`` for the rows' tracks.

``pair.preamp(layout, name, w, l, units, load_w, load_l, gates, drains,
source, supply, rail)`` draws an nmos preamplifier in one ring: an ABBA pair
and a row with one diode-connected nmos load on each drain. The loads have
their gate and drain at ``supply`` and share that diffusion, and their
sources are the pair's drains. The gain is the square root of the pair's W/L
over the load's W/L, less the load's body effect, so it holds over the
corners. ``pair.preamp_rows`` returns its rows and takes ``style``.

Mirrors
-------

``mirror.mirror(layout, name, kind, w, l, ratio, nets, rail, dummies=1)``
draws a ratioed mirror in one row. ``ratio`` gives the number of two-finger
units of each branch and ``nets`` their drains. The first branch is the diode,
every gate is on its net and the sources are on the rail, so the end dummies
share the diffusion.

``mirror.centroid_order(counts)`` gives the unit order. It is symmetric about
the middle of the row, so every branch has its centroid there. The smallest
count goes in the middle. At most one count may be odd, and two or more odd
counts raise ``ValueError``.

MIM capacitor arrays
--------------------

``lavtrimcells.layout.mim`` draws arrays of equal square
``sky130_fd_pr__cap_mim_m3_1`` units on a common-centroid plan, inside a ring
of dummy units. The unit is drawn once by Magic's generator
(``sky130::sky130_fd_pr__cap_mim_m3_1_draw``) and cached as
``mim_sSIDE.gds`` beside the MOSFETs. The generator always draws the bottom
plate's contact (a met3 tab, a via3 column and a met4 strip) right of the
capm, 1.66 um beyond it. The unit is used as drawn, because that contact is
part of a clean single device and gives the dummies their tie.

``mim.array(layout, name, caps, side, grid, rail="vss", ring=True)`` draws
the array as a new cell and returns an ``Array``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - parameter
     - meaning
   * - caps
     - a label for each capacitor, mapped to (top net, bottom net, unit
       count), for example ``{"a": ("vintp", "vintn", 12), "b": ("vintn",
       "vintp", 12)}``. A capacitor with both plates on one net raises
       ``ValueError``.
   * - side
     - side of the square unit, 2 to 30 um (the generator's range), snapped
       to the grid. Any other side raises ``ValueError``.
   * - grid
     - (rows, columns) of the plan
   * - rail
     - net of every dummy
   * - ring
     - a ring of dummy units round the grid

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - attribute
     - content
   * - cell
     - the array cell, which holds one instance of the unit for each position
   * - bbox
     - (x1, y1, x2, y2) in um
   * - terminals
     - every net, the rail included, mapped to one (x, y) point at the end of
       a met3 stub on the right edge
   * - plan, origins, nets
     - the plan, and for each (row, column) the capm's lower-left corner and
       the (top, bottom) nets. A ring position has row or column -1, or the
       grid's own row or column count.

The terminals lie at 0.7 um pitch, so ``channel.route_nets`` can run their
stubs to met4 spines placed right of the array. ``mim.label(array)`` labels
every net on its terminal, as the test cells do. Only the array's own wiring
runs over the units.

Plan
~~~~

``mim.plan(counts, grid)`` gives ``plan[row][column]``, row 0 at the bottom,
with ``None`` for a dummy. Every label holds pairs of positions that mirror
each other through the grid's centre, so every capacitor has its centroid
there. An odd count takes the centre, and more than one odd count, an odd
count on a grid with no centre, or more units than positions raise
``ValueError``. Pairs are dealt from the centre outwards to the label that is
furthest behind its share, so the unused positions are the outermost. Pairs
are then exchanged between labels while that lowers the number of
neighbours with the same label. Two labels of 12 units on a 5 x 5 grid come
out as a checkerboard with a dummy at the centre.

Array wiring
~~~~~~~~~~~~

Every top plate sends a met4 stub left, across the gap beside its column, to
a vertical met3 line of its net. Every bottom plate sends a met3 stub down to
a horizontal met4 line of its net in the gap below its row. A stub crosses
the lines of other nets on the other metal, so no order of the units is
excluded. The column lines rise to a horizontal met4 exit line for each net
in the gap under the ring's top row. The row lines run right to a vertical
met3 bus for each net in the gap left of the ring's right column, and the
buses rise to the exit lines. The exit lines leave through that gap in the
ring, where each drops to its met3 terminal.

Lines are 0.4 um wide at 0.7 um pitch, and stubs are 1 um wide. Any met3
that is not a unit's own plate stays 1.34 um from every capm (capm.2b_a of
the kit's KLayout deck, which matches Magic's spacing of met3 to MiM cap).
The width of each gap follows from the number of lines it holds. The inner
gaps of a direction are all equal, and the two ring gaps of a direction are
equal, so the unit positions keep the plan's point symmetry.

Every dummy joins its top plate to its own bottom plate contact on met4, so
no plate floats. A dummy inside the grid also reaches a row line of the rail.
The ring units are joined on met4 all round except at the exit gap, and the
corner unit above that gap is tied to the rail's exit line.

The array of the example above, with 28.7 um units on a 5 x 5 grid and the
ring, is 232.56 x 221.98 um. Each side has 12 units of 1.669 pF by 2 fF/um2
and 0.19 fF/um, 20.03 pF in all.

Schematic and LVS
~~~~~~~~~~~~~~~~~

``mim.capacitors(caps, side, grid, rail, ring)`` lists the units and dummies
of the array that ``array`` draws from the same arguments, in the order of
its positions, as ``schematic.Capacitor(name, top, bottom, width, length)``.
Units are named ``C`` with the label and a count (``Ca1``) and dummies
``Cdummy1`` onward. ``schematic.spice`` and ``schematic.schematic`` take them
beside MOSFETs. The schematic places the kit's symbol
``sky130_fd_pr/cap_mim_m3_1.sym``, whose pin c0 is the top plate (met4) and
c1 the bottom plate (met3), the order in which Magic extracts the device.

The schematic keeps the dummies. signoff's lvs drops every capacitor whose
two plates share a net, on both sides, before netgen compares. The kit's
netgen set-up merges parallel ``cap_mim_m3_1`` by adding area and value and
does not permute the two pins, so a unit drawn the other way round fails lvs.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Magic's extraction rules of the kit add a met4 to met3 overlap capacitance
(84.03 aF/um2 and a sideoverlap of 70.52 aF/um) under every top plate, in
parallel with the device, although the capm shields that area in silicon.
This is 37.8 fF for a 20 um unit and 75.3 fF for a 28.7 um unit, or about
4.5% of the unit. An extraction of the example array gives 2.02 pF of
wiring between vintp and vintn, so its two sides read 41.97 pF in
simulation where 40 pF is drawn.

The simulations of signoff use the kit's combined models, in which
``cap_mim_m3_1`` has 2 fF/um2 on (W + 0.15 um) x (L + 0.15 um) and no
perimeter term. A 20 um unit then has 812.0 fF and a 28.7 um unit 1.665 pF,
0.4% and 0.3% below 2 fF/um2 and 0.19 fF/um on the drawn size.

Wiring
------

``lavtrimcells.layout.route`` holds the drawing calls that the other modules
use.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - call
     - result
   * - ``dbu(value)``, ``snap(value)``
     - um to database units, and um, on the 5 nm grid
   * - ``rect``, ``hwire``, ``vwire``
     - a box, or a wire centred on a line, on a named layer
   * - ``via(cell, x, y, lower, upper, horizontal=False)``
     - a stack of single cuts with landing pads, the inner pads grown to
       minimum area
   * - ``label``, ``pin``
     - a port label, or a pin shape with its label
   * - ``place(parent, child, x, y)``
     - an instance

Building and signing off a cell
-------------------------------

A cell is a function in ``lavtrimcells.cells`` that returns a finished group.
``common.label_terminals`` labels each signal on its met3 track left of the
ring and the rail on the ring's met1, and ``common.write`` writes
``build/gds/CELL.gds``. Its schematic is ``spice/CELL.spice``, written from the
circuit. W is the total over the fingers of a device, with ``nf`` set, and
dummies tied wholly to the rail are left out because LVS drops shorted
devices. The cell is then listed in the signoff configuration.

::

    python3 -m lavtrimcells.cells.primitives
    python3 -m lavtrimcells.checks.guardring build/gds/CELL.gds
    signoff run signoff/primitives.toml

The guard-ring check fails when any MOS gate is not enclosed by a closed tap
ring of its type.

Note that the kit's corner threshold shift of these devices is scaled by the
total W of the instance, while the extracted netlist has one device for each
finger. A schematic netlist simulated at ss or ff therefore differs from the
layout where devices of one mirror have different finger counts (see the
mirror row below). Signed-off figures come from the extracted netlist. A
schematic netlist run outside signoff also needs ``set ngbehavior=hsa`` in
``.spiceinit``, or ngspice picks the model bin by total W.

Test cells
----------

The test cells are built by ``lavtrimcells.cells.primitives`` and listed in
``signoff/primitives.toml``. W is the width of one finger. Mirrors have one
dummy finger at each end of the row. Pairs have a one-finger dummy device at
each end of each row, and a preamplifier has them at each end of its load
row as well. Area and wiring capacitance are the figures of the run of
``signoff run signoff/primitives.toml`` on commit 811626b, which ended SIGNOFF
PASS, with drc, lvs and pex passing on all fourteen cells. The first twelve
cells gave the same figures on commit 8acc699. Every cell with MOS devices
also passes the guard-ring check.

The two MIM cells hold two capacitors, ``a`` (a_top, a_bot) and ``b`` (b_top,
b_bot), in a ring of dummy units on vss. Their W and L are those of one unit.
Their figures come from the run of ``signoff run signoff/primitives.toml``
on commit 9613374, which ended SIGNOFF PASS with drc, lvs and pex passing on
all sixteen cells. Their wiring capacitance holds
Magic's overlap capacitance under the top plates (see Extracted capacitance).

.. list-table::
   :header-rows: 1
   :widths: 24 22 9 9 16 11 9

   * - cell
     - circuit, ports
     - W (um)
     - L (um)
     - fingers
     - area (um2)
     - wiring (fF)
   * - prim_device_n_small
     - nfet, d g s vss
     - 1
     - 0.5
     - 2
     - 34.23
     - 3.21
   * - prim_device_n_large
     - nfet, d g s vss
     - 4
     - 2
     - 4
     - 115.51
     - 11.37
   * - prim_device_p_small
     - pfet, d g s vdd
     - 1
     - 0.5
     - 2
     - 37.29
     - 9.07
   * - prim_device_p_large
     - pfet, d g s vdd
     - 4
     - 2
     - 3
     - 102.39
     - 24.37
   * - prim_mirror_n4_small
     - 1:4 nfet mirror, ref out vss
     - 1
     - 2
     - 2 and 8
     - 217.73
     - 23.48
   * - prim_mirror_n4_large
     - 1:4 nfet mirror, ref out vss
     - 2
     - 8
     - 2 and 8
     - 791.89
     - 74.15
   * - prim_mirror_p4_small
     - 1:4 pfet mirror, ref out vdd
     - 1
     - 2
     - 2 and 8
     - 229.92
     - 54.58
   * - prim_mirror_p4_large
     - 1:4 pfet mirror, ref out vdd
     - 2
     - 4
     - 2 and 8
     - 451.79
     - 101.01
   * - prim_pair_n_abba
     - nfet ABBA, inp inn outp outn tail vss
     - 1
     - 1
     - 4 a side
     - 163.36
     - 21.96
   * - prim_pair_p_abba
     - pfet ABBA, inp inn outp outn tail vdd
     - 2
     - 2
     - 4 a side
     - 285.25
     - 73.35
   * - prim_pair_n_cross
     - nfet cross-quad, inp inn outp outn tail vss
     - 1
     - 1
     - 8 a side
     - 362.90
     - 50.46
   * - prim_pair_p_cross
     - pfet cross-quad, inp inn outp outn tail vdd
     - 2
     - 1
     - 4 a side
     - 333.05
     - 73.21
   * - prim_preamp_small
     - nfet ABBA with diode loads of 0.5/2 um, inp inn outp outn tail vdd vss
     - 1
     - 1
     - 4 a side
     - 312.55
     - 37.47
   * - prim_preamp_large
     - nfet ABBA with diode loads of 0.5/3.5 um, inp inn outp outn tail vdd vss
     - 2
     - 1
     - 4 a side
     - 368.64
     - 43.77
   * - prim_mim_pair_small
     - MIM pair on a 2 x 2 grid, a_top a_bot b_top b_bot vss
     - 5
     - 5
     - 2 units a side
     - 1174.11
     - 59.89
   * - prim_mim_pair_large
     - MIM pair on a 3 x 3 grid, centre a dummy, a_top a_bot b_top b_bot vss
     - 20
     - 20
     - 4 units a side
     - 14096.09
     - 632.48

Mirror ratio row
----------------

The bench ``benches/mirror/mirror.sp`` drives 1 uA from vdd into the diode of
``prim_mirror_n4_large`` and holds its output at 1.4 V. It prints the ratio
error, (I_out / (4 I_ref) - 1) in percent, as ``ratio_error_signed_pct`` and
its magnitude as ``ratio_error_pct``. Row ``mirror_ratio`` holds the magnitude
to at most 1% at every corner of the file. The row covers the systematic error
of the nominal devices, and no mismatch sample is part of it.

The test mirror was first drawn with L = 4 um, which gave 0.92% at tt and
1.06% at slow on the extracted netlist. L was raised to 8 um, and the figures
below are those of the named run above, on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 20 20

   * - corner
     - process, vdd, temperature
     - diode (V)
     - error, extracted (%)
     - error, schematic (%)
   * - tt
     - tt, 3.3 V, 27 C
     - 0.992
     - +0.443
     - +0.443
   * - slow
     - ss, 3.0 V, 125 C
     - 0.937
     - +0.530
     - +1.344
   * - fast
     - ff, 3.6 V, -40 C
     - 1.022
     - +0.419
     - -0.854

The schematic column is a second simulation of the schematic netlist
(``signoff sim signoff/primitives.toml mirror --schematic``). It agrees at tt
and differs at slow and fast by the W-dependent corner threshold shift of the
lumped W = 4 um and W = 16 um devices. With that shift set to zero both
netlists give +0.565% at slow, and a schematic written with one device for
each finger gives the extracted figures at all three corners.

The tt figure was compared with a hand calculation. With equal drain voltages
the two branches ratio to within 1e-6 %, so the error is the drain voltage
difference times the output conductance. The output branch conducts 53.7 nS at
0.992 V and 36.3 nS at 1.4 V (slope of a DC sweep of the extracted netlist).
The mean, 45.0 nS, over the 0.408 V difference gives 18.3 nA, or +0.458% of
4 uA, against +0.443% simulated. The conductance at 1.4 V alone gives +0.370%.

The bench was also run once outside CI on the extracted netlist at the
crossing corners, with the kit's corner libraries.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - process, vdd, temperature
     - error (%)
   * - ss, 3.0 V, -40 C
     - +0.354
   * - ff, 3.0 V, 125 C
     - +0.614
   * - sf, 3.3 V, 27 C
     - +0.513
   * - fs, 3.3 V, 27 C
     - +0.378

A 30-sample mismatch run at tt (``signoff sim ... --samples 30``) gave a signed
error from -2.34% to +3.89%, sigma 1.54%, so a mismatch limit of 1% would need
a much larger mirror. No row holds mismatch.

Not simulated: the pfet mirrors, the pairs and the lone devices, which are
checked by drc, lvs, pex and the guard-ring check only.

MIM ratio row
-------------

The bench ``benches/mim/mim.sp`` drives the top plate of one side of
``prim_mim_pair_large`` with 1 V at 1 MHz, holds every other net at AC ground
and reads the current into that side's own bottom plate, so coupling to the
other nets stays out of the figure. It does this for each side and prints the
capacitances as ``ca_pf`` and ``cb_pf``, the ratio error (Ca / Cb - 1) in
percent as ``ratio_error_signed_pct`` and its magnitude as
``ratio_error_pct``. A side that reads no capacitance prints no figures, so
the row fails.

Row ``mim_ratio`` holds the magnitude to at most 0.4% in each of 40 mismatch
samples at tt. The other corners are left out because the kit's capacitance
corners scale both sides alike. Without mismatch the error is +0.0006% at tt,
+0.0005% at slow and +0.0008% at fast.

The limit follows the mismatch coefficient of the kit's model file for
``cap_mim_m3_1``, 2.8% / sqrt(W L) for one device with W and L in um. Each
side is four independent 20 um units, so the hand figure for the ratio is
2.8% / 19.975 x sqrt(2 / 4) = 0.099% (W and L narrowed by the model's
0.025 um). The limit is four times that, so 40 samples at this coefficient
would all hold with a probability of 99.7%, with room for a systematic error
of the wiring.

The figures below are those of the named run above. The sigma is that of
the signed error over the 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - hand
     - simulated
   * - capacitance of a side at tt (pF)
     - 3.261
     - 3.399
   * - sigma of the ratio error, coefficient of the model file (%)
     - 0.099
     - 0.0173
   * - sigma of the ratio error, coefficient of the combined models (%)
     - 0.0165
     - 0.0173
   * - ratio error, least and greatest of 40 samples (%)
     -
     - -0.0411, +0.0370

The hand capacitance is 2 fF/um2 and 0.19 fF/um on the four drawn 20 um
units. The simulated one holds 3.248 pF of the combined models and 0.151 pF
of Magic's overlap capacitance under the top plates (see Extracted
capacitance), which together give the figure to within 0.01%.

The simulated sigma is 5.7 times below the hand figure from the model file,
because signoff simulates the kit's combined models, whose mismatch for
``cap_mim_m3_1`` is 0.47% / sqrt((W + 0.15) (L + 0.15)). With that
coefficient the hand figure is 0.47% / 20.15 x sqrt(2 / 4) = 0.0165%, 5% below
the simulated sigma, which is within the spread of a 40-sample estimate
(about 11%). The row keeps the model file's coefficient, the larger of the
two, until the project settles which one it designs to.

``prim_mim_pair_small`` is not simulated and is checked by drc, lvs and pex
only.
