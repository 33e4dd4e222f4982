import importlib.util
from pathlib import Path

import pytest

from lavtrimcells.measure.trim import MeasureError, bit_weights, mean_step, superposed, weight_ratios

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def binary(base, weights):
    """h at code 0 and at each bit alone."""
    h = {0: base}
    for bit, weight in enumerate(weights):
        h[2 ** bit] = base + weight
    return h


# bit weights and their ratios

def test_weights_are_rises_over_code_zero():
    assert bit_weights(binary(0.3, [0.2, 0.4, 0.8]), 3) == pytest.approx([0.2, 0.4, 0.8])


def test_weights_need_every_bit_alone():
    h = binary(0.3, [0.2, 0.4, 0.8])
    del h[2]
    with pytest.raises(MeasureError, match="code 2"):
        bit_weights(h, 3)


def test_weights_need_code_zero():
    h = binary(0.3, [0.2, 0.4])
    del h[0]
    with pytest.raises(MeasureError, match="code 0"):
        bit_weights(h, 2)


def test_garbled_h_fails():
    h = binary(0.3, [0.2, 0.4])
    h[2] = "x"
    with pytest.raises(MeasureError, match="not a number"):
        bit_weights(h, 2)


def test_ratios_of_each_bit_over_the_one_below():
    assert weight_ratios([0.2, 0.4, 1.0]) == pytest.approx([2.0, 2.5])


@pytest.mark.parametrize("weights, least, greatest", [([0.1, 0.25, 0.4], 1.6, 2.5), ([0.1, 0.16, 0.4], 1.6, 2.5)])
def test_least_and_greatest_ratio_in_both_orders(weights, least, greatest):
    ratios = weight_ratios(weights)
    assert min(ratios) == pytest.approx(least) and max(ratios) == pytest.approx(greatest)


@pytest.mark.parametrize("weights", [[0.2, 0.0, 0.4], [0.0, 0.2, 0.4], [0.2, -0.1, 0.4]])
def test_a_bit_that_adds_nothing_has_no_ratio_above_it(weights):
    with pytest.raises(MeasureError, match="adds"):
        weight_ratios(weights)


def test_the_top_bit_may_add_nothing_to_give_a_zero_ratio():
    assert weight_ratios([0.2, 0.4, 0.0]) == pytest.approx([2.0, 0.0])


@pytest.mark.parametrize("weights", [[0.2], [], None, [0.2, float("nan")]])
def test_too_few_or_garbled_weights_fail(weights):
    with pytest.raises(MeasureError):
        weight_ratios(weights)


# the rows of the ratios, at and just past their limits

def ratio_rows():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "asdm.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def test_ratio_rows_hold_the_limits_of_the_weight_check():
    rows = ratio_rows()
    assert rows["trim_weight_ratio_least"]["figure"] == "trim.weight_ratio_least"
    assert rows["trim_weight_ratio_least"]["min"] == 1.6
    assert rows["trim_weight_ratio_greatest"]["figure"] == "trim.weight_ratio_greatest"
    assert rows["trim_weight_ratio_greatest"]["max"] == 2.5


@pytest.mark.parametrize("weights, inside", [([1.0, 1.6, 4.0], True), ([1.0, 1.59, 3.975], False),
                                             ([1.0, 2.5, 4.0], True), ([1.0, 2.51, 4.016], False)])
def test_ratios_just_past_each_limit(weights, inside):
    ratios = weight_ratios(weights)
    assert (min(ratios) >= 1.6 - 1e-12 and max(ratios) <= 2.5 + 1e-12) == inside


# step near the target

def test_mean_step_over_the_near_codes():
    assert mean_step({18: 4.6, 19: 4.9, 20: 5.1}, [18, 19, 20]) == pytest.approx(0.25)


def test_mean_step_in_any_order_of_the_codes():
    assert mean_step({18: 4.6, 19: 4.9, 20: 5.1}, [20, 18, 19]) == pytest.approx(0.25)


@pytest.mark.parametrize("codes", [[18, 20], [18], []])
def test_mean_step_needs_consecutive_codes(codes):
    with pytest.raises(MeasureError, match="consecutive"):
        mean_step({18: 4.6, 19: 4.9, 20: 5.1}, codes)


