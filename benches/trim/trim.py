import csv
import os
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
    bit_weights,
    hysteresis,
    lag_corrected,
    lag_ratio,
    mean_over,
    mean_step,
    nearest_code,
    ramp_response,
    spline,
    static_lag,
    superposed,
    trip_point,
    value_at,
    weight_ratios,
)

TEMPLATE = Path(__file__).with_name("trim.sp")
BITS = 8
CODES = range(2 ** BITS)

# locate range, beyond the widest trip point expected
SPAN = 0.1
APPROACH = 60e3
START_MARGIN = 2e-3
BEYOND = 3e-3

# trip points closer than this coincide, and h is 0
TOLERANCE = 20e-6
# the same circuit in two runs gives the same trip point within this
REPEAT = 2e-6

SAMPLE_TIME = 20e-6
SAMPLE_STEP = 100e-9

RAMP_RATE = 6e3
RAMP_BEYOND = 5e-3
RAMP_MAXSTEP = 2e-9
HOLD = 20e-6
HOLD_MAXSTEP = 20e-9
SETTLE = 10e-6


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

# The lag grows as the rate to the power 2/3 near a fold, and as the rate itself for a
# plain delay. Estimated with the power 2/3 from the two crossings before a pass, it is
# close for this latch and too large for a delay, so a ramp that begins MARGIN estimates
# before the last crossing begins below the static trip point. The coarse ramp begins REACH
# before the locate crossing, 7 mV below the greatest locate lag seen on the extracted
# netlist. A crossing in the first SETTLE_SHARE of its ramp may come from a state that still
# lags the fast approach, and does not count.
FOLD = 2 / 3
MARGIN = 1.5
REACH = 30e-3
SETTLE_SHARE = 0.1
# numerical spread of one crossing
SPREAD = 5e-6

# Codes crossed down to the fine pass, and codes crossed down to the medium pass whose fine
# crossing is inferred from the lag ratio of the fine codes. h bends most at the low codes,
# so the fine codes are dense there. Every other code is predicted from these.
FINE_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 96, 128, 160, 192, 224, 255)
MEDIUM_CODES = (48, 80, 112, 144, 176, 208, 240)
# the code nearest the target and its neighbours are crossed again down to the fine pass
NEAR = 3

# crossings of one corner: every trip of the table and of the near codes, and the two
# repeats of the ramp run; SPARE bounds the crossings made again from a wider margin
PLANNED = 2 * (len(CHAIN) * len(FINE_CODES) + (len(CHAIN) - 1) * len(MEDIUM_CODES) + len(CHAIN) * NEAR) + 2
SPARE = 8

# Without the whole table the bench crosses only the codes that its rows judge: code 0, each
# bit alone, the top code and the near codes, which the bit weights place. A window of near codes
# that does not bracket the target moves by NEAR codes toward it, at most SHIFTS times.
JUDGED_CODES = (0,) + tuple(2 ** bit for bit in range(BITS)) + (CODES[-1],)
SHIFTS = 2
JUDGED_PLANNED = 2 * len(CHAIN) * (len(JUDGED_CODES) + NEAR) + 2
MOVED = 2 * len(CHAIN) * NEAR * SHIFTS
JUDGED_CROSSINGS = JUDGED_PLANNED + MOVED + SPARE
# the whole table places its near codes from its own curve, which a mismatch sample can bend
CROSSINGS = PLANNED + MOVED + SPARE


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    target: float
    template: Path = TEMPLATE


@dataclass
class Trip:
    """One trip point. Crossings are measured along its sweep direction (x = vd rising, -vd falling)."""

    code: int
    rising: bool
    depth: int = len(CHAIN)
    start: float = -SPAN
    crossings: dict = field(default_factory=dict)
    stimulus: list = None

    @property
    def sign(self):
        return 1.0 if self.rising else -1.0

    @property
    def name(self):
        return f"{self.code}_{'up' if self.rising else 'down'}"


class Budget:
    """Counts crossings against CROSSINGS, so that a corner never costs more than that."""

    def __init__(self, limit=CROSSINGS):
        self.limit = limit
        self.used = 0

    def take(self, count):
        if self.used + count > self.limit:
            raise BenchError(f"{self.used + count} crossings would exceed the limit of {self.limit}")
        self.used += count


