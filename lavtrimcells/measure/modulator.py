import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import trim
from .ngspice import read_columns
from .trim import MeasureError, number, trace

BAND = 10e3
# a coherent tone under a Hann window lies in its own bin and one bin either side
LOBE = 1
# DC leaks into bins 0 and 1
DC_BINS = 2
# with fewer periods the lobes of the harmonics cover every bin and SNR has no noise left
LEAST_PERIODS = 4
LEAST_EDGES = 3


@dataclass(frozen=True)
class Cycles:
    """Cycles of the output from one rising edge to the next.

    alpha is the time that the output is high, while the feedback pulls vint down, and beta the
    time that it is low. A positive input lengthens alpha.
    """

    start: np.ndarray
    alpha: np.ndarray
    beta: np.ndarray

    @property
    def end(self):
        return self.start + self.alpha + self.beta

    @property
    def value(self):
        """(alpha - beta) / (alpha + beta), the mean of vin / FS over the cycle."""
        return (self.alpha - self.beta) / (self.alpha + self.beta)


def edges(time, voltage, threshold, least=LEAST_EDGES):
    """(rising, falling) times where voltage crosses threshold, interpolated linearly.

    A point exactly at threshold counts as low. The output may start high or low.
    """
    time = trace("time", time)
    voltage = trace("voltage", voltage, time.size)
    threshold = number("threshold", threshold)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    crossings = trim.edges(time, voltage, threshold)
    if len(crossings) < least:
        raise MeasureError(f"the output crosses {threshold:.6g} V {len(crossings)} times, at least {least} are needed")
    rising = np.array([position for position, sense in crossings if sense > 0])
    falling = np.array([position for position, sense in crossings if sense < 0])
    return rising, falling


def cycles(rising, falling):
    """Cycles between consecutive rising edges, each with the one falling edge between them."""
    rising = trace("rising edges", rising, least=2)
    falling = trace("falling edges", falling, least=1)
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise MeasureError("the edges are not in time order")

    # falling edges before the first rising edge or after the last belong to no whole cycle
    inside = falling[(falling > rising[0]) & (falling < rising[-1])]
    if inside.size != rising.size - 1 or np.any(np.searchsorted(rising, inside) != np.arange(1, rising.size)):
        raise MeasureError("rising and falling edges do not alternate")
    return Cycles(rising[:-1], inside - rising[:-1], rising[1:] - inside)


def staircase(found, start, stop, points):
    """The staircase over points uniform intervals from start to stop, each value its mean over one interval.

    Each cycle's value holds from its rising edge up to the next one. The mean over an interval is
    exact, because sampling the staircase at points would fold its steps at the cycle frequency
    into the band.
    """
    start, stop = number("start", start), number("stop", stop)
    points = int(points)
    if points < 2:
        raise MeasureError(f"{points} points are too few")
    if not start < stop:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is empty")
    if start < found.start[0] or stop > found.end[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s runs outside the whole cycles, "
                           f"{found.start[0]:.6g} to {found.end[-1]:.6g} s")

    # integral of the staircase from the first rising edge, at each interval bound
    area = np.concatenate(([0.0], np.cumsum(found.alpha - found.beta)))
    bounds = start + (stop - start) * np.arange(points + 1) / points
    index = np.clip(np.searchsorted(found.start, bounds, side="right") - 1, 0, found.start.size - 1)
    integral = area[index] + found.value[index] * (bounds - found.start[index])
    return np.diff(integral) / np.diff(bounds)


def tone_window(found, settle, tone, periods, points):
    """The staircase over periods whole tone periods from settle, at points samples."""
    settle, tone = number("settle time", settle), number("tone frequency", tone)
    if tone <= 0:
        raise MeasureError(f"the tone frequency {tone:.6g} Hz is not positive")
    if int(periods) != periods or periods < LEAST_PERIODS:
        raise MeasureError(f"the tone periods must be a whole number of at least {LEAST_PERIODS}, not {periods}")
    return staircase(found, settle, settle + int(periods) / tone, points)


