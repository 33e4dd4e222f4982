Asynchronous sigma-delta modulator (asdm)
=========================================

asdm is a first-order asynchronous sigma-delta modulator. The Gm-C integrator
(asdm_integrator) drives its integrating capacitor C_int from the differential
input, the hysteresis comparator (asdm_comparator) compares the two integrator
outputs, and the feedback bridge (asdm_feedback) steers a current I_fb of
240 nA into one integrating node and out of the other, with the sign that pulls
vint back across the comparator's window. The output is a bitstream whose duty
cycle follows the input: over one cycle of high time alpha and low time beta,
(alpha - beta) / (alpha + beta) is the mean of vin / FS, where FS = I_fb / Gm1.
asdm_bias sinks the reference current at ibias and mirrors it to the three
other cells.

At zero input the loop runs at fc0 = (I_fb / C_int) / (4 h_loop), where h_loop
is the comparator's hysteresis plus its overshoot at the loop's slope. The
design point is fc0 = 250 kHz with h_loop = 6 mV. Until the calibration of the
trim code exists, every bench of the modulator picks its own code by a sweep:
at zero input it runs a starting code for the corner (19, 12 and 31 at tt,
slow and fast, from the first runs of the whole modulator) and two codes
either side, 24 us each, and keeps the code whose h_loop over the
last 16 us of its window lies nearest 6 mV. When every code swept lies on one
side of 6 mV, or is too slow to give two cycles in its window, the next five
codes beyond them are swept, up to four sweeps. h_loop is read from alpha and beta
as h_loop = S alpha beta / (alpha + beta) with S = 240 nA / 40 pF. The start-up
bench uses code 0, as its row asks.

Ports
-----

.. list-table::
   :header-rows: 1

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
     - 1.0 uA reference current, sunk to vss by asdm_bias
   * - trim[7:0]
     - input
     - hysteresis trim code, static, 0 or vdd; a set bit raises h
   * - outp, outn
     - output
     - complementary full-swing bitstream; outp is high while the feedback
       pulls vintp down
   * - vintp, vintn
     - analog test
     - integrator outputs and comparator inputs, left open in operation

Schematic
---------

The top sheet holds the four cells, each with its own hierarchical sheets
(see the datasheets of the comparator, the integrator, the feedback bridge
and the bias block).
It is written with its symbol by ``python3 -m lavtrimcells.cells.asdm_devices``.

.. figure:: figures/asdm.svg

   Top sheet: the integrator drives vintp and vintn, which the comparator reads
   and the feedback bridge returns its current to; asdm_bias feeds the other
   three cells.

Results
-------

The figures below are from ``signoff run signoff/asdm.toml`` in .ci/run on a
clean clone of commit 09f1b85, on the extracted asdm. The supply row is
judged at 3.3 V at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
     - limit
   * - code of the sweep
     - 19
     - 11
     - 31 (supply: 30)
     -
   * - h_loop (mV)
     - 6.127
     - 6.034
     - 6.074
     -
   * - fc (kHz)
     - 244.8
     - 248.6
     - 246.9
     -
   * - FS (mV)
     - 165.4
     - 236.7
     - 120.0
     - 120 to 180 (stretch)
   * - sndr_db, comparator noise excluded (dB)
     - 64.36
     - 65.85
     - 62.42
     - at least 60
   * - sndr_tran_db (dB)
     - 65.34
     - 67.35
     - 63.01
     -
   * - noise_uv (uV rms)
     - 25.48
     - 36.91
     - 18.35
     -
   * - snr_db (dB)
     - 116.7
     - 115.4
     - 120.1
     -
   * - sfdr_db (dB)
     - 66.88
     - 70.54
     - 63.73
     -
   * - idd_ua at 3.3 V (uA)
     - 43.91
     - 46.29
     - 40.70
     - at most 60
   * - vint common mode, supply run (V)
     - 1.405
     - 1.372
     - 1.411
     -
   * - t_osc_us (us)
     - 32.1
     - 41.8
     - 24.2
     - at most 100
   * - t_recover_us (us)
     - 67.9
     - 68.2
     - 66.3
     - at most 500

