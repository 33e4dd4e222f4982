"""A routing channel beside a column of groups: one met4 spine per net.

Each terminal is a point on met3 at a group's left edge; its met3 stub runs
left to the spine of its net and drops a via there. Terminals of different
nets must lie a track's clearance apart, which holds when groups are stacked.
"""

from . import route, row, tech

SPINE_WIDTH = 0.34
SPINE_PITCH = 0.74


def route_nets(cell, terminals, right, order=None):
    """terminals maps a net to its (x, y) met3 points; spines stand left of right.

    A terminal may lie on either side of its spine.

    Returns the x of each net's spine. A net with a single terminal still gets
    a spine, so that it can carry the port label. An entry of order that is
    None leaves its slot empty, and a tuple of nets shares one slot among nets
    whose spines lie apart along it.
    """
    nets = order or sorted(terminals)
    ordered = [net for entry in nets for net in (entry if isinstance(entry, tuple) else (entry,))]
    missing = [net for net in terminals if net not in ordered]
    if missing:
        raise ValueError(f"no spine ordered for {missing}")
    # stubs of different nets run side by side, so they need a track's clearance
    clearance = row.TRACK_WIDTH + tech.SPACE["met3"]
    heights = sorted((y, net) for net, points in terminals.items() for _, y in points)
    for (low, below), (high, above) in zip(heights, heights[1:]):
        if below != above and high - low < clearance - 1e-9:
            raise ValueError(f"{below} at y = {low:g} and {above} at y = {high:g} are closer than {clearance:g} um")
    spines = {}
    for index, entry in enumerate(nets):
        x = right - SPINE_PITCH * (len(nets) - index)
        shared = [net for net in (entry if isinstance(entry, tuple) else (entry,)) if net in terminals]
        spans = sorted((min(y for _, y in terminals[net]) - 0.5, max(y for _, y in terminals[net]) + 0.5, net) for net in shared)
        for (_, high, below), (low, _, above) in zip(spans, spans[1:]):
            if low - high < tech.SPACE["met4"]:
                raise ValueError(f"the spines of {below} and {above} overlap in their shared slot")
        for low, high, net in spans:
            route.vwire(cell, "met4", x, low, high, SPINE_WIDTH)
            for tx, y in terminals[net]:
                # a stub from the left runs past the spine, so that it covers the via
                route.hwire(cell, "met3", x - 0.2 if tx > x else x + 0.2, tx, y, row.TRACK_WIDTH)
                route.via(cell, x, y, "met3", "met4", horizontal=True)
            spines[net] = (x, low, high)
    return spines


def stack(top, groups, gap=3.0, x=0.0):
    """Place groups bottom to top with their left edges at x; returns their left terminals.

    Each group's rail is tied up to met3 at the bottom-left corner of its ring,
    below every signal track of the group.
    """
    terminals = {}
    y = 0.0
    for group in groups:
        x1, y1, x2, y2 = group.bbox
        dx, dy = x - x1, y - y1
        route.place(top, group.cell, dx, dy)
        for net, points in group.terminals.items():
            if net == group.rail:
                ox1, oy1, _, _ = group.ring.outer
                point = (ox1 + 0.145 + dx, oy1 + 0.145 + dy)
                route.via(top, point[0], point[1], "met1", "met3", horizontal=True)
                terminals.setdefault(net, []).append(point)
                continue
            left = min(px for px, _ in points)
            terminals.setdefault(net, []).extend((px + dx, py + dy) for px, py in points if px == left)
        y += (y2 - y1) + gap
    return terminals
