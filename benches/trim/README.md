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
hysteresis window. Each trip point is therefore crossed by a transient ramp that
starts where the state is unique and stops at the output edge. The ramp crosses a
window around the expected trip point more slowly at each pass.

| pass | rate | window |
|---|---|---|
| locate | 60 mV/us | the whole range, -100 to +100 mV |
| coarse | 6 mV/us | 15 mV before the locate crossing up to it |
| medium | 300 mV/ms | 2 mV before the coarse crossing up to it |
| fine | 3 mV/ms | the static trip point, bounded from the coarse and medium crossings |

A slower crossing is never later than a faster one, and the lag behind the
static trip point grows with the rate to a power between 2/3 (a fold) and 1 (a
delay). The fine window is placed from these two bounds. A crossing outside its
window, or in the first part of it where the state may still lag the faster
approach, is crossed again in a wider window, and then from locate again.

Codes that are multiples of 4, and codes 1 to 3 above 0, 8, 16, 32, 64, 96 and
124, go through all passes. The fine crossing of every other code is predicted
from its multiple of 4 and the increment of its two low bits at the same level,
and crossed by the fine pass alone in a window of -60 to +40 uV. A miss sends the
code through all passes.

The fine crossings lie a few microvolts outside the static trip points, so h
reads slightly high. A cross-check at tt on the schematic netlist held the input
at fixed levels for 2 ms each and bisected to the static trip points: h read 7.0
uV high at code 0 (0.295 mV) and 4.4 uV high at code 20 (5.002 mV). Runs whose
windows differ agree within about 2 uV.

## Ramp and current

At the code whose h is nearest h_target_mv, the input ramps at 6 mV/us from
5 mV below the lower trip point to 5 mV above the upper one and back, with
reltol 1e-5 and a 2 ns maximum step. The overshoot is the input at the output
edge minus the trip point in the ramp's direction, and the delay is the time
from the input crossing to the edge. Each is the greater of the two directions.

The supply current is the mean current of the comparator's vdd pin with the
input held at zero for 20 us on each branch, averaged over the last 10 us of
each hold and over both branches. The reference current is not included.

The same run crosses that code's two fine windows again, and the bench fails
when either trip point moves by more than 2 uV, since the runs would then not
hold one circuit or one mismatch sample.

## Figures

| figure | meaning |
|---|---|
| h_code_min_mv, h_code_max_mv | h at code 0 and at code 127 |
| h_step1_mv | h at code 1 minus h at code 0 |
| h_code_N_mv | h at code N, for N = 0 to 127 |
| code_near5, h_near5_mv | the code whose h is nearest h_target_mv (a tie goes to the lower code), and its h |
| asymmetry_mv | (upper + lower) / 2 at that code |
| overshoot_mv, delay_ns | ramp response at that code |
| comparator_idd_ua | supply current at zero input, reference current excluded |

The table of trip points is written to trim_table.csv in the run folder. The
bench exits non-zero, with the reason on stderr, when ngspice reports an error,
when a file that it must write is missing or unreadable, or when a figure cannot
be measured.
