import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import modulator, ngspice  # noqa: E402
from lavtrimcells.measure.trim import MeasureError, mean_over  # noqa: E402

DECK = Path(__file__).with_name("asdm.sp")
BITS = 8
CODES = range(2 ** BITS)

FEEDBACK = 240e-9
CAPACITANCE = 40e-12
SLOPE = FEEDBACK / CAPACITANCE
TARGET = 6e-3

# codes of h_loop near 6 mV in the first runs of the whole modulator, where the sweep starts
GUESS = {"tt": 19, "slow": 12, "fast": 31}
GUESS_BY_PROCESS = {"tt": 19, "ss": 14, "ff": 27, "sf": 19, "fs": 19}
SPAN = 2
SWEEPS = 4
# each code of the sweep is held this long and measured over its last MEASURED_WINDOW
CODE_WINDOW = 24e-6
MEASURED_WINDOW = 16e-6
FIRST_SETTLING = 16e-6
EDGE = 10e-9

RELTOL = 1e-5
MAXSTEP = 20e-9

# full scale from two DC inputs, each held for its settling and measured time
DC_LEVEL = 50e-3
DC_SETTLING = 12e-6
DC_MEASURED = 60e-6

SETTLE = 0.5e-3
PERIODS = 4
POINTS_PER_PERIOD = 1024
TAIL = 40e-6

RAMP = 10e-6
STARTUP_END = 150e-6
EDGES = 10

OVERLOAD = 1.2
OVERLOAD_TIME = 200e-6
OVERLOAD_END = 750e-6

NOISE_BAND = (10.0, 10e3)


class BenchError(Exception):
    pass


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    process: str
    tone: float = 1e3
    depth: float = 0.8
    band: float = 10e3
    notes: list = field(default_factory=list)


def setting(environment):
    try:
        folder, header, netlist, (vdd,) = ngspice.command_inputs(environment)
    except ValueError as error:
        raise BenchError(str(error)) from None
    chosen = Setting(folder, header.resolve(), netlist.resolve(), vdd, environment.get("SIGNOFF_CORNER", ""),
                     environment.get("SIGNOFF_PROCESS", ""))
    for name, key in (("tone", "SIGNOFF_FIN_HZ"), ("depth", "SIGNOFF_MD"), ("band", "SIGNOFF_BW_HZ")):
        text = environment.get(key)
        if text:
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"{key} {text!r} is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"{key} {text!r} is not a positive number")
            setattr(chosen, name, value)
    return chosen


def guess(chosen):
    code = GUESS.get(chosen.corner, GUESS_BY_PROCESS.get(chosen.process))
    if code is None:
        raise BenchError(f"no starting code for corner {chosen.corner!r} of process {chosen.process!r}")
    return code


def trim_sources(schedule, vdd):
    """A PWL source a bit for a schedule of (time, code), each change a ramp of EDGE."""
    lines = []
    for bit in reversed(range(BITS)):
        level = [vdd if code >> bit & 1 else 0.0 for _, code in schedule]
        points = [f"0 {level[0]:g}"]
        for (time, _), before, after in zip(schedule[1:], level, level[1:]):
            points += [f"{time:.9g} {before:g}", f"{time + EDGE:.9g} {after:g}"]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(chosen, title, schedule, source, control, initial=""):
    options = f"reltol={RELTOL:g} method=gear"
    return Template(DECK.read_text()).substitute(
        title=title, header=chosen.header, netlist=chosen.netlist, options=options, input=source,
        trims=trim_sources(schedule, chosen.vdd), initial=initial, control="\n".join(control))


def run(chosen, name, text, outputs=()):
    return ngspice.batch(chosen.folder, name, text, outputs, BenchError)


# vintp - vintn starts outside the window of every code, so the loop starts at once
START = ".ic v(vintp)=1.43 v(vintn)=1.37"


def transient(stop):
    return f"tran {MAXSTEP:.6g} {stop:.9g} 0 {MAXSTEP:.6g}"


def loop_hysteresis(found):
    alpha, beta = found.alpha.mean(), found.beta.mean()
    return SLOPE * alpha * beta / (alpha + beta)


def sweep_codes(chosen, codes, name):
    """{code: (h_loop, fc, idd, vcm)} of codes held in turn at zero input, None for a code too slow to measure.

    idd is the mean supply current and vcm the mean common mode of vintp and vintn over the
    code's measured window.
    """
    starts = [FIRST_SETTLING + CODE_WINDOW * index for index in range(len(codes))]
    schedule = [(0.0, codes[0])] + list(zip(starts[1:], codes[1:]))
    stop = starts[-1] + CODE_WINDOW
    control = [transient(stop), "let idd = -i(vsupply)", "let vcm = (v(vintp) + v(vintn)) / 2",
               f"wrdata {name}.dat v(outp) idd vcm"]
    _, found = run(chosen, name, deck(chosen, f"code sweep {codes[0]} to {codes[-1]}", schedule, "dc 0", control,
                                      START), [f"{name}.dat"])
    columns = ngspice.read_columns(found[f"{name}.dat"], ["time", "v(outp)", "idd", "vcm"], f"{name}.dat")
    every = modulator.cycles(*modulator.edges(columns["time"], columns["v(outp)"], chosen.vdd / 2))
    table = {}
    for code, start in zip(codes, starts):
        window = (start + CODE_WINDOW - MEASURED_WINDOW, start + CODE_WINDOW)
        whole = (every.start >= window[0]) & (every.end <= window[1])
        if np.count_nonzero(whole) < 2:
            table[code] = None
            continue
        inside = modulator.window_cycles(every, *window)
        span = (inside.start[0], inside.end[-1])
        table[code] = (loop_hysteresis(inside), modulator.frequency(every, *window),
                       mean_over(columns["time"], columns["idd"], *span), mean_over(columns["time"], columns["vcm"], *span))
    return table


