"""Thick-oxide MOSFETs from Magic's SKY130 device generators, cached by parameters."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech

KINDS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
MIN_W = 0.42
MIN_L = 0.50

_DRAW = """\
load {name} -force
box 0 0 0 0
sky130::{model}_draw {{w {w} l {l} m 1 nf {nf} guard 0 full_metal 1 \
viasrc 100 viadrn 100 viagate 100 topc 1 botc 0 diffcov 100 polycov 100 \
poverlap 0 doverlap 1 lmin 0.5 wmin 0.42 gbc 0 gtc 0 glc 0 grc 0 \
tbcov 100 rlcov 100 viagb 0 viagr 0 viagl 0 viagt 0 class mosfet}}
gds write {gds}
"""


def cache_dir():
    return Path(os.environ.get("LAVTRIMCELLS_CACHE", "build/devices")).resolve()


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    rc = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise RuntimeError(f"no Magic set-up at {rc}")
    return rc


def device_name(kind, w, l, nf):
    return f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")


def generate(requests):
    """Run Magic once for every (kind, w, l, nf) not yet in the cache."""
    folder = cache_dir()
    folder.mkdir(parents=True, exist_ok=True)
    todo = []
    for kind, w, l, nf in requests:
        name = device_name(kind, w, l, nf)
        if not (folder / f"{name}.gds").is_file():
            todo.append((name, kind, w, l, nf))
    if not todo:
        return
    # other processes share the cache, so draw under private names and rename
    tag = f"part{os.getpid()}"
    script = []
    for name, kind, w, l, nf in todo:
        script.append(_DRAW.format(name=name, model=KINDS[kind], w=w, l=l, nf=nf, gds=f"{name}_{tag}.gds"))
    script.append("quit -noprompt\n")
    tcl = folder / f"generate_{tag}.tcl"
    tcl.write_text("".join(script))
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(tcl)],
            cwd=folder, capture_output=True, text=True, timeout=600)
    finally:
        tcl.unlink()
    for name, *_ in todo:
        drawn = folder / f"{name}_{tag}.gds"
        if drawn.is_file():
            os.replace(drawn, folder / f"{name}.gds")
    missing = [name for name, *_ in todo if not (folder / f"{name}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"Magic did not draw {missing or 'all devices'}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


@dataclass
class Device:
    """A generated device read into a layout, with the geometry that wiring needs (dbu)."""
    cell: db.Cell
    kind: str
    w: float
    l: float
    nf: int
    diff: db.Box
    stripes: list
    gates: list
    bbox: db.Box


def _region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def load(layout, kind, w, l, nf):
    """Return the Device of these parameters as a cell of layout, drawing it first if needed."""
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind}")
    if w < MIN_W or l < MIN_L or nf < 1:
        raise ValueError(f"{kind} w={w} l={l} nf={nf} is below the kit's minimum")
    name = device_name(kind, w, l, nf)
    cell = layout.cell(name)
    if cell is None:
        generate([(kind, w, l, nf)])
        source = db.Layout()
        source.read(str(cache_dir() / f"{name}.gds"))
        top = source.top_cell()
        cell = layout.create_cell(name)
        for index in source.layer_indexes():
            info = source.get_info(index)
            target = layout.layer(info.layer, info.datatype)
            cell.shapes(target).insert(top.begin_shapes_rec(index))
    diff = _region(layout, cell, "diff").bbox()
    met1 = _region(layout, cell, "met1")
    stripes = sorted((p.bbox() for p in met1.each() if p.bbox().top <= diff.top and p.bbox().bottom >= diff.bottom),
                     key=lambda box: box.left)
    gates = sorted((p.bbox() for p in met1.each() if p.bbox().bottom > diff.top), key=lambda box: box.left)
    if len(stripes) != nf + 1 or len(gates) != nf:
        raise RuntimeError(f"{name}: found {len(stripes)} contact stripes and {len(gates)} gate pads")
    return Device(cell, kind, w, l, nf, diff, stripes, gates, cell.bbox())
