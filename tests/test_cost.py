import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lavtrimcells.measure import ngspice
from lavtrimcells.measure.cost import (
    SPREAD,
    Usage,
    cycles,
    duty,
    loop_edges,
    loop_hysteresis,
    mosfets,
    peaks,
    price,
    spent,
    usages,
)
from lavtrimcells.measure.trim import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cost"
VDD = 3.3
SLOPE = 240e-9 / 40e-12

# the stand-in cells: h of 1 mV plus 0.1 mV a code step, an offset current of 0.2 of the feedback
STANDIN_OFFSET = 0.2


def standin_h(code):
    return 1e-3 + 0.1e-3 * code


def load_bench():
    spec = importlib.util.spec_from_file_location("cost_bench", ROOT / "benches" / "cost" / "cost.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


def loop_columns(name):
    return ngspice.read_columns(case(name), ["time", "v(outp)", "vd"], name)


def square_wave(h, offset, cycles_count, points=40):
    """vd and outp of an ideal loop with an offset current, starting high at +h; edges at the vertices."""
    down, up = SLOPE * (1 - offset), SLOPE * (1 + offset)
    time, vd, outp = [0.0], [h], [VDD]
    now, level, high = 0.0, h, True
    for _ in range(2 * cycles_count):
        target = -h if high else h
        span = 2 * h / (down if high else up)
        for step in range(1, points):
            time.append(now + span * step / points)
            vd.append(level + (target - level) * step / points)
            outp.append(VDD if high else 0.0)
        now += span
        level = target
        time.append(now)
        vd.append(level)
        outp.append(VDD / 2)
        high = not high
    # the stop point just past the last rising edge
    time.append(now + 1e-9)
    vd.append(level - down * 1e-9)
    outp.append(VDD)
    return np.array(time), np.array(outp), np.array(vd)


# rusage blocks of the log

def test_usage_blocks_are_read():
    found = usages(case("usage_good.log"))
    assert [usage.mark for usage in found] == [6, 7, 8]
    assert found[0] == Usage(6, 1.74563e-05, 1136, 40, 12.5, 3040)
    assert spent(found, 6, 8) == {"accepted": 159, "rejected": 7, "seconds": 2.5, "iterations": 350}


def test_a_missing_usage_line_fails():
    with pytest.raises(ngspice.OutputError, match="usage 7 .* no line 'Transient analysis time"):
        usages(case("usage_missing.log"))


def test_a_garbled_count_fails():
    with pytest.raises(ngspice.OutputError, match="Accepted timepoints = 'abc' is not a whole number"):
        usages(case("usage_garbled.log"))


def test_a_garbled_time_fails():
    text = case("usage_good.log").replace("Transient analysis time = 15.0", "Transient analysis time = 1.5.0")
    with pytest.raises(ngspice.OutputError, match="is not a number"):
        usages(text)


def test_a_log_without_marks_fails():
    text = "\n".join(line for line in case("usage_good.log").splitlines() if not line.startswith("usage"))
    with pytest.raises(ngspice.OutputError, match="no usage mark"):
        usages(text)


def test_a_transient_that_ended_before_its_stop_fails():
    with pytest.raises(ngspice.OutputError, match="usage 8 is not later than usage 7"):
        usages(case("usage_ended.log"))


def test_a_count_that_falls_fails():
    text = case("usage_good.log").replace("Accepted timepoints = 1295", "Accepted timepoints = 1210")
    with pytest.raises(ngspice.OutputError, match="Accepted timepoints falls from usage 7 to usage 8"):
        usages(text)


def test_a_count_that_stays_is_read():
    text = case("usage_good.log").replace("Rejected timepoints = 47", "Rejected timepoints = 42")
    assert spent(usages(text), 7, 8)["rejected"] == 0


def test_a_line_given_twice_under_one_mark_fails():
    text = case("usage_good.log").replace("Transient iterations = 3390", "Transient iterations = 3390\nTransient iterations = 3391")
    with pytest.raises(ngspice.OutputError, match="a second 'Transient iterations'"):
        usages(text)


def test_a_span_needs_both_marks_in_order():
    found = usages(case("usage_good.log"))
    with pytest.raises(ngspice.OutputError, match="no usage 9"):
        spent(found, 6, 9)
    with pytest.raises(MeasureError, match="not before"):
        spent(found, 8, 6)


# edges and cycles of the loop output

def test_loop_output_gives_the_known_duty_and_h_loop():
    columns = loop_columns("loop.dat")
    positions = loop_edges(columns["time"], columns["v(outp)"], VDD / 2, 3, 6)
    assert len(positions) == 18
    rising, falling = cycles(positions, 3)
    assert len(rising) == 7 and len(falling) == 6
    alpha, beta = duty(rising, falling)
    assert alpha == pytest.approx(10e-3 / (SLOPE * 0.8), rel=1e-9)
    assert beta == pytest.approx(10e-3 / (SLOPE * 1.2), rel=1e-9)
    assert loop_hysteresis(alpha, beta, SLOPE) == pytest.approx(5e-3, rel=1e-9)
    magnitudes = peaks(columns["time"], columns["vd"], positions, 5, 16)
    assert magnitudes == pytest.approx([5e-3] * 12, rel=1e-9)


def test_one_edge_too_few_fails():
    columns = loop_columns("loop_short.dat")
    with pytest.raises(MeasureError, match="17 edges, not the 18"):
        loop_edges(columns["time"], columns["v(outp)"], VDD / 2, 3, 6)


def test_one_cycle_more_than_the_output_holds_fails():
    columns = loop_columns("loop.dat")
    with pytest.raises(MeasureError, match="18 edges, not the 20"):
        loop_edges(columns["time"], columns["v(outp)"], VDD / 2, 3, 7)


def test_one_cycle_less_than_the_output_holds_fails():
    columns = loop_columns("loop.dat")
    with pytest.raises(MeasureError, match="18 edges, not the 16"):
        loop_edges(columns["time"], columns["v(outp)"], VDD / 2, 3, 5)


def test_an_output_that_starts_low_fails():
    columns = loop_columns("loop.dat")
    with pytest.raises(MeasureError, match="do not alternate from a falling one"):
        loop_edges(columns["time"], VDD - columns["v(outp)"], VDD / 2, 3, 6)


def test_settling_cycles_below_one_fail():
    time, outp, _ = square_wave(5e-3, 0.0, 2)
    assert len(loop_edges(time, outp, VDD / 2, 1, 1)) == 4
    with pytest.raises(MeasureError, match="settling cycles must be a whole number of at least 1"):
        loop_edges(time, outp, VDD / 2, 0, 2)
    with pytest.raises(MeasureError, match="measured cycles must be a whole number of at least 1"):
        loop_edges(time, outp, VDD / 2, 2, 0)


@pytest.mark.parametrize("offset", [0.2, -0.2, 0.0])
def test_h_loop_of_a_square_wave_of_known_duty(offset):
    time, outp, vd = square_wave(4e-3, offset, 5)
    positions = loop_edges(time, outp, VDD / 2, 1, 4)
    alpha, beta = duty(*cycles(positions, 1))
    assert alpha / beta == pytest.approx((1 + offset) / (1 - offset), rel=1e-9)
    assert loop_hysteresis(alpha, beta, SLOPE) == pytest.approx(4e-3, rel=1e-9)
    assert peaks(time, vd, positions, 1, len(positions) - 2) == pytest.approx([4e-3] * 8, rel=1e-9)


def test_h_loop_needs_positive_times():
    with pytest.raises(MeasureError, match="must be positive"):
        loop_hysteresis(1e-6, 0.0, SLOPE)
    with pytest.raises(MeasureError, match="must be positive"):
        loop_hysteresis(-1e-6, 1e-6, SLOPE)


def test_edges_out_of_order_fail():
    with pytest.raises(MeasureError, match="not in time order"):
        duty([0.0, 2e-6, 4e-6], [1e-6, 1e-6])
    with pytest.raises(MeasureError, match="do not bound whole cycles"):
        duty([0.0, 2e-6], [1e-6, 3e-6])


def test_a_peak_on_the_window_edge_fails():
    time, outp, vd = square_wave(4e-3, 0.0, 3)
    positions = loop_edges(time, outp, VDD / 2, 1, 2)
    with pytest.raises(MeasureError, match="does not turn"):
        peaks(time, time * SLOPE, positions, 1, len(positions) - 2)


def test_peaks_need_an_edge_on_either_side():
    time, outp, vd = square_wave(4e-3, 0.0, 3)
    positions = loop_edges(time, outp, VDD / 2, 1, 2)
    with pytest.raises(MeasureError, match="need an edge on either side"):
        peaks(time, vd, positions, 1, len(positions) - 1)


# price of a code by its period

def test_price_of_two_codes_in_either_order():
    fixed, rate = price([4e-6, 12e-6], [300 + 40 * 4, 300 + 40 * 12])
    assert fixed == pytest.approx(300)
    assert rate == pytest.approx(40)
    assert price([12e-6, 4e-6], [300 + 40 * 12, 300 + 40 * 4]) == pytest.approx((fixed, rate))


def test_equal_periods_fail():
    with pytest.raises(MeasureError, match="differ by less than"):
        price([5e-6, 5e-6], [400, 400])


def test_periods_just_inside_and_past_the_spread():
    short = 5e-6
    inside = (SPREAD + 0.01) * short
    assert price([short, inside], [300 + 40 * 5, 300 + 40 * inside * 1e6]) == pytest.approx((300, 40))
    past = (SPREAD - 0.01) * short
    with pytest.raises(MeasureError, match="differ by less than"):
        price([short, past], [300 + 40 * 5, 300 + 40 * past * 1e6])


def test_a_longer_period_that_costs_no_more_fails():
    with pytest.raises(MeasureError, match="no more"):
        price([4e-6, 12e-6], [500, 500])
    with pytest.raises(MeasureError, match="no more"):
        price([4e-6, 12e-6], [500, 499.9])
    assert price([4e-6, 12e-6], [500, 500.8])[1] == pytest.approx(0.1)


def test_edges_below_zero_fail():
    assert price([4e-6, 12e-6], [160, 480])[0] == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError, match="below zero"):
        price([4e-6, 12e-6], [159.9, 480])


