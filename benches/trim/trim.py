import csv
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import ngspice  # noqa: E402
from lavtrimcells.measure.trim import (  # noqa: E402
    MeasureError,
    hysteresis,
    mean_over,
    nearest_code,
    ramp_response,
    static_lag,
    trip_point,
    value_at,
)

TEMPLATE = Path(__file__).with_name("trim.sp")
CODES = range(128)
BITS = 7

# locate range, beyond the widest trip point expected
SPAN = 0.1
APPROACH = 60e3
START_MARGIN = 2e-3
BEYOND = 3e-3

# trip points closer than this coincide, and h is 0
TOLERANCE = 20e-6
# the same circuit in two runs gives the same trip point within this
REPEAT = 2e-6

RAMP_RATE = 6e3
RAMP_BEYOND = 5e-3
RAMP_MAXSTEP = 2e-9
HOLD = 20e-6
HOLD_MAXSTEP = 20e-9
SETTLE = 10e-6
RETRIES = 2


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Pass:
    name: str
    rate: float
    maxstep: float
    options: str


# The ngspice dc analysis cannot hold the latch: when Newton fails at a point it starts
# over from a fresh operating point, which lands on either branch. So each trip point is
# crossed by a transient ramp that stops at the output edge, ever more slowly, and the
# last ramp is slow enough to be quasi-static. Steps are kept small near the fold because
# long steps there let numerical error flip the latch early.
LOCATE = Pass("locate", APPROACH, 200e-9, "reltol=1e-5")
COARSE = Pass("coarse", 6e3, 80e-9, "reltol=1e-5")
MEDIUM = Pass("medium", 300.0, 200e-9, "reltol=1e-5")
FINE = Pass("fine", 3.0, 1e-6, "reltol=1e-5")
CHAIN = (LOCATE, COARSE, MEDIUM, FINE)

# Greatest lag of a crossing behind the static trip point at the locate and coarse rates,
# for a fold (about 7 mV and 1.2 mV at the slow corner) or a plain delay (250 ns).
LOCATE_LAG = 15e-3
COARSE_LAG = 2e-3
# The lag grows with the rate to a power between that of a fold and that of a delay.
EXPONENTS = (2 / 3, 1.0)
# numerical spread of one crossing
SPREAD = 5e-6

# codes that go through the whole chain; the others are predicted from them and
# crossed by the fine pass alone
LEVELS = (0, 8, 16, 32, 64, 96, 124)
ANCHORS = sorted({code for code in CODES if code % 4 == 0} | {level + low for level in LEVELS for low in (1, 2, 3)})


@dataclass(frozen=True)
class Window:
    """A stretch crossed at the pass's rate, entered through a lead-in crossed at lead_rate.

    A crossing counts when it lies between low + settle and high: one nearer the start may
    come from a state still lagging the faster approach.
    """

    low: float
    high: float
    settle: float = 0.0
    lead: float = 0.0
    lead_rate: float = APPROACH

    def holds(self, value):
        return self.low + self.settle <= value <= self.high


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    target: float


@dataclass
class Trip:
    """One trip point. Crossings are measured along its sweep direction (x = vd rising, -vd falling)."""

    code: int
    rising: bool
    stage: int = 0
    misses: int = 0
    start: float = -SPAN
    anchor: float = 0.0
    predicted: float = None
    wide: bool = False
    crossings: dict = field(default_factory=dict)
    stimulus: list = None

    @property
    def sign(self):
        return 1.0 if self.rising else -1.0

    @property
    def name(self):
        return f"{self.code}_{'up' if self.rising else 'down'}"

    @property
    def done(self):
        return self.stage == len(CHAIN)


def setting(environment):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_H_TARGET_MV")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    folder, header, netlist = (Path(environment[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no such file: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        target = float(environment["SIGNOFF_H_TARGET_MV"]) * 1e-3
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_H_TARGET_MV must be numbers") from None
    return Setting(folder, header, netlist, vdd, target)


def trim_lines(code, vdd):
    return [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(BITS)]


def segments(start, points):
    """pwl pairs from a start level and (level, rate) steps, skipping steps of no length."""
    time, level = 0.0, start
    pairs = [(time, level)]
    for target, rate in points:
        if abs(target - level) < 1e-12:
            continue
        time += abs(target - level) / rate
        level = target
        pairs.append((time, level))
    return pairs


def pwl(pairs):
    return "alter @vdiff[pwl] = [ " + " ".join(f"{time:.12g} {level:.12g}" for time, level in pairs) + " ]"


def deck(setting, title, options, control):
    return Template(TEMPLATE.read_text()).substitute(
        title=title, header=setting.header, netlist=setting.netlist, options=options, control="\n".join(control))


