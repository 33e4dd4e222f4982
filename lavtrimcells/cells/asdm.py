"""Layout of asdm: the four blocks read from their GDS, in two rows joined by a channel of met3 trunks."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..layout import channel, route, row, tech
from . import common
from .asdm_devices import BITS, CELL

TRIM = [f"trim[{bit}]" for bit in range(BITS - 1, -1, -1)]
PORTS = ["vdd", "vss", "inp", "inn", "ibias"] + TRIM + ["outp", "outn", "vintp", "vintn"]


def wired(*nets, **renamed):
    return {net: net for net in nets} | renamed


# the net of asdm on each port of each block, as in the schematic
CONNECTIONS = {
    "asdm_bias": wired("vdd", "vss", "ibias", "ibias_comparator", "ibias_integrator", "ibias_feedback"),
    "asdm_integrator": wired("vdd", "vss", "inp", "inn", "vintp", "vintn", ibias="ibias_integrator"),
    "asdm_comparator": wired("vdd", "vss", "outp", "outn", *TRIM, inp="vintp", inn="vintn", ibias="ibias_comparator"),
    "asdm_feedback": wired("vdd", "vss", "outp", "outn", "vintp", "vintn", ibias="ibias_feedback"),
}

# Blocks left to right, with a flag for a block mirrored left to right. The integrator is mirrored,
# so that C_int lies between Gm1 and the comparator. Each port spine runs on in its own met4
# column out of its block, down from the upper row and up from the lower one, to its net's trunk.
UPPER = [("asdm_integrator", True), ("asdm_comparator", False)]
LOWER = [("asdm_bias", False), ("asdm_feedback", False)]

# Trunks from the upper row down. The integrating nodes take the two lowest, under the vss trunk,
# because the bridge's output spines lie beside its vintp spine: they run side by side only up to
# the lowest trunk, and then cross both nodes alike. The trim bits follow the order of their
# columns, so that no trim branch crosses another bit's trunk.
TRUNKS = ["inp", "inn", "ibias_integrator", "ibias_comparator", *TRIM[::-1], "outp", "outn",
          "vdd", "ibias_feedback", "ibias", "vss", "vintp", "vintn"]
WIDTH = {"vdd": 2.0, "vss": 2.0}
# ports labelled at the right end of the channel, the others at the left end
RIGHT = set(TRIM) | {"outp", "outn"}

TRUNK_SPACE = 0.40
BLOCK_GAP = 3.0
MARGIN = 1.5
EDGE = 3.0
# a branch keeps this far from another net's met4, edge to edge
CLEARANCE = tech.SPACE["met4"]
BRANCH = channel.SPINE_WIDTH


@dataclass
class Branch:
    block: str
    port: str
    net: str
    x: float
    end: float
    upward: bool


def same_cell(layout, cell, other_layout, other):
    """Whether two cells hold the same shapes on every layer, hierarchy flattened."""
    layers = {(info.layer, info.datatype) for source in (layout, other_layout)
              for info in (source.get_info(index) for index in source.layer_indexes())}
    for number, purpose in layers:
        regions = []
        for source, found in ((layout, cell), (other_layout, other)):
            index = source.find_layer(number, purpose)
            regions.append(db.Region() if index is None else db.Region(found.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            return False
    return True


def read_block(layout, folder, name):
    """The block's GDS as a cell of layout; a cell of like name and other shapes is renamed."""
    path = Path(folder) / f"{name}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: build the block's layout first (make layouts)")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS: {error}") from None
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise ValueError(f"{path}: database unit {source.dbu} um, not {layout.dbu} um")
    tops = [cell.name for cell in source.top_cells()]
    if tops != [name]:
        raise ValueError(f"{path}: top cells {tops}, not {name}")
    if layout.has_cell(name):
        raise ValueError(f"the block {name} is read twice")
    copies = {}
    for index in source.each_cell_bottom_up():
        cell = source.cell(index)
        existing = layout.cell(cell.name)
        if existing is not None and same_cell(layout, existing, source, cell):
            copies[index] = existing.cell_index()
            continue
        title = cell.name if existing is None else f"{name}_{cell.name}"
        if layout.has_cell(title):
            raise ValueError(f"{path}: no unique name for its cell {cell.name}")
        target = layout.create_cell(title)
        for layer in source.layer_indexes():
            target.shapes(layout.layer(source.get_info(layer))).insert(cell.shapes(layer))
        for instance in cell.each_inst():
            array = instance.cell_inst.dup()
            array.cell_index = copies[array.cell_index]
            target.insert(array)
        copies[index] = target.cell_index()
    return layout.cell(copies[source.top_cell().cell_index()])