def test_mean_step_with_a_code_missing_fails():
    with pytest.raises(MeasureError, match="code 20"):
        mean_step({18: 4.6, 19: 4.9}, [18, 19, 20])


def test_step_row_just_past_its_limit():
    rows = ratio_rows()
    limit = rows["trim_step_near5"]["max"]
    assert limit == 0.3 and rows["trim_step_near5"]["corners"] == ["tt"]
    assert mean_step({18: 4.7, 19: 5.0, 20: 5.3}, [18, 19, 20]) <= limit
    assert mean_step({18: 4.7, 19: 5.0, 20: 5.302}, [18, 19, 20]) > limit


# placing the near codes

def test_superposition_adds_the_weights_of_the_set_bits():
    h = binary(0.3, [0.2, 0.4, 0.8])
    guess = superposed(h, 3, range(8))
    assert guess[5] == pytest.approx(0.3 + 0.2 + 0.8)
    assert guess[7] == pytest.approx(1.7)
    assert guess[0] == pytest.approx(0.3)


def test_bracket_finds_neighbours_either_side_of_the_target():
    bench = load_bench()
    assert bench.bracket({17: 4.8, 18: 4.95, 19: 5.1}, 5e-3 * 1e3) == 18
    assert bench.bracket({17: 4.8, 18: 4.95, 20: 5.3}, 5.0) is None
    assert bench.bracket({17: 4.8, 18: 4.9, 19: 4.97}, 5.0) is None


def test_bracket_at_exactly_the_target():
    bench = load_bench()
    assert bench.bracket({17: 4.8, 18: 5.0}, 5.0) == 17


class Setting:
    target = 5e-3


def window_run(monkeypatch, curve, guess, bench=None):
    """near_window on a comparator whose h over the code is curve (in V), crossing nothing."""
    bench = bench or load_bench()
    crossed = []

    def cross(setting, trips, codes, label, budget):
        for code in codes:
            if code in {trip[0] for trip in trips}:
                continue
            crossed.append(code)
            for rising, value in ((True, curve(code)), (False, curve(code))):
                trip = bench.Trip(code, rising)
                trip.crossings["fine"] = value
                trips[(code, rising)] = trip

    monkeypatch.setattr(bench, "cross_codes", cross)
    return bench.near_window(Setting(), {}, guess, None), crossed


def test_a_good_guess_needs_one_window(monkeypatch):
    window, crossed = window_run(monkeypatch, lambda code: 0.25e-3 * code, 20)
    assert window == [19, 20, 21] and crossed == [19, 20, 21]


def test_a_low_guess_moves_up_toward_the_target(monkeypatch):
    window, crossed = window_run(monkeypatch, lambda code: 0.25e-3 * code, 15)
    assert window == [19, 20, 21]
    assert crossed[:3] == [14, 15, 16] and 20 in crossed


def test_a_moved_window_starts_next_to_the_last_one(monkeypatch):
    # the target lies between codes 16 and 17, just past the first window
    window, crossed = window_run(monkeypatch, lambda code: 0.9e-3 + 0.25e-3 * code, 15)
    assert crossed[:6] == [14, 15, 16, 17, 18, 19]
    assert window == [15, 16, 17]


def test_a_moved_window_down_ends_next_to_the_last_one(monkeypatch):
    window, crossed = window_run(monkeypatch, lambda code: 0.9e-3 + 0.25e-3 * code, 19)
    assert crossed[:6] == [18, 19, 20, 15, 16, 17]
    assert window == [15, 16, 17]


def test_a_high_guess_moves_down_toward_the_target(monkeypatch):
    window, crossed = window_run(monkeypatch, lambda code: 0.25e-3 * code, 25)
    assert window == [19, 20, 21]
    assert crossed[:3] == [24, 25, 26]


def test_a_guess_too_far_off_fails_after_its_windows(monkeypatch):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="windows"):
        window_run(monkeypatch, lambda code: 0.25e-3 * code, 60, bench)


def test_a_target_above_the_top_code_fails(monkeypatch):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="outside"):
        window_run(monkeypatch, lambda code: 0.01e-3 * code, 254, bench)


def test_judged_codes_are_zero_each_bit_and_the_top():
    bench = load_bench()
    assert bench.JUDGED_CODES == (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
    assert bench.JUDGED_PLANNED == 2 * 4 * (10 + 3) + 2