def run(setting, name, text, outputs):
    """Run one deck in batch and return the text of each wrdata file that it must write."""
    path = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    for output in outputs:
        (setting.folder / output).unlink(missing_ok=True)
    path.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = ngspice.log_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    found = {}
    for output in outputs:
        file = setting.folder / output
        if not file.is_file():
            raise BenchError(f"ngspice wrote no {file}; see {log}")
        found[output] = file.read_text()
    return found


def window(trip, sweep):
    """A slower crossing is never later than a faster one, so each window ends at the last crossing.

    A wide window is the retry after a crossing outside the normal one.
    """
    stretch = 2.0 if trip.wide else 1.0
    if sweep is LOCATE:
        return Window(-SPAN, SPAN)
    if sweep is COARSE:
        return Window(trip.anchor - stretch * LOCATE_LAG, trip.anchor + SPREAD, settle=0.5e-3)
    if trip.predicted is not None:
        return Window(trip.predicted - 60e-6, trip.predicted + 40e-6, settle=10e-6, lead=0.3e-3, lead_rate=MEDIUM.rate)
    coarse = trip.crossings["coarse"]
    if sweep is MEDIUM:
        return Window(coarse - stretch * COARSE_LAG, coarse + SPREAD, settle=0.1e-3, lead=0.5e-3, lead_rate=COARSE.rate)

    medium = trip.crossings["medium"]
    if trip.wide:
        # near a cusp (h close to 0) the lag grows more slowly with the rate than at a fold
        return Window(medium - 0.5 * (coarse - medium) - 20e-6, medium + SPREAD, settle=10e-6, lead=0.3e-3, lead_rate=MEDIUM.rate)

    # the static trip point lies between the bounds that the two exponents give
    most, least = (static_lag(coarse, medium, COARSE.rate, MEDIUM.rate, exponent) for exponent in EXPONENTS)
    fine_lag = most * (FINE.rate / MEDIUM.rate) ** EXPONENTS[0]
    low = medium - most - max(0.3 * most, 20e-6)
    return Window(low, medium - least + fine_lag + SPREAD, settle=10e-6, lead=0.3e-3, lead_rate=MEDIUM.rate)


def stimulus(trip, sweep):
    """pwl pairs in vd, and the window that the crossing must fall in."""
    span = window(trip, sweep)
    if span.low < trip.start:
        # a window that reaches back past the start is entered at rest
        span = Window(trip.start, span.high)
    high = max(span.high, span.low + 1e-6)
    lead = max(span.low - span.lead, trip.start)
    pairs = segments(trip.start, [(lead, APPROACH), (span.low, span.lead_rate), (high, sweep.rate), (high + BEYOND, APPROACH)])
    return [(time, trip.sign * level) for time, level in pairs], span


def crossing_pass(setting, sweep, trips, label):
    """Cross each trip point once at this pass's rate; returns {trip name: (crossing or None, counts)}."""
    control, outputs, windows = [], {}, {}
    for trip in trips:
        pairs, windows[trip.name] = stimulus(trip, sweep)
        if sweep is FINE:
            trip.stimulus = pairs
        outputs[trip.name] = f"{label}_{trip.name}.dat"
        control += crossing_lines(setting, trip.code, trip.rising, pairs, sweep, outputs[trip.name])
    found = run(setting, label, deck(setting, label, sweep.options, control), outputs.values())

    results = {}
    for trip in trips:
        try:
            value = trip.sign * crossing(setting, trip, found[outputs[trip.name]], outputs[trip.name])
        except ngspice.OutputError:
            raise
        except MeasureError as error:
            if sweep is LOCATE:
                raise BenchError(f"code {trip.code}, {'rising' if trip.rising else 'falling'}: {error}") from None
            results[trip.name] = (None, False)
            continue
        results[trip.name] = (value, windows[trip.name].holds(value))
    return results


def crossing(setting, trip, text, output):
    if len([line for line in text.splitlines() if line.strip()]) == 2:
        # the stop condition met at the first point leaves a single row
        raise MeasureError("the output starts past the threshold")
    columns = ngspice.read_columns(text, ["time", "vd", "v(outp)"], output)
    return trip_point(columns["time"], columns["vd"], columns["v(outp)"], setting.vdd / 2, trip.rising)


def crossing_lines(setting, code, rising, pairs, sweep, output):
    level = setting.vdd / 2
    return ["delete all", "save v(inp) v(inn) v(outp)", f"stop when v(outp) {'>' if rising else '<'} {level:.6g}"] + trim_lines(code, setting.vdd) + [
        pwl(pairs),
        f"tran {pairs[-1][0] / 1000:.6g} {pairs[-1][0]:.12g} 0 {sweep.maxstep:.6g}",
        "let vd = v(inp) - v(inn)",
        f"wrdata {output} vd v(outp)",
        "destroy all",
    ]


