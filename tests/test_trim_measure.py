import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from lavtrimcells.measure import ngspice
from lavtrimcells.measure.trim import (
    MeasureError,
    edges,
    hysteresis,
    mean_over,
    nearest_code,
    ramp_response,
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

@pytest.fixture
def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "3.3", "SIGNOFF_H_TARGET_MV": "5.0", "SIGNOFF_CORNER": "tt",
    }


def fake_ngspice(folder, script):
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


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


def test_prediction_of_the_codes_between_anchors():
    bench = load_bench()
    level = lambda code: 1e-3 + 0.25e-3 * code - 0.4e-6 * code ** 2
    known = {code: level(code) for code in bench.ANCHORS}
    others = [code for code in bench.CODES if code not in bench.ANCHORS]
    predicted = bench.predictions(known, others)
    assert max(abs(predicted[code] - level(code)) for code in others) < 5e-6


def test_stimulus_crosses_its_window_slowly():
    bench = load_bench()
    trip = bench.Trip(5, rising=False, stage=3, start=-20e-3, predicted=4e-3)
    pairs, span = bench.stimulus(trip, bench.FINE)
    times = [time for time, _ in pairs]
    levels = [-level for _, level in pairs]
    assert times == sorted(times) and levels == sorted(levels)
    assert span.low == pytest.approx(4e-3 - 60e-6) and span.high == pytest.approx(4e-3 + 40e-6)
    slow = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(pairs, pairs[1:])]
    assert -bench.FINE.rate in [pytest.approx(rate) for rate in slow]


def test_window_counts_a_crossing_only_past_its_settling_part():
    bench = load_bench()
    span = bench.Window(1e-3, 2e-3, settle=0.1e-3)
    assert span.holds(1.1e-3) and span.holds(2e-3)
    assert not span.holds(1.099e-3) and not span.holds(2.001e-3)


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


def test_mismatch_sample_prints_a_note_and_no_figure(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 1\n"))
    environment["SIGNOFF_SEED"] = "3"
    code, out, err = run_bench(capsys, environment)
    assert code == 0
    assert "mismatch sample 3 not measured" in out
    assert " = " not in out


def test_nominal_run_has_an_empty_seed(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 1\n"))
    environment["SIGNOFF_SEED"] = ""
    code, out, err = run_bench(capsys, environment)
    assert code == 1