# MOSFET counts of the netlists

def test_mosfets_are_counted_in_each_cell():
    text = case("netlist_counts.spice")
    assert mosfets(text, "asdm_comparator") == 3
    assert mosfets(text, "asdm_integrator") == 1


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit asdm_comparator"):
        mosfets(case("netlist_nomos.spice"), "asdm_comparator")


def test_a_cell_without_mosfets_fails():
    with pytest.raises(MeasureError, match="holds no MOSFET"):
        mosfets(case("netlist_nomos.spice"), "asdm_integrator")


def test_a_cell_without_ends_fails():
    with pytest.raises(MeasureError, match="has no .ends"):
        mosfets(case("netlist_open.spice"), "asdm_integrator")


def test_a_cell_defined_twice_fails():
    text = case("netlist_counts.spice")
    with pytest.raises(MeasureError, match="defines asdm_integrator 2 times"):
        mosfets(text + text, "asdm_integrator")


# the bench's inputs and decks

@pytest.fixture
def bench():
    return load_bench()


@pytest.fixture
def cost_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=3.3\n")
    return {
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(CASES / "standin_comparator.spice"), "SIGNOFF_VDD": "3.3",
        "SIGNOFF_CODE_FAST": "16.0", "SIGNOFF_CODE_SLOW": "96.0", "SIGNOFF_CORNER": "tt",
    }


