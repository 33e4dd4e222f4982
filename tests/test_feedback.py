import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest
from conftest import require, run_with_standin

from lavtrimcells import schematic
from lavtrimcells.cells import feedback
from lavtrimcells.cells import feedback_devices as sizes

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
STANDIN = ROOT / "tests/cases/feedback/standin.spice"
# the kit's models of the thick-oxide devices end here
LONGEST = 20.2

needs_magic = pytest.mark.usefixtures("magic_installed")


def found():
    return {device.name: device for device in sizes.devices(sizes.FEEDBACK)}


def test_committed_schematic_is_the_generated_one(tmp_path):
    sizes.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").glob("asdm_feedback*.s[cy][hm]"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_netlist_of_the_sheets_is_the_generators_device_for_device(tmp_path):
    require("xschem")
    for path in (ROOT / "xschem").glob("asdm_feedback*.s[cy][hm]"):
        shutil.copy(path, tmp_path / path.name)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                             "set undo_type memory; set top_is_subckt 1", "-o", str(tmp_path), "asdm_feedback.sch"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    text = (tmp_path / "asdm_feedback.spice").read_text()
    assert schematic.subcircuits(text)["asdm_feedback"][0] == [name for name, _ in sizes.PORTS]
    wanted = schematic.flatten(schematic.spice(sizes.CELL, sizes.PORTS, sizes.devices(sizes.FEEDBACK)), sizes.CELL)
    assert schematic.matched(schematic.flatten(text, sizes.CELL), wanted) == []


def test_a_high_outp_pulls_vintp_down_and_vintn_up():
    devices = found()
    on_when_outp_high = {(device.kind, device.drain) for device in devices.values()
                         if device.name.startswith("MS") and device.gate == ("outp" if device.kind == "n" else "outn")}
    # the nmos switch on vintp sinks, the pmos switch on vintn sources
    assert on_when_outp_high == {("n", "vintp"), ("p", "vintn")}
    for device in devices.values():
        if device.name.startswith("MS"):
            assert device.source == ("nfeed" if device.kind == "n" else "pfeed"), device.name


def test_each_switch_has_a_dummy_of_half_its_size_in_antiphase_on_its_node():
    devices = list(found().values())
    switches = Counter((device.kind, device.drain, device.gate) for device in devices if device.name.startswith("MS"))
    width = Counter()
    for device in devices:
        if device.name.startswith("MS"):
            width[(device.kind, device.drain)] += device.width
    for device in (device for device in devices if device.name.startswith("MD")):
        assert device.source == device.drain and device.drain in ("vintp", "vintn"), device.name
        opposite = {"outp": "outn", "outn": "outp"}[device.gate]
        assert switches[(device.kind, device.drain, opposite)] == 2, device.name
        assert device.width == pytest.approx(width[(device.kind, device.drain)] / 2), device.name
    assert len([device for device in devices if device.name.startswith("MD")]) == 4


def test_source_sink_and_their_mirrors_are_single_units_of_one_size():
    devices = list(found().values())
    mirrors = [device for device in devices if device.name[:3] in ("MND", "MNS", "MNL", "MPD", "MPS")]
    unit = sizes.FEEDBACK.unit
    assert Counter(device.name.split("_")[0] for device in mirrors) == dict.fromkeys(
        ["MND", "MNS", "MNL", "MPD", "MPS"], unit.series)
    assert {(device.width, device.length) for device in mirrors} == {(unit.width, unit.length)}


def test_no_device_is_longer_than_the_models_reach():
    assert max(device.length for device in found().values()) <= LONGEST


def test_quad_rows_mirror_each_other_and_put_each_phase_nearest_once():
    first, second = feedback.quad("pfeed")
    swap = {"vintp": "vintn", "vintn": "vintp", "outp": "outn", "outn": "outp"}
    assert second == [([swap.get(net, net) for net in stripes], [swap[gate] for gate in gates]) for stripes, gates in first]
    # the gate net that comes first in a row takes the track nearest the fingers
    assert {first[0][1][0], second[0][1][0]} == {"outp", "outn"}
    stripes = Counter(net for row in (first, second) for segment, _ in row for net in segment)
    assert stripes["vintp"] == stripes["vintn"]


