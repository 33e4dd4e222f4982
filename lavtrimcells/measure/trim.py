import math

import numpy as np


class MeasureError(ValueError):
    pass


def trace(name, values, length=None, least=2):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not one-dimensional")
    if array.size < least:
        raise MeasureError(f"{name} has {array.size} points, at least {least} are needed")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} points against {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def number(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def scale_and_traces(scale, **traces):
    scale = trace("scale", scale)
    if np.any(np.diff(scale) <= 0):
        raise MeasureError("scale is not strictly increasing")
    return scale, {name: trace(name, values, scale.size) for name, values in traces.items()}


def edges(scale, signal, level):
    """(position, sense) of every crossing of level, sense +1 rising and -1 falling."""
    scale, found = scale_and_traces(scale, signal=signal)
    signal = found["signal"]
    level = number("level", level)
    high = signal > level
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        before, after = signal[index], signal[index + 1]
        fraction = (level - before) / (after - before)
        position = scale[index] + fraction * (scale[index + 1] - scale[index])
        found.append((float(position), 1 if after > before else -1))
    return found


def value_at(scale, signal, position):
    return float(np.interp(position, scale, signal))


def mean_over(scale, signal, start, end):
    """Mean of signal between start and end on its scale, by the trapezoidal rule."""
    scale, found = scale_and_traces(scale, signal=signal)
    start, end = number("start", start), number("end", end)
    if not scale[0] <= start < end <= scale[-1]:
        raise MeasureError(f"the window {start:.6g} to {end:.6g} is not inside the trace")
    inner = (scale > start) & (scale < end)
    points = np.concatenate(([start], scale[inner], [end]))
    values = np.interp(points, scale, found["signal"])
    return float(((values[1:] + values[:-1]) / 2 * np.diff(points)).sum() / (end - start))


def peak_index(signal):
    """Index of the turning point of a trace that rises and then falls."""
    top = int(np.argmax(signal))
    if top == 0 or top == signal.size - 1:
        raise MeasureError("the ramp does not rise and then fall")
    if np.any(np.diff(signal[: top + 1]) < 0) or np.any(np.diff(signal[top:]) > 0):
        raise MeasureError("the ramp is not monotonic on each side of its turning point")
    return top


def trip_point(scale, vin, vout, level, rising):
    """The input where the output crosses level, in a sweep whose input only rises (or only falls).

    scale is the sweep's own axis: time of a transient, or the index of a dc sweep.
    The output must start on the near side of level and cross it exactly once.
    """
    scale, found = scale_and_traces(scale, vin=vin, vout=vout)
    vin, vout = found["vin"], found["vout"]
    level = number("level", level)
    steps = np.diff(vin)
    if np.any(steps < 0) if rising else np.any(steps > 0):
        raise MeasureError(f"the sweep input does not only {'rise' if rising else 'fall'}")
    if (vout[0] > level) == rising:
        raise MeasureError(f"the output starts {'above' if rising else 'below'} the threshold")
    crossings = edges(scale, vout, level)
    if not crossings:
        raise MeasureError("the output never crosses the threshold")
    if len(crossings) > 1:
        raise MeasureError(f"the output crosses the threshold {len(crossings)} times, once is expected")
    return value_at(scale, vin, crossings[0][0])


def static_lag(fast, slow, fast_rate, slow_rate, exponent=2 / 3):
    """Lag of the slow crossing behind the static trip point, from one trip crossed at two rates.

    fast and slow are crossings measured along the sweep direction. The lag of a slow passage
    through a fold grows as the rate to the power exponent.
    """
    fast, slow = number("fast crossing", fast), number("slow crossing", slow)
    fast_rate, slow_rate = number("fast rate", fast_rate), number("slow rate", slow_rate)
    if not fast_rate > slow_rate > 0:
        raise MeasureError("the fast rate must exceed the slow rate, and both be positive")
    return (fast - slow) / ((fast_rate / slow_rate) ** exponent - 1)


def lag_ratio(coarse, medium, fine):
    """Lag of the medium crossing behind the fine one, as a share of the coarse-to-medium gap.

    All three are crossings of one trip point, measured along the sweep direction.
    """
    coarse, medium, fine = number("coarse crossing", coarse), number("medium crossing", medium), number("fine crossing", fine)
    if not coarse > medium:
        raise MeasureError(f"the coarse crossing {coarse:.6g} is not later than the medium one {medium:.6g}")
    return (medium - fine) / (coarse - medium)


def lag_corrected(coarse, medium, ratio):
    """The fine crossing that a coarse and a medium crossing imply, given the lag ratio of nearby codes."""
    coarse, medium, ratio = number("coarse crossing", coarse), number("medium crossing", medium), number("lag ratio", ratio)
    if not coarse > medium:
        raise MeasureError(f"the coarse crossing {coarse:.6g} is not later than the medium one {medium:.6g}")
    if ratio < 0:
        raise MeasureError(f"the lag ratio {ratio:.6g} is negative")
    return medium - ratio * (coarse - medium)


def spline(knots, values, points):
    """Natural cubic spline through (knots, values), evaluated at points inside the knots."""
    knots = trace("knots", knots, least=2)
    values = trace("values", values, knots.size, least=2)
    points = trace("points", np.atleast_1d(points), least=1)
    widths = np.diff(knots)
    if np.any(widths <= 0):
        raise MeasureError("knots are not strictly increasing")
    if points.min() < knots[0] or points.max() > knots[-1]:
        raise MeasureError(f"a point lies outside the knots {knots[0]:.6g} to {knots[-1]:.6g}")

    # second-derivative halves c of each knot, zero at both ends
    size = knots.size
    matrix = np.eye(size)
    right = np.zeros(size)
    slopes = np.diff(values) / widths
    for index in range(1, size - 1):
        matrix[index, index - 1: index + 2] = widths[index - 1], 2 * (widths[index - 1] + widths[index]), widths[index]
        right[index] = 3 * (slopes[index] - slopes[index - 1])
    curvature = np.linalg.solve(matrix, right)

    index = np.clip(np.searchsorted(knots, points) - 1, 0, size - 2)
    offset = points - knots[index]
    linear = slopes[index] - widths[index] * (2 * curvature[index] + curvature[index + 1]) / 3
    cubic = (curvature[index + 1] - curvature[index]) / (3 * widths[index])
    return values[index] + offset * (linear + offset * (curvature[index] + offset * cubic))


def hysteresis(upper, lower, tolerance):
    """(h, asymmetry) from two trip points. Trip points closer than tolerance coincide, and h is 0."""
    upper, lower = number("upper trip point", upper), number("lower trip point", lower)
    tolerance = number("tolerance", tolerance)
    if tolerance < 0:
        raise MeasureError("tolerance is negative")
    asymmetry = (upper + lower) / 2
    if abs(upper - lower) <= tolerance:
        return 0.0, asymmetry
    if upper < lower:
        raise MeasureError(f"the upper trip point {upper:.6g} is below the lower one {lower:.6g}")
    return (upper - lower) / 2, asymmetry


def ramp_response(time, vin, vout, level, upper, lower):
    """Overshoot and delay of a ramp that rises through upper and falls through lower.

    Returns a dict: overshoot_up, overshoot_down, delay_up, delay_down, and overshoot and delay,
    each the greater of its two directions.
    """
    time, found = scale_and_traces(time, vin=vin, vout=vout)
    vin, vout = found["vin"], found["vout"]
    upper, lower = number("upper trip point", upper), number("lower trip point", lower)
    top = peak_index(vin)
    turn = time[top]

    crossings = edges(time, vout, level)
    rising = [position for position, sense in crossings if sense > 0]
    falling = [position for position, sense in crossings if sense < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"the output has {len(rising)} rising and {len(falling)} falling edges, one of each is expected")
    if not rising[0] <= turn <= falling[0]:
        raise MeasureError("an output edge is on the wrong side of the ramp's turning point")

    input_up = [position for position, sense in edges(time[: top + 1], vin[: top + 1], upper) if sense > 0]
    input_down = [position for position, sense in edges(time[top:], vin[top:], lower) if sense < 0]
    if not input_up:
        raise MeasureError("the ramp never rises through the upper trip point")
    if not input_down:
        raise MeasureError("the ramp never falls through the lower trip point")

    result = {
        "overshoot_up": value_at(time, vin, rising[0]) - upper,
        "overshoot_down": lower - value_at(time, vin, falling[0]),
        "delay_up": rising[0] - input_up[0],
        "delay_down": falling[0] - input_down[0],
    }
    result["overshoot"] = max(result["overshoot_up"], result["overshoot_down"])
    result["delay"] = max(result["delay_up"], result["delay_down"])
    return result


def nearest_code(codes, values, target):
    """The code whose value is nearest target. A tie goes to the lower code."""
    codes = [int(code) for code in codes]
    if not codes:
        raise MeasureError("there is no code to choose from")
    values = trace("values", values, len(codes), least=1)
    if len(set(codes)) != len(codes):
        raise MeasureError("a code is listed twice")
    target = number("target", target)
    distances = np.abs(values - target)
    return min(zip(distances, codes))[1]


def bit_weights(h, bits):
    """The rise of h over code 0 with each bit set alone, bit 0 first; h maps a code to its hysteresis."""
    missing = [code for code in [0] + [2 ** bit for bit in range(bits)] if code not in h]
    if missing:
        raise MeasureError(f"h is missing at code {' '.join(map(str, missing))}")
    base = number("h at code 0", h[0])
    return [number(f"h at code {2 ** bit}", h[2 ** bit]) - base for bit in range(bits)]


def weight_ratios(weights):
    """Each bit's weight over the weight of the bit below; a weight that is not positive has no ratio."""
    weights = trace("bit weights", weights, least=2)
    for bit, weight in enumerate(weights[:-1]):
        if weight <= 0:
            raise MeasureError(f"bit {bit} adds {weight:.6g} to h, so the bit above has no weight ratio")
    return [float(weights[bit + 1] / weights[bit]) for bit in range(weights.size - 1)]


def mean_step(h, codes):
    """Mean step of h from the first to the last of consecutive codes, as the near codes of a target."""
    codes = sorted(int(code) for code in codes)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"codes {codes} are not two or more consecutive codes")
    missing = [code for code in codes if code not in h]
    if missing:
        raise MeasureError(f"h is missing at code {' '.join(map(str, missing))}")
    return (number(f"h at code {codes[-1]}", h[codes[-1]]) - number(f"h at code {codes[0]}", h[codes[0]])) / (codes[-1] - codes[0])


def superposed(h, bits, codes):
    """h at codes from code 0 and the bit weights, as if each set bit added its own weight.

    The curvature of h over the code makes this a little high between the powers of two; it only
    places the codes that are then crossed.
    """
    weights = bit_weights(h, bits)
    base = number("h at code 0", h[0])
    return {code: base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes}
