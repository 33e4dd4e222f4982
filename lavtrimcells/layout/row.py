"""A row of fingers in one or more diffusions, each stripe and gate strapped to its net.

Source stripes of the row's source net reach a met1 bar under the diffusion.
Every other stripe net gets a met3 track below that bar, and every gate net a
met3 track above the gate contacts; met2 stubs and via stacks join them.
"""

from dataclasses import dataclass, field

import klayout.db as db

from . import devices, route, tech

TRACK_WIDTH = 0.34
TRACK_PITCH = 0.74
SOURCE_BAR = 0.30
STUB = 0.28


@dataclass
class Row:
    cell: db.Cell
    device: devices.Device
    source_net: str
    tracks: dict = field(default_factory=dict)
    source_bar: tuple = None
    region: tuple = None
    left: float = 0.0
    right: float = 0.0
    ends: dict = field(default_factory=dict)


def _um(value):
    return value * tech.DBU


SEGMENT_GAP = 0.5


# a partial track ends this far past its last via
TRACK_END = 0.3


def build(layout, name, kind, w, l, segments, source_net, pitch=TRACK_PITCH, local=(), partial=False, internal=()):
    """Draw the row as a new cell from segments of (stripe nets, gate nets), left to right.

    Each segment is one device in its own diffusion. A stripe net of None is
    left unwired, as between the fingers of a stack. The Row's tracks map
    ("drain", net) and ("gate", net) to the y of a met3 track along the row;
    a net that is both (a diode) has two. A pitch wider than the
    default lowers the coupling between tracks. The gates of a net in local are
    joined on met1 to the neighbouring stripe of the same net and get no
    track, which keeps a diode's gate wiring to the finger itself. With partial,
    a track ends at its net's last via rather than at the row's end, so that
    the nets of a few fingers at the left end keep short tracks. Row.ends maps
    each track to its right end. A net in internal joins its stripes on a
    track of its own that stays inside the row and is left out of Row.tracks,
    as the middle node of a trim ladder.
    """
    cell = layout.create_cell(name)
    placed = []
    x = 0.0
    for stripe_nets, gate_nets in segments:
        nf = len(gate_nets)
        if len(stripe_nets) != nf + 1:
            raise ValueError(f"{name}: {nf} fingers need {nf + 1} stripe nets, not {len(stripe_nets)}")
        device = devices.load(layout, kind, w, l, nf)
        offset = route.snap(x - _um(device.bbox.left))
        cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(route.dbu(offset), 0)))
        placed.append((device, offset, stripe_nets, gate_nets))
        x = offset + _um(device.bbox.right) + SEGMENT_GAP
    if not any(source_net in stripes for _, _, stripes, _ in placed):
        raise ValueError(f"{name}: the source net {source_net} is on no stripe")
    first = placed[0][0]
    diff_bottom, diff_top = _um(first.diff.bottom), _um(first.diff.top)
    diff_middle = route.snap((diff_bottom + diff_top) / 2)
    left = 0.0
    right = x - SEGMENT_GAP

    # source bar under the diffusion
    bar_top = diff_bottom - 0.2
    bar_bottom = bar_top - SOURCE_BAR
    source_x = []
    for device, offset, stripe_nets, _ in placed:
        for stripe, net in zip(device.stripes, stripe_nets):
            if net == source_net:
                x1, x2 = offset + _um(stripe.left), offset + _um(stripe.right)
                route.rect(cell, "met1", x1, bar_bottom, x2, diff_bottom + 0.01)
                source_x.append((x1 + x2) / 2)
    bar = (min(source_x) - 0.115, bar_bottom, max(source_x) + 0.115, bar_top)
    route.rect(cell, "met1", *bar)

    # drain tracks below the bar
    drain_nets = []
    for _, _, stripe_nets, _ in placed:
        for net in stripe_nets:
            if net is not None and net != source_net and net not in drain_nets:
                drain_nets.append(net)
    tracks, ends, last = {}, {}, {}
    for index, net in enumerate(drain_nets):
        tracks[("drain", net)] = bar_bottom - 0.6 - index * pitch
    for device, offset, stripe_nets, _ in placed:
        for stripe, net in zip(device.stripes, stripe_nets):
            if net is None or net == source_net:
                continue
            x = offset + _um(stripe.left + stripe.right) / 2
            y = tracks[("drain", net)]
            route.via(cell, x, diff_middle, "met1", "met2")
            route.vwire(cell, "met2", x, y, diff_middle, STUB)
            route.via(cell, x, y, "met2", "met3")
            last[("drain", net)] = x

    # local gates: a met1 jumper from the pad to the top of the stripe beside it
    for device, offset, stripe_nets, gate_nets in placed:
        for index, (pad, net) in enumerate(zip(device.gates, gate_nets)):
            if net not in local:
                continue
            beside = [side for side in (index, index + 1) if stripe_nets[side] == net]
            if not beside:
                raise ValueError(f"{name}: gate {index} of net {net} has no stripe of its net beside it")
            stripe = device.stripes[beside[0]]
            route.rect(cell, "met1", offset + _um(min(pad.left, stripe.left)), _um(pad.bottom),
                       offset + _um(max(pad.right, stripe.right)), _um(pad.top))
            route.rect(cell, "met1", offset + _um(stripe.left), _um(stripe.top) - 0.01,
                       offset + _um(stripe.right), _um(pad.bottom) + 0.01)

    # gate tracks above the contacts
    gate_order = []
    for _, _, _, gate_nets in placed:
        for net in gate_nets:
            if net not in gate_order and net not in local:
                gate_order.append(net)
    pad_top = max(_um(pad.top) for device, *_ in placed for pad in device.gates)
    pad_middle = route.snap((_um(first.gates[0].bottom) + _um(first.gates[0].top)) / 2)
    for index, net in enumerate(gate_order):
        tracks[("gate", net)] = pad_top + 0.45 + index * pitch
    for device, offset, _, gate_nets in placed:
        for pad, net in zip(device.gates, gate_nets):
            if net in local:
                continue
            x = offset + _um(pad.left + pad.right) / 2
            y = tracks[("gate", net)]
            route.via(cell, x, pad_middle, "met1", "met2")
            route.vwire(cell, "met2", x, pad_middle, y, STUB)
            route.via(cell, x, y, "met2", "met3")
            last[("gate", net)] = x

    for key, y in tracks.items():
        ends[key] = min(right, route.snap(last[key] + TRACK_END)) if partial else right
        route.hwire(cell, "met3", left, ends[key], y, TRACK_WIDTH)

    lowest = min((y for (side, net), y in tracks.items() if side == "drain"), default=bar_bottom)
    for net in internal:
        tracks.pop(("drain", net), None)
        ends.pop(("drain", net), None)
    highest = max((y for (side, net), y in tracks.items() if side == "gate"), default=pad_top)
    region = (left, min(lowest - TRACK_WIDTH / 2, _um(first.bbox.bottom)),
              right, max(highest + TRACK_WIDTH / 2, _um(first.bbox.top)))
    return Row(cell, first, source_net, tracks, bar, region, left, right, ends)


def interdigitated(pattern):
    """Stripe and gate labels for units of two fingers sharing a drain (S D S)."""
    gates = []
    stripes = ["source"]
    for unit in pattern:
        gates += [unit, unit]
        stripes += [unit, "source"]
    return stripes, gates


def unit_nets(pattern, drains, gates, source):
    """Stripe and gate nets of two-finger units; drains and gates map each label to its net."""
    stripes, labels = interdigitated(pattern)
    return [source if label == "source" else drains[label] for label in stripes], [gates[label] for label in labels]


def with_dummies(stripe_nets, gate_nets, rail, source, dummies=1):
    """Segments for a row with end dummies wired wholly to the rail.

    Where the source is the rail the dummies share the diffusion; otherwise
    each end gets a device of its own, so that no dummy joins a signal net.
    """
    if dummies == 0:
        return [(stripe_nets, gate_nets)]
    if source == rail:
        return [([rail] * dummies + stripe_nets + [rail] * dummies, [rail] * dummies + gate_nets + [rail] * dummies)]
    dummy = ([rail] * (dummies + 1), [rail] * dummies)
    return [dummy, (stripe_nets, gate_nets), dummy]