def standin_setting(bench, environment):
    chosen = bench.setting(environment, integrator=CASES / "standin_integrator.spice")
    chosen.yardstick = CASES / "standin_yardstick.sp"
    return chosen


@pytest.mark.parametrize("text, code", [("0", 0), ("255.0", 255), ("16", 16)])
def test_codes_at_the_ends_of_the_range_are_taken(bench, text, code):
    assert bench.whole_code("SIGNOFF_CODE_FAST", text) == code


@pytest.mark.parametrize("text, reason", [("256", "not a code"), ("-1", "not a code"), ("16.5", "not a whole number"),
                                          ("sixteen", "not a whole number")])
def test_codes_outside_the_range_fail(bench, text, reason):
    with pytest.raises(bench.BenchError, match=reason):
        bench.whole_code("SIGNOFF_CODE_FAST", text)


def test_equal_codes_fail(bench, cost_environment):
    cost_environment["SIGNOFF_CODE_SLOW"] = "16"
    with pytest.raises(bench.BenchError, match="both 16"):
        standin_setting(bench, cost_environment)


def test_a_missing_code_fails(bench, cost_environment):
    del cost_environment["SIGNOFF_CODE_SLOW"]
    with pytest.raises(bench.BenchError, match="not set: SIGNOFF_CODE_SLOW"):
        standin_setting(bench, cost_environment)


