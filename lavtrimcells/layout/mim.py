"""Arrays of equal cap_mim_m3_1 units on a common-centroid plan, in a ring of dummy units."""

import os
import subprocess
from dataclasses import dataclass, field

import klayout.db as db

from . import devices, route, tech
from ..schematic import Capacitor

MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIN_SIDE = 2.0
MAX_SIDE = 30.0

# lines in the gaps between units
WIRE = 0.4
WIRE_SPACE = 0.3
PITCH = WIRE + WIRE_SPACE
WIDE_SPACE = 0.4
STUB = 1.0
TIE = 2.0
EXIT = 0.8
PAD = 0.2

# met3 that is not a unit's own plate keeps this far from the unit's capm
# (capm.2b_a in the kit's KLayout deck, capm.11 in Magic's)
CLEARANCE = 1.34

_DRAW = """\
load {name} -force
box 0 0 0 0
sky130::{model}_draw {{w {side} l {side} nx 1 ny 1 dummy 0 square 0 \
lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100}}
gds write {gds}
quit -noprompt
"""


def unit_name(side):
    return f"mim_s{side:g}".replace(".", "p")


def generate(side):
    """Draw the unit of this side with Magic unless the cache holds it."""
    folder = devices.cache_dir()
    folder.mkdir(parents=True, exist_ok=True)
    name = unit_name(side)
    target = folder / f"{name}.gds"
    if target.is_file():
        return target
    rc = devices.magic_rc()
    # other processes share the cache, so draw under a private name and rename
    tag = f"part{os.getpid()}"
    drawn = folder / f"{name}_{tag}.gds"
    tcl = folder / f"{name}_{tag}.tcl"
    tcl.write_text(_DRAW.format(name=name, model=MODEL, side=side, gds=drawn.name))
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
            cwd=folder, capture_output=True, text=True, timeout=600)
    finally:
        tcl.unlink()
    if drawn.is_file():
        os.replace(drawn, target)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"Magic did not draw {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return target


@dataclass
class Unit:
    """A generated unit with its capm's lower-left corner at the origin (um)."""
    cell: db.Cell
    side: float
    plate: tuple
    top: tuple
    contact: tuple

    @property
    def end(self):
        """How far the bottom plate's contact reaches right of the capm."""
        return self.plate[2] - self.side

    @property
    def margin(self):
        return -self.plate[1]

    @property
    def overhang(self):
        """How far the contact's met4 reaches above and below the capm."""
        return self.contact[3] - self.side


def _boxes(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return []
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]


def load(layout, side):
    """The unit of this side as a cell of layout, drawn first if needed."""
    side = route.snap(side)
    if not MIN_SIDE <= side <= MAX_SIDE:
        raise ValueError(f"unit side {side:g} um is outside the generator's {MIN_SIDE:g} to {MAX_SIDE:g} um")
    name = unit_name(side)
    cell = layout.cell(name)
    if cell is None:
        source = db.Layout()
        source.read(str(generate(side)))
        top = source.top_cell()
        cell = layout.create_cell(name)
        for index in source.layer_indexes():
            info = source.get_info(index)
            cell.shapes(layout.layer(info.layer, info.datatype)).insert(top.begin_shapes_rec(index))
        capm = _boxes(layout, cell, "capm")
        if len(capm) != 1:
            raise RuntimeError(f"{name}: found {len(capm)} capm shapes")
        shift = db.Trans(-capm[0].left, -capm[0].bottom)
        for index in layout.layer_indexes():
            cell.shapes(index).transform(shift)

    capm = _boxes(layout, cell, "capm")
    plates = _boxes(layout, cell, "met3")
    metal4 = sorted(_boxes(layout, cell, "met4"), key=lambda box: box.left)
    if len(capm) != 1 or len(plates) != 1 or len(metal4) != 2:
        raise RuntimeError(f"{name}: expected one capm, one met3 plate and two met4 shapes")
    width = capm[0].width() * tech.DBU
    if abs(width - side) > 1e-6 or capm[0].height() != capm[0].width():
        raise RuntimeError(f"{name}: the generator drew a capm of {capm[0]} for a side of {side:g} um")
    return Unit(cell, side, route.bbox_um(plates[0]), route.bbox_um(metal4[0]), route.bbox_um(metal4[1]))


# plan

def _mirror(position, grid):
    return (grid[0] - 1 - position[0], grid[1] - 1 - position[1])


def _neighbours(position):
    row, column = position
    return ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1))


def _alike(cells, group, label):
    """Contacts between the positions of group and neighbours outside it that carry label."""
    return sum(cells.get(other) == label for position in group for other in _neighbours(position) if other not in group)


