import csv
import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from conftest import fake_ngspice

from lavtrimcells.measure import ngspice
from lavtrimcells.measure.trim import (
    MeasureError,
    edges,
    hysteresis,
    lag_corrected,
    lag_ratio,
    mean_over,
    nearest_code,
    ramp_response,
    spline,
    static_lag,
    trip_point,
)

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
LEVEL = VDD / 2


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def comparator(vin, trip, rising=True):
    """Output of an ideal comparator that switches once, at trip, along a one-way sweep."""
    vin = np.asarray(vin)
    beyond = vin >= trip if rising else vin <= trip
    switched = np.maximum.accumulate(beyond)
    return np.where(switched, VDD, 0.0) if rising else np.where(switched, 0.0, VDD)


# edges

def test_edge_is_interpolated_linearly():
    found = edges([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 2.0, 2.0], 0.5)
    assert found == [(1.25, 1)]


def test_edges_give_both_senses():
    found = edges([0, 1, 2, 3], [0.0, 3.0, 3.0, 0.0], 1.5)
    assert [sense for _, sense in found] == [1, -1]


# trip points of a sweep

def test_rising_trip_point():
    vin = np.linspace(-5e-3, 5e-3, 101)
    vout = comparator(vin, 1.23e-3)
    assert trip_point(np.arange(vin.size), vin, vout, LEVEL, True) == pytest.approx(1.25e-3, abs=0.1e-3)


def test_falling_trip_point():
    vin = np.linspace(5e-3, -5e-3, 101)
    vout = comparator(vin, -1.23e-3, rising=False)
    assert trip_point(np.arange(vin.size), vin, vout, LEVEL, False) == pytest.approx(-1.25e-3, abs=0.1e-3)


def test_trip_point_on_a_time_scale_uses_the_input_at_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    vin = np.array([0.0, 1e-3, 2e-3, 3e-3])
    vout = np.array([0.0, 0.0, VDD, VDD])
    assert trip_point(time, vin, vout, LEVEL, True) == pytest.approx(1.5e-3)


def test_trip_point_just_inside_the_sweep():
    vin = np.linspace(0.0, 1e-3, 11)
    vout = np.zeros(11)
    vout[-1] = VDD
    assert trip_point(np.arange(11), vin, vout, LEVEL, True) == pytest.approx(0.95e-3)


def test_trip_point_just_outside_the_sweep_fails():
    vin = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasureError, match="never crosses"):
        trip_point(np.arange(11), vin, np.zeros(11), LEVEL, True)


def test_output_already_switched_at_the_start_fails():
    vin = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasureError, match="starts above"):
        trip_point(np.arange(11), vin, np.full(11, VDD), LEVEL, True)
    with pytest.raises(MeasureError, match="starts below"):
        trip_point(np.arange(11), vin[::-1], np.zeros(11), LEVEL, False)


def test_falling_trip_point_of_a_rising_sweep_fails():
    vin = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(MeasureError, match="does not only fall"):
        trip_point(np.arange(11), vin, comparator(vin, 0.5e-3), LEVEL, False)


def test_output_that_chatters_fails():
    vin = np.linspace(0.0, 1e-3, 6)
    vout = np.array([0.0, VDD, 0.0, VDD, VDD, VDD])
    with pytest.raises(MeasureError, match="3 times"):
        trip_point(np.arange(6), vin, vout, LEVEL, True)


@pytest.mark.parametrize("vin, vout, words", [
    ([], [], "0 points"),
    ([0.0, 1.0, float("nan")], [0.0, 3.3, 3.3], "not finite"),
    ([0.0, 1.0, 2.0], [0.0, 3.3], "2 points against 3"),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 3.3], "does not only rise"),
    ("abc", [0.0, 3.3, 3.3], "not a list of numbers"),
    (None, [0.0, 3.3, 3.3], "vin is missing"),
])
def test_garbled_sweep_fails(vin, vout, words):
    scale = np.arange(3)
    with pytest.raises(MeasureError, match=words):
        trip_point(scale, vin, vout, LEVEL, True)


def test_unsorted_scale_fails():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        trip_point([0, 2, 1], [0.0, 1.0, 2.0], [0.0, 0.0, 3.3], LEVEL, True)


# hysteresis and asymmetry

def test_hysteresis_and_asymmetry():
    h, asymmetry = hysteresis(5.2e-3, -4.8e-3, 20e-6)
    assert h == pytest.approx(5e-3)
    assert asymmetry == pytest.approx(0.2e-3)


def test_coinciding_trip_points_give_no_hysteresis():
    assert hysteresis(0.3e-3, 0.3e-3, 20e-6) == (0.0, pytest.approx(0.3e-3))