def ports(cell):
    """{port: (spine box, {"up": free, "down": free})} of a block from its met4 labels, in its own dbu.

    The spine is the met4 shape under the label. Its column is free up or down when no other met4
    lies within the clearance between the spine's end and the block's edge.
    """
    layout = cell.layout()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met4"]))).merged()
    edge = cell.bbox()
    clearance = route.dbu(CLEARANCE)
    found = {}
    for shape in cell.shapes(layout.layer(*tech.LABELS["met4"])).each():
        if not shape.is_text():
            continue
        point = db.Point(shape.text.x, shape.text.y)
        spines = [polygon for polygon in metal.each() if polygon.inside(point)]
        if len(spines) != 1:
            raise ValueError(f"{cell.name}: the label {shape.text.string} lies on no met4 shape")
        spine = spines[0]
        others = metal - db.Region(spine)
        box = spine.bbox()
        middle = (box.left + box.right) // 2
        half = route.dbu(BRANCH / 2) + clearance
        free = {}
        for side, column in (("down", db.Box(middle - half, edge.bottom - clearance, middle + half, box.bottom)),
                             ("up", db.Box(middle - half, box.top, middle + half, edge.top + clearance))):
            free[side] = (others & db.Region(column)).is_empty()
        found[shape.text.string] = (box, free)
    return found


def branches(block, instance, upward):
    """The branches of a placed block, in um of the top cell."""
    cell = instance.cell
    connections = CONNECTIONS[block]
    found = ports(cell)
    unknown = sorted(set(found) - set(connections))
    absent = sorted(set(connections) - set(found))
    if unknown or absent:
        raise ValueError(f"{block}: ports {absent} have no label and labels {unknown} are no port")
    trans = instance.dcplx_trans
    result = []
    for port, (box, free) in sorted(found.items()):
        if not free["up" if upward else "down"]:
            raise RuntimeError(f"{block}: the column of port {port} is not free {'up' if upward else 'down'} to the block's edge")
        placed = trans * box.to_dtype(cell.layout().dbu)
        x = route.snap((placed.left + placed.right) / 2)
        result.append(Branch(block, port, connections[port], x, placed.top if upward else placed.bottom, upward))
    return result


def place_row(top, blocks, left, bottom, avoid=()):
    """Place blocks left to right from left, their bottoms at bottom.

    A block moves right until its port columns clear the x in avoid. Returns the instances.
    """
    placed = []
    for name, mirrored in blocks:
        cell = top.layout().cell(name)
        box = cell.dbbox()
        if mirrored:
            box = db.DBox(-box.right, box.bottom, -box.left, box.top)
        shift = 0.0
        while True:
            x = route.snap(left - box.left + shift)
            y = route.snap(bottom - box.bottom)
            columns = [origin + x for origin in columns_of(cell, mirrored)]
            if all(abs(column - other) >= BRANCH + CLEARANCE - 1e-9 for column in columns for other in avoid):
                break
            shift += 0.5
        instance = route.place(top, cell, x, y, mirror_x=mirrored, rotate=180 if mirrored else 0)
        placed.append(instance)
        left = x + box.right + BLOCK_GAP
    return placed


def columns_of(cell, mirrored):
    """x of the block's port spines in um, about its own origin."""
    scale = cell.layout().dbu
    xs = [(box.left + box.right) / 2 * scale for box, _ in ports(cell).values()]
    return [-x if mirrored else x for x in xs]