.. figure:: figures/asdm_spectrum.svg

   Spectrum of the staircase at tt, four tone periods after 0.5 ms, under the
   Hann window, from an sndr run at tt on the same cells before that commit
   (SNDR of the transient 65.07 dB).

.. figure:: figures/asdm_staircase.svg

   The staircase (blue) over the first tone period of that record, and the
   input as a fraction of the measured FS (red).

The figures are written by ``make plots`` (benches/asdm/plots.py) from the tt
run of the sndr bench in build/signoff/asdm.

The full scale follows Gm1, because I_fb follows ibias (design review R8). At
tt it is 165.4 mV against I_fb / Gm1 = 240 nA / 1.452 uS = 165.3 mV from the
integrator's own bench, so the two measurements of Gm1 agree to 0.1%. At slow
FS is 237 mV, above the stretch row's 180 mV.

SNDR is lowest at fast, where the transient alone gives 63.0 dB and SFDR
63.7 dB. On a stand-in of the same extracted comparator and integrator with an
ideal feedback current (a bench-only run at tt), the transient gave 70.1 dB,
against 65.3 dB with the drawn bridge, so the drawn feedback path costs about
5 dB at tt. sndr_db leaves out the comparator's own noise, which the .noise
run with shorted integrating nodes does not see. Of the 25.5 uV at tt, the
integrator's own noise bench accounts for 17.5 uV (25.35 pA / 1.452 uS), and
the feedback bridge, whose bench gives 27 pA rms, most of the rest.

Crossing corners
----------------

``make characterise-asdm`` runs the start-up and supply benches at the crossing
corners of the plan on the extracted asdm, outside CI. The loop starts and runs
at each of them. The supply bench's sweep of that run started from a code for
the process only, and at ff, 3.0 V, 125 C none of its five codes gave two
cycles in its window; the row below comes from the same bench started at
code 12. The benches now sweep the next five codes beyond the codes swept
until these bracket 6 mV of h_loop.

.. list-table::
   :header-rows: 1

   * - corner
     - t_osc (us)
     - code
     - h_loop (mV)
     - fc (kHz)
     - idd (uA)
     - vint common mode (V)
   * - ss, 3.0 V, -40 C
     - 31.3
     - 16, end of sweep
     - 4.32
     - 346.9
     - 47.5
     - 1.493
   * - ff, 3.0 V, 125 C
     - 32.0
     - 13
     - 6.05
     - 248.1
     - 40.0
     - 1.285
   * - sf, 3.3 V, 27 C
     - 29.4
     - 19
     - 6.05
     - 247.9
     - 38.7
     - 1.481
   * - fs, 3.3 V, 27 C
     - 34.5
     - 18
     - 5.92
     - 253.5
     - 49.4
     - 1.328
   * - ss, caps and resistors low
     - 35.2
     - 16, end of sweep
     - 4.83
     - 310.7
     - 47.8
     - 1.447
   * - ff, caps and resistors high
     - 28.9
     - 25, end of sweep
     - 8.26
     - 181.7
     - 40.2
     - 1.363

At ff, 3.0 V and 125 C the integrator's output common mode is 1.285 V in the
loop, against 1.290 V from the integrator's own bench, and under the 1.3 V of
its row. The loop still runs there with h_loop at 6 mV, so the reference is
not mended yet, and study:crossings in signoff/pending keeps the point.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - part
     - plan (uA)
     - drawn, tt / slow / fast (uA)
   * - reference current, counted in vdd
     - 1.0
     - 1.0
   * - integrator with its CMFB, ibias excluded
     - 4.0
     - 7.29 / 7.28 / 7.33
   * - feedback source and sink
     - 0.5
     - 0.480 / 0.479 / 0.482
   * - comparator, ibias excluded
     - 34.0
     - 32.7 / 32.0 / 33.2
   * - bias mirrors, reference excluded
     - 2.5
     - 2.481 / 2.490 / 2.484
   * - whole asdm in operation, at 3.3 V
     - 42
     - 43.91 / 46.29 / 40.70 (the supply bench)

