"""Common-centroid pairs: ABBA in one row, or a cross-quad in two, with end dummies."""

from . import group, row


def _segments(pattern, gates, drains, source, rail, dummies):
    stripe_nets, gate_nets = row.unit_nets(pattern, drains, gates, source)
    return row.with_dummies(stripe_nets, gate_nets, rail, source, dummies)


def pair(layout, name, kind, w, l, units, gates, drains, source, rail, style="abba", dummies=1):
    """A matched pair of two-finger units; gates and drains map 'a' and 'b' to nets.

    abba puts 2*units units in one row as a b b a ...; cross puts two rows,
    a b / b a, each holding units of each side.
    """
    block = group.new(layout, name, kind, rail)
    if style == "abba":
        if units % 2:
            raise ValueError("an ABBA row needs an even number of units per side")
        pattern = ["a", "b", "b", "a"] * (units // 2)
        segments = _segments(pattern, gates, drains, source, rail, dummies)
        block.stack([(row.build(layout, f"{name}_row", kind, w, l, segments, source), source)])
    elif style == "cross":
        rows = []
        for index, pattern in enumerate((["a", "b"] * units, ["b", "a"] * units)):
            segments = _segments(pattern, gates, drains, source, rail, dummies)
            rows.append((row.build(layout, f"{name}_row{index}", kind, w, l, segments, source), source))
        block.stack(rows)
    else:
        raise ValueError(f"unknown pair style {style}")
    return block.finish()
