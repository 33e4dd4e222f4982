import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import fake_ngspice

from lavtrimcells.measure import ngspice
from lavtrimcells.measure.modulator import (
    Cycles,
    cycles,
    edges,
    frequency,
    full_scale,
    main,
    mean_value,
    spectrum,
    staircase,
    tone_window,
)
from lavtrimcells.measure.trim import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
TONE = 1e3
DEPTH = 0.8
SLOPE = 1e6

# the architecture's table of the ideal loop with the staircase, in dB
TABLE = {250e3: 74.6, 150e3: 65.9}


def load_bench():
    spec = importlib.util.spec_from_file_location("ideal_bench", ROOT / "benches" / "ideal" / "ideal.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(rising, falling, stop, high=VDD):
    """time and voltage of an output with vertical edges 1 ps wide at the given times."""
    marks = sorted([(time, 1) for time in rising] + [(time, -1) for time in falling])
    level = 0.0 if marks[0][1] > 0 else high
    time, voltage = [0.0], [level]
    for position, sense in marks:
        time += [position - 0.5e-12, position + 0.5e-12]
        voltage += [level, high if sense > 0 else 0.0]
        level = voltage[-1]
    time.append(stop)
    voltage.append(level)
    return np.array(time), np.array(voltage)


def tone(periods, points, amplitude=DEPTH, frequency_hz=TONE):
    time = np.arange(points) * periods / frequency_hz / points
    return time, amplitude * np.sin(2 * np.pi * frequency_hz * time)


def spur(time, level_db, frequency_hz, amplitude=DEPTH):
    """A sine level_db below a tone of amplitude, at frequency_hz, with a phase of its own."""
    return amplitude * 10 ** (level_db / 20) * np.sin(2 * np.pi * frequency_hz * time + 0.7)


def combined(*levels_db):
    return -10 * math.log10(sum(10 ** (level / 10) for level in levels_db))


# event-exact ideal loop

class Schedule:
    """vin / FS: zero, +level and -level in turn, then DEPTH * sin from tone_start; integral from 0."""

    def __init__(self, plus_start, minus_start, tone_start, level):
        self.plus_start, self.minus_start, self.tone_start, self.level = plus_start, minus_start, tone_start, level
        self.omega = 2 * math.pi * TONE

    def value(self, time):
        if time < self.plus_start:
            return 0.0
        if time < self.minus_start:
            return self.level
        if time < self.tone_start:
            return -self.level
        return DEPTH * math.sin(self.omega * (time - self.tone_start))

    def integral(self, time):
        plus = min(max(time, self.plus_start), self.minus_start) - self.plus_start
        minus = min(max(time, self.minus_start), self.tone_start) - self.minus_start
        total = self.level * (plus - minus)
        if time > self.tone_start:
            total += DEPTH * (1 - math.cos(self.omega * (time - self.tone_start))) / self.omega
        return total


def next_crossing(schedule, start, vint, sign, target):
    """First time after start at which vint, moving with S * (u - sign), reaches target.

    vint moves monotonically while |u| < 1, so bisection brackets the root and Newton refines it.
    """
    origin = schedule.integral(start)

    def distance(time):
        return vint + SLOPE * (schedule.integral(time) - origin - sign * (time - start)) - target

    low, high = start, start + abs(target - vint) / (SLOPE * 0.1)
    guess = start + abs(target - vint) / SLOPE
    for _ in range(100):
        value = distance(guess)
        # 1e-11 V is 1e-17 s of the ramp, a few units of the last place of a time in ms
        if abs(value) < 1e-11 or high - low < 1e-17:
            return guess
        if (value > 0) == (sign < 0):
            high = guess
        else:
            low = guess
        rate = SLOPE * (schedule.value(guess) - sign)
        step = guess - value / rate
        guess = step if low < step < high else (low + high) / 2
    raise AssertionError(f"no crossing of {target} found after {start} s")


def ideal_loop(fc0, schedule, stop):
    """Rising and falling edges of the ideal loop, starting with outp high and vint at 0."""
    hysteresis = SLOPE / (4 * fc0)
    time, vint, sign = 0.0, 0.0, 1.0
    rising, falling = [], []
    while time < stop:
        target = -sign * hysteresis
        time = next_crossing(schedule, time, vint, sign, target)
        vint, sign = target, -sign
        (rising if sign > 0 else falling).append(time)
    return np.array(rising), np.array(falling)


# edges

def test_edges_of_an_output_that_starts_low():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    voltage = np.array([0.0, 0.0, 3.3, 3.3, 0.0, 0.0, 2.2])
    rising, falling = edges(time, voltage, 1.65)
    assert rising == pytest.approx([1.5, 5.75])
    assert falling == pytest.approx([3.5])


def test_edges_of_an_output_that_starts_high():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    voltage = np.array([3.3, 3.3, 0.0, 0.0, 3.3, 0.825])
    rising, falling = edges(time, voltage, 1.65)
    assert rising == pytest.approx([3.5])
    assert falling == pytest.approx([1.5, 4 + 1.65 / 2.475])


def test_a_point_at_the_threshold_counts_as_low():
    time = np.arange(6.0)
    rising, falling = edges(time, [0.0, 1.65, 3.3, 1.65, 0.0, 3.3], 1.65)
    assert rising == pytest.approx([1.0, 4.5])
    assert falling == pytest.approx([3.0])


@pytest.mark.parametrize("time, voltage, words", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 3.3, 0.0, 3.3], "not strictly increasing"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 3.3, 0.0, 3.3], "not strictly increasing"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 3.3, math.nan, 3.3], "not finite"),
    ([0.0, 1.0, math.nan, 3.0], [0.0, 3.3, 0.0, 3.3], "not finite"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 3.3, 0.0], "3 points against 4"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 3.3, 3.3, 3.3], "1 times, at least 3"),
    (None, [0.0, 3.3], "time is missing"),
    ([0.0, 1.0], None, "voltage is missing"),
    ([0.0, 1.0, 2.0], ["a", "b", "c"], "not a list of numbers"),
])
def test_garbled_waveforms_fail(time, voltage, words):
    with pytest.raises(MeasureError, match=words):
        edges(time, voltage, 1.65)


