"""Test cells of the layout library, at two or more sizes each."""

import sys

from ..layout import mirror, pair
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
    return mirror.mirror(layout, "prim_mirror_n4_large", "nfet", 2.0, 4.0, (1, 4), ("ref", "out"), "vss")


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


def build(names=None, folder="build/gds"):
    for name in names or CELLS:
        layout = common.new_layout()
        group = CELLS[name](layout)
        common.label_terminals(group)
        common.write(layout, group.cell, folder)


if __name__ == "__main__":
    build(sys.argv[1:] or None)
