"""Writing a built cell: labels on its terminals, then GDS."""

from pathlib import Path

import klayout.db as db

from ..layout import channel, route, tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def label_terminals(group, names=None):
    """Label each signal terminal on its met3 stub and the rail on the ring's met1."""
    cell = group.cell
    for net, points in group.terminals.items():
        text = (names or {}).get(net, net)
        if net == group.rail:
            x1, y1, x2, y2 = group.ring.outer
            route.label(cell, "met1", x1 + 0.145, (y1 + y2) / 2, text)
            continue
        x, y = points[0]
        route.label(cell, "met3", x + 0.2, y, text)


def write(layout, cell, folder="build/gds"):
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    target = path / f"{cell.name}.gds"
    for other in [c for c in layout.each_cell() if c.name != cell.name and c.is_top()]:
        other.prune_cell()
    layout.write(str(target))
    return target


def route_ports(top, terminals, ports, order, right=-0.5):
    """Route every net on its spine left of right and label each port on its spine in met4."""
    spines = channel.route_nets(top, terminals, right, order)
    missing = [port for port in ports if port not in spines]
    if missing:
        raise RuntimeError(f"ports without a net in the layout: {missing}")
    for port in ports:
        x, low, high = spines[port]
        route.label(top, "met4", x, (low + high) / 2, port)
    return spines
