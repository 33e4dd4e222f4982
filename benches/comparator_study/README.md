# comparator study

The study compares two candidates for the redrawn asdm_comparator with the
first comparator, on schematic netlists with capacitors that stand for the
wiring of a layout. Its record is doc/studies/comparator_candidates.rst. None
of it is part of CI or of a signed-off configuration.

| file | contents |
|---|---|
| candidates.py | the sizes of both candidates, and the generator of xschem/study_comparator_a.sch and xschem/study_comparator_b.sch with their symbols |
| xschem/study_comparator_first.sch | the first comparator's schematic, kept for the study after the redraw took the name asdm_comparator |
| study.py | the study bench, a command bench of study.toml |
| study.toml | a signoff configuration for `signoff sim` only: the corners, the three benches, the rows of the study's targets |
| hand.py | the hand estimate of the overshoot from the load-node capacitance, swing and transconductance |
| gain.sp | the preamplifier gain of candidate b, from a DC sweep and from the device conductances at the operating point |

`make study` writes the netlists and runs every simulation of the record, each
into its own folder under build/study. signoff sim exits 1 when a row of the
study is missed, and the Makefile goes on to the next run.

## Bench

study.py runs the trim bench (benches/trim) on a study cell. It writes the
trim bench's deck with the cell in place of asdm_comparator and with one
capacitor for each wiring entry, and gives the trim bench that deck. The
study's cells have seven trim bits, so study.py sets the trim bench back to
seven bits and to the code table that it had at the time of the study.

| cell | wiring |
|---|---|
| study_comparator_first | the first layout: 184 fF from each load node to vdd and 43 fF between them |
| study_comparator_a | load nodes load_wiring_ff each and coupling_wiring_ff between them, tail 20 fF, output stage nets 10 fF each, trim gate nets 5 fF each |
| study_comparator_b | as study_comparator_a, and the preamplifier outputs preamp_wiring_ff each, its tail 10 fF |

load_wiring_ff, coupling_wiring_ff and preamp_wiring_ff are corner parameters
of study.toml (60, 5 and 30 fF), so that `--at` sweeps them.

In a nominal run the bench prints every figure of the trim bench and
step_near5_mv, the mean step over the codes either side of code_near5. In a
mismatch sample it crosses both trip points of one code, given as the corner
parameter code (`--at code=N`), and prints h_codeN_sample_mv and
asymmetry_sample_mv (the trim bench's own sample mode).

The study allows 20 uV for the numerical spread of one crossing, against the
trim bench's 5 uV. An earlier sizing of candidate b (cc of 11.6 um, each
device of several fingers written as one) at fast crossed the falling trip point of code
32 at the medium rate 4 to 14 uV before its static trip point, which a hold at fixed
levels put between -10.78 and -10.79 mV, and the fine pass then missed its
ramp.

## Hand estimate

`python3 benches/comparator_study/hand.py build/study/nominal/spec/preamp/tt`
reads a nominal run folder. At the code nearest 5 mV it holds the input 0.1 mV
below the upper trip point after a ramp from below, and takes:

- the capacitance of loadp at 20 MHz with loadn held at its voltage,
- the swing, half the difference between loadp and loadn in that state,
- the transconductance from the differential input to a current into loadp held at its voltage, at 1 kHz,

and prints sqrt(2 C swing S / gm) with S = 6 mV/us beside the bench's
overshoot.
