# trim bench, comparator part

The bench measures the hysteresis of asdm_comparator at every trim code, the
comparator's overshoot and delay at the loop slope, and its supply current. It
is a command bench of signoff/asdm.toml. signoff runs `trim.py` once for each
corner and mismatch sample, and the script writes its own ngspice decks from
`trim.sp` into the run folder, with the corner's header and netlist included.
The supply and the trim levels are the corner's vdd. The reference current is
1.0 uA from an ideal source fed from vdd, and the input common mode is 1.4 V.

## Trip points

The upper trip point is the differential input at which outp rises through
vdd/2 with the input rising, and the lower one is where it falls with the input
falling. Then h = (upper - lower) / 2 and the asymmetry is (upper + lower) / 2.
Trip points closer than 20 uV count as one, and h is printed as 0.

The ngspice dc analysis cannot be used. When Newton fails at a sweep point, it
starts over from a fresh operating point, and in this cell that lands on either
branch of the latch, so a dc sweep shows the output toggling inside the
hysteresis window. Each trip point is therefore crossed by transient ramps that
start where the state is unique and stop at the output edge, more slowly at
each pass. The input moves at 60 mV/us up to the point where a ramp begins, and
each ramp ends 5 uV past the crossing of the pass before it.

| pass | rate | ramp begins at |
|---|---|---|
| locate | 60 mV/us | 100 mV before the trip point |
| coarse | 6 mV/us | 30 mV before the locate crossing |
| medium | 300 mV/ms | 1.5 estimated lags before the coarse crossing |
| fine | 3 mV/ms | 1.5 estimated lags before the medium crossing |

After the locate pass every ramp starts 2 mV beyond the locate crossing of the
opposite trip point, where the state is unique, and no ramp begins before that.

A slower crossing is never later than a faster one. Near a fold the lag behind
the static trip point grows as the rate to the power 2/3, and for a plain delay
it grows as the rate itself. The lag at a pass is estimated from the two
crossings before it with the power 2/3. This overstates the lag of a delay, so
the ramp of the next pass begins below the static trip point. A crossing in the
first tenth of its ramp, or more than 5 uV later than the crossing before it,
does not count. That trip point is crossed once more from twice the margin, and
a second miss fails the bench.

The reference runs of the section Table were made on an earlier layout. In
them the locate crossing lay up to 22.6 mV beyond the fine one (slow), and the
estimated lag was 0.89 to 1.15 times the lag found from the fine crossing at the
coarse and medium passes (all three corners). Their coarse ramps began 30 mV
before the locate crossing. Bench runs whose coarse ramps began 45 mV before it,
or at the start where that is nearer, crossed within 1.8 uV of them at all 40
trip points of each corner.

The fine crossings lie a few microvolts outside the static trip points, so h
reads slightly high. A cross-check at tt on the schematic netlist held the input
at fixed levels for 2 ms each and bisected to the static trip points: h read 7.0
uV high at code 0 (0.295 mV) and 4.4 uV high at code 20 (5.002 mV). On the
extracted netlist of the earlier layout at tt, code 40 crossed its upper trip
point at 9.8101 mV at 3 mV/ms, 9.7997 mV at 1 mV/ms and 9.7942 mV at 0.3 mV/ms.

## Codes

In CI the bench crosses only the codes that its rows judge, down to the fine
pass: code 0, each bit alone (codes 1, 2, 4 to 128) and code 255. h at the
other codes is guessed from these by adding the weight of each set bit, and
the three codes around the guess nearest h_target_mv are crossed. While two
neighbouring crossed codes do not bracket the target, the window moves by
three codes toward it, at most twice, and the bench fails when it is still
not bracketed. The code nearest the target and both its neighbours are then
crossed. With the corner parameter table = 1 the bench makes the whole table
below instead, which `make characterise` runs at the three corners for the
datasheet.

From the codes of each bit alone the bench prints the bit-weight ratios: the
rise of h over code 0 with bit k set, over that with bit k - 1 set. A bit that
adds no hysteresis leaves every ratio unprinted, so their rows fail.

## Table

Fourteen codes are crossed down to the fine pass: 0, 1, 2, 4, 8, 16, 32, 64, 96,
128, 160, 192, 224 and 255. Seven codes are crossed down to the medium pass: 48,
80, 112, 144, 176, 208 and 240. At a medium code the fine crossing is taken as

    fine = medium - r * (coarse - medium)

where the lag ratio r = (medium - fine) / (coarse - medium) of the fine codes is
interpolated linearly over the code. In the reference runs r fell from about
0.18 at code 0 to 0.15 above code 32. The fingers are binary weighted, so each
trip point follows a smooth curve over the code. The other 235 codes are
predicted by a natural cubic spline through the 21 measured codes, for each trip
point on its own. h bends most at the low codes, so the fine codes are dense
there.