def setting(environment):
    try:
        folder, header, netlist, (vdd, target) = ngspice.command_inputs(
            environment, ("SIGNOFF_VDD", "SIGNOFF_H_TARGET_MV"))
    except ValueError as error:
        raise BenchError(str(error)) from None
    target *= 1e-3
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
    return Template(setting.template.read_text()).substitute(
        title=title, header=setting.header, netlist=setting.netlist, options=options, control="\n".join(control))


def run(setting, name, text, outputs):
    """Run one deck in batch and return the text of each wrdata file that it must write."""
    return ngspice.batch(setting.folder, name, text, outputs, BenchError)[1]


def entry(trip, sweep, margin=MARGIN):
    """Where the ramp of this pass leaves the fast approach; never before the trip's start."""
    if sweep is LOCATE:
        return trip.start
    if sweep is COARSE:
        return max(trip.start, trip.crossings[LOCATE.name] - REACH)
    faster, slower = (LOCATE, COARSE) if sweep is MEDIUM else (COARSE, MEDIUM)
    last = trip.crossings[slower.name]
    lag = static_lag(trip.crossings[faster.name], last, faster.rate, slower.rate, FOLD)
    return max(trip.start, last - margin * max(lag, SPREAD))


def counts(trip, sweep, begin, value):
    """A crossing counts past the settling share of its ramp and no later than the last, faster one."""
    if sweep is LOCATE:
        return True
    last = trip.crossings[CHAIN[CHAIN.index(sweep) - 1].name]
    return begin + SETTLE_SHARE * (last - begin) <= value <= last + SPREAD


def stimulus(trip, sweep, begin):
    """pwl pairs in vd: the fast approach to begin, this pass's rate up to the last crossing, then fast again."""
    high = SPAN if sweep is LOCATE else trip.crossings[CHAIN[CHAIN.index(sweep) - 1].name] + SPREAD
    pairs = segments(trip.start, [(begin, APPROACH), (max(high, begin + 1e-6), sweep.rate), (high + BEYOND, APPROACH)])
    return [(time, trip.sign * level) for time, level in pairs]


def crossing_pass(setting, sweep, trips, label, budget, margin=MARGIN):
    """Cross each trip point once at this pass's rate; returns {trip name: crossing, or None when it does not count}."""
    budget.take(len(trips))
    control, outputs, begins = [], {}, {}
    for trip in trips:
        begins[trip.name] = entry(trip, sweep, margin)
        pairs = stimulus(trip, sweep, begins[trip.name])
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
            results[trip.name] = None
            continue
        results[trip.name] = value if counts(trip, sweep, begins[trip.name], value) else None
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


def run_chain(setting, trips, label, budget):
    """Take every trip through its passes, one deck for each pass.

    A crossing that does not count is crossed once more from twice the margin; a second
    miss fails the bench.
    """
    for sweep in CHAIN:
        group = [trip for trip in trips.values() if trip.depth > CHAIN.index(sweep)]
        if not group:
            continue
        results = crossing_pass(setting, sweep, group, f"{label}_{sweep.name}", budget)
        again = [trip for trip in group if results[trip.name] is None]
        if again:
            results.update(crossing_pass(setting, sweep, again, f"{label}_{sweep.name}_again", budget, 2 * MARGIN))
        for trip in group:
            if results[trip.name] is None:
                raise BenchError(f"code {trip.code}, {'rising' if trip.rising else 'falling'}: "
                                 f"the {sweep.name} crossing fell outside its ramp twice")
            trip.crossings[sweep.name] = results[trip.name]

        if sweep is LOCATE:
            # later ramps start beyond the opposite trip point, where the state is unique
            for (code, rising), trip in trips.items():
                opposite = trips.get((code, not rising))
                if opposite is not None:
                    trip.start = -opposite.crossings["locate"] - START_MARGIN