def test_tolerances_default_and_follow_the_parameters(bench, cost_environment):
    chosen = standin_setting(bench, cost_environment)
    assert (chosen.reltol, chosen.maxstep) == (1e-5, pytest.approx(20e-9))
    cost_environment.update({"SIGNOFF_RELTOL": "1e-06", "SIGNOFF_MAXSTEP_NS": "200.0"})
    chosen = standin_setting(bench, cost_environment)
    assert (chosen.reltol, chosen.maxstep) == (1e-6, pytest.approx(200e-9))


@pytest.mark.parametrize("name, text", [("SIGNOFF_RELTOL", "0"), ("SIGNOFF_RELTOL", "-1e-5"), ("SIGNOFF_MAXSTEP_NS", "0"),
                                        ("SIGNOFF_MAXSTEP_NS", "fast")])
def test_tolerances_that_are_no_positive_number_fail(bench, cost_environment, name, text):
    cost_environment[name] = text
    with pytest.raises(bench.BenchError, match=name):
        standin_setting(bench, cost_environment)


def test_a_missing_integrator_netlist_fails_with_the_command_that_makes_it(bench, cost_environment, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "INTEGRATOR", tmp_path / "asdm_integrator.spice")
    assert bench.main(cost_environment) == 1
    assert "signoff extract signoff/asdm.toml asdm_comparator asdm_integrator" in capsys.readouterr().err


def test_stop_lines_stop_at_every_edge(bench):
    lines = bench.stop_lines(3.3, 3, 6, 400e-6, 20e-9, "loop.dat")
    stops = [line for line in lines if line.startswith("stop when")]
    assert len(stops) == 18
    assert stops[0] == "stop when v(outp) < 1.65" and stops[1] == "stop when v(outp) > 1.65"
    assert [line for line in lines if line.startswith("tran")] == ["tran 2e-08 0.0004 0 2e-08"]
    assert lines.count("resume") == 17
    assert [line for line in lines if line.startswith("echo")] == [f'echo "usage {edge} at $&now"' for edge in range(6, 19)]
    assert lines[-1] == "wrdata loop.dat v(outp) vd"


def test_the_loop_deck_sets_the_trim_pins_of_the_code(bench, cost_environment):
    chosen = standin_setting(bench, cost_environment)
    text = bench.loop_deck(chosen, 96, ["* control"])
    assert text.startswith("* cost bench")
    levels = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("vtrim")}
    assert levels == {f"trim{bit}": "{vdd}" if bit in (5, 6) else "0" for bit in range(8)}
    assert "reltol=1e-05" in text