def run_chain(setting, trips, label):
    """Bring every trip to the end of the chain.

    A crossing outside its window is crossed again in a wide window; a second miss, a miss
    with no crossing, or a miss of a predicted window sends the trip back to locate.
    """
    for attempt in range(RETRIES + 1):
        for stage, sweep in enumerate(CHAIN):
            group = [trip for trip in trips.values() if trip.stage == stage]
            if not group:
                continue
            results = crossing_pass(setting, sweep, group, f"{label}_{sweep.name}{attempt}")
            for trip in group:
                value, counts = results[trip.name]
                if counts:
                    trip.crossings[sweep.name] = value
                    trip.stage += 1
                    trip.wide = False
                elif value is not None and not trip.wide and trip.predicted is None:
                    trip.wide = True
                else:
                    trip.misses += 1
                    trip.stage, trip.start, trip.predicted, trip.wide = 0, -SPAN, None, False
            if sweep is LOCATE:
                for (code, rising), trip in trips.items():
                    if trip.stage == 1:
                        trip.anchor = trip.crossings["locate"]
                        opposite = trips.get((code, not rising))
                        if opposite is not None and "locate" in opposite.crossings and trip.misses == 0:
                            trip.start = -opposite.crossings["locate"] - START_MARGIN
        if all(trip.done for trip in trips.values()):
            return
    left = sorted({trip.code for trip in trips.values() if not trip.done})
    raise BenchError(f"codes {left} kept a trip point outside its window after {RETRIES} retries")


def predictions(known, codes):
    """Fine crossings of codes from those of the anchors, one direction.

    A code is its multiple of 4 plus the increment of its two low bits, and that increment
    is taken at the same crossing level from the codes LEVELS + 1, 2, 3.
    """
    predicted = {}
    for code in codes:
        base, low = code & ~3, code & 3
        levels = np.array([known[level] for level in LEVELS])
        steps = np.array([known[level + low] - known[level] for level in LEVELS])
        order = np.argsort(levels)
        predicted[code] = known[base] + float(np.interp(known[base], levels[order], steps[order]))
    return predicted


def trip_table(setting):
    """{code: (upper, lower)} from the fine pass, and the trips that gave it."""
    trips = {(code, rising): Trip(code, rising) for code in ANCHORS for rising in (True, False)}
    run_chain(setting, trips, "anchor")

    others = [code for code in CODES if code not in ANCHORS]
    guesses = {}
    for rising in (True, False):
        known = {code: trips[(code, rising)].crossings["fine"] for code in ANCHORS}
        guesses[rising] = predictions(known, others)
    rest = {}
    for code in others:
        for rising in (True, False):
            rest[(code, rising)] = Trip(code, rising, stage=len(CHAIN) - 1, predicted=guesses[rising][code],
                                        start=-guesses[not rising][code] - START_MARGIN)
    if rest:
        run_chain(setting, rest, "predicted")
    trips.update(rest)

    table = {code: (trips[(code, True)].crossings["fine"], -trips[(code, False)].crossings["fine"]) for code in CODES}
    return table, trips


def hold_stimulus(low, high):
    """Zero input held on the low branch, then on the high branch; the pwl pairs and the settled part of each hold."""
    pairs = segments(low, [(0.0, RAMP_RATE)])
    first = pairs[-1][0]
    pairs.append((first + HOLD, 0.0))
    pairs += [(first + HOLD + time, level) for time, level in segments(0.0, [(high, RAMP_RATE), (0.0, RAMP_RATE)])[1:]]
    second = pairs[-1][0]
    pairs.append((second + HOLD, 0.0))
    pairs.append((second + HOLD + SETTLE, 0.0))
    return pairs, [(begin + SETTLE, begin + HOLD) for begin in (first, second)]