def spectrum(samples, periods, tone, band=BAND):
    """{sndr, snr, sfdr, spur_hz} of a record of whole tone periods under a Hann window, in dB and Hz.

    The tone is three bins, its own and one either side, and bins 0 and 1 are DC. Noise and
    distortion are the other bins whose centre lies at or below band, so a spur counts only with
    the bins of its lobe that are inside. SNR leaves out the three bins of each harmonic as well.
    The largest spur is the greatest noise and distortion bin together with its neighbours among them.
    """
    samples = trace("samples", samples, least=4)
    tone, band = number("tone frequency", tone), number("band", band)
    if int(periods) != periods or periods < LEAST_PERIODS:
        raise MeasureError(f"the tone periods must be a whole number of at least {LEAST_PERIODS}, not {periods}")
    periods = int(periods)
    resolution = tone / periods
    edge = int(math.floor(band / resolution * (1 + 1e-9)))
    if edge < periods + LOBE:
        raise MeasureError(f"the tone at {tone:.6g} Hz does not lie inside the band of {band:.6g} Hz")
    if edge >= samples.size // 2:
        raise MeasureError(f"{samples.size} samples over {periods / tone:.6g} s do not reach the band edge {band:.6g} Hz")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples.size) / samples.size)
    power = np.abs(np.fft.rfft(samples * window))[: edge + 1] ** 2
    bins = np.arange(edge + 1)
    signal = np.abs(bins - periods) <= LOBE
    rest = (bins >= DC_BINS) & ~signal
    harmonic = np.zeros_like(rest)
    for order in range(2, edge // periods + 2):
        harmonic |= np.abs(bins - order * periods) <= LOBE
    noise = rest & ~harmonic

    tone_power = power[signal].sum()
    if tone_power <= 0:
        raise MeasureError("the record holds no tone")
    figures = {}
    for name, mask in (("sndr", rest), ("snr", noise)):
        total = power[mask].sum()
        if total <= 0:
            raise MeasureError(f"the band holds no noise for {name.upper()}")
        figures[name] = 10 * math.log10(tone_power / total)

    largest = int(np.flatnonzero(rest)[np.argmax(power[rest])])
    neighbours = (np.abs(bins - largest) <= LOBE) & rest
    figures["sfdr"] = 10 * math.log10(tone_power / power[neighbours].sum())
    figures["spur_hz"] = largest * resolution
    return figures


def window_cycles(found, start, stop):
    """The cycles that lie whole inside start to stop."""
    start, stop = number("start", start), number("stop", stop)
    inside = (found.start >= start) & (found.end <= stop)
    if not np.any(inside):
        raise MeasureError(f"no whole cycle lies between {start:.6g} and {stop:.6g} s")
    return Cycles(found.start[inside], found.alpha[inside], found.beta[inside])


def mean_value(found, start, stop):
    """Mean of the staircase over the whole cycles from start to stop, weighted by their length."""
    chosen = window_cycles(found, start, stop)
    return float((chosen.alpha - chosen.beta).sum() / (chosen.alpha + chosen.beta).sum())


def frequency(found, start, stop):
    """Mean cycle frequency over the whole cycles from start to stop."""
    chosen = window_cycles(found, start, stop)
    return float(chosen.start.size / (chosen.alpha + chosen.beta).sum())


def full_scale(level, plus, minus):
    """FS from the staircase means at a DC input of +level and -level."""
    level, plus, minus = number("DC level", level), number("mean at +level", plus), number("mean at -level", minus)
    if level <= 0:
        raise MeasureError(f"the DC level {level:.6g} is not positive")
    if not plus > minus:
        raise MeasureError(f"the mean at +level {plus:.6g} is not above the mean at -level {minus:.6g}")
    return 2 * level / (plus - minus)


def measure(time, voltage, threshold, tone, settle, periods, points, level, zero, plus, minus):
    """The figures of one transient of a modulator, each window given as (start, stop) in s."""
    found = cycles(*edges(time, voltage, threshold))
    figures = spectrum(tone_window(found, settle, tone, periods, points), periods, tone)
    return {
        "sndr_tran_db": figures["sndr"],
        "snr_db": figures["snr"],
        "sfdr_db": figures["sfdr"],
        "fc_khz": frequency(found, *zero) * 1e-3,
        "fs_mv": full_scale(level, mean_value(found, *plus), mean_value(found, *minus)) * 1e3,
    }


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m lavtrimcells.measure.modulator",
        description="SNDR, SNR, SFDR, zero-input cycle frequency and full scale from a wrdata file of a modulator's output.")
    parser.add_argument("file", type=Path, help="wrdata output written with wr_vecnames and wr_singlescale")
    parser.add_argument("--column", default="v(outp)", help="the output's column (v(outp))")
    parser.add_argument("--threshold", type=float, required=True, help="edge level in V, vdd/2")
    parser.add_argument("--tone", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--settle", type=float, required=True, help="start of the tone record in s")
    parser.add_argument("--periods", type=int, required=True, help="tone periods in the record")
    parser.add_argument("--points", type=int, required=True, help="samples in the record")
    parser.add_argument("--level", type=float, required=True, help="DC input of the full-scale windows in V")
    for name, words in (("zero", "zero input"), ("plus", "DC input +level"), ("minus", "DC input -level")):
        parser.add_argument(f"--{name}", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                            help=f"window of {words} in s")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        text = options.file.read_text()
    except OSError as error:
        print(f"cannot read {options.file}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        columns = read_columns(text, ["time", options.column], str(options.file))
        figures = measure(columns["time"], columns[options.column], options.threshold, options.tone, options.settle,
                          options.periods, options.points, options.level, options.zero, options.plus, options.minus)
    except MeasureError as error:
        print(f"{options.file}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
