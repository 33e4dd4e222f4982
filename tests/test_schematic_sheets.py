import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import require

from lavtrimcells import schematic
from lavtrimcells.cells import comparator_devices, integrator_devices

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
CELLS = {
    "asdm_comparator": (comparator_devices.ports(comparator_devices.COMPARATOR.bits),
                        lambda: comparator_devices.devices(comparator_devices.COMPARATOR)),
    "asdm_integrator": (integrator_devices.PORTS, lambda: integrator_devices.devices(integrator_devices.INTEGRATOR)),
}
LIMIT = 300_000


@pytest.fixture(scope="session")
def xschem_installed():
    require("xschem")


def sheets(folder):
    """A copy of the committed sheets and symbols of both cells in folder."""
    for path in (ROOT / "xschem").glob("asdm_*.s[cy][hm]"):
        shutil.copy(path, folder / path.name)
    return folder


def netlist(folder, cell):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                             "set undo_type memory; set top_is_subckt 1", "-o", str(folder), "-l", "xschem.log",
                             f"{cell}.sch"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = (folder / "xschem.log").read_text() if (folder / "xschem.log").is_file() else ""
    assert result.returncode == 0, f"xschem exit {result.returncode} on {cell}:\n{log[-2000:]}{result.stderr[-2000:]}"
    return (folder / f"{cell}.spice").read_text()


def expected(cell):
    ports, devices = CELLS[cell]
    return schematic.flatten(schematic.spice(cell, ports, devices()), cell)


def differences(folder, cell):
    return schematic.matched(schematic.flatten(netlist(folder, cell), cell), expected(cell))


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path.name}"
    path.write_text(text.replace(old, new))


# netlists of the committed sheets

@pytest.mark.usefixtures("xschem_installed")
@pytest.mark.parametrize("cell", CELLS)
def test_netlist_of_the_sheets_is_the_generators_device_for_device(cell, tmp_path):
    assert differences(sheets(tmp_path), cell) == []


@pytest.mark.usefixtures("xschem_installed")
def test_a_sheet_with_one_finger_of_another_width_fails(tmp_path):
    sheets(tmp_path)
    edit(tmp_path / "asdm_comparator_bias.sch", "{name=MTA\nL=2\nW=7\n", "{name=MTA\nL=2\nW=7.5\n")
    found = differences(tmp_path, "asdm_comparator")
    assert any(line.startswith("schematic only: 1 x") and "w=7.5" in line for line in found)
    assert any(line.startswith("generator only: 1 x") and "pretail ibias vss vss" in line for line in found)


@pytest.mark.usefixtures("xschem_installed")
def test_a_sheet_with_drain_and_source_swapped_fails(tmp_path):
    sheets(tmp_path)
    # mirrored about the horizontal axis, the symbol's drain lands where its source was wired
    edit(tmp_path / "asdm_comparator_output.sch", "pfet_g5v0d10v5.sym} 200 100 0 0 {name=M5\n",
         "pfet_g5v0d10v5.sym} 200 100 2 1 {name=M5\n")
    found = differences(tmp_path, "asdm_comparator")
    assert found
    assert any(line.startswith("generator only: 1 x") and " mirror loadp vdd vdd " in line for line in found)


@pytest.mark.usefixtures("xschem_installed")
def test_a_sheet_that_leaves_a_block_pin_unwired_fails(tmp_path):
    sheets(tmp_path)
    edit(tmp_path / "asdm_integrator_capacitor.sch", "N 100 100 300 100 {}\n", "")
    assert differences(tmp_path, "asdm_integrator")


@pytest.mark.usefixtures("xschem_installed")
def test_top_level_keeps_the_nets_that_benches_probe(tmp_path):
    sheets(tmp_path)
    definitions = schematic.subcircuits(netlist(tmp_path, "asdm_comparator"))
    ports, elements = definitions["asdm_comparator"]
    assert ports == ["vdd", "vss", "inp", "inn", "ibias"] + [f"trim[{bit}]" for bit in range(7, -1, -1)] + ["outp", "outn"]
    nets = {node for item in elements for node in item.nodes}
    assert {"prep", "pren", "tail", "loadp", "loadn"} <= nets
    ports, elements = schematic.subcircuits(netlist(tmp_path, "asdm_integrator"))["asdm_integrator"]
    assert ports == [name for name, _ in integrator_devices.PORTS]
    assert "tail" in {node for item in elements for node in item.nodes}