def fine_values(trips, rising):
    """{code: fine crossing} of one direction: measured at the fine codes, inferred at the medium codes.

    The lag ratio of a medium code is interpolated over the code between the fine codes.
    """
    fine = {trip.code: trip.crossings["fine"] for (code, sense), trip in trips.items() if sense == rising and "fine" in trip.crossings}
    codes = sorted(fine)
    ratios = [lag_ratio(trips[(code, rising)].crossings["coarse"], trips[(code, rising)].crossings["medium"], fine[code]) for code in codes]
    values = dict(fine)
    for (code, sense), trip in trips.items():
        if sense == rising and code not in fine:
            ratio = max(float(np.interp(code, codes, ratios)), 0.0)
            values[code] = lag_corrected(trip.crossings["coarse"], trip.crossings["medium"], ratio)
    return values


def predictions(known, codes):
    """Crossings of codes from those of the measured codes, one direction.

    The fingers are binary weighted, so a trip point follows a smooth curve over the code,
    and a cubic spline through the measured codes gives the others.
    """
    measured = sorted(known)
    values = spline(measured, [known[code] for code in measured], list(codes))
    return {code: float(value) for code, value in zip(codes, values)}


def trip_table(setting, budget):
    """{code: (upper, lower)}, {code: source}, and the trips of the fine and medium codes."""
    trips = {}
    for codes, depth in ((FINE_CODES, len(CHAIN)), (MEDIUM_CODES, len(CHAIN) - 1)):
        for code in codes:
            for rising in (True, False):
                trips[(code, rising)] = Trip(code, rising, depth)
    run_chain(setting, trips, "table", budget)

    others = [code for code in CODES if code not in FINE_CODES and code not in MEDIUM_CODES]
    values = {}
    for rising in (True, False):
        values[rising] = fine_values(trips, rising)
        values[rising].update(predictions(values[rising], others))

    table = {code: (values[True][code], -values[False][code]) for code in CODES}
    sources = {code: "fine" if code in FINE_CODES else "medium" if code in MEDIUM_CODES else "predicted" for code in CODES}
    return table, sources, trips


