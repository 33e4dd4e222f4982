"""Ratioed current mirrors, interdigitated in one row, with end dummies."""

from . import group, row


def centroid_order(counts):
    """Units of each label in a symmetric order: the smallest count in the middle.

    counts maps a label to its number of units; every count but one must be
    even, so that the order reads the same from both ends.
    """
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"more than one odd count in {counts}: no symmetric order")
    half = []
    for label, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        half += [label] * (count // 2)
    middle = odd[:1]
    # spread each half so that every label sits near the centre
    half = sorted(half, key=lambda label: (-counts[label], label))
    return half + middle + half[::-1]


def mirror(layout, name, kind, w, l, ratio, nets, rail, dummies=1):
    """A mirror of units of two fingers; ratio gives units per branch, nets their drains.

    The first branch is the diode. Gates share the diode's net.
    """
    if len(ratio) != len(nets):
        raise ValueError("one net for every branch")
    labels = [chr(ord("a") + index) for index in range(len(ratio))]
    pattern = centroid_order(dict(zip(labels, ratio)))
    stripe_nets, gate_nets = row.unit_nets(pattern, dict(zip(labels, nets)), dict.fromkeys(labels, nets[0]), rail)
    segments = row.with_dummies(stripe_nets, gate_nets, rail, rail, dummies)
    fingers = row.build(layout, f"{name}_row", kind, w, l, segments, rail)
    block = group.new(layout, name, kind, rail)
    block.stack([(fingers, rail)])
    return block.finish()