def test_trip_points_just_within_the_tolerance_coincide():
    assert hysteresis(10e-6, -9.9e-6, 20e-6)[0] == 0.0


def test_trip_points_just_past_the_tolerance_do_not_coincide():
    assert hysteresis(10e-6, -10.2e-6, 20e-6)[0] == pytest.approx(10.1e-6)


def test_upper_trip_point_below_the_lower_one_fails():
    with pytest.raises(MeasureError, match="below the lower"):
        hysteresis(-1e-3, 1e-3, 20e-6)


def test_trip_point_that_is_not_a_number_fails():
    with pytest.raises(MeasureError, match="not finite"):
        hysteresis(float("nan"), 1e-3, 20e-6)


# ramp response

def ramp(upper, lower, delay_up, delay_down, rate=6e3, beyond=5e-3, step=1e-9):
    low, high = lower - beyond, upper + beyond
    rise = (high - low) / rate
    time = np.arange(0.0, 2 * rise + step / 2, step)
    vin = np.where(time <= rise, low + rate * time, high - rate * (time - rise))
    up_edge = (upper - low) / rate + delay_up
    down_edge = rise + (high - lower) / rate + delay_down
    vout = np.where((time >= up_edge) & (time < down_edge), VDD, 0.0)
    return time, vin, vout


@pytest.mark.parametrize("delay_up, delay_down", [(150e-9, 200e-9), (200e-9, 150e-9)])
def test_ramp_takes_the_greater_direction(delay_up, delay_down):
    time, vin, vout = ramp(5e-3, -5e-3, delay_up, delay_down)
    found = ramp_response(time, vin, vout, LEVEL, 5e-3, -5e-3)
    assert found["delay"] == pytest.approx(200e-9, abs=2e-9)
    assert found["overshoot"] == pytest.approx(1.2e-3, abs=0.02e-3)
    assert found["delay_up"] == pytest.approx(delay_up, abs=2e-9)
    assert found["delay_down"] == pytest.approx(delay_down, abs=2e-9)
    assert found["overshoot_up"] == pytest.approx(6e3 * delay_up, abs=0.02e-3)


def test_ramp_edge_before_the_trip_point_gives_a_negative_delay():
    time, vin, vout = ramp(5e-3, -5e-3, -50e-9, -80e-9)
    found = ramp_response(time, vin, vout, LEVEL, 5e-3, -5e-3)
    assert found["delay"] == pytest.approx(-50e-9, abs=2e-9)
    assert found["overshoot"] < 0


