"""Layout of asdm_feedback: the source and sink mirrors with their switch quads, nmos and pmos in a ring each."""

import sys

from ..layout import channel, group, row
from . import common
from .feedback_devices import CELL, FEEDBACK, PORTS

SIZING = FEEDBACK


def quad(feed):
    """Segments of the two rows of a switch quad; the second row is the first with vintp and vintn,
    and outp and outn, exchanged.

    Each row holds a switch of either node around the feed stripe and one dummy. A row's gate net
    that comes first takes the track nearer the fingers, which couples more to the feed node, so
    that track holds outp in one row and outn in the other.
    """
    rows = []
    for first, second, early, late in (("vintp", "vintn", "outp", "outn"), ("vintn", "vintp", "outn", "outp")):
        rows.append([([first, feed, second], [early, late]), ([second, second], [early])])
    return rows


def switch_rows(layout, kind, feed):
    """The quad of one kind as a cross-quad in two rows."""
    switch, dummy = SIZING.switch, SIZING.dummy
    width = round(switch.width / switch.fingers, 6)
    if (width, switch.length) != (dummy.width, dummy.length) or switch.fingers != 2:
        raise ValueError("the switch quad holds two switch fingers a node and dummies of one size")
    return [(row.build(layout, f"{CELL}_{kind}_switches{index}", kind, width, switch.length, segments, feed), feed)
            for index, segments in enumerate(quad(feed))]


def nmos(layout):
    """The sink, the diode and the leg, then the sink's switch quad nearest the pmos group."""
    block = group.new(layout, f"{CELL}_nmos", "nfet", "vss")
    unit = SIZING.unit
    inner = [None] * (unit.series - 1)
    # the sink shares its vss stripe with the diode, the leg has a diffusion of its own
    segments = [(["nfeed", *inner, "vss", *inner, "ibias"], ["ibias"] * (2 * unit.series)),
                (["vss", *inner, "pbias"], ["ibias"] * unit.series)]
    mirror = row.build(layout, f"{CELL}_nmos_mirror", "nfet", unit.width, unit.length, segments, "vss")
    block.stack([(mirror, "vss")] + switch_rows(layout, "nfet", "nfeed"))
    return block.finish(join=False)


def pmos(layout):
    """The source and the pmos diode around vdd, then the source's switch quad."""
    block = group.new(layout, f"{CELL}_pmos", "pfet", "vdd")
    unit = SIZING.unit
    inner = [None] * (unit.series - 1)
    stripes = ["pfeed", *inner, "vdd", *inner, "pbias"]
    mirror = row.build(layout, f"{CELL}_pmos_mirror", "pfet", unit.width, unit.length,
                       [(stripes, ["pbias"] * (2 * unit.series))], "vdd")
    block.stack([(mirror, "vdd")] + switch_rows(layout, "pfet", "pfeed"))
    return block.finish(join=False)


def build(folder="build/gds"):
    layout = common.new_layout()
    top = layout.create_cell(CELL)
    terminals = channel.stack(top, [nmos(layout), pmos(layout)])
    # The phases take the spines next to the groups, so that the stubs of pfeed, nfeed and pbias
    # cross both or neither. A stub that crosses one phase's spine only couples an edge onto a node
    # that the next edge hands to the other side, which is charge of one sign on each side.
    order = ["ibias", "pbias", "vdd", "vss", "pfeed", "nfeed", "vintn", "vintp", None, "outp", "outn"]
    common.route_ports(top, terminals, [name for name, _ in PORTS], order)
    return common.write(layout, top, folder)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