The parts come from each cell's own bench: the integrator's 8.29 uA at tt less
the 1 uA of its reference, the comparator's figure without ibias, and the
bias block's with its three outputs. At tt they add up to 43.95 uA, within
0.1% of the 43.91 uA that the whole modulator draws. The integrator takes
3.3 uA more than planned, for the reasons that its datasheet gives, and the total
stays 16 uA under the limit.

Measurement
-----------

The figures of a modulator run are taken from its output bitstream by
``lavtrimcells.measure.modulator``. Edges are the crossings of outp through
vdd/2, found by linear interpolation between time points, and a cycle runs from
one rising edge to the next. The value (alpha - beta) / (alpha + beta) of a
cycle is held from the cycle's rising edge to the next one (equation (2-26) of
Modeling Asynchronous Sigma-Delta Modulators, section 2.6, without its shift by
one cycle).

The staircase is resampled over a whole number of tone periods that begins
after the settling time. Each sample is the exact mean of the staircase over
its interval, because point samples of the steps fold the cycle frequency into
the band. On the ideal loop at 250 kHz, point samples at 0.5, 2 and 8 MS/s give
61.7, 70.8 and 73.8 dB, against 74.8 dB for interval means. The record is
weighted by a periodic Hann window, and SNDR, SNR and SFDR follow section 1.1
of the reference in the band 0 to 10 kHz.

.. list-table::
   :header-rows: 1

   * - part of the spectrum
     - bins
   * - tone
     - the tone's bin and one bin either side
   * - DC
     - bins 0 and 1
   * - noise and distortion (SNDR)
     - every other bin whose centre is at or below 10 kHz
   * - noise (SNR)
     - as for SNDR, less the three bins of each harmonic
   * - largest spur (SFDR)
     - the greatest noise and distortion bin, with its neighbours among them

A record must hold at least four tone periods, so that bins between the
harmonics remain for SNR. The full scale is FS = 2 v / (m+ - m-), where m+ and
m- are the staircase means over the whole cycles at the DC inputs +v and -v
(50 mV, each held for 72 us, the first 12 us of which settle). The sndr bench
then applies a 1 kHz tone of 0.8 FS, lets it settle for 0.5 ms and records
four periods at 1024 points a period.

ngspice transient analysis has no device noise. The sndr bench therefore runs a
.noise analysis of the extracted asdm with vintp and vintn shorted by a 0 V
source, whose current is the output, and the comparator held in one state,
integrates the input-referred noise from 10 Hz to 10 kHz (noise_uv), and adds
its power to the noise and distortion of the transient (sndr_tran_db) to give
sndr_db. The comparator's own noise is not in sndr_db.

The testbench benches/ideal holds the loop with ideal elements: a behavioural
integrator, an event-accurate hysteresis, FS = 150 mV, a 1 kHz tone at 0.8 FS
and DC levels of +-50 mV. ``python3 benches/ideal/ideal.py`` runs it with 4
tone periods, 1024 points a period, reltol 1e-7 and a maximum step of 5 ns on
one thread, and ``make test`` holds the result at 250 kHz to 74.6 dB within
1 dB.

.. list-table::
   :header-rows: 1

   * - fc0
     - SNDR
     - SFDR
     - fc
     - FS
     - ideal loop of the plan
   * - 250 kHz
     - 74.75 dB
     - 76.61 dB
     - 249.983 kHz
     - 150.0 mV
     - 74.6 dB
   * - 150 kHz
     - 65.92 dB
     - 67.74 dB
     - 149.994 kHz
     - 150.0 mV
     - 65.9 dB

Records of 8 and 16 tone periods change SNDR by less than 0.02 dB.
