import os
import subprocess
from pathlib import Path

import pytest
from conftest import require

from lavtrimcells import schematic
from lavtrimcells.cells import asdm_devices

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
EXPECTED = {
    "xbias": (["vdd", "vss", "ibias", "ibias_comparator", "ibias_integrator", "ibias_feedback"], "asdm_bias"),
    "xintegrator": (["vdd", "vss", "inp", "inn", "ibias_integrator", "vintp", "vintn"], "asdm_integrator"),
    "xcomparator": (["vdd", "vss", "vintp", "vintn", "ibias_comparator"] + [f"trim[{bit}]" for bit in range(7, -1, -1)]
                    + ["outp", "outn"], "asdm_comparator"),
    "xfeedback": (["vdd", "vss", "ibias_feedback", "outp", "outn", "vintp", "vintn"], "asdm_feedback"),
}


def test_committed_sheet_is_the_generators(tmp_path):
    for name in ("asdm_bias", "asdm_integrator", "asdm_comparator", "asdm_feedback"):
        (tmp_path / f"{name}.sym").write_text((ROOT / "xschem" / f"{name}.sym").read_text())
    asdm_devices.write(tmp_path)
    for name in ("asdm.sch", "asdm.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name


def test_symbol_pins_are_the_box_centres():
    text = "B 5 -102.5 -32.5 -97.5 -27.5 {name=ibias dir=inout}\nB 5 97.5 -2.5 102.5 2.5 {name=vintn dir=out}\n"
    assert asdm_devices.symbol_pins(text) == {"ibias": (-100.0, -30.0), "vintn": (100.0, 0.0)}
    with pytest.raises(ValueError, match="no pins"):
        asdm_devices.symbol_pins("L 4 0 0 10 10 {}\n")


def test_a_flipped_instance_mirrors_its_pins(tmp_path):
    (tmp_path / "nokit_cell.sym").write_text("B 5 -102.5 -32.5 -97.5 -27.5 {name=a dir=in}\n")
    sheet = schematic.Sheet([], [("a", "in")], "title")
    assert asdm_devices.place(sheet, tmp_path, "nokit_cell", "x1", 500, 100) == {"a": (400, 70)}
    assert asdm_devices.place(sheet, tmp_path, "nokit_cell", "x2", 500, 100, flip=True) == {"a": (600, 70)}


def test_netlist_joins_the_four_cells(tmp_path):
    require("xschem")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                           "set undo_type memory; set top_is_subckt 1", "-o", str(tmp_path), "asdm.sch"],
                          cwd=ROOT / "xschem", capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    ports, elements = schematic.subcircuits((tmp_path / "asdm.spice").read_text())["asdm"]
    assert ports == ["vdd", "vss", "inp", "inn", "ibias"] + [f"trim[{bit}]" for bit in range(7, -1, -1)] + \
        ["outp", "outn", "vintp", "vintn"]
    assert {item.name: (list(item.nodes), item.model) for item in elements} == EXPECTED