def build(folder="build/gds", blocks=None):
    """Write asdm.gds into folder from the blocks' GDS in blocks (default: folder)."""
    layout = common.new_layout()
    top = layout.create_cell(CELL)
    source = blocks or folder
    for name, _ in UPPER + LOWER:
        read_block(layout, source, name)

    # rows: the lower one first, the channel's height from the trunks, then the upper one
    widths = [WIDTH.get(net, row.TRACK_WIDTH) for net in TRUNKS]
    height = sum(widths) + TRUNK_SPACE * (len(TRUNKS) - 1)
    upper = place_row(top, UPPER, 0.0, 0.0)
    upper_branches = [branch for instance, (name, _) in zip(upper, UPPER) for branch in branches(name, instance, False)]
    lower = place_row(top, LOWER, 0.0, 0.0, [branch.x for branch in upper_branches])
    lower_top = max(instance.dbbox().top for instance in lower)
    channel_bottom = lower_top + MARGIN
    channel_top = channel_bottom + height
    lift = route.snap(channel_top + MARGIN - min(instance.dbbox().bottom for instance in upper))
    for instance in upper:
        instance.transform(db.DTrans(0.0, lift))
    upper_branches = [branch for instance, (name, _) in zip(upper, UPPER) for branch in branches(name, instance, False)]
    lower_branches = [branch for instance, (name, _) in zip(lower, LOWER) for branch in branches(name, instance, True)]
    every = upper_branches + lower_branches

    # trunks, top down
    heights = {}
    y = channel_top
    for net, width in zip(TRUNKS, widths):
        heights[net] = route.snap(y - width / 2)
        y -= width + TRUNK_SPACE
    nets = {branch.net for branch in every}
    unrouted = sorted(nets - set(TRUNKS))
    if unrouted:
        raise RuntimeError(f"nets without a trunk: {unrouted}")
    boxes = [instance.dbbox() for instance in upper + lower]
    left = route.snap(min(box.left for box in boxes) - EDGE)
    right = route.snap(max(box.right for box in boxes) + EDGE)
    pad = tech.CUT["via3"]["size"] / 2 + tech.CUT["via3"]["enc_above"][0]
    clash(upper_branches, lower_branches, heights, pad)

    for net in TRUNKS:
        y = heights[net]
        width = WIDTH.get(net, row.TRACK_WIDTH)
        xs = [branch.x for branch in every if branch.net == net]
        if not xs:
            raise RuntimeError(f"the net {net} reaches no block")
        if len(xs) < 2 and net not in PORTS:
            raise RuntimeError(f"the net {net} reaches one block only")
        start, stop = min(xs) - 0.3, max(xs) + 0.3
        if net in PORTS:
            start, stop = (start, right) if net in RIGHT else (left, stop)
        route.hwire(top, "met3", start, stop, y, width)
        for branch in (branch for branch in every if branch.net == net):
            inside = 0.1 if branch.upward else -0.1
            beyond = y + pad if branch.upward else y - pad
            route.vwire(top, "met4", branch.x, branch.end - inside, beyond, BRANCH)
            route.via(top, branch.x, y, "met3", "met4", horizontal=True)
        if net in PORTS:
            route.label(top, "met3", stop - 0.5 if net in RIGHT else start + 0.5, y, net)
    return common.write(layout, top, folder)


def clash(upper, lower, heights, pad):
    """Fail where a branch from above and one from below share a column and overlap."""
    for high in upper:
        for low in lower:
            if abs(high.x - low.x) >= BRANCH + CLEARANCE - 1e-9:
                continue
            if (heights[high.net] - pad) - (heights[low.net] + pad) < CLEARANCE - 1e-9:
                raise RuntimeError(f"the branches of {high.block} {high.port} and {low.block} {low.port} meet at x = {high.x:g}")


if __name__ == "__main__":
    print(build(*sys.argv[1:]))
