"""Layout of asdm_bias: the reference diode and leg in an nmos ring, the pmos diode and the outputs in a pmos ring."""

import sys

from ..layout import channel, group, row
from . import common
from .bias_devices import BIAS, CELL, PORTS

SIZING = BIAS


def nmos(layout):
    """Two diode units either side of the leg, and the other two sharing their vss stripe in a row below."""
    unit = SIZING.unit
    if SIZING.reference != 4:
        raise ValueError("the reference rows hold four diode units")
    inner = [None] * (unit.series - 1)
    gates = ["ibias"] * unit.series
    single = (["ibias", *inner, "vss"], gates)
    leg = (["vss", *inner, "pbias"], gates)
    pair = (["ibias", *inner, "vss", *inner, "ibias"], gates * 2)
    rows = [row.build(layout, f"{CELL}_reference{index}", "nfet", unit.width, unit.length, segments, "vss")
            for index, segments in enumerate(([pair], [single, leg, single]))]
    block = group.new(layout, f"{CELL}_nmos", "nfet", "vss")
    block.stack([(found, "vss") for found in rows])
    return block.finish(join=False)


def pmos(layout):
    """The pmos diode, the feedback output of the longer unit and the two 1 uA outputs, a row for each length."""
    unit, feedback, output = SIZING.unit, SIZING.feedback, SIZING.output
    if unit.width != feedback.width or unit.width != output.width:
        raise ValueError("the pmos rows hold devices of one width, so that their currents follow their lengths")
    rows = []
    for name, size, drain in (("diode", unit, "pbias"), ("feedback", feedback, "ibias_feedback")):
        segment = ([drain] + [None] * (size.series - 1) + ["vdd"], ["pbias"] * size.series)
        rows.append(row.build(layout, f"{CELL}_{name}", "pfet", size.width, size.length, [segment], "vdd"))
    rows.append(row.build(layout, f"{CELL}_outputs", "pfet", output.width, output.length,
                          [(["ibias_comparator", "vdd", "ibias_integrator"], ["pbias", "pbias"])], "vdd"))
    block = group.new(layout, f"{CELL}_pmos", "pfet", "vdd")
    block.stack([(found, "vdd") for found in rows])
    return block.finish(join=False)


def build(folder="build/gds"):
    layout = common.new_layout()
    top = layout.create_cell(CELL)
    terminals = channel.stack(top, [nmos(layout), pmos(layout)])
    ports = [name for name, _ in PORTS]
    order = ports + sorted(net for net in terminals if net not in ports)
    common.route_ports(top, terminals, ports, order)
    return common.write(layout, top, folder)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
