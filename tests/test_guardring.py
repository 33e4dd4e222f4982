import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lavtrimcells.checks import guardring

ROOT = Path(__file__).resolve().parents[1]


class Sketch:
    def __init__(self, top="top"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))

    def gate(self, cell, x, y, pfet=False):
        self.box(cell, guardring.DIFF, x - 1.0, y - 0.5, x + 1.0, y + 0.5)
        self.box(cell, guardring.POLY, x - 0.25, y - 0.8, x + 0.25, y + 0.8)
        if pfet:
            self.box(cell, guardring.NWELL, x - 4.0, y - 4.0, x + 4.0, y + 4.0)

    def ring(self, cell, x, y, kind, gap=0.0, half=3.0, width=0.3):
        implant = guardring.PSDM if kind == "p+" else guardring.NSDM
        outer, inner = half, half - width
        bars = [
            (x - outer, y - outer, x + outer, y - inner),
            (x - outer, y + inner, x + outer, y + outer),
            (x - outer, y - inner, x - inner, y + inner),
            (x + inner, y - inner, x + outer, y),
            (x + inner, y + gap, x + outer, y + inner),
        ]
        for bar in bars:
            self.box(cell, guardring.TAP, *bar)
        self.box(cell, implant, x - outer - 0.1, y - outer - 0.1, x + outer + 0.1, y + outer + 0.1)

    def guarded(self, cell, x, y, pfet=False):
        self.gate(cell, x, y, pfet)
        self.ring(cell, x, y, "n+" if pfet else "p+")

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def run(capsys, *argv):
    code = guardring.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out.strip().splitlines()