def next_centre(table, target):
    """None when the codes swept bracket the target, else the centre of the next sweep.

    h_loop rises with the code, and a code too slow to give two cycles in its window lies above
    the target. When every measured code lies above it, or none gave two cycles, the next sweep
    goes below the codes swept; when every code lies below it, above them.
    """
    measured = [figures[0] for figures in table.values() if figures is not None]
    lowest, highest = min(table), max(table)
    if all(value > target for value in measured):
        return lowest - SPAN - 1 if lowest > CODES[0] else None
    if len(measured) == len(table) and all(value < target for value in measured):
        return highest + SPAN + 1 if highest < CODES[-1] else None
    return None


def sweep(chosen):
    """The code whose h_loop lies nearest TARGET, from the guess and SPAN codes either side, at zero input.

    Until the codes swept bracket the target, the next SPAN * 2 + 1 codes beyond them are swept,
    up to SWEEPS runs.
    """
    centre, table = guess(chosen), {}
    for attempt in range(SWEEPS):
        codes = [code for code in range(centre - SPAN, centre + SPAN + 1) if code in CODES and code not in table]
        table.update(sweep_codes(chosen, codes, f"sweep{attempt}"))
        centre = next_centre(table, TARGET)
        if centre is None:
            break
    else:
        chosen.notes.append(f"the nearest code is still at the end of {SWEEPS} sweeps")
    measured = {code: figures[0] for code, figures in table.items() if figures is not None}
    if not measured:
        raise BenchError(f"no code of {min(table)} to {max(table)} gives two cycles in {MEASURED_WINDOW * 1e6:g} us")
    return nearest(measured, TARGET), table


def nearest(h_loop, target):
    """The code whose h_loop lies nearest target; of two equally near, the lower code."""
    if not h_loop:
        raise BenchError("no code was measured")
    return min(h_loop, key=lambda code: (abs(h_loop[code] - target), code))


def emit_sweep(code, table, emit):
    emit("code", code)
    emit("h_loop_mv", table[code][0] * 1e3)
    emit("fc_khz", table[code][1] * 1e-3)


def full_scale(chosen, code):
    """FS from the staircase means at +DC_LEVEL and -DC_LEVEL, held in turn."""
    hold = DC_SETTLING + DC_MEASURED
    source = f"pwl(0 {DC_LEVEL:g} {hold:.9g} {DC_LEVEL:g} {hold + EDGE:.9g} {-DC_LEVEL:g})"
    control = [transient(2 * hold), "wrdata scale.dat v(outp)"]
    _, found = run(chosen, "scale", deck(chosen, f"full scale at code {code}", [(0.0, code)], source, control, START),
                   ["scale.dat"])
    columns = ngspice.read_columns(found["scale.dat"], ["time", "v(outp)"], "scale.dat")
    every = modulator.cycles(*modulator.edges(columns["time"], columns["v(outp)"], chosen.vdd / 2))
    plus = modulator.mean_value(every, DC_SETTLING, hold)
    minus = modulator.mean_value(every, hold + DC_SETTLING, 2 * hold)
    return modulator.full_scale(DC_LEVEL, plus, minus)


def edge_stops(count, level, signal="v(outp)"):
    """Control lines that stop the running transient at each of the next count crossings of level."""
    lines = []
    for index in range(count):
        lines += [f"let last = {signal}[length({signal}) - 1]", f"if last > {level:.6g}",
                  f"stop when {signal} < {level:.6g}", "else", f"stop when {signal} > {level:.6g}", "end",
                  "resume", "delete all", "let now = time[length(time) - 1]", f'echo "edge {index + 1} at $&now"']
    return lines


def edge_times(log, count):
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "edge" and words[2] == "at":
            try:
                found.append(float(words[3]))
            except ValueError:
                raise BenchError(f"the log line {line.strip()!r} holds no time") from None
    if len(found) != count:
        raise BenchError(f"the log holds {len(found)} edge times, not {count}")
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise BenchError("the edge times do not rise")
    return found


def supply(chosen, emit):
    code, table = sweep(chosen)
    emit_sweep(code, table, emit)
    emit("idd_ua", table[code][2] * 1e6)
    emit("vcm_v", table[code][3])


