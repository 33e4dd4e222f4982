"""Layout of asdm_comparator: preamplifier, cross-coupled stage with an 8-bit trim, output stage."""

import sys

from ..layout import channel, group, pair, route, row
from . import common
from .comparator_devices import CELL, COMPARATOR

SIZING = COMPARATOR
BITS = SIZING.bits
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


def count(pattern, label):
    return sum(1 for unit in pattern if unit == label)


def bias(layout):
    """The ibias diode, the stage's tail and the preamplifier's tail, each in a row of its own finger size.

    The rows have no end dummies: the legs differ in finger width, and the width effect on the
    mirror ratio (about 10% at tt) outweighs what dummies would hold.
    """
    tail, pre = SIZING, SIZING.preamp
    if tail.tail_fingers % 2 or pre.tail_fingers != 1:
        raise ValueError("the bias rows hold the stage's tail in units of two fingers and the preamplifier's tail as one")
    block = group.new(layout, f"{CELL}_bias", "nfet", "vss")
    rows = []
    for label, w, segments in (
            ("diode", 1.0, [units(["a"], {"a": ("ibias", "ibias")}, "vss")]),
            ("pretail", 2.0 * pre.tail, [(["vss", "pretail"], ["ibias"])]),
            ("tail", 2.0 * tail.tail / tail.tail_fingers, [units(["b"] * (tail.tail_fingers // 2), {"b": ("tail", "ibias")}, "vss")])):
        rows.append((row.build(layout, f"{CELL}_bias_{label}", "nfet", w, 2.0, segments, "vss"), "vss"))
    block.stack(rows)
    return block.finish()


def trim_inverters(bits):
    """(drain, gate) of the trim inverters of either kind."""
    return [(f"trimb{bit}", f"trim[{bit}]") for bit in range(bits)]


# the output chain, in a short row of its own to keep its nets' tracks short
CHAIN = [("buffer", "sense"), ("outn", "buffer"), ("outpb", "buffer"), ("outp", "outpb")]


def stage_row(layout, name, kind):
    """M7 and M8 (nfet) or M5 and M6 (pfet), one finger each around a shared source.

    Their mismatch is divided by the gain of both stages ahead of them, so the row has no dummies.
    """
    if SIZING.stage_fingers != 1:
        raise ValueError("the stage rows hold one finger a device")
    rail, w, length, gates = {
        "nfet": ("vss", 1.0, 2.0, ["mirror", "mirror"]),
        "pfet": ("vdd", 2.0, 0.5, ["loadp", "loadn"]),
    }[kind]
    return row.build(layout, name, kind, w, length, [(["mirror", rail, "sense"], gates)], rail), rail


def logic(layout, kind):
    """The inverters of one kind with the output stage's devices of that kind."""
    rail = "vss" if kind == "nfet" else "vdd"
    name = f"{CELL}_{kind[0]}logic"
    block = group.new(layout, name, kind, rail)
    width = 0.5 if kind == "nfet" else 1.0
    trims = (row.build(layout, f"{name}_trim", kind, width, 0.5, shared_pairs(trim_inverters(BITS), rail), rail), rail)
    chain = (row.build(layout, f"{name}_chain", kind, width, 0.5, shared_pairs(CHAIN, rail), rail, pitch=SPREAD), rail)
    stage = stage_row(layout, f"{name}_stage", kind)
    # the two chains and the two stages face each other across the gap between the groups
    block.stack([trims, chain, stage] if kind == "nfet" else [stage, chain, trims])
    return block.finish()


def amplifiers(layout):
    """Preamplifier pair and loads below the input pair of the cross-coupled stage, in one ring.

    The rows have no end dummies. The pairs' offset only moves the middle of the hysteresis window,
    which neither h nor the loop's duty cycle sees, and every device is paid in each transient.
    """
    pre = SIZING.preamp
    name = f"{CELL}_pairs"
    block = group.new(layout, name, "nfet", "vss")
    if pre.pair.fingers != 2 or SIZING.pair.fingers != 2:
        raise ValueError("the pairs are drawn as single-finger ABBA rows of two fingers a side")
    rows = pair.preamp_rows(layout, f"{name}_pre", pre.pair.width / 2, pre.pair.length, 1,
                            pre.load.width, pre.load.length, {"a": "inp", "b": "inn"}, {"a": "pren", "b": "prep"},
                            "pretail", "vdd", "vss", dummies=0, pitch=SPREAD, style="single")
    rows += pair.rows(layout, f"{name}_latch", "nfet", SIZING.pair.width / 2, SIZING.pair.length,
                      1, {"a": "prep", "b": "pren"}, {"a": "loadp", "b": "loadn"}, "tail", "vss",
                      style="single", dummies=0, pitch=SPREAD)
    block.stack(rows)
    return block.finish()


def interleave(first, first_count, second, second_count):
    """Two labels spread evenly along a row."""
    total = first_count + second_count
    labels = []
    for index in range(total):
        share = round((index + 1) * first_count / total) - round(index * first_count / total)
        labels.append(first if share else second)
    return labels


def ladder_segment(group, node, gate, middle):
    """The fingers of a trim ladder as one diffusion, from vdd on the left to the load node.

    A level of one finger leaves its stripes unwired; the (2, 1) ladder puts its single finger
    between vdd and the middle node, then its two parallel fingers around the load node, so the
    middle node has two stripes and a track of its own.
    """
    if all(count == 1 for count in group.levels):
        return ["vdd"] + [None] * (len(group.levels) - 1) + [node], [gate] * len(group.levels)
    if group.levels == (2, 1):
        return ["vdd", middle, node, middle], [gate] * 3
    raise ValueError(f"no drawing for a ladder of levels {group.levels}")


def side(layout, side_name, node, opposite):
    """The dc, cc and trim fingers of one side in one row, every stripe but vdd on this side's load node.

    The ladders of bits 0 to 2 and the single finger of bit 3 sit at the left end, where their gate
    tracks end; then the units of two fingers of bits 4 to 7 and of dc and cc between end dummies,
    and the odd cc finger alone at the right end.
    """
    diode, cross = SIZING.diode, SIZING.cross
    finger = (round(diode.width / diode.fingers, 6), diode.length)
    groups = SIZING.trim
    if (round(cross.width / cross.fingers, 6), cross.length) != finger or any((group.width, group.length) != finger for group in groups):
        raise ValueError("the load row holds dc, cc and trim fingers of one size")
    if [len(group.levels) > 1 or group.levels == (1,) for group in groups] != [True] * 4 + [False] * (BITS - 4) or \
            any(group.levels[0] % 2 for group in groups[4:]):
        raise ValueError("the load row holds ladders for bits 0 to 2, one finger for bit 3 and units of two fingers above")
    names = {"d": (node, node), "c": (node, opposite)}
    for bit in range(BITS):
        names[str(bit)] = (node, f"gate{side_name}{bit}")
    middles = []
    lows = []
    for bit, group in enumerate(groups[:4]):
        middle = f"stack{side_name}{bit}_1"
        if group.levels == (2, 1):
            middles.append(middle)
        lows.append(ladder_segment(group, node, f"gate{side_name}{bit}", middle))
    pattern = [str(bit) for bit in range(4, BITS) for _ in range(groups[bit].levels[0] // 2)]
    pattern += interleave("d", diode.fingers // 2, "c", cross.fingers // 2)
    stripes, gates = units(pattern, names, "vdd")
    lone = [(["vdd", node], [opposite])] * (cross.fingers % 2)
    segments = lows + row.with_dummies(stripes, gates, "vdd", "vdd") + lone
    built = row.build(layout, f"{CELL}_{side_name}_loads", "pfet", finger[0], finger[1], segments, "vdd",
                      pitch=SPREAD, local=(node,), partial=True, internal=tuple(middles))
    return [(built, "vdd")]


def loads(layout, side_name, node, opposite):
    block = group.new(layout, f"{CELL}_loads_{side_name}", "pfet", "vdd")
    block.stack(side(layout, side_name, node, opposite))
    # every track reaches its spine in the channel, which joins them
    return block.finish(join=False)


def switches(layout, side_name, opposite):
    """Per bit a pass switch from the opposite load node (gate trimb) and a pull-up to vdd (gate trim)."""
    block = group.new(layout, f"{CELL}_switches_{side_name}", "pfet", "vdd")
    # the opposite load node takes the track next to the source bar, beside one gate net only
    segments = [([opposite, f"gate{side_name}{bit}", "vdd"], [f"trimb{bit}", f"trim[{bit}]"]) for bit in range(BITS)]
    rows = [(row.build(layout, f"{CELL}_switches_{side_name}_row", "pfet", 0.5, 0.5, segments, "vdd", partial=True), "vdd")]
    block.stack(rows)
    return block.finish(join=False)


def build(folder="build/gds"):
    layout = common.new_layout()
    top = layout.create_cell(CELL)
    # the output stage sits with the logic, and the pairs between the two sides of the loads
    groups = [bias(layout), logic(layout, "nfet"), logic(layout, "pfet"), switches(layout, "n", "loadp"),
              loads(layout, "n", "loadn", "loadp"), amplifiers(layout), loads(layout, "p", "loadp", "loadn"),
              switches(layout, "p", "loadn")]
    terminals = channel.stack(top, groups)
    # The nets that move at a decision take spines with an empty slot either side, and the load
    # nodes those next to the groups, between quiet ones. A set bit's gate net hangs on the
    # opposite load node, so the gate nets are spaced too, the lowest bits nearest the groups.
    # The gate nets lie above the logic and the moving nets within it, so the two share slots,
    # as do the two sides' gate nets of a bit.
    quiet = ["vss", None, "loadp", None, "vdd", None, "loadn"]
    moving = ["mirror", "sense", "buffer", "outpb", "outn", "outp"]
    gates = [(f"gatep{bit}", f"gaten{bit}") for bit in range(BITS)]
    shared = []
    for index in range(max(len(moving), len(gates))):
        shared += [tuple(moving[index:index + 1]) + (gates[index] if index < len(gates) else ()), None]
    named = set(quiet) | {net for entry in shared if entry for net in entry}
    rest = sorted(net for net in terminals if net not in named and net not in PORTS)
    order = [port for port in PORTS if port not in named] + rest + shared[::-1] + quiet
    spines = channel.route_nets(top, terminals, -0.5, order)
    missing = [port for port in PORTS if port not in spines]
    if missing:
        raise RuntimeError(f"ports without a net in the layout: {missing}")
    for port in PORTS:
        x, low, high = spines[port]
        route.label(top, "met4", x, (low + high) / 2, port)
    return common.write(layout, top, folder)


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
