# cost bench

The bench measures what a limit cycle of the extracted loop costs in ngspice, in
a unit that does not depend on the machine. It runs the extracted
asdm_comparator and asdm_integrator together in a zero-input loop for a fixed
count of cycles at two trim codes, and a yardstick deck of kit devices before
and after the loops, all on one CPU. The cost of a cycle is its transient CPU
time divided by that of the yardstick. The bench is the command `cost.py` of
`cost.toml`, which is run outside CI and is not one of the sign-off
configurations.

## Loop

The integrator inputs are both held at 0.8 V, and its outputs vintp and vintn
drive the comparator inputs at the common mode that the integrator's CMFB sets
(about 1.4 V). Each cell's ibias is fed 1.0 uA from vdd by an ideal current
source, and the trim pins are driven to 0 or vdd for the code. A bench-only
behavioural source closes the loop. It moves 240 nA from vintp to vintn while
outp is high and back while outp is low, and it switches over about 0.1 V of
outp around vdd/2. The comparator's netlist is the one that signoff gives the
command. The integrator's is read from build/extracted/asdm_integrator.spice,
which `signoff extract` writes, and the bench fails when it is missing.

The bench cost_asdm runs the same command on the whole extracted asdm. When the
netlist that signoff gives holds the subcircuit asdm, the loop is loop_asdm.sp:
the cell's own feedback bridge closes the loop, its bias block feeds the other
cells from one 1.0 uA source at ibias, and no other netlist is read.

The run starts from an operating point with vintp - vintn held at +60 mV,
outside the window of every code, so outp starts high. One transient stops at
every edge of outp through vdd/2 (`stop when`, then `resume`). The first 3
cycles settle, and the next 6 are measured from rising edge to rising edge. At
the last settling edge and at every measured edge the deck prints the time and
the cumulative rusage counts. The output must hold exactly 18 edges,
alternating from a falling one. The transient ends at 400 us (40 us for each
cycle and one spare cycle), so that a loop that stops toggling fails its edge
count in a run of bounded length. ngspice runs on one thread.

| setting | value | parameter |
|---|---|---|
| codes | 19 and 96 | code_fast, code_slow |
| reltol | 1e-5 | reltol |
| maximum step | 20 ns | maxstep_ns |
| abstol, vntol and chgtol | ngspice's own, times the scale | tolerance_scale (1) |
| settling cycles | 3 | |
| measured cycles | 6 | |

Code 19 is the code nearest 5 mV of the comparator at tt. The codes must be
whole numbers from 0 to 255 and must differ. reltol, the maximum step and the
scale default to the values above when the parameters are not set, and `--at`
changes them for a convergence run, whose tight reference divides every
tolerance by 10 (reltol=1e-6, maxstep_ns=2, tolerance_scale=0.1).

## Yardstick

`yardstick.sp` is a ring of 101 inverters of nfet_g5v0d10v5 and
pfet_g5v0d10v5 with 50 fF on every stage, at a fixed 3.3 V, run for 40 ns from
one held node. With ngspice 45 it takes 1330 accepted time points. The deck
must never change, because every cost figure is a multiple of its time. It runs
before and after the loops, both runs must take the same count of time points,
and the mean of their transient CPU times is the unit. The models of the corner
enter the unit, so costs are compared at tt only.

## Figures

| figure | meaning |
|---|---|
| devices | MOSFETs of both netlists |
| mosfets_comparator, mosfets_integrator | MOSFETs of each netlist |
| fc_khz_CODE | cycle frequency over the measured cycles |
| points_cycle_CODE | accepted time points a measured cycle |
| rejected_cycle_CODE | rejected time points a measured cycle |
| seconds_cycle_CODE | transient CPU time a measured cycle (s) |
| cost_cycle_CODE | seconds_cycle_CODE over yardstick_s |
| h_loop_mv_CODE | S * alpha * beta / (alpha + beta) |
| vint_peak_mv_CODE | mean magnitude of the peaks of vintp - vintn over the measured cycles |
| yardstick_before_s, yardstick_after_s | transient CPU time of each yardstick run |
| yardstick_s | mean of the two |
| yardstick_points | accepted time points of a yardstick run |
| points_edges, points_us | time points a pair of edges and a microsecond of ramp, solved from both codes |

S is 240 nA / 40 pF, with the drawn C_int. alpha and beta are the high and low
times of outp, averaged over the measured cycles. For an ideal integrator this
h_loop is the half window that vint crosses, whatever its steady offset current.
The feedback reverses at each output edge, so vintp - vintn peaks there. Each
peak is sought from halfway to the edge before to halfway to the edge after,
and it must lie inside that span.

The price of a code follows from

    points_cycle = points_edges + points_us * period in us

at the two codes. Their periods must differ by a factor of at least 1.2, the
longer one must take more points, and points_edges must not come out below
zero.

The bench exits non-zero, with the reason on stderr, when ngspice reports an
error, when a file that it must write is missing, when a rusage line is missing
or unreadable, when the edge count is wrong or when a figure cannot be
measured.

## Running

```
make cost
```

runs `signoff extract` on both cells and then the bench at tt into build/cost.
The command pins itself to one CPU, the highest that it may use, before it
starts ngspice, and every ngspice run inherits that CPU. A run takes about 4
minutes on one core. A convergence run changes the tolerances, for example
`signoff sim benches/cost/cost.toml cost --corner tt --at reltol=1e-6 --out build/cost_tight`.
