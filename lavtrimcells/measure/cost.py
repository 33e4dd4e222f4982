import math
import re
from dataclasses import dataclass

import numpy as np

from .ngspice import OutputError
from .trim import MeasureError, edges, number, scale_and_traces

MARK = re.compile(r"^\s*usage\s+(\S+)\s+at\s+(\S+)\s*$")
USAGE = re.compile(r"^\s*(Accepted timepoints|Rejected timepoints|Transient analysis time|Transient iterations)\s*=\s*(.*?)\s*$")
FIELDS = {
    "accepted": ("Accepted timepoints", int),
    "rejected": ("Rejected timepoints", int),
    "seconds": ("Transient analysis time", float),
    "iterations": ("Transient iterations", int),
}

# the longer period of the two codes must be at least this many times the shorter
SPREAD = 1.2

DEVICE = re.compile(r"(^|_)[np]fet", re.IGNORECASE)


@dataclass(frozen=True)
class Usage:
    mark: int
    time: float
    accepted: int
    rejected: int
    seconds: float
    iterations: int


def usages(text, source="ngspice log"):
    """Every rusage block of a log, each opened by a line 'usage N at TIME' that the deck echoes.

    The counts are cumulative over one transient, so they must not fall from one mark to the next,
    and the transient must have moved on between two marks.
    """
    blocks = []
    for line_number, line in enumerate(text.splitlines(), 1):
        mark = MARK.match(line)
        if mark:
            blocks.append((mark.group(1), mark.group(2), line_number, {}))
            continue
        found = USAGE.match(line)
        if found and blocks:
            label, value = found.groups()
            fields = blocks[-1][3]
            if label in fields:
                raise OutputError(f"{source} line {line_number}: a second '{label}' under one usage mark")
            fields[label] = (value, line_number)
    if not blocks:
        raise OutputError(f"{source} holds no usage mark")

    found = []
    for mark, time, line_number, fields in blocks:
        if not mark.isdigit():
            raise OutputError(f"{source} line {line_number}: usage mark {mark!r} is not a whole number")
        try:
            time = float(time)
        except ValueError:
            raise OutputError(f"{source} line {line_number}: usage time {time!r} is not a number") from None
        values = {}
        for key, (label, kind) in FIELDS.items():
            if label not in fields:
                raise OutputError(f"{source}: usage {mark} (line {line_number}) has no line '{label} = ...'")
            value, where = fields[label]
            try:
                values[key] = kind(value)
            except ValueError:
                raise OutputError(f"{source} line {where}: {label} = {value!r} is not a "
                                  f"{'whole number' if kind is int else 'number'}") from None
            if not math.isfinite(values[key]) or values[key] < 0:
                raise OutputError(f"{source} line {where}: {label} = {value!r} is not a count")
        found.append(Usage(int(mark), time, **values))

    for before, after in zip(found, found[1:]):
        if after.mark <= before.mark:
            raise OutputError(f"{source}: usage {after.mark} follows usage {before.mark}")
        if after.time <= before.time:
            raise OutputError(f"{source}: usage {after.mark} is not later than usage {before.mark}, "
                              "so the transient ended before its stop")
        for key in FIELDS:
            if getattr(after, key) < getattr(before, key):
                raise OutputError(f"{source}: {FIELDS[key][0]} falls from usage {before.mark} to usage {after.mark}")
    return found


def spent(found, first, last):
    """{accepted, rejected, seconds, iterations} of the transient between two usage marks."""
    marks = {usage.mark: usage for usage in found}
    for mark in (first, last):
        if mark not in marks:
            raise OutputError(f"the log has no usage {mark}")
    if not first < last:
        raise MeasureError(f"usage {first} is not before usage {last}")
    return {key: getattr(marks[last], key) - getattr(marks[first], key) for key in FIELDS}


def loop_edges(time, outp, level, settling, measured):
    """Times of every output edge of a loop that starts with outp high and stops at a rising edge.

    settling and measured count whole cycles, so the output must cross level exactly
    2 * (settling + measured) times, alternating from a falling edge.
    """
    for name, count in (("settling", settling), ("measured", measured)):
        if int(count) != count or count < 1:
            raise MeasureError(f"the {name} cycles must be a whole number of at least 1, not {count}")
    found = edges(time, outp, level)
    expected = 2 * (settling + measured)
    if len(found) != expected:
        raise MeasureError(f"the output has {len(found)} edges, not the {expected} of "
                           f"{settling} settling and {measured} measured cycles")
    if [sense for _, sense in found] != [-1, 1] * (settling + measured):
        raise MeasureError("the output edges do not alternate from a falling one")
    return [position for position, _ in found]


