# integrator benches

The benches measure asdm_integrator with its outputs shorted differentially by
a 0 V source, `vshort vintp vintn 0`. The current through it is the current
that the transconductor and its loads deliver to the integrating nodes, and the
operating point no longer depends on the integrator's own offset. The common-mode feedback still holds the output
common mode. The supply is the corner's vdd, the reference is an ideal 1 uA
source from vdd into ibias, and the inputs sit at a common mode of 0.8 V with
vin = inp - inn split evenly about it. Every bench sets
`.nodeset v(vintp)=1.4 v(vintn)=1.4`, because ngspice does not find the
operating point at some corners without it.

i(vshort) flows from vintp through the short into vintn. With i_p the current
that the cell pushes into vintp and i_n the one it pushes into vintn, the short
forces i_p = -i_n = i(vshort), so i(vshort) = (i_p - i_n) / 2. A positive vin
makes it positive, and with C_int in place it makes vintp - vintn rise.

## Figures

| bench | figure | definition |
|---|---|---|
| integrator | gm1_us | d i(vshort) / d vin at vin = 0, central difference over +-1 mV, positive |
| integrator | vcm_v | (v(vintp) + v(vintn)) / 2 at vin = 0 |
| integrator | idd_ua | current drawn from the supply source, the 1 uA reference included |
| integrator | tail_vsd_v | source-drain voltage of the tail (vdd - tail), the headroom that design review R6 is about |
| integrator | pair_vsd_v | the lesser source-drain voltage of the two input devices |
| integrator | hd3_dbc | third harmonic of i(vshort) over its fundamental, 1 kHz sine of 120 mV differential peak, ngspice `fourier` over the last of five periods |
| integrator | hd3_fit_dbc | the same from a polynomial fitted to a DC sweep of i(vshort) (fit.py) |
| offset | offset_signed_mv | the vin at which i(vshort) is zero, positive when inp must sit above inn for the integrator to hold still |
| offset | offset_mv | magnitude of offset_signed_mv |
| noise | noise_pa | rms noise of i(vshort) from 10 Hz to 10 kHz, inputs at AC ground, every device included |
| noise | noise_load_pa | the part of noise_pa that comes from the nmos loads, flicker included (noise.py) |
| noise | noise_load_thermal_pa | the loads' channel thermal noise alone |
| noise | noise_load_share_pct | noise power of the loads as a share of the total |
| cmfb | loop_gain_db | common-mode loop gain at 1 mHz |
| cmfb | ugf_khz | first frequency at which the loop gain falls through unity |
| cmfb | pm_deg | 180 degrees plus the phase of the loop gain, the least over every unity crossing |

Both third-harmonic figures are negative, so the integrator bench lists them in
as_printed.

## Third harmonic

Two independent methods are printed in every run. The deck runs a transient of
five periods at 1 kHz with a 1 us maximum step, and ngspice `fourier` takes the
last period on a grid of 1000 points. The third harmonic at -80 dBc is about
17 pA, so the deck sets abstol to 1e-16 A and reltol to 1e-6. Tighter
tolerances, a step of 0.5 us or twice the settling moved it by less than
0.01 dB at tt.

The deck also sweeps vin from -200 to +200 mV in 1 mV steps and writes
i(vshort) to sweep.dat in the run folder. fit.py fits a polynomial of degree 7
to the points within +-150 mV, drives it with a 120 mV sine and takes the
ratio of the third harmonic to the fundamental. It fails, and the run with it,
when the sweep does not reach +-150 mV, holds fewer than 31 points there, does
not rise monotonically, or leaves an rms residual above 1e-6 of the current
range (-72 dBc is 2.5e-4 of the peak).

## Noise

An H source of 1 Ohm turns i(vshort) into the output voltage of the noise
analysis, and `noise v(sense) vdiff dec 20 10 10k 1` gives the contribution of
every noise generator of every device, integrated over the band, in the
noise2 plot. The deck writes them to contributions.txt and noise.py reads it.

The kit gives a fully-on nfet_g5v0d10v5 of short channel a negative channel
thermal noise, which ngspice integrates to nan and subtracts from the total
without a warning. noise.py therefore fails the run when any contribution is
negative or not a number. The channel noise of devices that are on with little
drain-source voltage was checked at tt:

