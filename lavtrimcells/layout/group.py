"""Rows of one device kind inside one guard ring, with their nets brought out.

Every track of a signal net is carried on met3 through the left side of the ring.
Nets on more than one track are joined by a met2 column on the left, outside
the ring. Rail nets (the ring's own) are tied to the ring where the track meets it.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import guard, route, row

COLUMN_PITCH = 0.74
SIDE_ROOM = 1.2
EXIT = 0.6


@dataclass
class Placed:
    row: row.Row
    x: float
    y: float
    source: str


@dataclass
class Group:
    cell: db.Cell
    kind: str
    rail: str
    rows: list = field(default_factory=list)
    ring: guard.Ring = None
    terminals: dict = field(default_factory=dict)
    bbox: tuple = None

    def add(self, placed_row, x, y, source):
        route.place(self.cell, placed_row.cell, x, y)
        self.rows.append(Placed(placed_row, x, y, source))

    def stack(self, rows, gap=0.8):
        """Place rows bottom to top, left-aligned at x = 0."""
        y = 0.0
        for placed_row, source in rows:
            bottom = placed_row.region[1]
            self.add(placed_row, 0.0, y - bottom, source)
            y += placed_row.region[3] - bottom + gap

    def finish(self, join=True):
        """Ring the rows and bring their nets out; join=False leaves the tracks of one net to be joined above."""
        tracks = []
        x1 = y1 = float("inf")
        x2 = y2 = float("-inf")
        for placed in self.rows:
            r = placed.row
            for (side, net), y in r.tracks.items():
                tracks.append((net, placed.y + y, placed.x + r.left, placed.x + r.ends.get((side, net), r.right)))
            if placed.source != self.rail:
                bar = r.source_bar
                tracks.append((placed.source, placed.y + (bar[1] + bar[3]) / 2, placed.x + r.left, placed.x + r.right))
            rx1, ry1, rx2, ry2 = r.region
            x1, y1 = min(x1, placed.x + rx1), min(y1, placed.y + ry1)
            x2, y2 = max(x2, placed.x + rx2), max(y2, placed.y + ry2)

        region = (x1 - SIDE_ROOM, y1, x2 + SIDE_ROOM, y2)
        ring = guard.ring(self.cell, region, self.kind)
        self.ring = ring
        ring_left = (ring.outer[0] + ring.inner[0]) / 2
        ring_right = (ring.outer[2] + ring.inner[2]) / 2

        # source bars: to the ring on met1, or up to met3 beside the device
        for placed in self.rows:
            r = placed.row
            _, by1, _, by2 = r.source_bar
            y = placed.y + (by1 + by2) / 2
            if placed.source == self.rail:
                route.rect(self.cell, "met1", ring_left, placed.y + by1, ring_right, placed.y + by2)
                continue
            left = placed.x + r.left - 0.45
            right = placed.x + r.right + 0.45
            route.rect(self.cell, "met1", left, placed.y + by1, right, placed.y + by2)
            route.via(self.cell, left, y, "met1", "met3")

        # rails: tie at the ring, signals: out through it
        by_net = {}
        ends = {}
        for net, y, left, right in tracks:
            if net == self.rail:
                route.hwire(self.cell, "met3", ring_left, ring_right, y, row.TRACK_WIDTH)
                route.via(self.cell, ring_left, y, "met1", "met3", horizontal=True)
                route.via(self.cell, ring_right, y, "met1", "met3", horizontal=True)
                continue
            by_net.setdefault(net, []).append(y)
            ends[(net, y)] = right

        columns = [net for net, ys in by_net.items() if len(ys) > 1] if join else []
        outer_left = ring.outer[0] - EXIT - len(columns) * COLUMN_PITCH
        for net, ys in by_net.items():
            for y in ys:
                route.hwire(self.cell, "met3", outer_left, ends[(net, y)], y, row.TRACK_WIDTH)
            self.terminals[net] = [(outer_left, y) for y in ys]
        for index, net in enumerate(columns):
            x = ring.outer[0] - EXIT - index * COLUMN_PITCH - 0.2
            ys = by_net[net]
            for y in ys:
                route.via(self.cell, x, y, "met2", "met3", horizontal=True)
            route.vwire(self.cell, "met2", x, min(ys), max(ys), row.STUB)
        self.terminals[self.rail] = ring.outer
        self.bbox = (min(outer_left, ring.well[0]), ring.well[1], ring.well[2], ring.well[3])
        return self


def new(layout, name, kind, rail):
    return Group(layout.create_cell(name), kind, rail)
