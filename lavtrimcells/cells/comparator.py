"""Layout of asdm_comparator, the hysteresis comparator with a 7-bit cross-coupled trim."""

import sys

from ..layout import channel, group, pair, route, row
from . import common

BITS = 7
# track pitch on the load nodes, wide to keep their coupling low
SPREAD = 1.5

PORTS = ["vdd", "vss", "inp", "inn", "ibias"] + [f"trim[{bit}]" for bit in range(BITS - 1, -1, -1)] + ["outp", "outn"]


def units(pattern, names, source):
    """Stripe and gate nets of two-finger units; names maps a label to (drain, gate)."""
    drains = {label: drain for label, (drain, _) in names.items()}
    gates = {label: gate for label, (_, gate) in names.items()}
    return row.unit_nets(pattern, drains, gates, source)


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


def inverters(bits):
    """(drain, gate) of the inverters of either kind: trim inverters, then the output chain."""
    devices = [(f"trimb{bit}", f"trim[{bit}]") for bit in range(bits)]
    devices += [("buffer", "sense"), ("outn", "buffer"), ("outpb", "buffer"), ("outp", "outpb")]
    return devices


# output stage of each kind: rail, finger width, stage length and its two units
STAGES = {
    "nfet": ("vss", 0.5, 2.0, {"a": ("mirror", "mirror"), "b": ("sense", "mirror")}),
    "pfet": ("vdd", 1.0, 0.5, {"a": ("mirror", "loadp"), "b": ("sense", "loadn")}),
}


def logic(layout, kind):
    """The output stage of one kind over the inverters of that kind."""
    rail, w, stage_length, names = STAGES[kind]
    name = f"asdm_comparator_{kind[0]}logic"
    block = group.new(layout, name, kind, rail)
    stripes, gates = units(["a", "b"], names, rail)
    stage_row = row.build(layout, f"{name}_stage", kind, w, stage_length,
                          row.with_dummies(stripes, gates, rail, rail), rail)
    logic_row = row.build(layout, f"{name}_inverters", kind, w, 0.5, shared_pairs(inverters(BITS), rail), rail)
    block.stack([(stage_row, rail), (logic_row, rail)])
    return block.finish()


def interleave(first, first_count, second, second_count):
    """Two labels spread evenly along a row."""
    total = first_count + second_count
    labels = []
    for index in range(total):
        share = round((index + 1) * first_count / total) - round(index * first_count / total)
        labels.append(first if share else second)
    return labels


def side_rows(layout, name, patterns, names, w, l, extra=None):
    """A group of single-side rows; each row carries one load node only."""
    block = group.new(layout, name, "pfet", "vdd")
    rows = []
    for index, pattern in enumerate(patterns):
        stripes, gates = units(pattern, names, "vdd")
        segments = row.with_dummies(stripes, gates, "vdd", "vdd")
        segments += (extra or {}).get(index, [])
        rows.append((row.build(layout, f"{name}_row{index}", "pfet", w, l, segments, "vdd", pitch=SPREAD), "vdd"))
    block.stack(rows)
    return block.finish()


def loads(layout):
    """dc and cc loads: rows of one side each, ordered p n n p."""
    names = {"a": ("loadp", "loadp"), "b": ("loadp", "loadn"), "c": ("loadn", "loadp"), "d": ("loadn", "loadn")}
    patterns = [interleave("a", 10, "b", 10), interleave("d", 10, "c", 10),
                interleave("d", 9, "c", 10), interleave("a", 9, "b", 10)]
    return side_rows(layout, "asdm_comparator_loads", patterns, names, 0.45, 0.65)


def trim_fingers(layout):
    """Switched cc fingers: bit k has 2**k fingers a side; bit 0 is a lone finger a side.

    Each row holds one side, so that each row carries one load node. Two groups
    of four rows keep every finger within the latch-up distance of a ring.
    """
    names = {}
    for bit in range(BITS):
        names[f"p{bit}"] = ("loadp", f"gatep{bit}")
        names[f"n{bit}"] = ("loadn", f"gaten{bit}")

    def low(side):
        return [f"{side}4"] * 4 + [f"{side}3"] * 2 + [f"{side}1", f"{side}2", f"{side}2"] + [f"{side}3"] * 2 + [f"{side}4"] * 4

    upper = [["p6"] * 16, ["n6"] * 16, ["n6"] * 16, ["p6"] * 16]
    lower = [["p5"] * 16, low("n"), low("p"), ["n5"] * 16]
    singles = {1: [(["vdd", "loadn"], ["gaten0"])], 2: [(["vdd", "loadp"], ["gatep0"])]}
    return [side_rows(layout, "asdm_comparator_trim_msb", upper, names, 0.45, 1.4),
            side_rows(layout, "asdm_comparator_trim_lsb", lower, names, 0.45, 1.4, singles)]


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
    # the groups on the load nodes are stacked together to keep their spines short
    trim_msb, trim_lsb = trim_fingers(layout)
    groups = [tail_bias(layout), logic(layout, "nfet"), logic(layout, "pfet"), trim_switches(layout),
              input_pair(layout), loads(layout), trim_lsb, trim_msb]
    terminals = channel.stack(top, groups)
    # the two load nodes sit at the ends of the inner spines, away from each other
    inner = sorted(net for net in terminals if net not in PORTS + ["loadp", "loadn"])
    order = PORTS + ["loadp"] + inner + ["loadn"]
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
