"""Common-centroid pairs: ABBA in one row, or a cross-quad in two, with end dummies."""

from . import group, row


def _segments(pattern, gates, drains, source, rail, dummies):
    stripe_nets, gate_nets = row.unit_nets(pattern, drains, gates, source)
    return row.with_dummies(stripe_nets, gate_nets, rail, source, dummies)


def single_abba(gates, drains, source):
    """One finger a side each way, a b b a: the b drain is shared, the a drain sits at both ends."""
    stripe_nets = [drains["a"], source, drains["b"], source, drains["a"]]
    return stripe_nets, [gates["a"], gates["b"], gates["b"], gates["a"]]


def rows(layout, name, kind, w, l, units, gates, drains, source, rail, style="abba", dummies=1, pitch=row.TRACK_PITCH):
    """The rows of a matched pair of two-finger units, as (row, source) for a group's stack.

    gates and drains map 'a' and 'b' to nets. abba puts 2*units units in one
    row as a b b a ...; cross puts two rows, a b / b a, each holding units of
    each side. A pitch wider than the default lowers the coupling between the
    two sides' tracks. single puts one finger a side each way in one row,
    a b b a, for a pair of two fingers a side.
    """
    if style == "single":
        if units != 1:
            raise ValueError("a single-finger ABBA row holds one unit of two fingers a side")
        stripe_nets, gate_nets = single_abba(gates, drains, source)
        segments = row.with_dummies(stripe_nets, gate_nets, rail, source, dummies)
        return [(row.build(layout, f"{name}_row", kind, w, l, segments, source, pitch), source)]
    if style == "abba":
        if units % 2:
            raise ValueError("an ABBA row needs an even number of units per side")
        segments = _segments(["a", "b", "b", "a"] * (units // 2), gates, drains, source, rail, dummies)
        return [(row.build(layout, f"{name}_row", kind, w, l, segments, source, pitch), source)]
    if style == "cross":
        found = []
        for index, pattern in enumerate((["a", "b"] * units, ["b", "a"] * units)):
            segments = _segments(pattern, gates, drains, source, rail, dummies)
            found.append((row.build(layout, f"{name}_row{index}", kind, w, l, segments, source, pitch), source))
        return found
    raise ValueError(f"unknown pair style {style}")


def pair(layout, name, kind, w, l, units, gates, drains, source, rail, style="abba", dummies=1):
    """A matched pair in its own guard ring."""
    block = group.new(layout, name, kind, rail)
    block.stack(rows(layout, name, kind, w, l, units, gates, drains, source, rail, style, dummies))
    return block.finish()


def load_row(layout, name, w, l, drains, supply, rail, dummies=1, pitch=row.TRACK_PITCH):
    """Diode loads of an nmos pair: one finger a side, gate and drain at supply, which the two share.

    The pair's output is the source of its load, so the gain is the square root
    of the pair's W/L over the load's, less the load's body effect.
    """
    segments = row.with_dummies([drains["a"], supply, drains["b"]], [supply, supply], rail, supply, dummies)
    return row.build(layout, f"{name}_loads", "nfet", w, l, segments, supply, pitch), supply


def preamp_rows(layout, name, w, l, units, load_w, load_l, gates, drains, source, supply, rail, dummies=1,
                pitch=row.TRACK_PITCH, style="abba"):
    """An nmos ABBA pair and its diode loads, as rows for a group's stack."""
    return (rows(layout, name, "nfet", w, l, units, gates, drains, source, rail, style, dummies, pitch)
            + [load_row(layout, name, load_w, load_l, drains, supply, rail, dummies, pitch)])


def preamp(layout, name, w, l, units, load_w, load_l, gates, drains, source, supply, rail, dummies=1):
    """A preamplifier of gain sqrt((W/L) / (W/L)load) in its own guard ring."""
    block = group.new(layout, name, "nfet", rail)
    block.stack(preamp_rows(layout, name, w, l, units, load_w, load_l, gates, drains, source, supply, rail, dummies))
    return block.finish()