def near_codes(code):
    """NEAR consecutive codes centred on code, inside the code range."""
    first = min(max(code - NEAR // 2, CODES[0]), CODES[-1] - NEAR + 1)
    return list(range(first, first + NEAR))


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


def ramp_and_current(setting, code, upper, lower, repeats, budget):
    """(ramp response, supply current, repeated trip points) at one code, in one run.

    repeats holds the fine pass's two trips of this code, which are crossed again first.
    """
    budget.take(len(repeats))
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


def write_table(setting, table, rows, sources):
    with open(setting.folder / "trim_table.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "upper_mv", "lower_mv", "h_mv", "asymmetry_mv", "source"])
        for code in sorted(table):
            upper, lower = table[code]
            h, asymmetry = rows[code]
            writer.writerow([code, f"{upper * 1e3:.5f}", f"{lower * 1e3:.5f}", f"{h * 1e3:.5f}", f"{asymmetry * 1e3:.5f}", sources[code]])


def fine_crossed(trips):
    """{code: (upper, lower)} of every code whose two trips reached the fine pass."""
    found = {}
    for (code, rising), trip in trips.items():
        if rising and "fine" in trip.crossings and "fine" in trips.get((code, False), Trip(code, False)).crossings:
            found[code] = (trip.crossings["fine"], -trips[(code, False)].crossings["fine"])
    return found


def cross_codes(setting, trips, codes, label, budget):
    """Cross both trips of each code not yet crossed down to the fine pass."""
    new = {(code, rising): Trip(code, rising) for code in codes if code not in fine_crossed(trips) for rising in (True, False)}
    if new:
        run_chain(setting, new, label, budget)
        trips.update(new)


def bracket(h, target):
    """The lower of two neighbouring codes whose h lie either side of target, or None."""
    for code in sorted(h):
        if code + 1 in h and min(h[code], h[code + 1]) <= target <= max(h[code], h[code + 1]):
            return code
    return None


def near_window(setting, trips, guess, budget):
    """Cross near codes from the guess until two neighbouring codes bracket the target; returns the near codes."""
    window = near_codes(guess)
    for shift in range(SHIFTS + 1):
        cross_codes(setting, trips, window, f"near{shift}", budget)
        h = {code: hysteresis(upper, lower, TOLERANCE)[0] for code, (upper, lower) in fine_crossed(trips).items()}
        low = bracket(h, setting.target)
        if low is not None:
            chosen = low if abs(h[low] - setting.target) <= abs(h[low + 1] - setting.target) else low + 1
            window = near_codes(chosen)
            cross_codes(setting, trips, window, f"near{shift}_fill", budget)
            return window
        if max(h[code] for code in window) < setting.target and window[-1] < CODES[-1]:
            window = near_codes(min(window[-1] + 1 + NEAR // 2, CODES[-1]))
        elif min(h[code] for code in window) > setting.target and window[0] > CODES[0]:
            window = near_codes(max(window[0] - 1 - NEAR // 2, CODES[0]))
        else:
            raise BenchError(f"h_target_mv {setting.target * 1e3:g} lies outside h of codes {CODES[0]} to {CODES[-1]}")
    raise BenchError(f"no two neighbouring codes bracket h_target_mv after {SHIFTS + 1} windows of near codes")


def measure(setting, emit, budget=None, table=False):
    """The trim bench at a corner: the codes that the rows judge, or with table the whole table."""
    budget = Budget(CROSSINGS if table else JUDGED_CROSSINGS) if budget is None else budget
    if table:
        found, sources, trips = trip_table(setting, budget)
        guess = {code: hysteresis(upper, lower, TOLERANCE)[0] for code, (upper, lower) in found.items()}
    else:
        trips = {}
        cross_codes(setting, trips, JUDGED_CODES, "judged", budget)
        measured = {code: hysteresis(upper, lower, TOLERANCE)[0] for code, (upper, lower) in fine_crossed(trips).items()}
        guess = superposed(measured, BITS, CODES)
        guess.update(measured)
        found, sources = {}, {}
    near = near_window(setting, trips, nearest_code(list(CODES), [guess[code] for code in CODES], setting.target), budget)
    measured = {code: hysteresis(upper, lower, TOLERANCE)[0] for code, (upper, lower) in fine_crossed(trips).items()}
    chosen = nearest_code(near, [measured[code] for code in near], setting.target)
    # where h is not monotonic the step around the chosen code may need a code outside the window
    cross_codes(setting, trips, near_codes(chosen), "near_step", budget)
    for code, trip_points in fine_crossed(trips).items():
        found[code] = trip_points
        sources[code] = "fine"

    rows = {code: hysteresis(upper, lower, TOLERANCE) for code, (upper, lower) in found.items()}
    write_table(setting, found, rows, sources)
    h = {code: rows[code][0] for code in found}

    emit("h_code_min_mv", h[0] * 1e3)
    emit("h_code_max_mv", h[CODES[-1]] * 1e3)
    emit("h_step1_mv", (h[1] - h[0]) * 1e3)
    for code in sorted(h):
        emit(f"h_code_{code}_mv", h[code] * 1e3)

    # a bit that adds nothing leaves the ratios unprinted, which fails their rows
    try:
        ratios = weight_ratios(bit_weights(h, BITS))
    except MeasureError as error:
        print(f"note: no bit-weight ratios: {error}")
    else:
        for bit, ratio in enumerate(ratios):
            emit(f"weight_ratio_{bit + 1}", ratio)
        emit("weight_ratio_least", min(ratios))
        emit("weight_ratio_greatest", max(ratios))

    emit("code_near5", chosen)
    emit("h_near5_mv", h[chosen] * 1e3)
    emit("step_near5_mv", mean_step(h, near_codes(chosen)) * 1e3)
    emit("asymmetry_mv", rows[chosen][1] * 1e3)

    upper, lower = found[chosen]
    response, current, repeated = ramp_and_current(setting, chosen, upper, lower, [trips[(chosen, True)], trips[(chosen, False)]], budget)
    check_repeat(chosen, repeated, upper, lower)
    emit("overshoot_mv", response["overshoot"] * 1e3)
    emit("delay_ns", response["delay"] * 1e9)
    emit("comparator_idd_ua", current * 1e6)
    return budget.used


def whole(text):
    """A code given as a corner parameter, which signoff passes as a number such as 12.0."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_CODE {text!r} is not a whole number") from None
    if not value.is_integer():
        raise BenchError(f"SIGNOFF_CODE {text!r} is not a whole number")
    if int(value) not in CODES:
        raise BenchError(f"SIGNOFF_CODE {text!r} is not a code of 0 to {CODES[-1]}")
    return int(value)


def table_asked(text):
    """The corner parameter table, 0 or 1 as signoff passes it; anything else fails."""
    try:
        value = float(text or 0)
    except ValueError:
        raise BenchError(f"SIGNOFF_TABLE {text!r} is neither 0 nor 1") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_TABLE {text!r} is neither 0 nor 1")
    return value == 1.0


def one_code(setting, code, emit):
    """Both trip points of one code down to the fine pass, for a mismatch sample."""
    budget = Budget(2 * len(CHAIN) + SPARE)
    trips = {(code, rising): Trip(code, rising) for rising in (True, False)}
    run_chain(setting, trips, f"code{code}", budget)
    upper, lower = trips[(code, True)].crossings["fine"], -trips[(code, False)].crossings["fine"]
    h, asymmetry = hysteresis(upper, lower, TOLERANCE)
    emit(f"h_code{code}_sample_mv", h * 1e3)
    emit("asymmetry_sample_mv", asymmetry * 1e3)
    return budget.used


def figure_line(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}"


def sample_current(setting):
    """Mean supply current with the input held below the window, for a mismatch sample."""
    control = [
        "alter @vdiff[pwl] = [ 0 -0.02 1 -0.02 ]",
        f"tran {SAMPLE_STEP:.6g} {SAMPLE_TIME:.6g} 0 {SAMPLE_STEP:.6g}",
        "let idd = -i(vsupply)",
        "wrdata sample.dat idd",
    ]
    found = run(setting, "sample", deck(setting, "mismatch sample", "reltol=1e-4", control), ["sample.dat"])
    columns = ngspice.read_columns(found["sample.dat"], ["time", "idd"], "sample.dat")
    return mean_over(columns["time"], columns["idd"], SAMPLE_TIME / 2, SAMPLE_TIME)


def main(environment=None, arguments=()):
    def emit(name, value):
        print(figure_line(name, value), flush=True)

    environment = os.environ if environment is None else environment
    if list(arguments) == ["--count"]:
        print(f"{JUDGED_CROSSINGS} crossings at most for each corner: {JUDGED_PLANNED} planned, "
              f"{MOVED} for moved near codes, {SPARE} spare")
        print(f"{CROSSINGS} crossings at most with the whole table: {PLANNED} planned, {MOVED} for moved near codes, "
              f"{SPARE} spare")
        return 0
    if arguments:
        print(f"trim: unknown arguments {' '.join(arguments)}; the only one is --count", file=sys.stderr)
        return 2

    # In CI a mismatch sample gets only the supply current: h_trimmed and offset come with the
    # calibration, and a full table for each of 120 samples would not fit. Outside CI the corner
    # parameter table = 1 asks for the whole bench, and code for the trip points of one code.
    seed = environment.get("SIGNOFF_SEED", "")
    if seed:
        try:
            if table_asked(environment.get("SIGNOFF_TABLE", "")):
                used = measure(setting(environment), emit, table=True)
                print(f"note: mismatch sample {seed}: whole table, {used} crossings of at most {CROSSINGS}")
            elif environment.get("SIGNOFF_CODE"):
                used = one_code(setting(environment), whole(environment["SIGNOFF_CODE"]), emit)
                print(f"note: mismatch sample {seed}: one code, {used} crossings")
            else:
                emit("comparator_idd_sample_ua", sample_current(setting(environment)) * 1e6)
                print(f"note: mismatch sample {seed}: supply current only, no trim table")
        except (BenchError, MeasureError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        table = table_asked(environment.get("SIGNOFF_TABLE", ""))
        used = measure(setting(environment), emit, table=table)
    except (BenchError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    limit = CROSSINGS if table else JUDGED_CROSSINGS
    print(f"note: {'whole table' if table else 'judged codes'}, {used} crossings of at most {limit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