def test_ramp_with_a_missing_edge_fails():
    time, vin, vout = ramp(5e-3, -5e-3, 150e-9, 150e-9)
    with pytest.raises(MeasureError, match="0 falling"):
        ramp_response(time, vin, np.where(time > time[time.size // 4], VDD, 0.0), LEVEL, 5e-3, -5e-3)


def test_ramp_that_never_reaches_the_trip_point_fails():
    time, vin, vout = ramp(5e-3, -5e-3, 150e-9, 150e-9)
    with pytest.raises(MeasureError, match="never rises through the upper"):
        ramp_response(time, vin, vout, LEVEL, 50e-3, -5e-3)


def test_ramp_edge_after_the_turn_fails():
    time = np.arange(11.0)
    vin = np.array([-6, -4, -2, 0, 2, 6, 2, 0, -2, -4, -6]) * 1e-3
    vout = np.array([0, 0, 0, 0, 0, 0, VDD, VDD, VDD, 0, 0])
    with pytest.raises(MeasureError, match="wrong side"):
        ramp_response(time, vin, vout, LEVEL, 1e-3, -1e-3)


# code nearest the target

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_both_orders(order):
    codes = [3, 4, 5, 6][::order]
    values = [4.2e-3, 4.9e-3, 5.3e-3, 5.6e-3][::order]
    assert nearest_code(codes, values, 5e-3) == 4


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_tie_goes_to_the_lower_code(order):
    # values in mV, so that both distances are exactly 0.5
    codes = [7, 8, 9][::order]
    values = [4.0, 4.5, 5.5][::order]
    assert nearest_code(codes, values, 5.0) == 8


def test_nearest_code_needs_codes():
    with pytest.raises(MeasureError, match="no code"):
        nearest_code([], [], 5e-3)


def test_nearest_code_with_a_value_missing_fails():
    with pytest.raises(MeasureError, match="1 points against 2"):
        nearest_code([0, 1], [1e-3], 5e-3)


def test_nearest_code_with_a_value_not_a_number_fails():
    with pytest.raises(MeasureError, match="not finite"):
        nearest_code([0, 1], [1e-3, float("nan")], 5e-3)


# mean and lag

def test_mean_over_a_window():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert mean_over(time, [0.0, 2.0, 2.0, 4.0], 1.0, 2.0) == pytest.approx(2.0)
    assert mean_over(time, [0.0, 2.0, 2.0, 4.0], 0.5, 1.5) == pytest.approx(1.75)


def test_mean_over_a_window_past_the_trace_fails():
    with pytest.raises(MeasureError, match="not inside"):
        mean_over([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 2.000001)


def test_static_lag_follows_the_two_thirds_power():
    fold = 1e-3
    fast, slow = fold + 2e-6 * 1000 ** (2 / 3), fold + 2e-6 * 300 ** (2 / 3)
    assert slow - static_lag(fast, slow, 1000, 300) == pytest.approx(fold)


def test_static_lag_needs_the_faster_rate_first():
    with pytest.raises(MeasureError, match="must exceed"):
        static_lag(1e-3, 1.1e-3, 300, 300)


def test_lag_ratio():
    assert lag_ratio(3e-3, 1e-3, 0.7e-3) == pytest.approx(0.15)


@pytest.mark.parametrize("coarse", [1e-3, 0.999e-3])
def test_lag_ratio_needs_the_coarse_crossing_later(coarse):
    with pytest.raises(MeasureError, match="not later than the medium"):
        lag_ratio(coarse, 1e-3, 0.7e-3)


def test_lag_corrected_inverts_the_ratio():
    assert lag_corrected(3e-3, 1e-3, 0.15) == pytest.approx(0.7e-3)
    assert lag_corrected(3e-3, 1e-3, 0.0) == 1e-3


def test_lag_corrected_with_a_negative_ratio_fails():
    with pytest.raises(MeasureError, match="negative"):
        lag_corrected(3e-3, 1e-3, -1e-9)


@pytest.mark.parametrize("arguments, words", [
    ((None, 1e-3, 0.1), "coarse crossing is missing"),
    ((3e-3, "x", 0.1), "medium crossing is not a number"),
    ((3e-3, 1e-3, float("nan")), "lag ratio is not finite"),
])
def test_garbled_lag_input_fails(arguments, words):
    with pytest.raises(MeasureError, match=words):
        lag_corrected(*arguments)


def test_spline_passes_through_its_knots_and_keeps_a_line():
    knots = [0.0, 1.0, 3.0, 7.0]
    assert spline(knots, [1.0, 2.0, 5.0, 4.0], knots) == pytest.approx([1.0, 2.0, 5.0, 4.0])
    assert spline(knots, [2 * knot + 1 for knot in knots], [0.5, 2.0, 6.9]) == pytest.approx([2.0, 5.0, 14.8])


def test_spline_follows_a_smooth_curve():
    knots = np.array([0, 1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 127], dtype=float)
    curve = lambda code: np.sqrt(code + 3.0)
    points = np.arange(128.0)
    assert np.abs(spline(knots, curve(knots), points) - curve(points)).max() < 1e-3


def test_spline_at_its_end_knot_passes_and_just_past_it_fails():
    assert spline([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [2.0])[0] == pytest.approx(4.0)
    with pytest.raises(MeasureError, match="outside the knots"):
        spline([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [2.000001])
    with pytest.raises(MeasureError, match="outside the knots"):
        spline([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], [-0.000001])


@pytest.mark.parametrize("knots", [[0.0, 2.0, 1.0], [0.0, 1.0, 1.0], [2.0, 1.0, 0.0]])
def test_spline_with_knots_out_of_order_fails(knots):
    with pytest.raises(MeasureError, match="not strictly increasing"):
        spline(knots, [0.0, 1.0, 2.0], [0.5])


@pytest.mark.parametrize("knots, values, words", [
    ([0.0], [1.0], "1 points, at least 2"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "2 points against 3"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "not finite"),
    ([0.0, 1.0, 2.0], None, "values is missing"),
])
def test_garbled_spline_input_fails(knots, values, words):
    with pytest.raises(MeasureError, match=words):
        spline(knots, values, [0.5])


# ngspice output

def test_columns_are_read():
    text = " time  vd  v(outp)\n 0.0 1e-3 0.0\n 1e-6 2e-3 3.3\n"
    columns = ngspice.read_columns(text, ["time", "vd", "v(outp)"])
    assert list(columns["vd"]) == [1e-3, 2e-3]


@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    (" time vd\n 0 1\n 1 2\n", "columns time vd"),
    (" time vd v(outp)\n 0 1 2\n 1 x 2\n", "line 3 is not numbers"),
    (" time vd v(outp)\n 0 1 2\n 1 2\n", "line 3 has 2 values"),
    (" time vd v(outp)\n 0 1 2\n", "has 1 rows"),
    (" time vd v(outp)\n 0 1 2\n 1 nan 2\n", "not finite"),
])
def test_garbled_columns_fail(text, words):
    with pytest.raises(MeasureError, match=words):
        ngspice.read_columns(text, ["time", "vd", "v(outp)"])


def test_log_errors_are_found():
    log = "Circuit: x\nError: unknown subckt: asdm_comparator\nNote: fine\n"
    assert ngspice.log_errors(log) == ["Error: unknown subckt: asdm_comparator"]


def test_log_message_right_after_a_stop_is_not_an_error():
    log = "12 : condition met: stop when v(outp) > 1.65\ndoAnalyses: Too many iterations without convergence\n"
    assert ngspice.log_errors(log) == []
    assert ngspice.log_errors("doAnalyses: Too many iterations without convergence\n")


def test_timestep_too_small_is_an_error():
    assert ngspice.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")


# the bench driver

def run_bench(capsys, environment):
    code = load_bench().main(environment)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_bench_without_its_settings_fails(capsys, environment):
    del environment["SIGNOFF_HEADER"]
    code, out, err = run_bench(capsys, environment)
    assert code == 1
    assert out == ""
    assert "SIGNOFF_HEADER" in err


def test_bench_with_vdd_not_a_number_fails(capsys, environment):
    environment["SIGNOFF_VDD"] = "high"
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""


def test_bench_fails_when_ngspice_fails(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'Error: no such model'\nexit 1\n"))
    code, out, err = run_bench(capsys, environment)
    assert code == 1
    assert out == ""
    assert "ngspice failed" in err


def test_bench_fails_on_an_ngspice_error_with_a_clean_exit(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n"))
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "Timestep too small" in err


def test_bench_fails_when_ngspice_writes_no_data(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0\n"))
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "wrote no" in err


def test_bench_fails_on_garbled_data(capsys, environment, tmp_path, monkeypatch):
    # every wrdata file named in the deck gets a line that is not numbers
    script = 'for name in $(sed -n "s/^wrdata \\([^ ]*\\) .*/\\1/p" "$2"); do printf " time vd v(outp)\\n 0 x 0\\n 1 1 3.3\\n" > "$name"; done\n'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "is not numbers" in err


def test_bench_fails_when_a_trip_point_is_out_of_range(capsys, environment, tmp_path, monkeypatch):
    # an output that never switches leaves the locate pass without a crossing
    script = 'for name in $(sed -n "s/^wrdata \\([^ ]*\\) .*/\\1/p" "$2"); do printf " time vd v(outp)\\n 0 -0.1 0\\n 1e-6 0.1 0\\n" > "$name"; done\n'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "never crosses" in err


def test_figures_are_printed_as_name_equals_number():
    bench = load_bench()
    assert bench.figure_line("code_near5", 12) == "code_near5 = 12"
    assert bench.figure_line("h_near5_mv", 4.98765432) == "h_near5_mv = 4.98765"


def test_prediction_of_the_codes_between_the_measured_ones():
    bench = load_bench()
    level = lambda code: 0.3e-3 + 0.125e-3 * code - 0.1e-6 * code ** 2
    measured = bench.FINE_CODES + bench.MEDIUM_CODES
    others = [code for code in bench.CODES if code not in measured]
    predicted = bench.predictions({code: level(code) for code in measured}, others)
    assert sorted(predicted) == others
    assert max(abs(predicted[code] - level(code)) for code in others) < 5e-6


def test_prediction_needs_the_end_codes():
    bench = load_bench()
    known = {code: 1e-3 * code for code in range(1, 255)}
    with pytest.raises(MeasureError, match="outside the knots"):
        bench.predictions(known, [0])


def test_stimulus_approaches_fast_and_crosses_at_the_pass_rate():
    bench = load_bench()
    trip = bench.Trip(5, rising=False, start=-20e-3, crossings={"locate": 12e-3, "coarse": 6e-3, "medium": 4.2e-3})
    begin = bench.entry(trip, bench.FINE)
    pairs = bench.stimulus(trip, bench.FINE, begin)
    times = [time for time, _ in pairs]
    levels = [-level for _, level in pairs]
    assert times == sorted(times) and levels == sorted(levels)
    assert levels[1] == pytest.approx(begin) and levels[2] == pytest.approx(4.2e-3 + bench.SPREAD)
    rates = [(a[1] - b[1]) / (b[0] - a[0]) for a, b in zip(pairs, pairs[1:])]
    assert rates == [pytest.approx(bench.APPROACH), pytest.approx(bench.FINE.rate), pytest.approx(bench.APPROACH)]


def test_entry_lies_a_margin_of_fold_lags_before_the_last_crossing():
    bench = load_bench()
    trip = bench.Trip(5, rising=True, start=-60e-3, crossings={"locate": 12e-3, "coarse": 6e-3, "medium": 4.2e-3})
    medium_lag = (6e-3 - 4.2e-3) / (20 ** (2 / 3) - 1)
    coarse_lag = (12e-3 - 6e-3) / (10 ** (2 / 3) - 1)
    assert bench.entry(trip, bench.FINE) == pytest.approx(4.2e-3 - 1.5 * medium_lag)
    assert bench.entry(trip, bench.MEDIUM) == pytest.approx(6e-3 - 1.5 * coarse_lag)
    assert bench.entry(trip, bench.FINE, 3.0) == pytest.approx(4.2e-3 - 3 * medium_lag)
    assert bench.entry(trip, bench.COARSE) == pytest.approx(12e-3 - 30e-3)
    assert bench.entry(trip, bench.LOCATE) == trip.start


def test_entry_never_lies_before_the_start():
    bench = load_bench()
    trip = bench.Trip(5, rising=True, start=4e-3, crossings={"locate": 12e-3, "coarse": 6e-3})
    assert bench.entry(trip, bench.MEDIUM) == 4e-3
    assert bench.entry(trip, bench.COARSE) == 4e-3


def test_entry_needs_the_faster_crossings():
    bench = load_bench()
    trip = bench.Trip(5, rising=True, crossings={"locate": 12e-3})
    with pytest.raises(KeyError):
        bench.entry(trip, bench.FINE)


def test_crossing_counts_past_its_settling_share():
    bench = load_bench()
    trip = bench.Trip(5, rising=True, crossings={"medium": 2e-3})
    settled = 1e-3 + bench.SETTLE_SHARE * 1e-3
    assert bench.counts(trip, bench.FINE, 1e-3, settled + 1e-9)
    assert not bench.counts(trip, bench.FINE, 1e-3, settled - 1e-9)


def test_crossing_later_than_the_faster_one_does_not_count():
    bench = load_bench()
    trip = bench.Trip(5, rising=True, crossings={"medium": 2e-3})
    assert bench.counts(trip, bench.FINE, 1e-3, 2e-3 + bench.SPREAD - 1e-9)
    assert not bench.counts(trip, bench.FINE, 1e-3, 2e-3 + bench.SPREAD + 1e-9)


def test_near_codes_stay_inside_the_range():
    bench = load_bench()
    assert bench.near_codes(20) == [19, 20, 21]
    assert bench.near_codes(0) == [0, 1, 2]
    assert bench.near_codes(255) == [253, 254, 255]


def test_budget_just_at_its_limit_passes_and_one_more_fails():
    bench = load_bench()
    budget = bench.Budget(10)
    budget.take(4)
    budget.take(6)
    with pytest.raises(bench.BenchError, match="11 crossings would exceed the limit of 10"):
        budget.take(1)


def test_crossing_count_is_fixed():
    bench = load_bench()
    assert bench.PLANNED == 2 * (4 * 14 + 3 * 7 + 4 * 3) + 2 == 180
    assert bench.CROSSINGS == bench.PLANNED + bench.MOVED + bench.SPARE
    assert bench.MOVED == 2 * 4 * 3 * 2


def test_count_is_printed(capsys):
    bench = load_bench()
    assert bench.main({}, ["--count"]) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"{bench.JUDGED_CROSSINGS} crossings at most")
    assert f"{bench.CROSSINGS} crossings at most with the whole table" in out


def test_unknown_argument_fails(capsys):
    assert load_bench().main({}, ["--fast"]) == 2
    assert "unknown arguments --fast" in capsys.readouterr().err


def test_medium_codes_take_the_lag_ratio_of_the_fine_codes_around_them():
    bench = load_bench()
    trips = {}
    for code, coarse, medium, fine in ((0, 3e-3, 1e-3, 0.6e-3), (8, 5e-3, 3e-3, 2.7e-3), (4, 4e-3, 2e-3, None)):
        crossings = {"coarse": coarse, "medium": medium}
        if fine is not None:
            crossings["fine"] = fine
        trips[(code, True)] = bench.Trip(code, True, crossings=crossings)
    values = bench.fine_values(trips, True)
    # ratios 0.2 at code 0 and 0.15 at code 8, so 0.175 at code 4
    assert values[0] == 0.6e-3 and values[8] == 2.7e-3
    assert values[4] == pytest.approx(2e-3 - 0.175 * 2e-3)


def test_repeat_just_within_its_limit_passes():
    bench = load_bench()
    bench.check_repeat(24, (5.0019e-3, -5.0e-3), 5.0e-3, -5.0e-3)


@pytest.mark.parametrize("repeated", [(5.0021e-3, -5.0e-3), (5.0e-3, -4.9979e-3)])
def test_repeat_just_past_its_limit_fails(repeated):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="do not hold one circuit"):
        bench.check_repeat(24, repeated, 5.0e-3, -5.0e-3)


def test_zero_input_held_on_both_branches_passes():
    load_bench().check_branches([False, True], 5e-3, -5e-3)


def test_zero_input_held_on_one_branch_only_fails():
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="same state"):
        bench.check_branches([True, True], 5e-3, -5e-3)


def test_zero_input_outside_the_window_may_hold_one_branch():
    bench = load_bench()
    bench.check_branches([True, True], 8e-3, 2e-3)
    bench.check_branches([False, False], 10e-6, -9e-6)


# A stand-in for ngspice that runs the bench's decks on a model comparator: trip points
# +-h(code) + offset, and a crossing that lags the static trip point by LAG * rate ** EXPONENT,
# as a slow passage through a fold does.
MODEL = r"""#!/usr/bin/env python3
import os, re, sys

VDD = 3.3
LAG = float(os.environ.get("MODEL_LAG", "9.1e-6"))
EXPONENT = float(os.environ.get("MODEL_EXPONENT", "0.6667"))
OFFSET = 10e-6


BIT0 = float(os.environ.get("MODEL_BIT0", "0"))


def h(code):
    return 0.3e-3 + 0.11e-3 * code - 0.1e-6 * code ** 2 + (BIT0 - 0.11e-3 + 0.1e-6) * (code & 1) * (BIT0 != 0)


def simulate(pairs, code, stop):
    upper, lower = h(code) + OFFSET, -h(code) + OFFSET
    high = pairs[0][1] > OFFSET
    rows = [(pairs[0][0], pairs[0][1], high)]
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        rate = (v1 - v0) / (t1 - t0)
        lag = LAG * abs(rate) ** EXPONENT
        level = upper + lag if not high else lower - lag
        moment = None
        if (not high and v0 < level <= v1) or (high and v1 <= level < v0):
            moment = t0 + (level - v0) / rate
        for step in range(1, 21):
            time = t0 + (t1 - t0) * step / 20
            if moment is not None and time >= moment:
                rows.append((moment - 1e-12, level - rate * 1e-12, high))
                high = not high
                rows.append((moment, level, high))
                if stop:
                    return rows
                moment = None
            if time > rows[-1][0]:
                rows.append((time, v0 + rate * (time - t0), high))
    return rows


def main():
    deck = open(sys.argv[-1]).read()
    code, pairs, stop = 0, None, False
    for line in deck.splitlines():
        line = line.strip()
        if line.startswith("stop when"):
            stop = True
        elif line.startswith("alter vtrim"):
            bit, level = re.match(r"alter vtrim(\d) dc=(\S+)", line).groups()
            code = code & ~(1 << int(bit)) | (int(float(level) > 0) << int(bit))
        elif line.startswith("alter @vdiff[pwl]"):
            numbers = [float(word) for word in line.split("[", 2)[2].strip(" ]").split()]
            pairs = list(zip(numbers[0::2], numbers[1::2]))
        elif line.startswith("wrdata"):
            words = line.split()
            rows = simulate(pairs, code, stop)
            with open(words[1], "w") as stream:
                stream.write(" time vd v(outp)" + (" idd" if "idd" in words else "") + "\n")
                for time, level, high in rows:
                    extra = f" {50e-6 + (1e-6 if high else -1e-6):.12g}" if "idd" in words else ""
                    stream.write(f" {time:.15g} {level:.15g} {VDD if high else 0.0}{extra}\n")
        elif line == "destroy all":
            code, pairs, stop = 0, None, False


main()
"""


def model_ngspice(folder):
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(MODEL)
    program.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


def model_fine(code, rising):
    """The fine crossing of the model comparator along the sweep direction."""
    h = 0.3e-3 + 0.11e-3 * code - 0.1e-6 * code ** 2
    return h + (10e-6 if rising else -10e-6) + 9.1e-6 * 3.0 ** 0.6667


def read_table(folder):
    with open(folder / "trim_table.csv") as stream:
        return {int(row["code"]): row for row in csv.DictReader(stream)}


def test_bench_on_a_model_comparator(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    bench = load_bench()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert f"note: judged codes, {bench.JUDGED_PLANNED} crossings of at most {bench.JUDGED_CROSSINGS}" in out

    # nearest code to 5 mV: h(43) = 4.845 mV, h(44) = 4.946 mV, h(45) = 5.048 mV
    assert figures["code_near5"] == "44"
    assert float(figures["h_near5_mv"]) == pytest.approx((model_fine(44, True) + model_fine(44, False)) / 2 * 1e3, abs=1e-4)
    assert float(figures["step_near5_mv"]) == pytest.approx(0.11 - 0.2e-3 * 44, abs=1e-4)
    measured = set(bench.JUDGED_CODES) | {43, 44, 45}
    assert {int(name[7:-3]) for name in figures if name.startswith("h_code_") and name[7:-3].isdigit()} == measured

    # the model's weights are 0.11 * 2**k - 1e-4 * 4**k mV, so each ratio is a little under 2
    weights = [0.11 * 2 ** bit - 1e-4 * 4 ** bit for bit in range(8)]
    ratios = [weights[bit + 1] / weights[bit] for bit in range(7)]
    for bit, ratio in enumerate(ratios):
        assert float(figures[f"weight_ratio_{bit + 1}"]) == pytest.approx(ratio, rel=1e-3)
    assert float(figures["weight_ratio_least"]) == pytest.approx(min(ratios), rel=1e-3)
    assert float(figures["weight_ratio_greatest"]) == pytest.approx(max(ratios), rel=1e-3)

    table = read_table(Path(environment["SIGNOFF_DIR"]))
    assert set(table) == measured and {row["source"] for row in table.values()} == {"fine"}


def test_bench_on_a_falling_model_leaves_the_ratios_unprinted(capsys, environment, tmp_path, monkeypatch):
    # bit 0 of this model takes hysteresis away, so the ratio of bit 1 has no meaning
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    monkeypatch.setenv("MODEL_BIT0", "-0.05e-3")
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    assert "weight_ratio_" not in out
    assert "note: no bit-weight ratios: bit 0 adds" in out


def test_bench_with_the_table_on_a_model_comparator(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    environment["SIGNOFF_TABLE"] = "1"
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    bench = load_bench()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert f"note: whole table, {bench.PLANNED} crossings of at most {bench.CROSSINGS}" in out

    # nearest code to 5 mV: h(43) = 4.845 mV, h(44) = 4.946 mV, h(45) = 5.048 mV
    assert figures["code_near5"] == "44"
    assert float(figures["h_near5_mv"]) == pytest.approx((model_fine(44, True) + model_fine(44, False)) / 2 * 1e3, abs=1e-4)
    assert float(figures["asymmetry_mv"]) == pytest.approx(0.010, abs=1e-4)
    assert float(figures["h_code_min_mv"]) == pytest.approx((model_fine(0, True) + model_fine(0, False)) / 2 * 1e3, abs=1e-4)
    assert len([name for name in figures if name.startswith("h_code_") and name[7:-3].isdigit()]) == 256

    table = read_table(Path(environment["SIGNOFF_DIR"]))
    sources = {code: row["source"] for code, row in table.items()}
    assert {code for code, source in sources.items() if source == "fine"} == set(bench.FINE_CODES) | {43, 44, 45}
    assert {code for code, source in sources.items() if source == "medium"} == set(bench.MEDIUM_CODES)
    assert len([source for source in sources.values() if source == "predicted"]) == 256 - 14 - 7 - 3
    step = 0.11e-3 - 0.2e-6 * 255
    for code, row in table.items():
        assert float(row["upper_mv"]) * 1e-3 == pytest.approx(model_fine(code, True), abs=step / 10)
        assert -float(row["lower_mv"]) * 1e-3 == pytest.approx(model_fine(code, False), abs=step / 10)


def test_bench_on_a_delay_model_needs_no_spare_crossing(capsys, environment, tmp_path, monkeypatch):
    # a plain delay lags in proportion to the rate, and the fold estimate then errs on the safe side
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    monkeypatch.setenv("MODEL_LAG", "0.5e-6")
    monkeypatch.setenv("MODEL_EXPONENT", "1.0")
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    # the shorter lag puts code 45 nearest, so its upper neighbour is crossed for the step
    bench = load_bench()
    assert "code_near5 = 45" in out
    assert f"note: judged codes, {bench.JUDGED_PLANNED + 2 * len(bench.CHAIN)} crossings" in out


def test_bench_whose_lag_estimate_falls_short_fails(capsys, environment, tmp_path, monkeypatch):
    # with a lag that depends little on the rate, every medium ramp enters past the trip point and
    # is crossed again from twice the margin; the fine pass of code 0 then misses twice
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    monkeypatch.setenv("MODEL_LAG", "2e-4")
    monkeypatch.setenv("MODEL_EXPONENT", "0.3")
    environment["SIGNOFF_TABLE"] = "1"
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "the fine crossing fell outside its ramp twice" in err


def test_bench_whose_lag_estimate_falls_far_short_fails(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    monkeypatch.setenv("MODEL_LAG", "1e-3")
    monkeypatch.setenv("MODEL_EXPONENT", "0.1")
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "the medium crossing fell outside its ramp twice" in err


def test_crossing_that_misses_twice_fails(environment, monkeypatch):
    bench = load_bench()
    trips = {(0, True): bench.Trip(0, True)}
    calls = []

    def missing(setting, sweep, group, label, budget, margin=bench.MARGIN):
        calls.append((sweep.name, margin))
        return {trip.name: (1e-3 if sweep is bench.LOCATE else None) for trip in group}

    monkeypatch.setattr(bench, "crossing_pass", missing)
    with pytest.raises(bench.BenchError, match="coarse crossing fell outside its ramp twice"):
        bench.run_chain(None, trips, "table", bench.Budget())
    assert calls == [("locate", bench.MARGIN), ("coarse", bench.MARGIN), ("coarse", 2 * bench.MARGIN)]


def sample_script(rows):
    # writes the sample deck's wrdata file with the given rows of time and idd
    body = "\\n".join(rows)
    return f'for name in $(sed -n "s/^wrdata \\([^ ]*\\) .*/\\1/p" "$2"); do printf " time idd\\n{body}\\n" > "$name"; done\n'


def test_mismatch_sample_measures_the_supply_current(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", sample_script(["0 3.0e-5", "1e-5 3.4e-5", "2e-5 3.4e-5"])))
    environment["SIGNOFF_SEED"] = "3"
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    assert "comparator_idd_sample_ua = 34" in out
    assert "h_code" not in out


def test_mismatch_sample_fails_when_ngspice_fails(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 1\n"))
    environment["SIGNOFF_SEED"] = "3"
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""


def test_mismatch_sample_fails_on_a_short_trace(capsys, environment, tmp_path, monkeypatch):
    # the trace ends before the averaging window does
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", sample_script(["0 3.0e-5", "1.5e-5 3.4e-5"])))
    environment["SIGNOFF_SEED"] = "3"
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "not inside the trace" in err


def test_nominal_run_has_an_empty_seed(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 1\n"))
    environment["SIGNOFF_SEED"] = ""
    code, out, err = run_bench(capsys, environment)
    assert code == 1


def test_mismatch_sample_with_a_code_gives_its_trip_points(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    environment.update(SIGNOFF_SEED="3", SIGNOFF_CODE="200.0")
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    expected = (model_fine(200, True) + model_fine(200, False)) / 2 * 1e3
    assert float(figures["h_code200_sample_mv"]) == pytest.approx(expected, abs=1e-4)
    assert "comparator_idd_sample_ua" not in figures and "code_near5" not in figures


@pytest.mark.parametrize("value, words", [("x", "whole number"), ("2.5", "whole number"), ("256", "not a code of 0 to 255"),
                                          ("-1", "not a code")])
def test_mismatch_sample_with_a_bad_code_fails(capsys, environment, value, words):
    environment.update(SIGNOFF_SEED="3", SIGNOFF_CODE=value)
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert words in err


def test_mismatch_sample_with_the_table_runs_the_whole_bench(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    environment.update(SIGNOFF_SEED="3", SIGNOFF_TABLE="1.0", SIGNOFF_CODE="0.0")
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    assert "overshoot_mv = " in out and "code_near5 = 44" in out
    assert "whole table" in out


@pytest.mark.parametrize("value", ["yes", "2", "0.5", "-1"])
def test_mismatch_sample_with_a_garbled_table_flag_fails(capsys, environment, value):
    environment.update(SIGNOFF_SEED="3", SIGNOFF_TABLE=value)
    code, out, err = run_bench(capsys, environment)
    assert code == 1 and out == ""
    assert "neither 0 nor 1" in err


def test_mismatch_sample_with_the_table_off_takes_its_code(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    environment.update(SIGNOFF_SEED="3", SIGNOFF_TABLE="0.0", SIGNOFF_CODE="5.0")
    code, out, err = run_bench(capsys, environment)
    assert code == 0, err
    assert "h_code5_sample_mv = " in out and "overshoot_mv" not in out
