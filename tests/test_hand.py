import importlib.util
import os
from pathlib import Path

import pytest

from lavtrimcells.cells.comparator_devices import COMPARATOR, devices
from lavtrimcells.measure import hand
from lavtrimcells.measure.trim import MeasureError
from conftest import fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "hand"
TABLE = (ROOT / "doc" / "comparator_h.csv").read_text()
TAIL = COMPARATOR.tail * 1e-6
RATIO = COMPARATOR.pair.width / COMPARATOR.pair.length
CODES = (0, 19, 64, 255)

# model h over the trim bench's h at tt, from trip_tt.txt
MISSES = {
    0: "6.31 times the bench's h: at the trip the input pair's drains lie 0.11 V apart, and the dc device of "
       "side a and the cc devices of side b carry 15% and 20% of the pair currents",
    19: "1.39 times the bench's h: the input pair's output conductance, with its drains 0.21 V apart, is left out",
    64: "1.155 times the bench's h, just past 15%: the input pair's output conductance, with its drains 0.24 V "
        "apart, is left out",
}


def case(name="trip_tt.txt"):
    return (CASES / name).read_text()


def against_bench(text, code):
    found = hand.model(text, code, TAIL, RATIO)
    return hand.check(found["h"], hand.bench_h(TABLE, code))