def test_the_least_count_of_edges_is_a_limit():
    time = np.arange(5.0)
    voltage = [0.0, 3.3, 0.0, 3.3, 3.3]
    assert len(np.concatenate(edges(time, voltage, 1.65, least=3))) == 3
    with pytest.raises(MeasureError, match="3 times, at least 4"):
        edges(time, voltage, 1.65, least=4)


# cycles

def test_alpha_is_the_high_time_and_beta_the_low_time():
    found = cycles([1.0, 5.0, 8.0], [4.0, 6.0])
    assert found.start == pytest.approx([1.0, 5.0])
    assert found.alpha == pytest.approx([3.0, 1.0])
    assert found.beta == pytest.approx([1.0, 2.0])
    assert found.value == pytest.approx([0.5, -1 / 3])
    assert found.end == pytest.approx([5.0, 8.0])


def test_falling_edges_outside_the_whole_cycles_are_dropped():
    found = cycles([1.0, 5.0], [0.5, 4.0, 6.0])
    assert found.alpha == pytest.approx([3.0])
    assert found.beta == pytest.approx([1.0])


@pytest.mark.parametrize("rising, falling, words", [
    ([1.0, 5.0, 8.0], [2.0, 3.0], "do not alternate"),
    ([1.0, 5.0, 8.0], [6.0, 7.0], "do not alternate"),
    ([1.0, 5.0, 8.0], [4.0], "do not alternate"),
    ([1.0, 5.0, 4.0], [2.0, 4.5], "not in time order"),
    ([1.0], [2.0], "rising edges has 1 points"),
])
def test_edges_that_do_not_bound_whole_cycles_fail(rising, falling, words):
    with pytest.raises(MeasureError, match=words):
        cycles(rising, falling)


def test_the_cycles_of_a_waveform_that_starts_either_way_agree():
    rising, falling = [2e-6, 6e-6, 10e-6], [5e-6, 8e-6]
    for start_high in (True, False):
        extra = [1e-6] if start_high else []
        time, voltage = square(rising, extra + falling, 12e-6)
        found = cycles(*edges(time, voltage, VDD / 2))
        assert found.alpha == pytest.approx([3e-6, 2e-6], abs=1e-15)
        assert found.beta == pytest.approx([1e-6, 2e-6], abs=1e-15)


# staircase

def test_each_value_holds_over_exactly_its_own_cycle():
    found = cycles([0.0, 4.0, 6.0], [3.0, 5.0])
    assert staircase(found, 0.0, 6.0, 3) == pytest.approx([0.5, 0.5, 0.0])
    # the middle interval straddles the rising edge at 4
    assert staircase(found, 0.0, 6.0, 2) == pytest.approx([0.5, (0.5 * 1 + 0.0 * 2) / 3])


