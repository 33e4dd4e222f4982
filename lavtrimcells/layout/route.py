"""Wires, via stacks, straps, pins and labels, in um on a klayout.db cell."""

import klayout.db as db

from . import tech


def dbu(value):
    """um to database units, on the manufacturing grid."""
    grid = round(tech.GRID / tech.DBU)
    return int(round(value / tech.DBU / grid)) * grid


def snap(value):
    """um, on the manufacturing grid."""
    return dbu(value) * tech.DBU


def layer(cell, name):
    return cell.layout().layer(*tech.LAYERS[name])


def box(x1, y1, x2, y2):
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    shape = box(x1, y1, x2, y2)
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def rect_dbu(cell, name, shape):
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def hwire(cell, name, x1, x2, y, width=None):
    """Horizontal wire centred on y."""
    width = width or tech.WIDTH[name]
    return rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width=None):
    """Vertical wire centred on x."""
    width = width or tech.WIDTH[name]
    return rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def _cut_patch(cut, side, horizontal):
    rule = tech.CUT[cut]
    size = rule["size"]
    narrow, wide = rule[f"enc_{side}"]
    if horizontal:
        return size + 2 * wide, size + 2 * narrow
    return size + 2 * narrow, size + 2 * wide


def via(cell, x, y, lower, upper, horizontal=False):
    """A stack of single cuts from metal lower to metal upper at (x, y), with landing pads.

    horizontal puts the wider enclosure along x, for a cut on a horizontal wire.
    Only the pads between the two ends are grown to the minimum area, since the
    ends land on wires.
    """
    x, y = snap(x), snap(y)
    order = tech.METALS
    start, stop = order.index(lower), order.index(upper)
    if start >= stop:
        raise ValueError(f"via from {lower} to {upper}")
    for index in range(start, stop):
        below, above = order[index], order[index + 1]
        cut = tech.CUT_BETWEEN[(below, above)]
        size = tech.CUT[cut]["size"]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for side, metal in (("below", below), ("above", above)):
            width, height = _cut_patch(cut, side, horizontal)
            width = max(width, tech.WIDTH[metal])
            height = max(height, tech.WIDTH[metal])
            area = tech.MIN_AREA[metal]
            if metal not in (lower, upper) and width * height < area:
                if horizontal:
                    width = area / height
                else:
                    height = area / width
            rect(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, x, y, text):
    """A port label on a drawn metal shape, and the pin shape under it."""
    layout = cell.layout()
    text_layer = layout.layer(*tech.LABELS[metal])
    cell.shapes(text_layer).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def pin(cell, metal, x1, y1, x2, y2, text):
    """A port drawn on metal with its label at the centre."""
    rect(cell, metal, x1, y1, x2, y2)
    number = tech.LAYERS[metal][0]
    cell.shapes(cell.layout().layer(number, tech.PIN_PURPOSE)).insert(box(x1, y1, x2, y2))
    label(cell, metal, (x1 + x2) / 2, (y1 + y2) / 2, text)


def place(parent, child, x, y, mirror_x=False, rotate=0):
    """An instance of child in parent, its origin at (x, y) um."""
    trans = db.Trans(rotate // 90, mirror_x, dbu(x), dbu(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def bbox_um(shape):
    return (shape.left * tech.DBU, shape.bottom * tech.DBU, shape.right * tech.DBU, shape.top * tech.DBU)