def load_bench():
    spec = importlib.util.spec_from_file_location("trip_bench", ROOT / "benches" / "trim" / "trip.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the model against the bench

@pytest.mark.parametrize("code", [
    pytest.param(code, marks=pytest.mark.xfail(strict=True, raises=MeasureError, reason=MISSES[code])) if code in MISSES else code
    for code in CODES])
def test_model_gives_the_bench_h_within_15_percent(code):
    ratio = against_bench(case(), code)
    assert abs(ratio - 1) <= hand.TOLERANCE


def test_model_with_the_gain_doubled_fails():
    with pytest.raises(MeasureError, match="times the bench's h"):
        against_bench(case("trip_tt_gain_doubled.txt"), 255)


def test_model_takes_delta_from_the_printed_currents():
    found = hand.model(case(), 255, TAIL, RATIO)
    assert found["delta"] == pytest.approx(23.1001 / 3.66128)
    assert found["pair_ratio"] == pytest.approx(23.1187 / 3.81965)
    assert found["h"] * 1e3 == pytest.approx(31.4439, rel=1e-4)


@pytest.mark.parametrize("model, passes", [(1.1499e-3, True), (1.1501e-3, False), (0.8501e-3, True), (0.8499e-3, False)])
def test_check_holds_at_15_percent_either_side(model, passes):
    if passes:
        assert hand.check(model, 1e-3) == pytest.approx(model / 1e-3)
    else:
        with pytest.raises(MeasureError, match="beyond 15%"):
            hand.check(model, 1e-3)


@pytest.mark.parametrize("model, bench", [(0.0, 1e-3), (1e-3, 0.0), (-1e-3, 1e-3), (float("nan"), 1e-3), (None, 1e-3)])
def test_check_without_two_positive_values_raises(model, bench):
    with pytest.raises(MeasureError):
        hand.check(model, bench)


# missing or garbled printed values

def test_a_missing_current_raises():
    text = "\n".join(line for line in case().splitlines() if not line.startswith("diode_b_code255_ua"))
    with pytest.raises(MeasureError, match="no line gives diode_b_code255_ua"):
        hand.model(text, 255, TAIL, RATIO)


def test_a_missing_gain_raises():
    text = "\n".join(line for line in case().splitlines() if not line.startswith("preamp_gain"))
    with pytest.raises(MeasureError, match="preamp_gain"):
        hand.model(text, 255, TAIL, RATIO)


@pytest.mark.parametrize("value", ["23.1x", "", "nan", "inf"])
def test_a_garbled_current_raises(value):
    text = case().replace("cross_a_code255_ua = 23.1001", f"cross_a_code255_ua = {value}")
    assert text != case()
    with pytest.raises(MeasureError, match="cross_a_code255_ua"):
        hand.model(text, 255, TAIL, RATIO)


def test_a_current_printed_twice_with_two_values_raises():
    text = case() + "\ncross_a_code255_ua = 20.0\n"
    with pytest.raises(MeasureError, match="printed twice"):
        hand.model(text, 255, TAIL, RATIO)


@pytest.mark.parametrize("name", ["diode_b_code255_ua", "pair_b_code255_ua"])
def test_a_current_that_is_not_positive_raises(name):
    text = "\n".join(f"{name} = 0" if line.startswith(name) else line for line in case().splitlines())
    with pytest.raises(MeasureError, match="not positive"):
        hand.model(text, 255, TAIL, RATIO)


def test_an_empty_log_raises():
    with pytest.raises(MeasureError, match="no line gives"):
        hand.model("", 0, TAIL, RATIO)


# the expression

def test_square_law_at_the_datasheet_point():
    # first factor 0.294 V; code 19 with the drawn delta gives 8.17 mV (datasheet Hysteresis comparator, Hand check of the hysteresis)
    assert hand.first_factor(24.5e-6, 113.2e-6, 10) == pytest.approx(0.2942, abs=1e-4)
    assert hand.square_law(1.567, 24.5e-6, 113.2e-6, 10, 4.028) * 1e3 == pytest.approx(8.17, abs=0.01)


def test_square_law_at_delta_one_gives_no_hysteresis():
    assert hand.square_law(1.0, 24.5e-6, 113.2e-6, 10, 4.0) == 0.0


@pytest.mark.parametrize("delta, gain", [(0.999, 4.0), (1.2, 0.0), (1.2, -4.0), (float("nan"), 4.0), (1.2, None)])
def test_square_law_out_of_range_raises(delta, gain):
    with pytest.raises(MeasureError):
        hand.square_law(delta, 24.5e-6, 113.2e-6, 10, gain)


def test_drawn_delta_counts_the_set_bits():
    weights = (0.15, 0.26, 0.51, 1, 2, 4, 8, 20)
    assert hand.drawn_delta(0, 7, 6, weights) == pytest.approx(7 / 6)
    assert hand.drawn_delta(19, 7, 6, weights) == pytest.approx(9.41 / 6)
    assert hand.drawn_delta(255, 7, 6, weights) == pytest.approx(42.92 / 6)


@pytest.mark.parametrize("code", [-1, 256])
def test_drawn_delta_outside_the_codes_raises(code):
    with pytest.raises(MeasureError, match="outside"):
        hand.drawn_delta(code, 7, 6, (1,) * 8)


# the bench's h table

def test_bench_h_reads_the_table():
    assert hand.bench_h(TABLE, 19) == pytest.approx(4.89852e-3)
    assert hand.bench_h(TABLE, 255, "slow") == pytest.approx(39.59074e-3)


@pytest.mark.parametrize("text, code, message", [
    ("code,h_tt_mv\n1,0.5\n", 0, "0 rows of code 0"),
    ("code,h_tt_mv\n0,0.5\n0,0.6\n", 0, "2 rows of code 0"),
    ("code,h_slow_mv\n0,0.5\n", 0, "no columns code and h_tt_mv"),
    ("code,h_tt_mv\n0,x\n", 0, "not a number"),
    ("code,h_tt_mv\n0,\n", 0, "not a number"),
    ("", 0, "no columns"),
])
def test_a_garbled_table_raises(text, code, message):
    with pytest.raises(MeasureError, match=message):
        hand.bench_h(text, code)


# the driver

def test_groups_at_code_19_take_the_set_bits_next_to_the_load_node():
    bench = load_bench()
    found = bench.groups(devices(COMPARATOR), 19)
    assert sorted(found["cross_a"]) == sorted([f"MC1_{index}" for index in range(7)] + ["MFP0_s0", "MFP1_s0", "MFP4_0", "MFP4_1"])
    assert sorted(found["cross_b"]) == sorted([f"MC2_{index}" for index in range(7)] + ["MFN0_s0", "MFN1_s0", "MFN4_0", "MFN4_1"])
    assert sorted(found["diode_b"]) == [f"MD2_{index}" for index in range(6)]
    assert sorted(found["pair_a"]) == ["M1_0", "M1_1"]


def test_groups_at_code_255_hold_both_fingers_of_the_bit_2_ladder():
    found = load_bench().groups(devices(COMPARATOR), 255)
    assert {"MFP2_s0_0", "MFP2_s0_1"} <= set(found["cross_a"])
    assert "MFP2_s1" not in found["cross_a"]
    assert len(found["cross_a"]) == 7 + 1 + 1 + 2 + 1 + 2 + 4 + 8 + 20


def test_flat_netlist_has_the_ports_of_the_xschem_netlist():
    bench = load_bench()
    from lavtrimcells.schematic import spice
    first = spice("asdm_comparator", bench.flat_ports(), devices(COMPARATOR)).splitlines()[0]
    assert first == (".subckt asdm_comparator vdd vss inp inn ibias trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] "
                     "trim[1] trim[0] outp outn")


def test_drawn_delta_of_the_driver_uses_the_tt_shares():
    bench = load_bench()
    assert bench.drawn(19, "tt") == pytest.approx(9.41 / 6)
    with pytest.raises(bench.BenchError, match="ss_cold"):
        bench.drawn(19, "ss_cold")


def test_driver_without_its_settings_fails(capsys, environment):
    del environment["SIGNOFF_NETLIST"]
    assert load_bench().main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_NETLIST" in captured.err


def test_driver_fails_when_ngspice_fails(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'Error: no such model'\nexit 1\n"))
    assert load_bench().main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ngspice failed" in captured.err


def test_driver_at_a_corner_without_ladder_shares_fails_before_simulating(capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'Error: ngspice was run'\nexit 1\n"))
    environment["SIGNOFF_CORNER"] = "ss_cold"
    assert load_bench().main(environment) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no ladder shares for corner ss_cold" in captured.err