def test_a_device_group_in_no_block_fails():
    with pytest.raises(ValueError, match="no block"):
        sizes.block_of("MNOKIT")


@needs_magic
def test_layout_builds_with_every_port_labelled(tmp_path):
    import klayout.db as db
    path = feedback.build(str(tmp_path))
    layout = db.Layout()
    layout.read(str(path))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(71, 5)).each() if shape.is_text()}
    assert texts == {name for name, _ in sizes.PORTS}


# the bench deck on behavioural stand-ins of both cells

def bench(folder, sign=1, slope_low=0.0, slope_high=0.0, coupling="1e-30", injection=0.0):
    parameters = dict(sign=sign, slope_low=slope_low, slope_high=slope_high, coupling=coupling, injection=injection)
    text = "".join(f".param {name}={value}\n" for name, value in parameters.items()) + STANDIN.read_text()
    code, figures = run_with_standin(folder, "benches/feedback/feedback.sp", text)
    assert code == 0
    return figures


@pytest.mark.usefixtures("ngspice_installed")
def test_an_ideal_bridge_steers_240_na_with_no_charge(tmp_path):
    figures = bench(tmp_path)
    assert figures["feedback_ifb_na"] == pytest.approx(240.0, abs=1e-3)
    assert figures["feedback_icm_na"] == pytest.approx(0.0, abs=1e-3)
    assert figures["feedback_idd_ua"] == pytest.approx(0.24, abs=1e-5)
    assert figures["feedback_quncancelled_fc"] == pytest.approx(0.0, abs=1e-3)
    assert figures["feedback_qwindow_magnitude_fc"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.usefixtures("ngspice_installed")
def test_a_reversed_bridge_gives_a_negative_current(tmp_path):
    assert bench(tmp_path, sign=-1)["feedback_ifb_na"] == pytest.approx(-240.0, abs=1e-3)


@pytest.mark.usefixtures("ngspice_installed")
def test_a_coupling_capacitor_is_charge_of_the_window_only(tmp_path):
    figures = bench(tmp_path, coupling="1f")
    assert figures["feedback_qp_rise_fc"] == pytest.approx(3.3, rel=0.01)
    assert figures["feedback_qp_fall_fc"] == pytest.approx(-3.3, rel=0.01)
    assert figures["feedback_qwindow_fc"] == pytest.approx(3.3, rel=0.01)
    assert figures["feedback_quncancelled_fc"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.usefixtures("ngspice_installed")
def test_charge_on_one_edge_only_is_half_uncancelled(tmp_path):
    figures = bench(tmp_path, injection="1f")
    rise = figures["feedback_qp_rise_fc"]
    # the ramp's derivative is sampled at the time points, so the charge is near, not at, 3.3 fC
    assert rise == pytest.approx(3.3, rel=0.05)
    assert figures["feedback_qp_fall_fc"] == pytest.approx(0.0, abs=0.01)
    assert figures["feedback_quncancelled_fc"] == pytest.approx(rise / 2, rel=1e-3)
    assert figures["feedback_qwindow_fc"] == pytest.approx(rise / 2, rel=1e-3)


@pytest.mark.usefixtures("ngspice_installed")
@pytest.mark.parametrize("slope_low, slope_high", [(0.02, 0.06), (0.06, 0.02)])
def test_the_node_figure_is_the_greatest_change_of_either_state(tmp_path, slope_low, slope_high):
    # the source alone moves, by slope per volt, so 0.1 V moves I_fb by 5 * slope percent
    figures = bench(tmp_path, slope_low=slope_low, slope_high=slope_high)
    assert figures["feedback_ifb_node_pct"] == pytest.approx(5 * max(slope_low, slope_high), rel=1e-3)