The code nearest h_target_mv is read from this table. It and its two neighbours
are then crossed from the locate pass down to the fine pass, and their fine
crossings replace the table's values. code_near5 is the nearest of these three.

The column source of trim_table.csv gives, for each code, how its trip points
were found: fine, medium or predicted.

Reference runs took codes through the same four passes down to the fine pass,
on the extracted netlist. They were made with the 7-bit trim (codes 0 to 127),
whose table held 20 measured codes. At tt, 14 predicted codes (3, 5, 10, 13, 19,
23, 28, 37, 45, 63, 77, 99, 115 and 123) were crossed on the layout with 1.4 um
trim units. h in the table of the tt bench run on the same netlist differed from them
by at most 4.6 uV (code 99, 0.020 of its 229 uV step), and a trip point by at
most 5.8 uV. On an earlier layout, without the rail shields on the load nodes,
every code was crossed at tt, 51 codes at slow and 32 at fast, and each bench run was compared with the reference run of
its corner at every code that both hold.

| corner | predicted codes compared | greatest difference in h | medium codes, greatest difference |
|---|---|---|---|
| tt | 105 | 3.0 uV at code 23 (0.012 of a step) | 1.6 uV |
| slow | 28 | 3.1 uV at code 123 (0.011 of a step) | 1.8 uV |
| fast | 12 | 1.7 uV at code 63 (0.015 of a step) | 1.3 uV |

## Cost

With the judged codes a corner plans 106 crossings: four for each trip point
of the 10 judged codes and the 3 near codes, and the 2 repeats of the ramp run.
The two moves of the near window may take 48 more, and 8 are spare for trip
points crossed again, so the bench fails before it would exceed 162. The whole
table plans 180 crossings (14 fine codes, 7 medium codes with three passes,
the near codes and the repeats) and is bounded at 236. `python3
benches/trim/trim.py --count` prints both limits, and the bench's last line
gives the count used. ngspice is held to one thread (num_threads), because it
otherwise takes two.

On the redrawn comparator (199 extracted devices, commit 1299f38) each
nominal corner of CI used 106 crossings, and the whole specification group of
`signoff run signoff/asdm.toml` took 143 s on eight cores.

## Ramp and current

At the code whose h is nearest h_target_mv, the input ramps at 6 mV/us from
5 mV below the lower trip point to 5 mV above the upper one and back, with
reltol 1e-5 and a 2 ns maximum step. The overshoot is the input at the output
edge minus the trip point in the ramp's direction, and the delay is the time
from the input crossing to the edge. Each is the greater of the two directions.

The supply current is the mean current of the comparator's vdd pin with the
input held at zero for 20 us on each branch, averaged over the last 10 us of
each hold and over both branches. The reference current is not included.

The same run crosses that code's two fine ramps again, and the bench fails
when either trip point moves by more than 2 uV, since the runs would then not
hold one circuit or one mismatch sample.

## Figures

| figure | meaning |
|---|---|
| h_code_min_mv, h_code_max_mv | h at code 0 and at code 255 |
| h_step1_mv | h at code 1 minus h at code 0 |
| h_code_N_mv | h at each crossed code N, or at every code with the whole table (column source of trim_table.csv) |
| code_near5, h_near5_mv | of the near codes, the one whose h is nearest h_target_mv (a tie goes to the lower code), and its h |
| step_near5_mv | mean step of h from the code below code_near5 to the code above |
| weight_ratio_K, weight_ratio_least, weight_ratio_greatest | rise of h of bit K alone over that of bit K - 1, for K = 1 to 7, and the least and greatest of them |
| asymmetry_mv | (upper + lower) / 2 at that code |
| overshoot_mv, delay_ns | ramp response at that code |
| comparator_idd_ua | supply current at zero input, reference current excluded |

The table of trip points is written to trim_table.csv in the run folder. The
bench exits non-zero, with the reason on stderr, when ngspice reports an error,
when a file that it must write is missing or unreadable, or when a figure cannot
be measured.

## Mismatch samples

In a mismatch sample of CI the bench measures only the supply current and
prints comparator_idd_sample_ua, because the rows of h over mismatch come with
the calibration and a full table for each of 120 samples would not fit.

Outside CI, `characterise.toml` runs the same script with two more corner
parameters. With `--at code=N` a sample crosses both trip points of code N
down to the fine pass and prints h_codeN_sample_mv and asymmetry_sample_mv.
With `--at table=1` a sample runs the whole bench as at a nominal corner. A
table flag other than 0 or 1, or a code outside 0 to 255 or not a whole
number, fails the run. `make characterise` runs every mismatch run of the
datasheet and the crossing corners on the extracted layout, each into its own
folder under build/characterise.

