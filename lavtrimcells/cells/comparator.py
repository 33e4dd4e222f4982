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
    """The ibias diode and the two tails, in units of two 1/2 um fingers at 0.5 uA each."""
    names = {"a": ("ibias", "ibias"), "b": ("tail", "ibias"), "c": ("pretail", "ibias")}
    patterns = (["b"] * 5 + ["a"] + ["b"] * 5, ["b"] * 4 + ["c"] * 4 + ["b"] * 4, ["b"] * 10)
    if sum(count(pattern, "b") for pattern in patterns) != SIZING.tail or \
            sum(count(pattern, "c") for pattern in patterns) != SIZING.preamp.tail:
        raise ValueError("the tail units do not hold the tail currents of the sizing")
    block = group.new(layout, f"{CELL}_bias", "nfet", "vss")
    rows = []
    for index, pattern in enumerate(patterns):
        stripes, gates = units(pattern, names, "vss")
        segments = row.with_dummies(stripes, gates, "vss", "vss")
        rows.append((row.build(layout, f"{CELL}_bias_row{index}", "nfet", 1.0, 2.0, segments, "vss"), "vss"))
    block.stack(rows)
    return block.finish()


def trim_inverters(bits):
    """(drain, gate) of the trim inverters of either kind."""
    return [(f"trimb{bit}", f"trim[{bit}]") for bit in range(bits)]


# the output chain, in a short row of its own to keep its nets' tracks short
CHAIN = [("buffer", "sense"), ("outn", "buffer"), ("outpb", "buffer"), ("outp", "outpb")]


def stage_row(layout, name, kind):
    """M7 and M8 (nfet) or M5 and M6 (pfet), one unit each between end dummies."""
    rail, w, length, names = {
        "nfet": ("vss", 0.5, 2.0, {"a": ("mirror", "mirror"), "b": ("sense", "mirror")}),
        "pfet": ("vdd", 1.0, 0.5, {"a": ("mirror", "loadp"), "b": ("sense", "loadn")}),
    }[kind]
    stripes, gates = units(["a", "b"], names, rail)
    return row.build(layout, name, kind, w, length, row.with_dummies(stripes, gates, rail, rail), rail), rail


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
    """Preamplifier pair and loads below the input pair of the cross-coupled stage, in one ring."""
    pre = SIZING.preamp
    name = f"{CELL}_pairs"
    block = group.new(layout, name, "nfet", "vss")
    rows = pair.preamp_rows(layout, f"{name}_pre", pre.pair.width / pre.pair.fingers, pre.pair.length, pre.pair.fingers // 2,
                            pre.load.width, pre.load.length, {"a": "inp", "b": "inn"}, {"a": "pren", "b": "prep"},
                            "pretail", "vdd", "vss", pitch=SPREAD)
    rows += pair.rows(layout, f"{name}_latch", "nfet", SIZING.pair.width / SIZING.pair.fingers, SIZING.pair.length,
                      SIZING.pair.fingers // 2, {"a": "prep", "b": "pren"}, {"a": "loadp", "b": "loadn"}, "tail", "vss",
                      pitch=SPREAD)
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


def side(layout, side_name, node, opposite):
    """The load row and the trim rows of one side, each row on this side's load node only.

    Bit k >= 2 is 2**(k-2) units of two unit fingers; bit 1 is one finger and bit 0 two in series.
    An odd cc finger stands alone at the end of the load row. Only the load row carries both load
    nodes, so only it takes the wide track pitch.
    """
    unit = SIZING.trim[1]
    diode, cross = SIZING.diode, SIZING.cross
    if (diode.width / diode.fingers, diode.length) != (cross.width / cross.fingers, cross.length):
        raise ValueError("the load row holds dc and cc fingers of one size")
    if SIZING.trim[0].series != 2 or any(size.fingers != 2 ** (bit - 1) for bit, size in enumerate(SIZING.trim) if bit):
        raise ValueError("the trim rows hold a stack of two for bit 0 and 2**(k-1) unit fingers for bit k")
    names = {"d": (node, node), "c": (node, opposite)}
    for bit in range(BITS):
        names[str(bit)] = (node, f"gate{side_name}{bit}")
    load_pattern = interleave("d", diode.fingers // 2, "c", cross.fingers // 2)
    msb = [str(BITS - 1)] * (2 ** (BITS - 3))
    # the low bits, set near the nominal code, sit at the left end, where their gate tracks end
    lsb = [str(bit) for bit in range(2, BITS - 1) for _ in range(2 ** (bit - 2))]
    lows = [(["vdd", None, node], [f"gate{side_name}0"] * 2), (["vdd", node], [f"gate{side_name}1"])]
    lone = [(["vdd", node], [opposite])] * (cross.fingers % 2)

    rows = []
    for label, pattern, w, length, before, after, pitch in (
            ("load", load_pattern, diode.width / diode.fingers, diode.length, [], lone, SPREAD),
            ("lsb", lsb, unit.width, unit.length, lows, [], row.TRACK_PITCH),
            ("msb", msb, unit.width, unit.length, [], [], row.TRACK_PITCH)):
        stripes, gates = units(pattern, names, "vdd")
        segments = before + row.with_dummies(stripes, gates, "vdd", "vdd") + after
        rows.append((row.build(layout, f"{CELL}_{side_name}_{label}", "pfet", w, length, segments, "vdd",
                               pitch=pitch, local=(node,), partial=True), "vdd"))
    return rows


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