def startup(chosen, emit):
    """From the end of a RAMP supply ramp to the EDGES-th output edge, zero input, code 0."""
    control = [f"stop when time > {RAMP:.9g}", transient(STARTUP_END), "delete all"] + edge_stops(EDGES, chosen.vdd / 2)
    text = deck(chosen, "start-up at code 0", [(0.0, 0)], "dc 0", control)
    text = text.replace("vsupply vdd 0 {vdd}", f"vsupply vdd 0 pwl(0 0 {RAMP:.9g} {{vdd}})")
    log, _ = run(chosen, "startup", text)
    times = edge_times(log, EDGES)
    emit("t_osc_us", (times[-1] - RAMP) * 1e6)


def overload(chosen, emit):
    code, table = sweep(chosen)
    emit_sweep(code, table, emit)
    scale = full_scale(chosen, code)
    emit("fs_mv", scale * 1e3)
    level = OVERLOAD * scale
    source = f"pwl(0 {level:.6g} {OVERLOAD_TIME:.9g} {level:.6g} {OVERLOAD_TIME + EDGE:.9g} 0)"
    control = [f"stop when time > {OVERLOAD_TIME + EDGE:.9g}", transient(OVERLOAD_END), "delete all"]
    control += edge_stops(EDGES, chosen.vdd / 2)
    log, _ = run(chosen, "overload", deck(chosen, f"overload at code {code}", [(0.0, code)], source, control, START))
    times = edge_times(log, EDGES)
    emit("t_recover_us", (times[-1] - OVERLOAD_TIME - EDGE) * 1e6)


def noise(chosen, code):
    """Input-referred noise in V rms over NOISE_BAND, with the integrating nodes shorted and the loop held."""
    text = deck(chosen, f"input noise at code {code}", [(0.0, code)], "dc 0 ac 1", [
        "op", f"noise v(sense) vdiff dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1", "setplot noise2",
        "print inoise_total onoise_total > noise.txt"])
    text = text.replace("xdut vdd", "vshort vintp vintn 0\nhsense sense 0 vshort 1\nxdut vdd", 1)
    text = text.replace("\n.control", f"\n.nodeset v(outp)={chosen.vdd:g} v(outn)=0 v(vintp)=1.4 v(vintn)=1.4\n.control", 1)
    _, found = run(chosen, "noise", text, ["noise.txt"])
    values = {}
    for line in found["noise.txt"].splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                raise BenchError(f"noise.txt: {line.strip()} is not a number") from None
    if "inoise_total" not in values:
        raise BenchError("noise.txt holds no inoise_total")
    value = values["inoise_total"]
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the input-referred noise is {value:g}, so the kit's noise of a switch is not to be trusted")
    return value


def with_noise(sndr_db, amplitude, noise_rms):
    """SNDR with the noise power added to the noise and distortion of the transient."""
    signal = amplitude ** 2 / 2
    distortion = signal / 10 ** (sndr_db / 10)
    return 10 * math.log10(signal / (distortion + noise_rms ** 2))


def sndr(chosen, emit):
    code, table = sweep(chosen)
    emit_sweep(code, table, emit)
    scale = full_scale(chosen, code)
    emit("fs_mv", scale * 1e3)
    amplitude = chosen.depth * scale
    # the last cycle of the record must close, and at the peak of the tone a cycle is about 12 us
    stop = SETTLE + PERIODS / chosen.tone + TAIL
    source = f"sin(0 {amplitude:.6g} {chosen.tone:g})"
    control = [transient(stop), "wrdata tone.dat v(outp)"]
    _, found = run(chosen, "tone", deck(chosen, f"tone at code {code}", [(0.0, code)], source, control, START),
                   ["tone.dat"])
    columns = ngspice.read_columns(found["tone.dat"], ["time", "v(outp)"], "tone.dat")
    every = modulator.cycles(*modulator.edges(columns["time"], columns["v(outp)"], chosen.vdd / 2))
    record = modulator.tone_window(every, SETTLE, chosen.tone, PERIODS, PERIODS * POINTS_PER_PERIOD)
    figures = modulator.spectrum(record, PERIODS, chosen.tone, chosen.band)
    # the staircase is vin / FS, so its tone has the depth as amplitude
    noise_rms = noise(chosen, code)
    emit("sndr_tran_db", figures["sndr"])
    emit("noise_uv", noise_rms * 1e6)
    emit("sndr_db", with_noise(figures["sndr"], amplitude, noise_rms))
    emit("snr_db", figures["snr"])
    emit("sfdr_db", figures["sfdr"])


BENCHES = {"supply": supply, "startup": startup, "overload": overload, "sndr": sndr}


def main(argv=None, environment=None):
    argv = sys.argv[1:] if argv is None else argv
    environment = os.environ if environment is None else environment
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: modulator.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2

    def emit(name, value):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)

    try:
        chosen = setting(environment)
        if argv[0] == "startup":
            print(f"note: startup at {chosen.corner} at code 0, the lowest", flush=True)
        else:
            print(f"note: {argv[0]} at {chosen.corner}; the code is picked by a sweep for h_loop nearest "
                  f"{TARGET * 1e3:g} mV until the calibration exists", flush=True)
        BENCHES[argv[0]](chosen, emit)
    except (BenchError, MeasureError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for note in chosen.notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