def test_the_yardstick_differs_before_and_after_fails(bench, cost_environment, monkeypatch):
    chosen = standin_setting(bench, cost_environment)
    runs = iter([Usage(1, 4e-8, 1330, 477, 3.0, 5000), Usage(1, 4e-8, 1331, 477, 3.0, 5000)])
    monkeypatch.setattr(bench, "yardstick", lambda setting, name: next(runs))
    monkeypatch.setattr(bench, "loop", lambda setting, code: {})
    with pytest.raises(bench.BenchError, match="1330 points before the loop and 1331 after"):
        bench.measure(chosen, lambda name, value: None, note=lambda text: None)


# the whole bench on stand-in cells

def test_the_bench_on_standin_cells(bench, cost_environment, ngspice_installed):
    figures = {}
    bench.measure(standin_setting(bench, cost_environment), figures.__setitem__, note=lambda text: None)
    assert (figures["devices"], figures["mosfets_comparator"], figures["mosfets_integrator"]) == (3, 1, 2)
    for code in (16, 96):
        h_loop = figures[f"h_loop_mv_{code}"] * 1e-3
        assert h_loop == pytest.approx(standin_h(code), rel=0.03)
        assert figures[f"vint_peak_mv_{code}"] * 1e-3 == pytest.approx(h_loop, rel=0.02)
        # an offset current stretches the cycle by 1 / (1 - offset^2) and leaves h_loop alone
        assert figures[f"fc_khz_{code}"] * 1e3 == pytest.approx(SLOPE * (1 - STANDIN_OFFSET ** 2) / (4 * h_loop), rel=2e-3)
        assert figures[f"cost_cycle_{code}"] == pytest.approx(figures[f"seconds_cycle_{code}"] / figures["yardstick_s"])
        assert figures[f"rejected_cycle_{code}"] >= 0
    assert figures["yardstick_s"] == pytest.approx((figures["yardstick_before_s"] + figures["yardstick_after_s"]) / 2)
    period = {code: 1e3 / figures[f"fc_khz_{code}"] for code in (16, 96)}
    for code in (16, 96):
        assert figures[f"points_cycle_{code}"] == pytest.approx(figures["points_edges"] + figures["points_us"] * period[code])
    assert figures["points_us"] > 0


def test_an_ngspice_error_fails_the_bench(bench, cost_environment, tmp_path, ngspice_installed):
    broken = tmp_path / "comparator.spice"
    broken.write_text(case("standin_comparator.spice").replace("bstate state vss v =", "bstate state vss v = undefined_function("))
    cost_environment["SIGNOFF_NETLIST"] = str(broken)
    with pytest.raises(bench.BenchError, match="ngspice failed on .*loop_16.sp"):
        bench.measure(standin_setting(bench, cost_environment), lambda name, value: None, note=lambda text: None)


def test_a_netlist_of_the_whole_asdm_takes_its_own_loop(bench, cost_environment, tmp_path):
    netlist = tmp_path / "asdm.spice"
    netlist.write_text(".subckt asdm vdd vss inp inn ibias trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] "
                       "trim[0] outp outn vintp vintn\n.ends\n")
    chosen = bench.setting(dict(cost_environment, SIGNOFF_NETLIST=str(netlist)), integrator=tmp_path / "absent.spice")
    assert chosen.loop == bench.WHOLE_LOOP and chosen.integrator == netlist.resolve()
    text = bench.loop_deck(chosen, 16, ["op"])
    assert f'.include "{netlist.resolve()}"' in text and " asdm\n" in text and "bfeedback" not in text
    # a netlist of the comparator alone keeps the loop with the bench-only feedback
    assert not bench.whole(CASES / "standin_comparator.spice")