def test_the_window_must_lie_inside_the_whole_cycles():
    found = cycles([1.0, 5.0, 8.0], [4.0, 6.0])
    assert staircase(found, 1.0, 8.0, 7).size == 7
    with pytest.raises(MeasureError, match="runs outside"):
        staircase(found, 0.999, 8.0, 7)
    with pytest.raises(MeasureError, match="runs outside"):
        staircase(found, 1.0, 8.001, 7)
    with pytest.raises(MeasureError, match="is empty"):
        staircase(found, 5.0, 5.0, 7)
    with pytest.raises(MeasureError, match="too few"):
        staircase(found, 1.0, 8.0, 1)


@pytest.mark.parametrize("periods, words", [(3, "at least 4"), (4.5, "whole number"), (-4, "at least 4")])
def test_the_tone_record_needs_four_whole_periods(periods, words):
    found = cycles(np.arange(0, 10e-3, 4e-6), np.arange(2e-6, 10e-3 - 4e-6, 4e-6))
    with pytest.raises(MeasureError, match=words):
        tone_window(found, 0.5e-3, TONE, periods, 4096)


def test_four_periods_are_enough():
    found = cycles(np.arange(0, 10e-3, 4e-6), np.arange(2e-6, 10e-3 - 4e-6, 4e-6))
    assert tone_window(found, 0.5e-3, TONE, 4, 4096) == pytest.approx(np.zeros(4096), abs=1e-9)


# spectrum

def test_harmonic_and_noise_of_known_level():
    time, samples = tone(8, 8192)
    samples = samples + spur(time, -70, 3 * TONE) + spur(time, -80, 2.5e3)
    figures = spectrum(samples, 8, TONE)
    assert figures["sndr"] == pytest.approx(combined(-70, -80), abs=0.01)
    assert figures["snr"] == pytest.approx(80, abs=0.01)
    assert figures["sfdr"] == pytest.approx(70, abs=0.01)
    assert figures["spur_hz"] == pytest.approx(3e3)


