import csv
import math
import re

from .trim import MeasureError, number

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# the model holds when it gives the bench's h within this share
TOLERANCE = 0.15


def printed(text, names):
    """{name: value} of the named figures in printed "name = value" lines.

    A name that no line gives, a value that is not a number, or a name printed twice with two
    different values raises MeasureError.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), number(match.group(1), match.group(2))
        if name in found and found[name] != value:
            raise MeasureError(f"{name} is printed twice, as {found[name]:.6g} and {value:.6g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line gives {' '.join(missing)}")
    return found


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise MeasureError(f"{name} is {value:.6g}, not positive")
    return value


def first_factor(tail, ucox, ratio):
    """2 sqrt(I_tail / (uCox (W/L)q)) in V, from A, A/V2 and the W/L of one side of the pair."""
    return 2 * math.sqrt(positive("tail current", tail) / (positive("uCox", ucox) * positive("(W/L)q", ratio)))


def square_law(delta, tail, ucox, ratio, gain):
    """Input-referred h in V of a cross-coupled stage behind a preamplifier of gain gain.

    delta below 1 gives the stage no hysteresis, which the currents of a latch before its trip
    point cannot give, so it raises.
    """
    delta = number("delta", delta)
    if delta < 1:
        raise MeasureError(f"delta {delta:.6g} is below 1")
    root = math.sqrt(delta)
    return first_factor(tail, ucox, ratio) * (root - 1) / (root + 1) / positive("preamplifier gain", gain)


def drawn_delta(code, cross, diode, weights):
    """(W/L)cc / (W/L)dc of a code: cross and diode in fingers, weights[bit] the fingers that bit adds."""
    if code < 0 or code >= 2 ** len(weights):
        raise MeasureError(f"code {code} is outside 0 to {2 ** len(weights) - 1}")
    added = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    return (positive("cross fingers", cross) + added) / positive("diode fingers", diode)


def figure_names(code):
    """The currents of one code that the trip bench prints."""
    return [f"cross_a_code{code}_ua", f"diode_b_code{code}_ua", f"pair_a_code{code}_ua", f"pair_b_code{code}_ua"]


def model(text, code, tail, ratio):
    """delta, I1/I2 and the model's h in V at a code, from the printed output of a trip bench run.

    delta is the current of the cross-coupled fingers of side a over that of the diode of side b,
    with the input just inside the upper trip point.
    """
    figures = printed(text, figure_names(code) + ["preamp_gain", "ucox_ua_v2"])
    delta = positive("cross-coupled current", figures[f"cross_a_code{code}_ua"]) / positive(
        "diode current", figures[f"diode_b_code{code}_ua"])
    pair = positive("pair current a", figures[f"pair_a_code{code}_ua"]) / positive(
        "pair current b", figures[f"pair_b_code{code}_ua"])
    h = square_law(delta, tail, figures["ucox_ua_v2"] * 1e-6, ratio, figures["preamp_gain"])
    return {"delta": delta, "pair_ratio": pair, "h": h}


def bench_h(text, code, corner="tt"):
    """h in V of a code at a corner from the datasheet's h table (comparator_h.csv)."""
    rows = csv.DictReader(line for line in text.splitlines() if line.strip() and not line.startswith("#"))
    column = f"h_{corner}_mv"
    if rows.fieldnames is None or "code" not in rows.fieldnames or column not in rows.fieldnames:
        raise MeasureError(f"the h table has no columns code and {column}")
    values = [row[column] for row in rows if row["code"] == str(code)]
    if len(values) != 1:
        raise MeasureError(f"the h table has {len(values)} rows of code {code}, not one")
    return positive(f"h of code {code}", values[0]) * 1e-3


def check(model_h, bench, tolerance=TOLERANCE):
    """model_h / bench, the bench's h, which must lie within tolerance of 1."""
    ratio = positive("model h", model_h) / positive("bench h", bench)
    if abs(ratio - 1) > tolerance:
        raise MeasureError(f"the model gives {ratio:.3f} times the bench's h, beyond {tolerance:.0%}")
    return ratio
