"""Layout of asdm_integrator: Gm1, loads, CMFB, bias and the C_int array."""

import sys

from ..layout import channel, group, mim, route, row
from . import common
from .comparator import shared_pairs, units
from .integrator_devices import CELL, INTEGRATOR, PORTS

SIZING = INTEGRATOR

# the fixed load of each side is one wide stack, one row each, on either side of the diode
LOAD_ROWS = "PDN"
ROWS_PER_GROUP = 3


def stack_segment(drain, gate, source, size):
    """One unit of size.series fingers in series, its inner diffusions unwired."""
    return ([drain] + [None] * (size.series - 1) + [source], [gate] * size.series)


def bias(layout):
    """The ibias diode, the leg to the pmos mirror and the CMFB tails, units of one finger."""
    unit = SIZING.nunit
    if SIZING.bias % 2 or SIZING.cmfb_tail != 1:
        raise ValueError("the bias rows hold two-finger units of the diode and the leg, and one finger a tail")
    names = {"a": ("ibias", "ibias"), "b": ("pbias", "ibias")}
    pattern = ["a", "b"] * (SIZING.bias // 4) + ["b", "a"] * (SIZING.bias // 4)
    stripes, gates = units(pattern, names, "vss")
    legs = row.build(layout, f"{CELL}_bias_legs", "nfet", unit.width, unit.length,
                     row.with_dummies(stripes, gates, "vss", "vss"), "vss")
    # the tails' drains are the row's ends, so the dummies get diffusions of their own
    dummy = (["vss", "vss"], ["vss"])
    tails = row.build(layout, f"{CELL}_bias_tails", "nfet", unit.width, unit.length,
                      [dummy, (["cmtailp", "vss", "cmtailn"], ["ibias", "ibias"]), dummy], "vss")
    block = group.new(layout, f"{CELL}_bias", "nfet", "vss")
    block.stack([(legs, "vss"), (tails, "vss")])
    return block.finish(join=False)


def cmfb(layout):
    """The two CMFB pairs in one row and the output capacitors in another."""
    pair = SIZING.cmfb_pair
    segments = [(["vdd", "cmtailp", "cmfb"], ["vintp", "vref"]), (["cmfb", "cmtailn", "vdd"], ["vref", "vintn"])]
    pairs = row.build(layout, f"{CELL}_cmfb_pairs", "nfet", pair.width, pair.length, segments, "cmtailp")
    common_size = SIZING.common
    fingers = common_size.fingers
    segments = [(["vss"] * (fingers + 1), [net] * fingers) for net in ("vintp", "vintn")]
    caps = row.build(layout, f"{CELL}_cmfb_caps", "nfet", common_size.width / fingers, common_size.length, segments, "vss")
    block = group.new(layout, f"{CELL}_cmfb", "nfet", "vss")
    block.stack([(pairs, "cmtailp"), (caps, "vss")])
    return block.finish(join=False)


def load_rows(layout):
    """The fixed loads and their diode a row each, then the controlled loads and the CMFB diode."""
    if LOAD_ROWS.count("P") != SIZING.fixed or LOAD_ROWS.count("N") != SIZING.fixed or LOAD_ROWS.count("D") != 1:
        raise ValueError("the load rows do not hold the fixed loads and the diode of the sizing")
    drains = {"P": ("vintp", SIZING.load), "N": ("vintn", SIZING.load), "D": ("vbl", SIZING.load_diode)}
    found = []
    for index, label in enumerate(LOAD_ROWS):
        drain, size = drains[label]
        segment = stack_segment(drain, "vbl", "vss", size)
        found.append(row.build(layout, f"{CELL}_load{index}", "nfet", size.width, size.length, [segment], "vss"))
    control, sense = SIZING.control, SIZING.sense
    found.append(row.build(layout, f"{CELL}_control", "nfet", control.width, control.length,
                           [shared_stacks("vintp", "vintn", "cmfb", "vss", control)], "vss"))
    found.append(row.build(layout, f"{CELL}_sense", "nfet", sense.width, sense.length,
                           [stack_segment("cmfb", "cmfb", "vss", sense)], "vss"))
    return found


def shared_stacks(left, right, gate, source, size):
    """Two stacks of size.series fingers in one diffusion, sharing their source stripe."""
    inner = [None] * (size.series - 1)
    return ([left] + inner + [source] + inner + [right], [gate] * (2 * size.series))


def loads(layout):
    """The load rows in groups of a few rows, each in its own ring, to keep every device near a tap."""
    rows = load_rows(layout)
    groups = []
    for index in range(0, len(rows), ROWS_PER_GROUP):
        block = group.new(layout, f"{CELL}_loads{index // ROWS_PER_GROUP}", "nfet", "vss")
        block.stack([(found, "vss") for found in rows[index:index + ROWS_PER_GROUP]])
        groups.append(block.finish(join=False))
    return groups


def mirror(layout):
    """The pmos mirror: diode, tail, the legs to vref, vbl and cmfb."""
    unit = SIZING.punit
    names = {"d": ("pbias", "pbias"), "t": ("tail", "pbias"), "r": ("vref", "pbias")}
    per_row = SIZING.tail // 4
    if SIZING.bias != 4 or SIZING.tail % 4 or SIZING.reference != 2:
        raise ValueError("the mirror rows do not hold the pmos units of the sizing")
    pattern = ["t"] * (per_row // 2) + ["d"] + ["t"] * (per_row // 2)
    rows = []
    for index in range(2):
        stripes, gates = units(pattern, names, "vdd")
        rows.append(row.build(layout, f"{CELL}_mirror{index}", "pfet", unit.width, unit.length,
                              row.with_dummies(stripes, gates, "vdd", "vdd"), "vdd"))
    stripes, gates = units(["r"], names, "vdd")
    singles = [("vbl", "pbias")] * SIZING.diode + [("cmfb", "pbias")] * SIZING.source
    segments = row.with_dummies(stripes, gates, "vdd", "vdd") + shared_pairs(singles, "vdd")
    rows.append(row.build(layout, f"{CELL}_mirror2", "pfet", unit.width, unit.length, segments, "vdd"))
    block = group.new(layout, f"{CELL}_mirror", "pfet", "vdd")
    block.stack([(found, "vdd") for found in rows])
    return block.finish(join=False)


def gm(layout):
    """Input pair, each unit in its own diffusion because the two sides have their own sources,
    in the order a b b a; the degeneration devices share the tail stripe."""
    pair, degeneration = SIZING.pair, SIZING.degeneration
    if pair.fingers % 4:
        raise ValueError("the input pair needs a whole number of a b b a groups of two-finger units")
    sides = {"a": (["sourcep", "vintn", "sourcep"], ["inp", "inp"]), "b": (["sourcen", "vintp", "sourcen"], ["inn", "inn"])}
    segments = [sides[label] for label in ["a", "b", "b", "a"] * (pair.fingers // 4)]
    pairs = row.build(layout, f"{CELL}_gm_pair", "pfet", pair.width / pair.fingers, pair.length, segments, "sourcep")
    resistors = row.build(layout, f"{CELL}_gm_degeneration", "pfet", degeneration.width, degeneration.length,
                          [shared_stacks("sourcep", "sourcen", "vss", "tail", degeneration)], "tail")
    block = group.new(layout, f"{CELL}_gm", "pfet", "vdd")
    block.stack([(resistors, "tail"), (pairs, "sourcep")])
    return block.finish(join=False)


def reference(layout):
    """The vref diode in a well of its own, tied to vref by its ring."""
    size = SIZING.vref
    fingers = row.build(layout, f"{CELL}_vref_row", "pfet", size.width, size.length, [(["vref", "vss"], ["vss"])], "vref")
    block = group.new(layout, f"{CELL}_vref", "pfet", "vref")
    block.stack([(fingers, "vref")])
    return block.finish(join=False)


def place_array(top, terminals, spine_left):
    """The C_int array left of the spines, at a height where its terminals clear every other net's."""
    block = mim.array(top.layout(), f"{CELL}_cint", SIZING.cint, SIZING.cint_side, SIZING.cint_grid)
    x1, y1, x2, y2 = block.bbox
    dx = route.snap(spine_left - 2.0 - x2)
    clearance = row.TRACK_WIDTH + 0.30
    taken = [(y, net) for net, points in terminals.items() for _, y in points]
    for step in range(400):
        dy = route.snap(-y1 + step * 0.5)
        heights = [(y + dy, net) for net, points in block.terminals.items() for _, y in points]
        if all(abs(y - other) >= clearance for y, net in heights for other, name in taken if name != net):
            break
    else:
        raise RuntimeError("no height of the C_int array clears the terminals of the groups")
    route.place(top, block.cell, dx, dy)
    return {net: [(x + dx, y + dy) for x, y in points] for net, points in block.terminals.items()}


def build(folder="build/gds"):
    layout = common.new_layout()
    top = layout.create_cell(CELL)
    groups = [bias(layout), cmfb(layout)] + loads(layout) + [mirror(layout), gm(layout), reference(layout)]
    terminals = channel.stack(top, groups)
    ports = [name for name, _ in PORTS]
    # the array's nets take the spines next to it; the other ports follow, then the inner nets
    first = ["vss", "vintn", "vintp"]
    inner = sorted(net for net in terminals if net not in ports)
    order = first + [port for port in ports if port not in first] + inner
    right = -0.5
    spine_left = right - channel.SPINE_PITCH * len(order)
    for net, points in place_array(top, terminals, spine_left).items():
        terminals.setdefault(net, []).extend(points)
    common.route_ports(top, terminals, ports, order, right)
    return common.write(layout, top, folder)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
