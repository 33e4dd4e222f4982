"""Test cells of the layout library, at two or more sizes each."""

import sys

from .. import schematic
from ..layout import group, mim, mirror, pair, row
from . import common

CELLS = {}


def cell(function):
    CELLS[function.__name__] = function
    return function


@cell
def prim_mirror_n4_small(layout):
    return mirror.mirror(layout, "prim_mirror_n4_small", "nfet", 1.0, 2.0, (1, 4), ("ref", "out"), "vss")


@cell
def prim_mirror_n4_large(layout):
    return mirror.mirror(layout, "prim_mirror_n4_large", "nfet", 2.0, 8.0, (1, 4), ("ref", "out"), "vss")


@cell
def prim_mirror_p4_small(layout):
    return mirror.mirror(layout, "prim_mirror_p4_small", "pfet", 1.0, 2.0, (1, 4), ("ref", "out"), "vdd")


@cell
def prim_pair_n_abba(layout):
    return pair.pair(layout, "prim_pair_n_abba", "nfet", 1.0, 1.0, 2, {"a": "inp", "b": "inn"},
                     {"a": "outn", "b": "outp"}, "tail", "vss")


@cell
def prim_pair_p_cross(layout):
    return pair.pair(layout, "prim_pair_p_cross", "pfet", 2.0, 1.0, 1, {"a": "inp", "b": "inn"},
                     {"a": "outn", "b": "outp"}, "tail", "vdd", style="cross")


@cell
def prim_mirror_p4_large(layout):
    return mirror.mirror(layout, "prim_mirror_p4_large", "pfet", 2.0, 4.0, (1, 4), ("ref", "out"), "vdd")


@cell
def prim_pair_p_abba(layout):
    return pair.pair(layout, "prim_pair_p_abba", "pfet", 2.0, 2.0, 2, {"a": "inp", "b": "inn"},
                     {"a": "outn", "b": "outp"}, "tail", "vdd")


@cell
def prim_pair_n_cross(layout):
    return pair.pair(layout, "prim_pair_n_cross", "nfet", 1.0, 1.0, 2, {"a": "inp", "b": "inn"},
                     {"a": "outn", "b": "outp"}, "tail", "vss", style="cross")


@cell
def prim_preamp_small(layout):
    return pair.preamp(layout, "prim_preamp_small", 1.0, 1.0, 2, 0.5, 2.0, {"a": "inp", "b": "inn"},
                       {"a": "outn", "b": "outp"}, "tail", "vdd", "vss")


@cell
def prim_preamp_large(layout):
    return pair.preamp(layout, "prim_preamp_large", 2.0, 1.0, 2, 0.5, 3.5, {"a": "inp", "b": "inn"},
                       {"a": "outn", "b": "outp"}, "tail", "vdd", "vss")


def device(layout, name, kind, w, l, nf, rail):
    """One device of nf fingers in its own guard ring, body on the ring."""
    stripes = ["s" if index % 2 == 0 else "d" for index in range(nf + 1)]
    fingers = row.build(layout, f"{name}_row", kind, w, l, [(stripes, ["g"] * nf)], "s")
    block = group.new(layout, name, kind, rail)
    block.stack([(fingers, "s")])
    return block.finish()


@cell
def prim_device_n_small(layout):
    return device(layout, "prim_device_n_small", "nfet", 1.0, 0.5, 2, "vss")


@cell
def prim_device_n_large(layout):
    return device(layout, "prim_device_n_large", "nfet", 4.0, 2.0, 4, "vss")


@cell
def prim_device_p_small(layout):
    return device(layout, "prim_device_p_small", "pfet", 1.0, 0.5, 2, "vdd")


@cell
def prim_device_p_large(layout):
    return device(layout, "prim_device_p_large", "pfet", 4.0, 2.0, 3, "vdd")


MIM_PORTS = ["a_top", "a_bot", "b_top", "b_bot", "vss"]
MIM_PAIRS = {
    "prim_mim_pair_small": ({"a": ("a_top", "a_bot", 2), "b": ("b_top", "b_bot", 2)}, 5.0, (2, 2)),
    "prim_mim_pair_large": ({"a": ("a_top", "a_bot", 4), "b": ("b_top", "b_bot", 4)}, 20.0, (3, 3)),
}


@cell
def prim_mim_pair_small(layout):
    return mim.array(layout, "prim_mim_pair_small", *MIM_PAIRS["prim_mim_pair_small"])


@cell
def prim_mim_pair_large(layout):
    return mim.array(layout, "prim_mim_pair_large", *MIM_PAIRS["prim_mim_pair_large"])


def mim_netlist(name):
    """The schematic netlist of a MIM test cell, from the plan that draws its layout."""
    caps, side, grid = MIM_PAIRS[name]
    rows, columns = grid
    units = caps["a"][2]
    heading = (f"* two cap_mim_m3_1 of {units} units of {side:g} x {side:g} um, common centroid "
               f"in a {rows} x {columns} grid in a ring of dummies\n")
    ports = [(net, "inout") for net in MIM_PORTS]
    return heading + schematic.spice(name, ports, mim.capacitors(caps, side, grid))


def build(names=None, folder="build/gds"):
    for name in names or CELLS:
        layout = common.new_layout()
        block = CELLS[name](layout)
        if isinstance(block, mim.Array):
            mim.label(block)
        else:
            common.label_terminals(block)
        common.write(layout, block.cell, folder)


if __name__ == "__main__":
    build(sys.argv[1:] or None)
