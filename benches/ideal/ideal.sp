* ideal loop, behavioural integrator and hysteresis, ${title}
.param vdd=3.3
.param fs=0.15
.param depth=0.8
.param tone=${tone}
.param level=${level}
.param fc0=${fc0}

* normalised loop: I_fb / C_int = 1 V/us, so h = 1 V at fc0 = 250 kHz
.param cint=1n
.param ifb=1m
.param gm={ifb / fs}
.param h={ifb / cint / (4 * fc0)}

* zero input, +level and -level in turn, then the tone
vsteps steps 0 pwl(0 0 ${plus_start} 0 ${plus_edge} {level} ${minus_start} {level} ${minus_edge} {-level} ${tone_start} {-level} ${tone_edge} 0)
vtone in steps sin(0 {depth * fs} {tone} ${tone_start})

* integrator: the feedback pulls vint down while q is positive (outp high)
cint vint 0 {cint}
bint 0 vint i = {gm} * v(in) - {ifb} * v(fb)

* Hysteresis. q moves towards +1 while vint is above +h and towards -1 while it is below -h, at a
* rate of 1 / 100 ps, and a weak pull of 1 / 50 ns then carries it the rest of the way. With steps
* below a ninth of 50 ns, q has one solution at each time point while vint lies between the trip
* points, so the solver cannot flip it early, as it can a latch of strong positive feedback. q
* crosses zero about 69 ps after vint crosses a trip point at every edge, so the delay cancels in
* alpha - beta.
cq q 0 1p
bq 0 q i = 0.01 * (0.5 * (1 - v(q)) * (1 + tanh((v(vint) - {h}) / 1u)) - 0.5 * (1 + v(q)) * (1 + tanh((-{h} - v(vint)) / 1u))) +
+ 2e-5 * (tanh(10 * v(q)) - v(q))
bfb fb 0 v = tanh(1e3 * v(q))
boutp outp 0 v = {vdd} / 2 * (1 + v(fb))

.ic v(vint)=0 v(q)=1
.option ${options}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(outp)
tran ${maxstep} ${stop} 0 ${maxstep} uic
wrdata ${output} v(outp)
.endc
.end