# figures

def figure_names():
    names = []
    for cell in CELLS:
        names += [f"{cell}.svg"] + sorted(f"{path.stem}.svg" for path in (ROOT / "xschem").glob(f"{cell}_*.sch"))
    return names


def test_every_sheet_has_a_figure_under_the_size_limit():
    for name in figure_names():
        path = ROOT / "doc/figures" / name
        assert path.is_file(), f"no figure {name}"
        assert 0 < path.stat().st_size < LIMIT, f"{name} is {path.stat().st_size} bytes"


@pytest.mark.usefixtures("xschem_installed")
def test_committed_figures_are_the_generated_ones(tmp_path):
    written = schematic.figures(ROOT / "xschem", tmp_path, list(CELLS), XSCHEMRC)
    assert sorted(path.name for path in written) == sorted(figure_names())
    for path in written:
        assert path.read_text() == (ROOT / "doc/figures" / path.name).read_text(), path.name


def test_figures_of_a_missing_sheet_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no sheet"):
        schematic.figures(tmp_path, tmp_path, ["nokit_cell"], XSCHEMRC)


def test_the_frame_holds_the_title_above_the_wires():
    left, top, right, bottom = schematic.frame("T {title} 0 -140 0 0 0.4 0.4 {}\nN 0 0 500 0 {}\n")
    assert top < -140 - 0.4 * 100 and right >= 500 and bottom > 0 and left < 0
    with pytest.raises(ValueError, match="nothing"):
        schematic.frame("v {xschem version=3.4.5 file_version=1.2}\n")


# reading a netlist back

NETLIST = """** sch_path: top.sch
.subckt top a b
x1 a inner b block
.ends

* expanding   symbol:  block.sym # of pins=3
.subckt block p q r
XM1 p q r r sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='W * 0.145' mult=1 m=1
XM2 q p r r sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
+ nf=1 mult=1 m=1
.ends
"""


def test_flatten_expands_blocks_and_names_inner_nets_by_path():
    devices = schematic.flatten(NETLIST, "top")
    assert [(device.name, device.nodes) for device in devices] == [
        ("x1.XM1", ("a", "inner", "b", "b")), ("x1.XM2", ("inner", "a", "b", "b"))]
    assert dict(devices[0].parameters)["ad"] == "W * 0.145" and dict(devices[1].parameters)["w"] == 2.0


@pytest.mark.parametrize("old, new, message", [
    ("XM1 p q r r", "RM1 p q r", "neither an instance"),
    ("W=2\n", "W=two\n", "not a number"),
    ("XM1 p q r r sky", "XM1 p q r r L=1 sky", "node after the parameters"),
    ("x1 a inner b block", "x1 a inner block", "nodes for the 3 ports"),
    ("x1 a inner b block", "x1 a inner b nokit_block", "neither a kit device nor a subcircuit"),
    ("XM1 p q r r sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1", "XM1 p q r sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1", "4 needed|nodes, W and L"),
    ("** sch_path: top.sch\n", "+ nf=2\n", "continuation"),
    ("+ nf=1 mult=1 m=1\n.ends\n", "+ nf=1 mult=1 m=1\n", "no .ends|inside"),
    ("W=1 nf=1", "W= nf=1", "without a name or value"),
])
def test_a_garbled_netlist_raises(old, new, message):
    text = NETLIST.replace(old, new, 1)
    assert text != NETLIST
    with pytest.raises(schematic.NetlistError, match=message):
        schematic.flatten(text, "top")


def test_flatten_of_a_missing_cell_raises():
    with pytest.raises(schematic.NetlistError, match="no subcircuit"):
        schematic.flatten(NETLIST, "nokit_top")


