import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "asdm"))

import modulator as bench  # noqa: E402


def environment(tmp_path, **extra):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=3.3\n")
    netlist.write_text(".subckt asdm a\n.ends\n")
    found = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
             "SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt"}
    found.update(extra)
    return found


def test_setting_reads_the_corner_parameters(tmp_path):
    chosen = bench.setting(environment(tmp_path, SIGNOFF_FIN_HZ="1000", SIGNOFF_MD="0.8", SIGNOFF_BW_HZ="10000"))
    assert (chosen.tone, chosen.depth, chosen.band, chosen.vdd) == (1000.0, 0.8, 10000.0, 3.3)


@pytest.mark.parametrize("extra, message", [
    ({"SIGNOFF_MD": "deep"}, "not a number"),
    ({"SIGNOFF_FIN_HZ": "-1"}, "not a positive number"),
    ({"SIGNOFF_VDD": ""}, "not set"),
])
def test_setting_refuses_a_bad_parameter(tmp_path, extra, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.setting(environment(tmp_path, **extra))


def test_setting_without_a_netlist_fails(tmp_path):
    found = environment(tmp_path)
    found["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.setting(found)


def test_guess_by_corner_then_by_process(tmp_path):
    chosen = bench.setting(environment(tmp_path, SIGNOFF_CORNER="slow", SIGNOFF_PROCESS="ss"))
    assert bench.guess(chosen) == 12
    chosen.corner = "ss_cold"
    assert bench.guess(chosen) == 14
    chosen.process = "nokit"
    with pytest.raises(bench.BenchError, match="no starting code"):
        bench.guess(chosen)


@pytest.mark.parametrize("table, code", [
    ({18: 5.6e-3, 19: 5.95e-3, 20: 6.3e-3}, 19),
    ({18: 6.3e-3, 19: 5.95e-3, 20: 5.6e-3}, 19),
    ({18: 5.9e-3, 19: 6.1e-3}, 18),
    ({19: 6.1e-3, 18: 5.9e-3}, 18),
    ({20: 6.2e-3, 21: 6.3e-3}, 20),
])
def test_nearest_code_in_either_order(table, code):
    assert bench.nearest(table, 6e-3) == code


def test_nearest_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no code"):
        bench.nearest({}, 6e-3)


def test_trim_sources_step_each_bit():
    lines = bench.trim_sources([(0.0, 0), (24e-6, 5)], 3.3).splitlines()
    assert len(lines) == 8 and lines[0].startswith("vtrim7 trim7 0 pwl(0 0")
    bit0 = [line for line in lines if line.startswith("vtrim0 ")][0]
    assert bit0 == "vtrim0 trim0 0 pwl(0 0 2.4e-05 0 2.401e-05 3.3)"
    bit1 = [line for line in lines if line.startswith("vtrim1 ")][0]
    assert bit1.endswith("2.4e-05 0 2.401e-05 0)")


def test_edge_times_read_from_the_log():
    log = "\n".join(f"edge {index + 1} at {index * 1e-6 + 2e-6:.4e}" for index in range(3))
    assert bench.edge_times(log, 3) == pytest.approx([2e-6, 3e-6, 4e-6])


@pytest.mark.parametrize("log, message", [
    ("edge 1 at 2e-6\nedge 2 at 3e-6", "2 edge times, not 3"),
    ("edge 1 at 2e-6\nedge 2 at soon\nedge 3 at 4e-6", "holds no time"),
    ("edge 1 at 2e-6\nedge 2 at 1e-6\nedge 3 at 4e-6", "do not rise"),
    ("", "0 edge times"),
])
def test_edge_times_refuse_a_short_or_garbled_log(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.edge_times(log, 3)


def test_noise_added_by_hand():
    # 120 mV peak is 7.2e-3 V^2 of power; at 70 dB the distortion is 7.2e-10 V^2, and
    # a noise of the same power takes SNDR down by 3.01 dB
    amplitude = 0.12
    noise = math.sqrt(amplitude ** 2 / 2 / 1e7)
    assert bench.with_noise(70.0, amplitude, noise) == pytest.approx(70.0 - 10 * math.log10(2), abs=1e-9)
    assert bench.with_noise(70.0, amplitude, 0.0) == pytest.approx(70.0)
    assert bench.with_noise(70.0, amplitude, 2 * noise) < bench.with_noise(70.0, amplitude, noise)


def test_edge_stops_alternate_on_the_present_level():
    lines = bench.edge_stops(2, 1.65)
    assert lines.count("resume") == 2 and lines.count("if last > 1.65") == 2
    assert lines[2] == "stop when v(outp) < 1.65" and lines[4] == "stop when v(outp) > 1.65"


def test_usage_without_a_bench_name(capsys):
    assert bench.main([]) == 2
    assert bench.main(["nokit"]) == 2
    assert "usage" in capsys.readouterr().err


def row(h_loop):
    return None if h_loop is None else (h_loop, 250e3, 43e-6, 1.4)


@pytest.mark.parametrize("table, centre", [
    ({17: 5.0e-3, 18: 5.5e-3, 19: 5.9e-3, 20: 6.3e-3, 21: 6.8e-3}, None),
    ({17: 6.5e-3, 18: 7.0e-3, 19: 7.5e-3, 20: 8.0e-3, 21: 8.5e-3}, 14),
    ({17: 4.0e-3, 18: 4.5e-3, 19: 5.0e-3, 20: 5.3e-3, 21: 5.6e-3}, 24),
    ({17: 5.9e-3, 18: 6.5e-3, 19: 7.0e-3, 20: None, 21: None}, None),
    ({17: 6.5e-3, 18: 7.5e-3, 19: None, 20: None, 21: None}, 14),
    ({17: None, 18: None, 19: None, 20: None, 21: None}, 14),
    ({17: None, 18: 10e-3, 19: 11e-3, 20: 12e-3, 21: None}, 14),
    ({17: None, 18: 5.9e-3, 19: 7e-3, 20: 8e-3, 21: None}, None),
    ({0: 6.5e-3, 1: 7.0e-3, 2: 7.5e-3}, None),
    ({253: 4.0e-3, 254: 4.5e-3, 255: 5.0e-3}, None),
])
def test_next_sweep_goes_towards_the_target(table, centre):
    assert bench.next_centre({code: row(value) for code, value in table.items()}, 6e-3) == centre


def load_plots():
    import importlib.util
    spec = importlib.util.spec_from_file_location("asdm_plots", ROOT / "benches" / "asdm" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plots_of_a_missing_or_garbled_run_fail(tmp_path, capsys):
    plots = load_plots()
    assert plots.main([str(tmp_path / "absent"), str(tmp_path / "figures")]) == 1
    (tmp_path / "tone.dat").write_text("time v(outp)\n0 nothing\n")
    assert plots.main([str(tmp_path), str(tmp_path / "figures")]) == 1
    assert "plots:" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_spectrum_plot_puts_the_tone_at_zero_db():
    plots = load_plots()
    record = 0.8 * np.sin(2 * np.pi * 4 * np.arange(4096) / 4096)
    svg = plots.spectrum_svg(record, 4, 1e3, 10e3, "tone")
    scale = plots.mapper((0, 10), (plots.FLOOR, 0))
    _, top = scale(1.0, 0.0)
    assert f'y2="{top:.1f}"' in svg and svg.count("<line") >= 40
