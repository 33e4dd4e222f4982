"""Layout of asdm_comparator, the hysteresis comparator with a 7-bit cross-coupled trim."""

import sys

from ..layout import channel, group, pair, route, row
from . import common

BITS = 7
PORTS = ["vdd", "vss", "inp", "inn", "ibias"] + [f"trim[{bit}]" for bit in range(BITS - 1, -1, -1)] + ["outp", "outn"]


def units(pattern, names, source):
    """Stripe and gate nets of two-finger units; names maps a label to (drain, gate)."""
    stripes, gates = row.interdigitated(pattern)
    stripe_nets = [source if label == "source" else names[label][0] for label in stripes]
    gate_nets = [names[label][1] for label in gates]
    return stripe_nets, gate_nets


def shared_pairs(devices, source):
    """Single-finger devices two by two around a shared source stripe; devices are (drain, gate)."""
    segments = []
    for index in range(0, len(devices), 2):
        chunk = devices[index:index + 2]
        if len(chunk) == 2:
            (left_drain, left_gate), (right_drain, right_gate) = chunk
            segments.append(([left_drain, source, right_drain], [left_gate, right_gate]))
        else:
            drain, gate = chunk[0]
            segments.append(([source, drain], [gate]))
    return segments


def tail_bias(layout):
    names = {"a": ("ibias", "ibias"), "b": ("tail", "ibias")}
    block = group.new(layout, "asdm_comparator_bias", "nfet", "vss")
    rows = []
    for index, pattern in enumerate((["b"] * 5 + ["a"] + ["b"] * 5, ["b"] * 12, ["b"] * 11)):
        stripes, gates = units(pattern, names, "vss")
        segments = row.with_dummies(stripes, gates, "vss", "vss")
        rows.append((row.build(layout, f"asdm_comparator_bias_row{index}", "nfet", 1.0, 2.0, segments, "vss"), "vss"))
    block.stack(rows)
    return block.finish()


def input_pair(layout):
    return pair.pair(layout, "asdm_comparator_pair", "nfet", 3.75, 1.0, 4, {"a": "inp", "b": "inn"},
                     {"a": "loadp", "b": "loadn"}, "tail", "vss")


def inverters(bits, kind):
    """(drain, gate) of the inverter devices of one kind: trim inverters, then the output chain."""
    devices = [(f"trimb{bit}", f"trim[{bit}]") for bit in range(bits)]
    devices += [("buffer", "sense"), ("outn", "buffer"), ("outpb", "buffer"), ("outp", "outpb")]
    return devices


def nmos_logic(layout):
    block = group.new(layout, "asdm_comparator_nlogic", "nfet", "vss")
    stripes, gates = units(["a", "b"], {"a": ("mirror", "mirror"), "b": ("sense", "mirror")}, "vss")
    mirror_row = row.build(layout, "asdm_comparator_nlogic_mirror", "nfet", 0.5, 2.0,
                           row.with_dummies(stripes, gates, "vss", "vss"), "vss")
    logic_row = row.build(layout, "asdm_comparator_nlogic_inverters", "nfet", 0.5, 0.5,
                          shared_pairs(inverters(BITS, "nfet"), "vss"), "vss")
    block.stack([(mirror_row, "vss"), (logic_row, "vss")])
    return block.finish()


def pmos_logic(layout):
    block = group.new(layout, "asdm_comparator_plogic", "pfet", "vdd")
    stripes, gates = units(["a", "b"], {"a": ("mirror", "loadp"), "b": ("sense", "loadn")}, "vdd")
    stage_row = row.build(layout, "asdm_comparator_plogic_stage", "pfet", 1.0, 0.5,
                          row.with_dummies(stripes, gates, "vdd", "vdd"), "vdd")
    logic_row = row.build(layout, "asdm_comparator_plogic_inverters", "pfet", 1.0, 0.5,
                          shared_pairs(inverters(BITS, "pfet"), "vdd"), "vdd")
    block.stack([(stage_row, "vdd"), (logic_row, "vdd")])
    return block.finish()


