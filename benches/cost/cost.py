import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import ngspice  # noqa: E402
from lavtrimcells.measure.cost import (  # noqa: E402
    cycles,
    duty,
    loop_edges,
    loop_hysteresis,
    mosfets,
    peaks,
    price,
    spent,
    usages,
)
from lavtrimcells.measure.trim import MeasureError  # noqa: E402

LOOP = Path(__file__).with_name("loop.sp")
WHOLE_LOOP = Path(__file__).with_name("loop_asdm.sp")
WHOLE_CELL = "asdm"
YARDSTICK = Path(__file__).with_name("yardstick.sp")
INTEGRATOR = ROOT / "build" / "extracted" / "asdm_integrator.spice"
COMPARATOR_CELL = "asdm_comparator"
INTEGRATOR_CELL = "asdm_integrator"

BITS = 8
CODES = range(2 ** BITS)
SETTLING = 3
MEASURED = 6

RELTOL = 1e-5
MAXSTEP = 20e-9
# ngspice's own abstol, vntol and chgtol, which tolerance_scale divides for a tight run
ABSOLUTE = {"abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14}

FEEDBACK = 240e-9
# drawn C_int; the extracted one reads about 5% higher
CAPACITANCE = 40e-12
SLOPE = FEEDBACK / CAPACITANCE

# The transient ends after this many cycles of this period, so that a loop that stops
# toggling costs a bounded run and then fails its edge count.
LONGEST = 40e-6
SPARE_CYCLES = 1


class BenchError(Exception):
    pass


@dataclass
class Setting:
    folder: Path
    header: Path
    comparator: Path
    integrator: Path
    vdd: float
    codes: tuple
    reltol: float = RELTOL
    maxstep: float = MAXSTEP
    scale: float = 1.0
    loop: Path = LOOP
    yardstick: Path = YARDSTICK


def whole_code(name, text):
    """A code given as a corner parameter, which signoff passes as a number such as 16.0."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} {text!r} is not a whole number") from None
    if not value.is_integer():
        raise BenchError(f"{name} {text!r} is not a whole number")
    if int(value) not in CODES:
        raise BenchError(f"{name} {text!r} is not a code of 0 to {CODES[-1]}")
    return int(value)


def positive(name, text, default):
    if text is None or text == "":
        return default
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{name} {text!r} is not a positive number")
    return value


def whole(netlist):
    """True when the netlist holds the whole asdm, whose loop then needs no other netlist."""
    return any(line.split()[:2] == [".subckt", WHOLE_CELL] for line in Path(netlist).read_text().splitlines())


def setting(environment, integrator=None):
    integrator = INTEGRATOR if integrator is None else integrator
    try:
        folder, header, comparator, (vdd,) = ngspice.command_inputs(environment)
    except ValueError as error:
        raise BenchError(str(error)) from None
    loop = LOOP
    if whole(comparator):
        integrator, loop = comparator, WHOLE_LOOP
    if not Path(integrator).is_file():
        raise BenchError(f"no integrator netlist {integrator}; run "
                         f"signoff extract signoff/asdm.toml {COMPARATOR_CELL} {INTEGRATOR_CELL} first")

    names = ("SIGNOFF_CODE_FAST", "SIGNOFF_CODE_SLOW")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    codes = tuple(whole_code(name, environment[name]) for name in names)
    if codes[0] == codes[1]:
        raise BenchError(f"the two codes are both {codes[0]}, so their periods cannot be told apart")

    reltol = positive("SIGNOFF_RELTOL", environment.get("SIGNOFF_RELTOL"), RELTOL)
    maxstep = positive("SIGNOFF_MAXSTEP_NS", environment.get("SIGNOFF_MAXSTEP_NS"), MAXSTEP * 1e9) * 1e-9
    scale = positive("SIGNOFF_TOLERANCE_SCALE", environment.get("SIGNOFF_TOLERANCE_SCALE"), 1.0)
    # ngspice runs in the run folder, so every include is made absolute
    return Setting(folder, header.resolve(), comparator.resolve(), Path(integrator).resolve(), vdd, codes, reltol, maxstep,
                   scale, loop)


def options(setting):
    return " ".join([f"reltol={setting.reltol:.6g}"] + [f"{name}={value * setting.scale:.6g}" for name, value in ABSOLUTE.items()])


def run(setting, name, text, outputs=()):
    """Run one deck in batch; returns its log and the text of each wrdata file that it must write."""
    return ngspice.batch(setting.folder, name, text, outputs, BenchError)


def stop_lines(vdd, settling, measured, stop, maxstep, output):
    """One transient that stops at every output edge; rusage and the time at each edge from the last settling one."""
    level = f"{vdd / 2:.6g}"
    lines = ["save v(outp) v(vintp) v(vintn)"]
    total = 2 * (settling + measured)
    for edge in range(1, total + 1):
        lines.append(f"stop when v(outp) {'<' if edge % 2 else '>'} {level}")
        lines.append(f"tran {maxstep:.6g} {stop:.6g} 0 {maxstep:.6g}" if edge == 1 else "resume")
        if edge >= 2 * settling:
            lines += [
                "let now = time[length(time) - 1]",
                f'echo "usage {edge} at $&now"',
                "rusage accept rejected trantime traniter",
            ]
        lines.append("delete all")
    lines += ["let vd = v(vintp) - v(vintn)", f"wrdata {output} v(outp) vd"]
    return lines


def loop_deck(setting, code, control):
    levels = {f"trim{bit}": "{vdd}" if code >> bit & 1 else "0" for bit in range(BITS)}
    return Template(setting.loop.read_text()).substitute(
        title=f"code {code}", header=setting.header, comparator=setting.comparator, integrator=setting.integrator,
        netlist=setting.comparator,
        options=options(setting), control="\n".join(control), **levels)


def loop(setting, code):
    """Figures of one code: period, alpha, beta, the vint peaks and the cost of a measured cycle."""
    output = f"loop_{code}.dat"
    stop = (SETTLING + MEASURED + SPARE_CYCLES) * LONGEST
    control = stop_lines(setting.vdd, SETTLING, MEASURED, stop, setting.maxstep, output)
    log, found = run(setting, f"loop_{code}", loop_deck(setting, code, control), [output])

    columns = ngspice.read_columns(found[output], ["time", "v(outp)", "vd"], output)
    positions = loop_edges(columns["time"], columns["v(outp)"], setting.vdd / 2, SETTLING, MEASURED)
    rising, falling = cycles(positions, SETTLING)
    alpha, beta = duty(rising, falling)
    first = 2 * SETTLING - 1
    magnitudes = peaks(columns["time"], columns["vd"], positions, first, len(positions) - 2)

    used = spent(usages(log, f"loop_{code}.log"), 2 * SETTLING, 2 * (SETTLING + MEASURED))
    return {
        "period": (rising[-1] - rising[0]) / MEASURED,
        "alpha": alpha,
        "beta": beta,
        "h_loop": loop_hysteresis(alpha, beta, SLOPE),
        "vint_peak": sum(magnitudes) / len(magnitudes),
        "points": used["accepted"] / MEASURED,
        "rejected": used["rejected"] / MEASURED,
        "seconds": used["seconds"] / MEASURED,
    }


def yardstick(setting, name):
    text = Template(setting.yardstick.read_text()).substitute(header=setting.header)
    log, _ = run(setting, name, text)
    found = usages(log, f"{name}.log")
    if len(found) != 1:
        raise BenchError(f"{name}.log holds {len(found)} usage marks, not 1")
    if found[0].seconds <= 0:
        raise BenchError(f"{name} took no measurable time")
    return found[0]


def measure(setting, emit, note=print):
    if setting.loop == WHOLE_LOOP:
        emit("devices", mosfets(setting.comparator.read_text(), WHOLE_CELL))
    else:
        comparator_count = mosfets(setting.comparator.read_text(), COMPARATOR_CELL)
        integrator_count = mosfets(setting.integrator.read_text(), INTEGRATOR_CELL)
        emit("devices", comparator_count + integrator_count)
        emit("mosfets_comparator", comparator_count)
        emit("mosfets_integrator", integrator_count)

    started = time.monotonic()
    before = yardstick(setting, "yardstick_before")
    results = {}
    for code in setting.codes:
        results[code] = loop(setting, code)
        note(f"note: code {code} done, {time.monotonic() - started:.0f} s of wall time so far")
    after = yardstick(setting, "yardstick_after")
    if before.accepted != after.accepted:
        raise BenchError(f"the yardstick took {before.accepted} points before the loop and {after.accepted} after")
    unit = (before.seconds + after.seconds) / 2

    emit("yardstick_before_s", before.seconds)
    emit("yardstick_after_s", after.seconds)
    emit("yardstick_s", unit)
    emit("yardstick_points", before.accepted)
    for code, figures in results.items():
        emit(f"fc_khz_{code}", 1e-3 / figures["period"])
        emit(f"points_cycle_{code}", figures["points"])
        emit(f"rejected_cycle_{code}", figures["rejected"])
        emit(f"seconds_cycle_{code}", figures["seconds"])
        emit(f"cost_cycle_{code}", figures["seconds"] / unit)
        emit(f"h_loop_mv_{code}", figures["h_loop"] * 1e3)
        emit(f"vint_peak_mv_{code}", figures["vint_peak"] * 1e3)

    edges, rate = price([results[code]["period"] for code in setting.codes],
                        [results[code]["points"] for code in setting.codes])
    emit("points_edges", edges)
    emit("points_us", rate)
    return time.monotonic() - started


def figure_line(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"


def main(environment=None):
    def emit(name, value):
        print(figure_line(name, value), flush=True)

    environment = os.environ if environment is None else environment
    try:
        chosen = setting(environment)
    except BenchError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1

    # every ngspice run inherits the one CPU, so that loop and yardstick share a core
    cpu = max(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {cpu})
    print(f"note: pinned to cpu {cpu}; codes {chosen.codes[0]} and {chosen.codes[1]}, reltol {chosen.reltol:g}, "
          f"maximum step {chosen.maxstep * 1e9:g} ns, {SETTLING} settling and {MEASURED} measured cycles", flush=True)
    try:
        wall = measure(chosen, emit, lambda text: print(text, flush=True))
    except (BenchError, MeasureError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(f"note: {wall:.0f} s of wall time on cpu {cpu}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