def test_nfet_in_closed_pplus_ring_passes(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 0
    assert lines == ["guardring: PASS 1 gates guarded in top"]


def test_pfet_in_closed_nplus_ring_passes(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0, pfet=True)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 0
    assert lines[-1].startswith("guardring: PASS")


@pytest.mark.parametrize("gap", [0.001, 0.5])
@pytest.mark.parametrize("pfet", [False, True])
def test_ring_with_gap_fails(tmp_path, capsys, gap, pfet):
    sketch = Sketch()
    sketch.gate(sketch.top, 0, 0, pfet)
    sketch.ring(sketch.top, 0, 0, "n+" if pfet else "p+", gap=gap)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    kind, ring = ("pfet", "n+") if pfet else ("nfet", "p+")
    assert code == 1
    assert lines == [
        f"unguarded {kind} gate at (0.000, 0.000) um: no closed {ring} tap ring",
        "guardring: FAIL 1 of 1 gates unguarded in top",
    ]


def test_ring_closed_only_at_a_corner_point_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.gate(sketch.top, 0, 0)
    for bar in [(-3, -3, 2.7, -2.7), (2.7, -2.7, 3, 3), (-2.7, 2.7, 2.7, 3), (-3, -2.7, -2.7, 2.7)]:
        sketch.box(sketch.top, guardring.TAP, *bar)
    sketch.box(sketch.top, guardring.PSDM, -3.1, -3.1, 3.1, 3.1)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines[-1] == "guardring: FAIL 1 of 1 gates unguarded in top"


def test_nfet_in_nplus_ring_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.gate(sketch.top, 0, 0)
    sketch.ring(sketch.top, 0, 0, "n+")
    for bar in [(-4, -4, 4, -2.2), (-4, 2.2, 4, 4), (-4, -2.2, -2.2, 2.2), (2.2, -2.2, 4, 2.2)]:
        sketch.box(sketch.top, guardring.NWELL, *bar)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines[0] == "unguarded nfet gate at (0.000, 0.000) um: only a ring of the wrong type (n+ tap)"
    assert lines[-1] == "guardring: FAIL 1 of 1 gates unguarded in top"


def test_nfet_in_nplus_ring_without_nwell_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.gate(sketch.top, 0, 0)
    sketch.ring(sketch.top, 0, 0, "n+")
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines[0].endswith("no closed p+ tap ring")


def test_pfet_in_pplus_ring_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.box(sketch.top, guardring.NWELL, -2.5, -2.5, 2.5, 2.5)
    sketch.gate(sketch.top, 0, 0)
    sketch.ring(sketch.top, 0, 0, "p+")
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines[0] == "unguarded pfet gate at (0.000, 0.000) um: only a ring of the wrong type (p+ tap)"
    assert lines[-1] == "guardring: FAIL 1 of 1 gates unguarded in top"


def test_pplus_ring_in_nwell_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    for bar in [(-4, -4, 4, -2.2), (-4, 2.2, 4, 4), (-4, -2.2, -2.2, 2.2), (2.2, -2.2, 4, 2.2)]:
        sketch.box(sketch.top, guardring.NWELL, *bar)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines[0] == "unguarded nfet gate at (0.000, 0.000) um: no closed p+ tap ring"


def test_nplus_ring_outside_nwell_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.box(sketch.top, guardring.NWELL, -2.5, -2.5, 2.5, 2.5)
    sketch.gate(sketch.top, 0, 0)
    sketch.ring(sketch.top, 0, 0, "n+")
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines[0] == "unguarded pfet gate at (0.000, 0.000) um: no closed n+ tap ring"


def test_gate_across_nwell_edge_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    sketch.box(sketch.top, guardring.NWELL, 0.0, -5.0, 5.0, 5.0)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert "straddles the nwell edge" in lines[0]


@pytest.mark.parametrize("pfet", [False, True])
@pytest.mark.parametrize("guarded_x, bare_x", [(0.0, 20.0), (20.0, 0.0)])
def test_only_the_unguarded_group_is_named(tmp_path, capsys, pfet, guarded_x, bare_x):
    sketch = Sketch()
    sketch.guarded(sketch.top, guarded_x, 0, pfet)
    sketch.gate(sketch.top, bare_x, 0, pfet)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    kind = "pfet" if pfet else "nfet"
    assert code == 1
    assert len(lines) == 2
    assert lines[0].startswith(f"unguarded {kind} gate at ({bare_x:.3f}, 0.000) um")
    assert lines[1] == "guardring: FAIL 1 of 2 gates unguarded in top"


@pytest.mark.parametrize("ring_x, expected", [(2.45, 0), (2.451, 1)])
def test_gate_at_the_ring_edge(tmp_path, capsys, ring_x, expected):
    # inner ring edge on the gate edge, then 1 nm across it
    sketch = Sketch()
    sketch.gate(sketch.top, 0, 0)
    sketch.ring(sketch.top, ring_x, 0, "p+")
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == expected


def test_ring_in_subcell_hierarchy_passes(tmp_path, capsys):
    sketch = Sketch()
    device = sketch.layout.create_cell("device")
    group = sketch.layout.create_cell("group")
    sketch.gate(device, 0, 0)
    group.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(-1.5, 0)))
    group.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(1.5, 0)))
    sketch.ring(group, 0, 0, "p+", half=4.0)
    sketch.top.insert(kdb.DCellInstArray(group.cell_index(), kdb.DTrans(10.0, 10.0)))
    path = sketch.write(tmp_path / "a.gds")

    code, lines = run(capsys, path)
    assert code == 0
    assert lines == ["guardring: PASS 2 gates guarded in top"]

    code, lines = run(capsys, path, "--cell", "device")
    assert code == 1
    assert lines[-1] == "guardring: FAIL 1 of 1 gates unguarded in device"


def test_ring_without_gates_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.ring(sketch.top, 0, 0, "p+")
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"))
    assert code == 1
    assert lines == ["guardring: FAIL no MOS gate in top, nothing to judge"]


def test_empty_gds_fails(tmp_path, capsys):
    layout = kdb.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL no cell in")


def test_missing_file_fails(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL no such file")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL not a GDS stream")


def test_truncated_gds_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    data = Path(sketch.write(tmp_path / "whole.gds")).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL unreadable GDS")


def test_missing_cell_fails(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    code, lines = run(capsys, sketch.write(tmp_path / "a.gds"), "--cell", "nocell")
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL no cell nocell")


def test_two_top_cells_need_a_name(tmp_path, capsys):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    other = sketch.layout.create_cell("other")
    sketch.gate(other, 0, 0)
    path = sketch.write(tmp_path / "a.gds")

    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1].startswith("guardring: FAIL 2 top cells")

    code, lines = run(capsys, path, "--cell", "top")
    assert code == 0


def test_command_line(tmp_path):
    sketch = Sketch()
    sketch.guarded(sketch.top, 0, 0)
    sketch.gate(sketch.top, 20.0, 0)
    result = subprocess.run(
        [sys.executable, "-m", "lavtrimcells.checks.guardring", sketch.write(tmp_path / "a.gds"), "--cell", "top"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "guardring: FAIL 1 of 2 gates unguarded in top"