def plan(counts, grid):
    """Labels of a rows x columns grid, as plan[row][column] from the bottom left; None is a dummy.

    Every label holds point-symmetric pairs of positions, so its centroid is
    the grid's centre. An odd count takes the centre. Pairs are dealt from the
    centre outwards, the label furthest behind its share first, so every label
    has inner and outer units and the unused positions are the outermost.
    Pairs are then exchanged between labels while that lowers the number of
    neighbours with the same label.
    """
    rows, columns = grid
    if not all(isinstance(value, int) and value > 0 for value in grid):
        raise ValueError(f"grid {grid} must be two positive integers")
    if not counts:
        raise ValueError("no capacitors to place")
    for label, count in counts.items():
        if label is None or not isinstance(count, int) or count < 1:
            raise ValueError(f"capacitor {label!r} needs a positive whole number of units, not {count!r}")
    total = sum(counts.values())
    if total > rows * columns:
        raise ValueError(f"{total} units do not fit a {rows} x {columns} grid")
    odd = sorted(label for label, count in counts.items() if count % 2)
    if len(odd) > 1:
        raise ValueError(f"more than one odd count ({', '.join(odd)}): no common centroid")
    centre = ((rows - 1) // 2, (columns - 1) // 2) if rows * columns % 2 else None
    if odd and centre is None:
        raise ValueError(f"odd count of {odd[0]} needs a centre position, which a {rows} x {columns} grid lacks")

    cells = {}
    if centre is not None:
        cells[centre] = odd[0] if odd else None
    everywhere = [(row, column) for row in range(rows) for column in range(columns)]
    pairs = sorted({min(position, _mirror(position, grid)) for position in everywhere if position != centre},
                   key=lambda p: ((2 * p[0] - rows + 1) ** 2 + (2 * p[1] - columns + 1) ** 2, p))
    needed = {label: count // 2 for label, count in counts.items()}
    dealt = dict.fromkeys(counts, 0)
    used = sum(needed.values())
    for first in pairs[:used]:
        both = (first, _mirror(first, grid))
        waiting = sorted(label for label in counts if dealt[label] < needed[label])
        label = min(waiting, key=lambda name: (dealt[name] / needed[name], _alike(cells, both, name), name))
        dealt[label] += 1
        for position in both:
            cells[position] = label
    for first in pairs[used:]:
        cells[first] = cells[_mirror(first, grid)] = None

    # exchange pairs while it separates labels
    active = pairs[:used]
    improved = True
    while improved:
        improved = False
        for index, first in enumerate(active):
            for second in active[index + 1:]:
                one, other = cells[first], cells[second]
                if one == other:
                    continue
                group_one = (first, _mirror(first, grid))
                group_other = (second, _mirror(second, grid))
                before = _alike(cells, group_one, one) + _alike(cells, group_other, other)
                for position in group_one:
                    cells[position] = other
                for position in group_other:
                    cells[position] = one
                after = _alike(cells, group_one, other) + _alike(cells, group_other, one)
                if after < before:
                    improved = True
                    continue
                for position in group_one:
                    cells[position] = one
                for position in group_other:
                    cells[position] = other
    return tuple(tuple(cells[(row, column)] for column in range(columns)) for row in range(rows))


# array

@dataclass
class Array:
    cell: db.Cell
    rail: str
    unit: Unit
    plan: tuple
    ring: bool
    origins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    terminals: dict = field(default_factory=dict)
    bbox: tuple = None


def _check_caps(caps, rail):
    for label, value in caps.items():
        if not isinstance(value, tuple) or len(value) != 3:
            raise ValueError(f"capacitor {label!r} must be (top net, bottom net, unit count), not {value!r}")
        top, bottom, _ = value
        if not top or not bottom or not isinstance(top, str) or not isinstance(bottom, str):
            raise ValueError(f"capacitor {label!r} needs a top and a bottom net")
        if top == bottom:
            raise ValueError(f"capacitor {label!r} has both plates on {top}")
    if not rail:
        raise ValueError("the array needs a rail for its dummies")


def positions(caps, grid, rail="vss", ring=True):
    """Each position's (top, bottom, label) in placing order, ring positions with the label None.

    Rows and columns of the ring are -1 and rows or columns.
    """
    _check_caps(caps, rail)
    layout_plan = plan({label: value[2] for label, value in caps.items()}, grid)
    rows, columns = grid
    placed = {}
    span = range(-1, rows + 1) if ring else range(rows)
    for row in span:
        for column in (range(-1, columns + 1) if ring else range(columns)):
            inside = 0 <= row < rows and 0 <= column < columns
            label = layout_plan[row][column] if inside else None
            top, bottom = (caps[label][0], caps[label][1]) if label is not None else (rail, rail)
            placed[(row, column)] = (top, bottom, label)
    return layout_plan, placed


def capacitors(caps, side, grid, rail="vss", ring=True):
    """The units and dummies of the array that array() draws from the same arguments."""
    side = route.snap(side)
    _, placed = positions(caps, grid, rail, ring)
    found = []
    numbers = {}
    for top, bottom, label in placed.values():
        key = "dummy" if label is None else label
        numbers[key] = numbers.get(key, 0) + 1
        found.append(Capacitor(f"C{key}{numbers[key]}", top, bottom, side, side))
    return found


def _order(caps, rail):
    """The rail, then top nets, then bottom nets, each once."""
    order = [rail]
    for index in (0, 1):
        for value in caps.values():
            if value[index] not in order:
                order.append(value[index])
    return order


def _vertical_gap(unit, lines):
    if not lines:
        return route.snap(unit.end + CLEARANCE)
    return route.snap(unit.end + WIDE_SPACE + lines * WIRE + (lines - 1) * WIRE_SPACE + CLEARANCE)


def _horizontal_gap(unit, lines):
    if not lines:
        return route.snap(unit.margin + CLEARANCE)
    return route.snap(max(unit.margin + CLEARANCE,
                          unit.overhang + WIDE_SPACE + lines * WIRE + (lines - 1) * WIRE_SPACE + CLEARANCE))


def _exit_gap(unit, lines):
    return route.snap(max(unit.margin + CLEARANCE,
                          2 * (unit.overhang + WIDE_SPACE) + lines * WIRE + (lines - 1) * WIRE_SPACE))


def _starts(first_gap, inner_gap, last_gap, side, count, ring):
    """Lower-left coordinates of count positions, and of the virtual position after the last."""
    starts = {}
    value = 0.0 if ring else first_gap
    if ring:
        starts[-1] = value
        value += side + first_gap
    for index in range(count):
        starts[index] = route.snap(value)
        value += side + (inner_gap if index < count - 1 else last_gap)
    starts[count] = route.snap(value)
    return starts


def array(layout, name, caps, side, grid, rail="vss", ring=True):
    """Draw the array as a new cell; caps maps a label to (top net, bottom net, unit count).

    Top plates reach met3 lines in the gap left of their column, and bottom
    plates reach met4 lines in the gap below their row, so that stubs cross
    other nets' lines on the other metal. Column lines and row lines meet buses
    at the top right inside the ring, and every net leaves on met3 at the
    right edge through the ring's top-right gap. Dummies tie their top plate
    to their bottom plate's contact, and the ring units are joined on met4.
    """
    layout_plan, placed = positions(caps, grid, rail, ring)
    unit = load(layout, side)
    side = unit.side
    rows, columns = grid
    order = _order(caps, rail)
    rank = {net: index for index, net in enumerate(order)}

    # lines of each gap
    tops = {column: sorted({placed[(row, column)][0] for row in range(rows) if placed[(row, column)][2] is not None},
                           key=rank.get) for column in range(columns)}
    bottoms = {row: sorted({placed[(row, column)][1] for column in range(columns)}, key=rank.get)
               for row in range(rows)}
    buses = sorted({net for nets in bottoms.values() for net in nets}, key=rank.get)
    exits = list(order)

    inner_x = max((_vertical_gap(unit, len(tops[column])) for column in range(1, columns)), default=0.0)
    outer_x = max(_vertical_gap(unit, len(tops[0])), _vertical_gap(unit, len(buses)))
    inner_y = max((_horizontal_gap(unit, len(bottoms[row])) for row in range(1, rows)), default=0.0)
    outer_y = max(_horizontal_gap(unit, len(bottoms[0])), _exit_gap(unit, len(exits)))
    xs = _starts(outer_x, inner_x, outer_x, side, columns, ring)
    ys = _starts(outer_y, inner_y, outer_y, side, rows, ring)

    cell = layout.create_cell(name)
    block = Array(cell, rail, unit, layout_plan, ring)
    for position, (top, bottom, label) in placed.items():
        x, y = xs[position[1]], ys[position[0]]
        route.place(cell, unit.cell, x, y)
        block.origins[position] = (x, y)
        block.nets[position] = (top, bottom)

    def column_line(column, net):
        return route.snap(xs[column] - CLEARANCE - WIRE / 2 - PITCH * tops[column].index(net))

    def row_line(row, net):
        return route.snap(ys[row] - unit.overhang - WIDE_SPACE - WIRE / 2 - PITCH * bottoms[row].index(net))

    def bus_line(net):
        return route.snap(xs[columns] - CLEARANCE - WIRE / 2 - PITCH * buses.index(net))

    def exit_line(net):
        return route.snap(ys[rows] - unit.overhang - WIDE_SPACE - WIRE / 2 - PITCH * exits.index(net))

    middle = side / 2
    column_spans, row_spans, bus_spans = {}, {}, {}
    exit_starts = {}

    # stubs of the units, ties of the dummies
    for position, (top, bottom, label) in placed.items():
        row, column = position
        x, y = block.origins[position]
        inside = 0 <= row < rows and 0 <= column < columns
        if label is None:
            route.rect(cell, "met4", x + side - TIE / 2, y + middle - TIE / 2, x + unit.contact[2], y + middle + TIE / 2)
        else:
            line = column_line(column, top)
            route.rect(cell, "met4", line - PAD, y + middle - STUB / 2, x + unit.top[0] + STUB, y + middle + STUB / 2)
            route.via(cell, line, y + middle, "met3", "met4", horizontal=True)
            column_spans.setdefault((column, top), []).append(y + middle)
        if inside:
            line = row_line(row, bottom)
            route.rect(cell, "met3", x + middle - STUB / 2, line - WIRE / 2, x + middle + STUB / 2, y + STUB)
            route.via(cell, x + middle, line, "met3", "met4", horizontal=True)
            row_spans.setdefault((row, bottom), []).append(x + middle)

    # column lines up to their exits
    for (column, net), heights in column_spans.items():
        x = column_line(column, net)
        route.vwire(cell, "met3", x, min(heights) - PAD, exit_line(net) + PAD, WIRE)
        route.via(cell, x, exit_line(net), "met3", "met4")
        exit_starts.setdefault(net, []).append(x)

    # row lines along to their buses, buses up to their exits
    for (row, net), places in row_spans.items():
        y = row_line(row, net)
        route.hwire(cell, "met4", min(places) - STUB / 2, bus_line(net) + PAD, y, WIRE)
        route.via(cell, bus_line(net), y, "met3", "met4", horizontal=True)
        bus_spans.setdefault(net, []).append(y)
    for net, heights in bus_spans.items():
        x = bus_line(net)
        route.vwire(cell, "met3", x, min(heights) - PAD, exit_line(net) + PAD, WIRE)
        route.via(cell, x, exit_line(net), "met3", "met4")
        exit_starts.setdefault(net, []).append(x)

    # ring units joined on met4, open at the exits
    if ring:
        for (row, column), (x, y) in block.origins.items():
            if placed[(row, column)][2] is not None or not (row in (-1, rows) or column in (-1, columns)):
                continue
            if column < columns and (row, column + 1) in block.origins and row in (-1, rows):
                right = block.origins[(row, column + 1)][0]
                route.rect(cell, "met4", x + side, y + middle - TIE / 2, right + TIE, y + middle + TIE / 2)
            if row < rows and column in (-1, columns) and not (column == columns and row == rows - 1):
                above = block.origins[(row + 1, column)][1]
                route.rect(cell, "met4", x + middle - TIE / 2, y + side - TIE, x + middle + TIE / 2, above + TIE)
        corner_x, corner_y = block.origins[(rows, columns)]
        route.rect(cell, "met4", corner_x + middle - TIE / 2, exit_line(rail) - WIRE / 2,
                   corner_x + middle + TIE / 2, corner_y + TIE)
        exit_starts.setdefault(rail, []).append(corner_x + middle - TIE / 2)
        through = xs[columns] + side + unit.end + WIDE_SPACE + PAD
    else:
        through = xs[columns] - CLEARANCE + WIRE_SPACE + PAD

    # exits and terminals
    edge = route.snap(through + EXIT)
    for net in exits:
        y = exit_line(net)
        start = min(exit_starts.get(net, []) + [through - EXIT]) - PAD
        route.hwire(cell, "met4", start, through + PAD, y, WIRE)
        route.via(cell, through, y, "met3", "met4", horizontal=True)
        route.hwire(cell, "met3", through - PAD, edge, y, WIRE)
        block.terminals[net] = [(edge, y)]

    block.bbox = route.bbox_um(cell.bbox())
    return block


def label(block, names=None):
    """Label every net on its met3 terminal."""
    for net, points in block.terminals.items():
        x, y = points[0]
        route.label(block.cell, "met3", x - EXIT / 2, y, (names or {}).get(net, net))
