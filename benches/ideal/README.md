# ideal bench

The bench checks the measurement code of lavtrimcells.measure.modulator against
the ideal loop, whose SNDR with the alpha-beta staircase is known (74.6 dB at
fc0 = 250 kHz and 65.9 dB at 150 kHz, for a 1 kHz tone at 80% of full scale in
a 10 kHz band). It holds no cell of the kit, and every element is ideal. It is
run by `benches/ideal/ideal.py` and by tests/test_modulator_measure.py, and it
is not one of the sign-off configurations.

## Loop

`ideal.sp` is the loop of section 1 of the architecture in normalised values.
A B-source current `gm * vin - ifb * fb` charges C_int at node vint, with
I_fb / C_int = 1 V/us, so h = (I_fb / C_int) / (4 fc0) is 1 V at 250 kHz and
1.667 V at 150 kHz. gm is I_fb / FS with FS = 150 mV, so the input is in volts
of the real design.

| quantity | value |
|---|---|
| C_int, I_fb | 1 nF, 1 mA |
| FS | 150 mV |
| h | (I_fb / C_int) / (4 fc0) |
| tone | 1 kHz, 120 mV peak (0.8 FS) |
| DC levels for FS | +50 mV and -50 mV |

The hysteresis is a state q on a 1 pF capacitor. While vint is above +h, q moves
towards +1 with a time constant of 100 ps, while vint is below -h it moves
towards -1, and between the trip points it holds. A weak pull with a time
constant of 50 ns carries q on to +1 or -1 after the crossing. The feedback fb
and outp follow the sign of q, and outp is vdd while q is positive, which pulls
vint down. At the maximum step of 5 ns, less than a ninth of the pull's time
constant, the equation of q at a time point has exactly one solution while vint
lies between the trip points, so the solver cannot flip q before vint reaches a
trip point. A latch of strong positive feedback, tried first with a maximum step
of 100 ns, flipped up to 74 ns early. q crosses zero about 69 ps (100 ps times
ln 2) after vint crosses a trip point, which delays every edge alike and moves
fc0 by less than 0.01%.

## Schedule

| time | input |
|---|---|
| 0 to 60 us | zero, fc measured from 20 us |
| 60 to 120 us | +50 mV, mean measured from 80 us |
| 120 to 180 us | -50 mV, mean measured from 140 us |
| from 180 us | the tone, recorded from 680 us (0.5 ms of settling) for the count of tone periods |

The transient runs 40 us past the record, so the record ends inside a whole
cycle. The loop starts from vint = 0 with q = +1. The steps of the input have
1 ns edges.

## Settings

| setting | value |
|---|---|
| tone periods | 4 |
| points | 1024 a tone period |
| reltol | 1e-7 |
| maximum step | 5 ns |
| threads | 1 |

## Figures

`ideal.py` prints, for each fc0, the figures of the post-processor
(sndr_tran_db, snr_db, sfdr_db, fc_khz, fs_mv) and the CPU seconds of the
ngspice run (cpu_s) and its accepted time points (time_points), each name
followed by the fc0 in kHz, for example sndr_tran_db_250k.

| fc0 | sndr_tran_db | sfdr_db | fc_khz | fs_mv | cpu_s |
|---|---|---|---|---|---|
| 250 kHz | 74.75 | 76.61 | 249.983 | 150.000 | 11.0 |
| 150 kHz | 65.92 | 67.74 | 149.994 | 150.000 | 10.0 |

The figure hardly moves with the record length. With 8 tone periods the bench
gives 74.75 and 65.92 dB (26 and 25 s), with 16 periods 74.76 and 65.92 dB (52
and 44 s). An event-exact model of the same loop in Python (in the tests) gives
74.76 and 65.92 dB with 4 to 32 periods. SNR is above 115 dB because the ideal
loop has no noise, so the whole error is harmonic distortion.

Against the event-exact model, started at every edge of the run with the
latch's 69 ps taken in, the intervals between edges of the tone differ by
1.2 ps rms (32 ps at most) at 250 kHz and 3.3 ps rms (78 ps at most) at
150 kHz. With reltol 1e-6 and a maximum step of 20 ns the run costs about half
and the SNDR is the same to 0.01 dB, but the intervals differ by 12 to 19 ps
rms with single ones up to 0.5 ns.

## Running

```
python3 benches/ideal/ideal.py
```

runs both fc0 into build/ideal. `--fc0-khz`, `--periods`, `--reltol`,
`--maxstep-ns` and `--out` change the run.