def ramp_and_current(setting, code, upper, lower, repeats):
    """(ramp response, supply current, repeated trip points) at one code, in one run.

    repeats holds the fine pass's two trips of this code, which are crossed again first.
    """
    control, outputs = [], []
    for trip in repeats:
        outputs.append(f"repeat_{trip.name}.dat")
        control += crossing_lines(setting, code, trip.rising, trip.stimulus, FINE, outputs[-1])
    control += ["delete all", "save v(inp) v(inn) v(outp) i(vsupply)"]

    low, high = min(lower, upper) - RAMP_BEYOND, max(lower, upper) + RAMP_BEYOND
    ramp = segments(low, [(high, RAMP_RATE), (low, RAMP_RATE)])
    control += [
        pwl(ramp),
        f"tran {RAMP_MAXSTEP:.6g} {ramp[-1][0]:.12g} 0 {RAMP_MAXSTEP:.6g}",
        "let vd = v(inp) - v(inn)",
        "wrdata ramp.dat vd v(outp)",
        "destroy all",
    ]

    hold, holds = hold_stimulus(low, high)
    control += [
        pwl(hold),
        f"tran {HOLD_MAXSTEP:.6g} {hold[-1][0]:.12g} 0 {HOLD_MAXSTEP:.6g}",
        "let vd = v(inp) - v(inn)",
        "let idd = -i(vsupply)",
        "wrdata hold.dat vd v(outp) idd",
        "destroy all",
    ]

    found = run(setting, "ramp", deck(setting, "ramp", FINE.options, control), outputs + ["ramp.dat", "hold.dat"])

    repeated = []
    for trip, output in zip(repeats, outputs):
        columns = ngspice.read_columns(found[output], ["time", "vd", "v(outp)"], output)
        repeated.append(trip_point(columns["time"], columns["vd"], columns["v(outp)"], setting.vdd / 2, trip.rising))

    columns = ngspice.read_columns(found["ramp.dat"], ["time", "vd", "v(outp)"], "ramp.dat")
    response = ramp_response(columns["time"], columns["vd"], columns["v(outp)"], setting.vdd / 2, upper, lower)

    columns = ngspice.read_columns(found["hold.dat"], ["time", "vd", "v(outp)", "idd"], "hold.dat")
    currents = [mean_over(columns["time"], columns["idd"], begin, end) for begin, end in holds]
    states = [value_at(columns["time"], columns["v(outp)"], end) > setting.vdd / 2 for begin, end in holds]
    check_branches(states, upper, lower)
    return response, sum(currents) / len(currents), repeated


def check_branches(states, upper, lower):
    """Zero input inside the hysteresis window must be held once on each branch."""
    if states[0] == states[1] and upper - lower > TOLERANCE and lower < 0 < upper:
        raise BenchError("the output held the same state on both branches at zero input")


def check_repeat(code, repeated, upper, lower):
    """The ramp run crosses the code's trip points again; a different result means another circuit or sample."""
    if abs(repeated[0] - upper) > REPEAT or abs(repeated[1] - lower) > REPEAT:
        raise BenchError(
            f"code {code} gave trip points {repeated[0] * 1e3:.5f} and {repeated[1] * 1e3:.5f} mV in the ramp run "
            f"against {upper * 1e3:.5f} and {lower * 1e3:.5f} mV in the table, so the runs do not hold one circuit")


def write_table(setting, table, rows):
    with open(setting.folder / "trim_table.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "upper_mv", "lower_mv", "h_mv", "asymmetry_mv"])
        for code in sorted(table):
            upper, lower = table[code]
            h, asymmetry = rows[code]
            writer.writerow([code, f"{upper * 1e3:.5f}", f"{lower * 1e3:.5f}", f"{h * 1e3:.5f}", f"{asymmetry * 1e3:.5f}"])


def measure(setting, emit):
    table, trips = trip_table(setting)
    rows = {code: hysteresis(upper, lower, TOLERANCE) for code, (upper, lower) in table.items()}
    write_table(setting, table, rows)
    h = {code: rows[code][0] for code in CODES}

    emit("h_code_min_mv", h[0] * 1e3)
    emit("h_code_max_mv", h[CODES[-1]] * 1e3)
    emit("h_step1_mv", (h[1] - h[0]) * 1e3)
    for code in CODES:
        emit(f"h_code_{code}_mv", h[code] * 1e3)

    near = nearest_code(list(CODES), [h[code] for code in CODES], setting.target)
    emit("code_near5", near)
    emit("h_near5_mv", h[near] * 1e3)
    emit("asymmetry_mv", rows[near][1] * 1e3)

    upper, lower = table[near]
    response, current, repeated = ramp_and_current(setting, near, upper, lower, [trips[(near, True)], trips[(near, False)]])
    check_repeat(near, repeated, upper, lower)
    emit("overshoot_mv", response["overshoot"] * 1e3)
    emit("delay_ns", response["delay"] * 1e9)
    emit("comparator_idd_ua", current * 1e6)


def figure_line(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"


def main(environment=None):
    def emit(name, value):
        print(figure_line(name, value), flush=True)

    environment = os.environ if environment is None else environment

    # the comparator part measures nothing per mismatch sample: h_trimmed and offset come
    # with the calibration, and a full table for each of 120 samples would not fit in CI
    seed = environment.get("SIGNOFF_SEED", "")
    if seed:
        print(f"note: mismatch sample {seed} not measured; the comparator part has no per-sample figure")
        return 0

    try:
        measure(setting(environment), emit)
    except (BenchError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