def cycles(positions, settling):
    """(rising, falling) edges of the measured cycles, rising edge to rising edge.

    rising holds one edge more than falling: the first closes the settling cycles.
    """
    start = 2 * settling - 1
    if start < 1 or start >= len(positions) - 1 or (len(positions) - start) % 2 != 1:
        raise MeasureError(f"{len(positions)} edges do not hold {settling} settling cycles and whole measured ones")
    return positions[start::2], positions[start + 1::2]


def duty(rising, falling):
    """Mean high time alpha and low time beta of the cycles that the edges bound."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size != falling.size + 1 or falling.size < 1:
        raise MeasureError(f"{rising.size} rising and {falling.size} falling edges do not bound whole cycles")
    high = falling - rising[:-1]
    low = rising[1:] - falling
    if np.any(high <= 0) or np.any(low <= 0):
        raise MeasureError("the edges are not in time order")
    return float(high.mean()), float(low.mean())


def loop_hysteresis(alpha, beta, slope):
    """h_loop from the high and low times at the feedback slope I_fb / C_int.

    Exact for an ideal integrator with a steady offset current, which changes alpha and beta
    but not the window that both ramps cross.
    """
    alpha, beta, slope = number("alpha", alpha), number("beta", beta), number("slope", slope)
    if alpha <= 0 or beta <= 0 or slope <= 0:
        raise MeasureError("alpha, beta and the slope must be positive")
    return slope * alpha * beta / (alpha + beta)


def peaks(time, vd, positions, first, last):
    """Magnitudes of the turning points of vd at the edges first to last.

    positions are the edges as loop_edges gives them, so a falling edge has an even index and vd
    has its minimum there. The feedback turns at each output edge, so vd peaks there. Each peak is
    sought from halfway to the edge before to halfway to the edge after, and must lie inside that window.
    """
    time, found = scale_and_traces(time, vd=vd)
    vd = found["vd"]
    if not 1 <= first <= last <= len(positions) - 2:
        raise MeasureError(f"edges {first} to {last} need an edge on either side among {len(positions)}")
    magnitudes = []
    for index in range(first, last + 1):
        begin = (positions[index - 1] + positions[index]) / 2
        end = (positions[index] + positions[index + 1]) / 2
        inside = np.flatnonzero((time >= begin) & (time <= end))
        if inside.size < 3:
            raise MeasureError(f"vd has {inside.size} points around the edge at {positions[index]:.6g} s")
        window = vd[inside]
        turn = int(np.argmax(window) if index % 2 else np.argmin(window))
        if turn in (0, window.size - 1):
            raise MeasureError(f"vd does not turn at the edge at {positions[index]:.6g} s")
        magnitudes.append(abs(float(window[turn])))
    return magnitudes


def price(periods, points):
    """(points a pair of edges, points a microsecond of ramp) from two codes' points a cycle.

    points = edges + rate * period, with periods in seconds. The periods must differ by SPREAD.
    """
    if len(periods) != 2 or len(points) != 2:
        raise MeasureError("the price needs exactly two codes")
    pairs = sorted((number("period", period), number("points", count)) for period, count in zip(periods, points))
    (short, fewer), (long, more) = pairs
    if short <= 0:
        raise MeasureError("a period is not positive")
    if long < SPREAD * short:
        raise MeasureError(f"the periods {short:.6g} and {long:.6g} s differ by less than a factor of {SPREAD}")
    rate = (more - fewer) / (long - short)
    fixed = fewer - rate * short
    if rate <= 0:
        raise MeasureError(f"the longer period costs {more:.6g} points against {fewer:.6g}, no more")
    if fixed < 0:
        raise MeasureError(f"the edges come out at {fixed:.6g} points, below zero")
    return fixed, rate * 1e-6


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mosfets(text, cell):
    """Count of MOSFETs in subcircuit cell: x and m lines whose model is an nfet or a pfet."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if not starts:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if len(starts) > 1:
        raise MeasureError(f"the netlist defines {cell} {len(starts)} times")
    count = 0
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith(".ends"):
            break
        if words[0][0].lower() in "xm":
            positional = [word for word in words if "=" not in word]
            if len(positional) >= 2 and DEVICE.search(positional[-1]):
                count += 1
    else:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    if count == 0:
        raise MeasureError(f"subcircuit {cell} holds no MOSFET")
    return count