def test_a_harmonic_of_twice_the_amplitude_reads_6_db_worse():
    time, samples = tone(8, 8192)
    noise = spur(time, -90, 2.5e3)
    once = spectrum(samples + spur(time, -70, 3 * TONE) + noise, 8, TONE)
    twice = spectrum(samples + 2 * spur(time, -70, 3 * TONE) + noise, 8, TONE)
    assert once["sfdr"] - twice["sfdr"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert twice["sfdr"] == pytest.approx(70 - 6.02, abs=0.01)


def test_white_noise_of_known_power():
    periods, points = 64, 65536
    time, samples = tone(periods, points)
    # every bin of the one-sided spectrum holds 2 / points of the noise power; this puts 1e-6 of
    # the tone power into each 10 kHz of bins
    bins = 10e3 * periods / TONE
    sigma = math.sqrt(DEPTH ** 2 / 2 * 1e-6 * points / 2 / bins)
    noisy = samples + np.random.default_rng(5).normal(0, sigma, points)
    figures = spectrum(noisy, periods, TONE)

    # bins 0 to 640 less DC (2), the tone (3), and for SNR the harmonics 2 to 9 (3 each) and 10 (2)
    assert figures["sndr"] == pytest.approx(60 - 10 * math.log10((641 - 5) / bins), abs=0.2)
    assert figures["snr"] == pytest.approx(60 - 10 * math.log10((641 - 5 - 26) / bins), abs=0.2)


def test_dc_is_left_out():
    time, samples = tone(8, 8192)
    samples = samples + spur(time, -80, 2.5e3)
    assert spectrum(samples + 0.3, 8, TONE)["sndr"] == pytest.approx(80, abs=0.01)


def test_harmonics_count_for_sndr_and_not_for_snr():
    time, samples = tone(8, 8192)
    samples = samples + spur(time, -60, 2 * TONE) + spur(time, -65, 9 * TONE) + spur(time, -90, 4.5e3)
    figures = spectrum(samples, 8, TONE)
    assert figures["sndr"] == pytest.approx(combined(-60, -65, -90), abs=0.01)
    assert figures["snr"] == pytest.approx(90, abs=0.01)


@pytest.mark.parametrize("where, counts", [(9.9e3, True), (10.1e3, False)])
def test_band_edge(where, counts):
    periods = 40
    time, samples = tone(periods, 40960)
    samples = samples + spur(time, -90, 4.5e3) + spur(time, -60, where)
    figures = spectrum(samples, periods, TONE)
    assert figures["sndr"] == pytest.approx(combined(-60, -90) if counts else 90, abs=0.01)
    assert figures["sfdr"] == pytest.approx(60 if counts else 90, abs=0.01)


@pytest.mark.parametrize("first, second", [(-70, -75), (-75, -70)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    time, samples = tone(8, 8192)
    samples = samples + spur(time, first, 2.5e3) + spur(time, second, 6.5e3)
    figures = spectrum(samples, 8, TONE)
    assert figures["sfdr"] == pytest.approx(70, abs=0.01)
    assert figures["spur_hz"] == pytest.approx(2.5e3 if first > second else 6.5e3)


def test_the_spur_may_be_larger_than_the_tone():
    time, samples = tone(8, 8192, amplitude=0.01)
    samples = samples + spur(time, 0, 2.5e3)
    assert spectrum(samples, 8, TONE)["sfdr"] == pytest.approx(20 * math.log10(0.01 / DEPTH), abs=0.01)


@pytest.mark.parametrize("periods, points, frequency_hz, words", [
    (8, 8192, 20e3, "does not lie inside the band"),
    (8, 8192, 9.9e3, "does not lie inside the band"),
    (8, 128, TONE, "do not reach the band edge"),
    (3, 8192, TONE, "at least 4"),
])
def test_records_that_cannot_give_the_figures_fail(periods, points, frequency_hz, words):
    time, samples = tone(periods, points, frequency_hz=frequency_hz)
    with pytest.raises(MeasureError, match=words):
        spectrum(samples + spur(time, -80, 2.5e3), periods, frequency_hz)


def test_a_record_without_a_tone_fails():
    with pytest.raises(MeasureError, match="no tone"):
        spectrum(np.zeros(8192), 8, TONE)


# full scale, means and cycle frequency

def test_full_scale_from_the_two_means():
    assert full_scale(0.05, 1 / 3, -1 / 3) == pytest.approx(0.15)
    assert full_scale(0.05, 0.4, -0.2) == pytest.approx(1 / 6)


@pytest.mark.parametrize("plus, minus, words", [(-1 / 3, 1 / 3, "not above"), (0.2, 0.2, "not above")])
def test_means_in_the_wrong_order_or_equal_fail(plus, minus, words):
    with pytest.raises(MeasureError, match=words):
        full_scale(0.05, plus, minus)


def test_a_dc_level_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        full_scale(0.0, 1 / 3, -1 / 3)


def test_means_and_frequency_use_whole_cycles_inside_the_window():
    found = Cycles(np.array([0.0, 4.0, 6.0]), np.array([3.0, 1.0, 1.5]), np.array([1.0, 1.0, 0.5]))
    assert mean_value(found, 0.0, 6.0) == pytest.approx((2.0 + 0.0) / 6)
    assert mean_value(found, 3.9, 8.0) == pytest.approx((0.0 + 1.0) / 4)
    assert frequency(found, 0.0, 8.0) == pytest.approx(3 / 8)
    with pytest.raises(MeasureError, match="no whole cycle"):
        mean_value(found, 0.5, 5.9)


# the ideal loop, event-exact

@pytest.mark.parametrize("fc0", sorted(TABLE))
def test_event_exact_loop_gives_the_table(fc0):
    schedule = Schedule(60e-6, 120e-6, 180e-6, 1 / 3)
    found = cycles(*ideal_loop(fc0, schedule, 180e-6 + 0.5e-3 + 4e-3 + 40e-6))
    figures = spectrum(tone_window(found, 680e-6, TONE, 4, 4096), 4, TONE)
    assert figures["sndr"] == pytest.approx(TABLE[fc0], abs=1.0)
    assert frequency(found, 20e-6, 60e-6) == pytest.approx(fc0, rel=1e-9)
    assert full_scale(0.05, mean_value(found, 80e-6, 120e-6), mean_value(found, 140e-6, 180e-6)) == pytest.approx(0.15)


# the command

@pytest.fixture(scope="module")
def ideal_file(tmp_path_factory):
    """A wrdata file of the event-exact loop at 250 kHz with the bench's schedule."""
    schedule = Schedule(60e-6, 120e-6, 180e-6, 1 / 3)
    rising, falling = ideal_loop(250e3, schedule, 180e-6 + 0.5e-3 + 4e-3 + 40e-6)
    time, voltage = square(rising, falling, max(rising[-1], falling[-1]) + 1e-6)
    path = tmp_path_factory.mktemp("command") / "ideal.dat"
    lines = ["time v(outp)"] + [f"{moment:.15e} {value:.6e}" for moment, value in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")
    return path


def command(path):
    return [str(path), "--threshold", "1.65", "--tone", "1000", "--settle", "680e-6", "--periods", "4",
            "--points", "4096", "--level", "0.05", "--zero", "20e-6", "60e-6", "--plus", "80e-6", "120e-6",
            "--minus", "140e-6", "180e-6"]


def test_command_prints_the_figures(ideal_file, capsys):
    assert main(command(ideal_file)) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert list(figures) == ["sndr_tran_db", "snr_db", "sfdr_db", "fc_khz", "fs_mv"]
    assert figures["sndr_tran_db"] == pytest.approx(TABLE[250e3], abs=1.0)
    assert figures["fc_khz"] == pytest.approx(250, rel=1e-6)
    assert figures["fs_mv"] == pytest.approx(150, rel=1e-6)


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("", "is empty"),
    ("time v(outp)\n0 0\n1e-6 oops\n", "is not numbers"),
    ("time v(outn)\n0 0\n1e-6 3.3\n", "has the columns time v\\(outn\\)"),
    ("time v(outp)\n0 0\n1e-6 3.3 1\n", "has 3 values"),
    ("time v(outp)\n0 0\n1e-6 3.3\n", "1 times, at least 3"),
    ("time v(outp)\n0 0\n2e-6 3.3\n1e-6 0\n3e-6 3.3\n", "not strictly increasing"),
])
def test_command_fails_on_a_missing_empty_or_garbled_file(tmp_path, capsys, text, words):
    path = tmp_path / "run.dat"
    if text is not None:
        path.write_text(text)
    assert main(command(path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(words, captured.err)


def test_command_fails_when_the_record_runs_past_the_file(ideal_file, capsys):
    arguments = command(ideal_file)
    arguments[arguments.index("--periods") + 1] = "40"
    assert main(arguments) == 1
    assert "runs outside the whole cycles" in capsys.readouterr().err


# the ideal loop in ngspice

@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory, ngspice_installed):
    bench = load_bench()
    folder = tmp_path_factory.mktemp("ideal")
    return bench, folder, {fc0: bench.run(folder, fc0) for fc0 in sorted(TABLE)}


@pytest.mark.parametrize("fc0", sorted(TABLE))
def test_ngspice_ideal_loop_gives_the_table(ideal_runs, fc0):
    bench, folder, runs = ideal_runs
    figures = runs[fc0]
    assert figures["sndr_tran_db"] == pytest.approx(TABLE[fc0], abs=1.0)
    assert figures["fc_khz"] == pytest.approx(fc0 / 1e3, rel=1e-3)
    assert figures["fs_mv"] == pytest.approx(150, rel=1e-3)


@pytest.mark.parametrize("fc0", sorted(TABLE))
def test_ngspice_edges_follow_the_event_exact_loop(ideal_runs, fc0):
    """Each interval between output edges against the exact one that starts at the earlier edge.

    The bench's hysteresis lets q cross zero 100 ps * ln 2 after vint crosses a trip point, and vint
    runs on for that long in its old direction, so the exact interval takes both in.
    """
    bench, folder, runs = ideal_runs
    path = folder / f"ideal_{fc0 / 1e3:g}k.dat"
    columns = ngspice.read_columns(path.read_text(), ["time", "v(outp)"], path.name)
    rising, falling = edges(columns["time"], columns["v(outp)"], VDD / 2)
    schedule = Schedule(bench.PLUS_START, bench.MINUS_START, bench.TONE_START, bench.LEVEL / 0.15)
    hysteresis = SLOPE / (4 * fc0)
    delay = 100e-12 * math.log(2)
    marks = sorted([(time, 1.0) for time in rising] + [(time, -1.0) for time in falling])
    errors = []
    for (start, sign), (end, _) in zip(marks, marks[1:]):
        if start < bench.TONE_START + 10e-6:
            continue
        vint = sign * hysteresis + SLOPE * (schedule.integral(start) - schedule.integral(start - delay) + sign * delay)
        errors.append(end - delay - next_crossing(schedule, start, vint, sign, -sign * hysteresis))
    errors = np.array(errors)
    assert errors.size > 500
    assert np.sqrt(np.mean(errors ** 2)) < 10e-12
    assert np.max(np.abs(errors)) < 200e-12


@pytest.mark.parametrize("script, words", [
    ("exit 0\n", "wrote no"),
    ("echo 'Error: no such vector v(outp)'\nexit 0\n", "ngspice failed"),
    ("exit 1\n", "ngspice failed"),
])
def test_bench_fails_when_ngspice_fails(tmp_path, monkeypatch, script, words):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    bench = load_bench()
    with pytest.raises(bench.BenchError, match=words):
        bench.run(tmp_path / "run", 250e3)


def test_bench_fails_on_a_garbled_output(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "printf 'time v(outp)\\n0 0\\n1e-6 x\\n' > ideal_250k.dat\n"))
    with pytest.raises(MeasureError, match="line 3 is not numbers"):
        load_bench().run(tmp_path / "run", 250e3)
