import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from test_trim_measure import model_fine, model_ngspice

from lavtrimcells.schematic import Device, schematic, spice, symbol

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "comparator_study"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def study():
    return load("comparator_study", STUDY / "study.py")


@pytest.fixture
def candidates():
    return load("comparator_candidates", STUDY / "candidates.py")


def run(study, capsys, environment, cell="study_comparator_b"):
    code = study.main(environment, [cell])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return code, figures, captured.err


# schematic writer

def test_spice_and_schematic_hold_every_device():
    devices = [Device("MA", "n", "d", "g", "s", "vss", 2.0, 1.0, 2), Device("MB", "p", "x", "y", "vdd", "vdd", 1.0, 0.5)]
    text = spice("cell", [("d", "inout"), ("g", "in")], devices)
    assert "XMA d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=2" in text
    assert "XMB x y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1" in text
    drawn = schematic(devices, [("d", "inout"), ("g", "in")], "note")
    assert drawn.count("sky130_fd_pr/nfet_g5v0d10v5.sym") == 1 and drawn.count("lab_pin.sym") == 8
    assert "{name=g dir=in}" in symbol([("g", "in")])


def test_a_device_name_used_twice_fails():
    devices = [Device("MA", "n", "d", "g", "s", "vss", 1.0, 1.0)] * 2
    with pytest.raises(ValueError, match="used twice"):
        spice("cell", [], devices)


@pytest.mark.parametrize("arguments", [("MA", "x", "d", "g", "s", "b", 1.0, 1.0), ("MA", "n", "d", "g", "s", "b", 0.0, 1.0),
                                       ("MA", "n", "d", "g", "s", "b", 1.0, 1.0, 0)])
def test_a_garbled_device_fails(arguments):
    with pytest.raises(ValueError):
        Device(*arguments)


def test_committed_study_schematics_are_the_generated_ones(candidates, tmp_path):
    candidates.write(tmp_path)
    for cell in candidates.CANDIDATES:
        for suffix in (".sch", ".sym"):
            assert (tmp_path / f"{cell}{suffix}").read_text() == (ROOT / "xschem" / f"{cell}{suffix}").read_text()


def test_trim_groups_are_binary_in_equal_fingers(candidates):
    for sizing in candidates.CANDIDATES.values():
        unit = sizing.trim[0]
        for bit, size in enumerate(sizing.trim):
            assert size.fingers == 2 ** bit
            assert size.width / size.fingers == pytest.approx(unit.width)
            assert size.length == unit.length


# wiring and deck

def test_template_puts_the_cell_and_its_wiring_in_the_trim_deck(study):
    text = study.template("study_comparator_b", [("loadp", "vdd", 60), ("loadp", "xdut.loadn", 5)], study.trim.TEMPLATE.read_text())
    assert " trim0 outp outn study_comparator_b\n" in text and "outn asdm_comparator" not in text
    assert "cwire0 xdut.loadp vdd 60f" in text and "cwire1 xdut.loadp xdut.loadn 5f" in text
    assert text.index("cwire1") < text.index(".control")


def test_template_of_a_changed_deck_fails(study):
    with pytest.raises(study.StudyError, match="no longer"):
        study.template("study_comparator_b", [], "* deck\nxdut a b other_cell\n.control\n.endc\n")


@pytest.mark.parametrize("value", [0, -1, "x"])
def test_wiring_that_is_not_a_positive_number_fails(study, value):
    with pytest.raises((study.StudyError, study.MeasureError)):
        study.template("c", [("loadp", "vdd", value)], study.trim.TEMPLATE.read_text())


def test_named_wiring_comes_from_the_corner_parameters(study, environment):
    wiring = study.resolved(study.WIRING["study_comparator_b"], environment)
    assert ("loadp", "vdd", "60.0") in wiring and ("loadp", "xdut.loadn", "5.0") in wiring and ("prep", "vss", "30.0") in wiring
    assert study.resolved(study.WIRING["study_comparator_first"], {}) == study.FIRST_LAYOUT


def test_named_wiring_without_its_parameter_fails(study, environment):
    del environment["SIGNOFF_PREAMP_WIRING_FF"]
    with pytest.raises(study.StudyError, match="SIGNOFF_PREAMP_WIRING_FF"):
        study.resolved(study.WIRING["study_comparator_b"], environment)


def test_every_wiring_net_of_a_candidate_is_in_its_netlist(study, candidates):
    for cell, sizing in candidates.CANDIDATES.items():
        nets = {net for device in candidates.devices(sizing) for net in (device.drain, device.gate, device.source)}
        for net, other, value in study.WIRING[cell]:
            assert net in nets, (cell, net)


# step near the target

def test_near_step_from_the_codes_either_side(study):
    assert study.near_step({9: 4.5, 10: 5.0, 11: 5.6}, 10) == pytest.approx(0.55)


def test_near_step_at_the_ends_of_the_range(study):
    assert study.near_step({0: 0.2, 1: 0.5, 2: 0.9}, 0) == pytest.approx(0.35)
    assert study.near_step({125: 30.0, 126: 30.2, 127: 30.3}, 127) == pytest.approx(0.15)