## Wiring

The bench `wiring` of signoff/asdm.toml runs `python3 -m
lavtrimcells.measure.wiring` once on the extracted netlist. It prints the
capacitance from each load node and each preamplifier output to all other nets
(wiring_NET_ff), and the capacitance between the two nets of each pair
(coupling_loadp_loadn_ff, coupling_prep_pren_ff). It fails when the netlist
holds no capacitor, when a named net has none, or when a capacitor line cannot
be read.

## Hand check

`hand.sp` is a deck of `characterise.toml`. On the schematic it prints the
preamplifier gain from a DC sweep of +-1 mV, the tail node of the
cross-coupled stage, and uCox of one finger of that stage's input pair from the
slope of sqrt(Id) against Vgs of a 2.5/0.5 um finger at 6.125 uA, half of the
half tail as drawn, with its
source at 0.5 V.

The bench `trip` of `characterise.toml` runs `trip.py` at tt on the schematic
and checks the square-law expression of h against the trim bench with delta
taken from drain currents at the trip point. It crosses both trip points of
codes 0, 19, 64 and 255 through the four passes of the trim bench, on the
netlist that signoff gives, and runs `hand.sp` on the same netlist for the
preamplifier gain A and uCox. It then writes `flat.spice`, the flat subcircuit
of `lavtrimcells.cells.comparator_devices` with the same devices, whose device
names do not depend on the schematic's sheets.

On that netlist the input approaches the upper trip point of each code from
-100 mV, covers the last millivolt at 0.1 mV/us and is held for 40 us at 5 uV
inside the fine crossing. The fine crossing lies a few microvolts beyond the
static trip point, and in a study run a hold 2.5 uV inside it flipped the latch
at all four codes while one 5 uV inside did not. A hold that flips is made
again from twice the margin, and the bench fails after four. The held voltages
of every node seed an operating point at the same input, and the bench fails
when the output has flipped there or a load node lies more than 1 mV from the
hold. A dc sweep cannot stand in for the hold.
With signoff's ngbehavior=hsa, Newton fails at every sweep point of this cell,
and the gmin stepping that follows lands on either branch (at code 0 it lost
the branch 0.59 mV before the trip point).

Side a is loadp, whose pair device M1 takes the rising input. Before the upper
trip the cc fingers of side a and the dc device of side b share their gate
(loadn). The cc current of a side sums the fixed fingers and the fingers of the
set bits next to the load node, and delta is the cc current of side a over the
dc current of side b. The model is the expression with this delta, the drawn
tail (24.5 uA), (W/L)q = 10 and the measured A and uCox, and
`lavtrimcells.measure.hand` computes it from the printed lines. The square law
with the drawn delta counts a ladder by its current share at the corner (the
ladder table of the datasheet Hysteresis comparator, at tt, slow and fast
only), and the bench h is read from doc/comparator_h.csv for the corner.

| figure | meaning |
|---|---|
| preamp_gain, latch_tail_v, ucox_ua_v2 | the figures of `hand.sp` |
| upper_codeN_mv, lower_codeN_mv, h_codeN_mv | trip points and h of code N on the schematic |
| held_codeN_mv | input of the operating point |
| cross_a_codeN_ua, diode_b_codeN_ua | cc current of side a and dc current of side b |
| diode_a_codeN_ua, cross_b_codeN_ua | dc current of side a and cc current of side b |
| pair_a_codeN_ua, pair_b_codeN_ua | I1 and I2 of the stage's input pair |
| stage_input_codeN_mv, trip_gain_codeN | prep - pren, and that over the held input |
| loadp_codeN_v, loadn_codeN_v, tail_codeN_v | load nodes and tail node |
| delta_codeN, pair_ratio_codeN | measured delta, and I1 / I2 |
| h_model_codeN_mv, h_pair_codeN_mv | the expression with the measured delta, and with I1 / I2 |
| delta_drawn_codeN, h_drawn_codeN_mv | drawn delta and its square-law h |
| h_bench_codeN_mv | h of the trim bench from doc/comparator_h.csv |
| model_ratio_codeN, drawn_ratio_codeN | h_model and h_drawn over h_bench |

The model must give h_bench within 15%, which `tests/test_hand.py` checks on
the printed output of one run (tests/cases/hand/trip_tt.txt). On the schematic
at tt the bench took 38 s. Held 100 uV instead of 5 uV inside the trip point,
the model's ratio to the bench fell from 6.31 to 5.55 at code 0, 1.395 to 1.357
at code 19, 1.155 to 1.141 at code 64 and 1.048 to 1.042 at code 255.
