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
terminal's met3 stub left to its spine. An entry of ``order`` that names no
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
corners. ``pair.preamp_rows`` returns its rows.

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
cells gave the same figures on commit 8acc699. Every cell also passes the
guard-ring check.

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