def test_near_step_without_a_neighbour_fails(study):
    with pytest.raises(study.StudyError):
        study.near_step({10: 5.0}, 10)


def test_read_h_of_a_missing_or_garbled_table_fails(study, tmp_path):
    with pytest.raises(study.StudyError, match="no "):
        study.read_h(tmp_path)
    (tmp_path / "trim_table.csv").write_text("code,h_mv\n0,x\n")
    with pytest.raises(study.StudyError, match="not a code"):
        study.read_h(tmp_path)
    (tmp_path / "trim_table.csv").write_text("code,h_mv\n")
    with pytest.raises(study.StudyError, match="no rows"):
        study.read_h(tmp_path)


# the bench on a model comparator

def test_nominal_run_gives_the_trim_figures_and_the_step(study, capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    code, figures, err = run(study, capsys, environment)
    assert code == 0, err
    assert figures["code_near5"] == "44"
    # the model's h rises by 0.11 mV less 0.2 uV per code, so 0.1012 mV at code 44
    assert float(figures["step_near5_mv"]) == pytest.approx(0.1012, abs=1e-3)
    assert "cwire" in (Path(environment["SIGNOFF_DIR"]) / "study.sp").read_text()


def test_mismatch_sample_gives_h_at_its_code(study, capsys, environment, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", model_ngspice(tmp_path / "bin"))
    environment.update(SIGNOFF_SEED="3", SIGNOFF_CODE="40.0")
    code, figures, err = run(study, capsys, environment)
    assert code == 0, err
    assert float(figures["h_code40_sample_mv"]) == pytest.approx((model_fine(40, True) + model_fine(40, False)) / 2 * 1e3, abs=1e-4)
    assert "code_near5" not in figures


@pytest.mark.parametrize("value, words", [("", "needs SIGNOFF_CODE"), ("x", "whole number"), ("2.5", "whole number"),
                                          ("128", "not a code of 0 to 127"), ("-1", "not a code")])
def test_mismatch_sample_with_a_bad_code_fails(study, capsys, environment, value, words):
    environment.update(SIGNOFF_SEED="3", SIGNOFF_CODE=value)
    code, figures, err = run(study, capsys, environment)
    assert code == 1 and not figures
    assert words in err


def test_unknown_cell_fails(study, capsys, environment):
    assert study.main(environment, ["nokit_comparator"]) == 2
    assert "name one cell" in capsys.readouterr().err


def test_failed_simulation_fails_the_study(study, capsys, environment, tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{subprocess.os.environ['PATH']}")
    code, figures, err = run(study, capsys, environment)
    assert code == 1 and "ngspice failed" in err


def test_command_line_without_a_cell_fails():
    done = subprocess.run([sys.executable, str(STUDY / "study.py")], capture_output=True, text=True)
    assert done.returncode == 2


# hand estimate of the overshoot

@pytest.fixture
def hand():
    return load("comparator_hand", STUDY / "hand.py")


def test_estimate_follows_the_square_root_form(hand):
    # 2 * 100 fF * 0.1 V * 6 V/ms / 100 uS = 1.2e-6 V**2
    assert hand.estimate(100e-15, 0.1, 100e-6, 6e3) == pytest.approx(1.0954e-3, rel=1e-4)
    assert hand.estimate(400e-15, 0.1, 100e-6, 6e3) == pytest.approx(2 * hand.estimate(100e-15, 0.1, 100e-6, 6e3))


@pytest.mark.parametrize("arguments", [(0, 0.1, 1e-4), (1e-13, -0.1, 1e-4), (1e-13, 0.1, 0), (1e-13, 0.1, 1e-4, -6e3)])
def test_estimate_of_a_value_that_is_not_positive_fails(hand, arguments):
    with pytest.raises(hand.HandError):
        hand.estimate(*arguments)


def test_estimate_of_a_garbled_value_fails(hand):
    with pytest.raises(hand.MeasureError):
        hand.estimate("x", 0.1, 1e-4)


def test_parse_reads_printed_values(hand):
    text = "Circuit: x\nheld_p = 2.569e+00\nheld_n = 2.338e+00\n"
    assert hand.parse(text, ["held_p", "held_n"]) == {"held_p": 2.569, "held_n": 2.338}


@pytest.mark.parametrize("text, words", [("held_p = 2.5\n", "no line gives held_n"), ("held_p = 2.5\nheld_n = nan\n", "not finite"),
                                         ("held_p = 2.5\nheld_n = x\n", "not a number")])
def test_parse_of_missing_or_garbled_values_fails(hand, text, words):
    with pytest.raises((hand.HandError, hand.MeasureError), match=words):
        hand.parse(text, ["held_p", "held_n"])


def test_upper_trip_of_a_code(hand, tmp_path):
    (tmp_path / "trim_table.csv").write_text("code,upper_mv,lower_mv\n8,4.86,-4.86\n9,5.37,-5.37\n")
    assert hand.upper_trip(tmp_path, 9) == pytest.approx(5.37e-3)
    with pytest.raises(hand.HandError, match="no code 10"):
        hand.upper_trip(tmp_path, 10)


def test_hand_without_a_run_folder_fails(hand, capsys, tmp_path):
    assert hand.main([str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err
    assert hand.main([]) == 2