def renamed(devices, keep):
    """devices with every net but keep moved into a subcircuit under another name."""
    nets = sorted({net for device in devices for net in device.nodes} - set(keep), reverse=True)
    names = {net: f"x9.n{index}" for index, net in enumerate(nets)}
    return [replace(device, nodes=tuple(names.get(net, net) for net in device.nodes)) for device in devices]


@pytest.mark.parametrize("cell", CELLS)
def test_matched_pairs_inner_nets_by_their_place(cell):
    wanted = expected(cell)
    keep = {net for name, _ in CELLS[cell][0] for net in schematic.bits(name)}
    assert schematic.matched(renamed(wanted, keep), wanted) == []


def test_matched_finds_a_swapped_device_and_a_missing_one():
    wanted = expected("asdm_comparator")
    keep = {net for name, _ in CELLS["asdm_comparator"][0] for net in schematic.bits(name)}
    found = renamed(wanted, keep)
    index = next(index for index, device in enumerate(found) if device.nodes[0] == "outp")
    device = found[index]
    swapped = found[:index] + [replace(device, nodes=(device.nodes[2], device.nodes[1], device.nodes[0], device.nodes[3]))] + found[index + 1:]
    assert any(line.startswith("schematic only") for line in schematic.matched(swapped, wanted))
    assert any(line.startswith("generator only") for line in schematic.matched(found[:-1], wanted))
    assert any(line.startswith("schematic only") for line in schematic.matched(found + found[-1:], wanted))


def test_matched_keeps_apart_two_nets_that_the_generator_joins():
    wanted = schematic.flatten(NETLIST, "top")
    split = [wanted[0], replace(wanted[1], nodes=("x1.other",) + wanted[1].nodes[1:])]
    assert schematic.matched(split, wanted)


# drawing

def test_bus_text_of_stacks_ladders_and_repeats():
    assert schematic.bus(["s[4]", "s[3]", "s[2]", "s[1]", "loadp"]) == "s[4:1],loadp"
    assert schematic.bus(["vdd", "s[1]", "s[1]"]) == "vdd,s[1]*2"
    assert schematic.bus(["s[1]", "loadp", "loadp"]) == "s[1],loadp*2"
    assert schematic.bus(["a[1]", "a[3]"]) == "a[1],a[3]"


def test_a_group_of_fingers_of_two_sizes_cannot_be_one_instance():
    devices = [schematic.Device("MX_0", "n", "d", "g", "s", "s", 1.0, 0.5, shared=True),
               schematic.Device("MX_1", "n", "d", "g", "s", "s", 1.1, 0.5, shared=True)]
    with pytest.raises(ValueError, match="one size"):
        schematic.grouped(devices)


@pytest.mark.parametrize("module", [comparator_devices, integrator_devices])
def test_a_device_group_in_no_block_fails(module):
    with pytest.raises(ValueError, match="no block"):
        module.block_of("MNOKIT")


def test_block_pins_must_be_the_nets_that_leave_the_block():
    devices = comparator_devices.devices(comparator_devices.COMPARATOR)
    ports = comparator_devices.ports(comparator_devices.COMPARATOR.bits)
    pins = {block: dict(sides) for block, sides in comparator_devices.PINS.items()}
    pins["cross"] = {**pins["cross"], "left": ["prep", "pren"]}
    with pytest.raises(ValueError, match="cross: pins"):
        schematic.blocks(devices, comparator_devices.block_of, ports, pins)


def test_block_pins_read_only_on_gates_are_inputs():
    parts = schematic.blocks(integrator_devices.devices(integrator_devices.INTEGRATOR), integrator_devices.block_of,
                             integrator_devices.PORTS, integrator_devices.PINS)
    assert dict(parts["cmfb"][1])["vintp"] == "in"
    assert dict(parts["input"][1])["vintp"] == "out"


def test_each_sheet_names_its_generator():
    for path in (ROOT / "xschem").glob("asdm_*.sch"):
        module = ("asdm" if path.stem == "asdm" else path.stem.split("_")[1]) + "_devices"
        title = re.search(r"^T \{([^}]*)\}", path.read_text(), re.MULTILINE)
        assert title and title.group(1) == f"{path.stem}, generated by python3 -m lavtrimcells.cells.{module}"