| device | bias | channel noise |
|---|---|---|
| nfet W/L 2/1 | Vgs 3.3 V, Vds 0 to 10 mV | nan |
| nfet W/L 1/0.5 | Vgs 3.3 V, Vds 0 | nan |
| nfet W/L 10/8 (MKP, MKN) | Vgs 1.25 to 3.3 V, Vds 0 | positive |
| pfet W/L 8/17.3, gate at vss (degeneration) | Vds 0 to 0.4 V | positive |

The load devices are found in the netlist, as every nmos chain from vintp or
vintn to vss (a device, or a series stack whose inner nodes touch nothing
else). Their names in the noise plot follow from the netlist, so the share is
found on extracted netlists, whose devices are renumbered, as well.

## Common-mode loop

cmfb.py is a command bench. It reads the cell from $SIGNOFF_NETLIST and finds
the controlled loads: on each of vintp and vintn exactly one nmos load of
W/L 0.5/100 um in total, one device or a stack of one width whose lengths add
up to 100 um, or parallel chains of one gate net and length whose widths add
up to 0.5 um. Both loads must share one gate net, the CMFB node. Any other
count stops the bench with the chains that it found. The count of devices is
not fixed, because the kit's models of nfet_g5v0d10v5 end at L = 20.2 um, so a
drawn load of 100 um is a stack.

A copy of the cell (asdm_integrator_loop) gives the gates of those devices a
new net, and both nets become ports: drive, the CMFB node with the CMFB pairs
and the diode, and load, the gates of the controlled loads. Parasitic
capacitors of the CMFB node stay on the driver side. A 0 V probe runs from
drive to load, and an AC current can be injected into load. Two AC runs from
1 mHz to 1 GHz give

| run | injection | ratio |
|---|---|---|
| voltage | probe at 1 V | Tv = -v(drive) / v(load) |
| current | 1 A into load, probe at 0 V | Ti = -i(probe) / (i(probe) + 1) |

and T = (Tv Ti - 1) / (Tv + Ti + 2). T is positive at low frequency in a
negative feedback loop, and the bench fails when it is not, when it is not
above unity at 1 mHz, or when it is still above unity at 1 GHz. The outputs
stay shorted differentially, which the common-mode loop does not see.

## Second methods

| figure | second method | where it runs |
|---|---|---|
| hd3_dbc | hd3_fit_dbc from the DC sweep | every run of the integrator bench |
| noise_load_thermal_pa | 4kT gamma gm of the load chains at the operating point (noise_hand.py) | characterise.toml at tt on the schematic, `make characterise-integrator` |
| pm_deg, ugf_khz, loop_gain_db | the same code on a VCVS loop of known gain | tests/test_integrator_benches.py |
| signs of gm1_us, offset_signed_mv, the noise of each side | the decks on a behavioural stand-in of the cell | tests/test_integrator_benches.py |

noise_hand.py reads gm, gds and gmbs of every load device from the operating
point and solves each chain for its transconductance with its top at AC
ground. Each side's noise current is 4kT (2/3) gm of its chains, and half of it
flows through the short, so each side enters noise_pa with a quarter of its
power. The ratio of the loads' thermal part from .noise to this hand value
must lie within 0.85 to 1.18, which a factor of 2 in power leaves. The ratio
squared times 2/3 is printed as gamma_effective, the gamma of the kit's
holistic noise model (tnoimod = 1) for these chains.

The known loop is an ideal amplifier of gain -1000 with a pole at 100 Hz and
a 1 MOhm output resistance, into a load of 1 MOhm and 3.2 pF. The loading halves
the loop gain, so Tv alone reads twice the loop gain, while T must
match A Z_L / (Z_D + Z_L) within 1e-4 and the phase margin of the two poles
within 0.2 degrees.

## Characterisation

characterise.toml runs the integrator, noise and cmfb benches at the crossing
corners (ss at 3.0 V and -40 C, ff at 3.0 V and 125 C, sf and fs at 3.3 V and
27 C), and the hand check at tt. `make characterise-integrator` runs the
crossings on the extracted layout, or on the schematic with
INTEGRATOR_VIEW=--schematic, into build/characterise.