def loads(layout):
    """dc and cc loads of both sides, two rows in point symmetry."""
    names = {"a": ("loadp", "loadp"), "b": ("loadp", "loadn"), "c": ("loadn", "loadp"), "d": ("loadn", "loadn")}
    patterns = (list("abcd") * 9 + list("abc"), list("dcba") * 9 + list("dcb"))
    block = group.new(layout, "asdm_comparator_loads", "pfet", "vdd")
    rows = []
    for index, pattern in enumerate(patterns):
        stripes, gates = units(pattern, names, "vdd")
        segments = row.with_dummies(stripes, gates, "vdd", "vdd")
        rows.append((row.build(layout, f"asdm_comparator_loads_row{index}", "pfet", 0.45, 0.65, segments, "vdd"), "vdd"))
    block.stack(rows)
    return block.finish()


def trim_fingers(layout):
    """Switched cc fingers: bit k has 2**k fingers a side; bit 0 is a lone finger a side.

    Two groups of four rows, so that every finger lies within the latch-up
    distance of the ring.
    """
    names = {}
    for bit in range(BITS):
        names[f"p{bit}"] = ("loadp", f"gatep{bit}")
        names[f"n{bit}"] = ("loadn", f"gaten{bit}")

    def mixed(bit, count):
        half = [f"p{bit}", f"n{bit}"] * (count // 2)
        return half + [label[0] == "p" and f"n{bit}" or f"p{bit}" for label in half]

    upper = [["p6", "n6"] * 8, ["n6", "p6"] * 8, ["p6", "n6"] * 8, ["n6", "p6"] * 8]
    lower = [mixed(5, 8), mixed(5, 8), mixed(4, 8), mixed(3, 4) + mixed(2, 2) + ["p1", "n1"]]
    blocks = []
    for name, patterns in (("msb", upper), ("lsb", lower)):
        block = group.new(layout, f"asdm_comparator_trim_{name}", "pfet", "vdd")
        rows = []
        for index, pattern in enumerate(patterns):
            stripes, gates = units(pattern, names, "vdd")
            segments = row.with_dummies(stripes, gates, "vdd", "vdd")
            if name == "lsb" and index == len(patterns) - 1:
                segments += [(["vdd", "loadp"], ["gatep0"]), (["vdd", "loadn"], ["gaten0"])]
            rows.append((row.build(layout, f"asdm_comparator_trim_{name}_row{index}", "pfet", 0.45, 1.75,
                                   segments, "vdd"), "vdd"))
        block.stack(rows)
        blocks.append(block.finish())
    return blocks


def trim_switches(layout):
    """Per bit and side: a pull-up to vdd (gate trim) and a pass switch from the opposite load (gate trimb)."""
    block = group.new(layout, "asdm_comparator_switches", "pfet", "vdd")
    rows = []
    for side, opposite in (("p", "loadn"), ("n", "loadp")):
        segments = [(["vdd", f"gate{side}{bit}", opposite], [f"trim[{bit}]", f"trimb{bit}"]) for bit in range(BITS)]
        rows.append((row.build(layout, f"asdm_comparator_switches_{side}", "pfet", 0.5, 0.5, segments, "vdd"), "vdd"))
    block.stack(rows)
    return block.finish()


def build(folder="build/gds"):
    layout = common.new_layout()
    top = layout.create_cell("asdm_comparator")
    groups = [tail_bias(layout), input_pair(layout), nmos_logic(layout),
              pmos_logic(layout), trim_switches(layout), *trim_fingers(layout), loads(layout)]
    terminals = channel.stack(top, groups)
    order = PORTS + sorted(net for net in terminals if net not in PORTS)
    spines = channel.route_nets(top, terminals, -0.5, [net for net in order if net in terminals])
    missing = [port for port in PORTS if port not in spines]
    if missing:
        raise RuntimeError(f"ports without a net in the layout: {missing}")
    for port in PORTS:
        x, low, high = spines[port]
        route.label(top, "met4", x, (low + high) / 2, port)
    return common.write(layout, top, folder)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
