import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import require

from lavtrimcells import schematic
from lavtrimcells.cells import bias
from lavtrimcells.cells import bias_devices as sizes
from lavtrimcells.cells import comparator_devices, feedback_devices, integrator_devices

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
LONGEST = 20.2

needs_magic = pytest.mark.usefixtures("magic_installed")


def groups(devices):
    found = {}
    for device in devices:
        if isinstance(device, schematic.Device):
            found.setdefault(device.name.split("_")[0], []).append(device)
    return found


def test_committed_schematic_is_the_generated_one(tmp_path):
    sizes.write(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").glob("asdm_bias*.s[cy][hm]"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_netlist_of_the_sheets_is_the_generators_device_for_device(tmp_path):
    require("xschem")
    for path in (ROOT / "xschem").glob("asdm_bias*.s[cy][hm]"):
        shutil.copy(path, tmp_path / path.name)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                             "set undo_type memory; set top_is_subckt 1", "-o", str(tmp_path), "asdm_bias.sch"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    text = (tmp_path / "asdm_bias.spice").read_text()
    assert schematic.subcircuits(text)["asdm_bias"][0] == [name for name, _ in sizes.PORTS]
    wanted = schematic.flatten(schematic.spice(sizes.CELL, sizes.PORTS, sizes.devices(sizes.BIAS)), sizes.CELL)
    assert schematic.matched(schematic.flatten(text, sizes.CELL), wanted) == []


def test_the_reference_is_four_units_and_the_leg_one():
    found = groups(sizes.devices(sizes.BIAS))
    unit = sizes.BIAS.unit
    assert len(found["MB"]) == 4 * unit.series and len(found["ML"]) == unit.series
    assert {(device.width, device.length) for device in found["MB"] + found["ML"] + found["MPD"]} == {(unit.width, unit.length)}
    assert {device.drain for device in found["MB"] if not device.drain.startswith("mb_")} == {"ibias"}


def test_outputs_are_pmos_of_one_width_on_pbias():
    found = groups(sizes.devices(sizes.BIAS))
    outputs = {"MPF": "ibias_feedback", "MPC": "ibias_comparator", "MPI": "ibias_integrator"}
    for group, net in outputs.items():
        assert {device.gate for device in found[group]} == {"pbias"}
        assert {device.kind for device in found[group]} == {"p"}
        assert net in {device.drain for device in found[group]}
    assert {device.width for group in outputs for device in found[group]} == {sizes.BIAS.unit.width}


def test_lengths_give_the_planned_ratios():
    sizing = sizes.BIAS
    unit = sizing.unit.length * sizing.unit.series
    # the feedback output is 0.96 of a unit by its length, within the 0.3% that centres I_fb at tt
    assert unit / (sizing.feedback.length * sizing.feedback.series) == pytest.approx(0.96, abs=0.003)
    # a 1 uA output is four units: a quarter of the unit's length, less the few percent that the
    # stack gives away against a single device
    assert sizing.output.length * 4 / unit == pytest.approx(1.0, abs=0.05)


def test_no_device_is_longer_than_the_models_reach():
    assert max(device.length for device in sizes.devices(sizes.BIAS)) <= LONGEST


def test_the_bench_loads_are_the_cells_own_ibias_diodes():
    deck = (ROOT / "benches/bias/bias.sp").read_text()
    loads = {}
    for name, drain, gate, source, width, length in re.findall(
            r"^xdiode(\w)\d (\S+) (\S+) (\S+) 0 sky130_fd_pr__nfet_g5v0d10v5 W=(\S+) L=(\S+)", deck, re.MULTILINE):
        loads.setdefault(name, []).append((float(width), float(length)))
    cells = {"c": (comparator_devices.devices(comparator_devices.COMPARATOR), "MB"),
             "i": (integrator_devices.devices(integrator_devices.INTEGRATOR, capacitors=False), "MB"),
             "f": (feedback_devices.devices(feedback_devices.FEEDBACK), "MND")}
    for key, (devices, group) in cells.items():
        diode = groups(devices)[group]
        assert {device.gate for device in diode} == {"ibias"}, key
        assert sorted(loads[key]) == sorted((device.width, device.length) for device in diode), key


def test_pmos_rows_of_another_width_fail(monkeypatch):
    monkeypatch.setattr(bias, "SIZING", replace(sizes.BIAS, output=replace(sizes.BIAS.output, width=4.0)))
    with pytest.raises(ValueError, match="one width"):
        bias.pmos(None)


def test_a_device_group_in_no_block_fails():
    with pytest.raises(ValueError, match="no block"):
        sizes.block_of("MNOKIT")


@needs_magic
def test_layout_builds_with_every_port_labelled(tmp_path):
    import klayout.db as db
    path = bias.build(str(tmp_path))
    layout = db.Layout()
    layout.read(str(path))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(71, 5)).each() if shape.is_text()}
    assert texts == {name for name, _ in sizes.PORTS}
