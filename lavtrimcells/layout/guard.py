"""Tap guard rings for thick-oxide transistor groups.

A p+ ring surrounds an nfet group and an n+ ring in nwell a pfet group. The
ring carries li and met1 all round, so the block ties it to its supply on met1.
"""

from dataclasses import dataclass

from . import route, tech

MARGIN = 0.40
TAP = tech.HV_TAP_WIDTH
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36


@dataclass
class Ring:
    kind: str
    outer: tuple
    inner: tuple
    well: tuple


def _contacts(cell, cut, size, pitch, x1, y1, x2, y2):
    """A line of cuts centred in the strip (x1, y1, x2, y2), along its long side."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - size) // pitch) + 1
    if count < 1:
        return
    start = route.snap((x1 if horizontal else y1) + (length - (count - 1) * pitch - size) / 2)
    middle = route.snap((y1 + y2) / 2 if horizontal else (x1 + x2) / 2)
    for index in range(count):
        low = start + index * pitch
        if horizontal:
            route.rect(cell, cut, low, middle - size / 2, low + size, middle + size / 2)
        else:
            route.rect(cell, cut, middle - size / 2, low, middle + size / 2, low + size)


def ring(cell, region, kind, margin=MARGIN):
    """Draw a closed tap ring round region (x1, y1, x2, y2 in um); kind is 'nfet' or 'pfet'.

    The content's own implants are joined under one fill, so that separate rows
    inside the ring keep their spacing rules.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"guard ring for {kind}")
    x1, y1, x2, y2 = region
    ix1, iy1, ix2, iy2 = x1 - margin, y1 - margin, x2 + margin, y2 + margin
    ox1, oy1, ox2, oy2 = ix1 - TAP, iy1 - TAP, ix2 + TAP, iy2 + TAP
    sides = [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]
    for side in sides:
        route.rect(cell, "tap", *side)
        route.rect(cell, "li", *side)
        route.rect(cell, "met1", *side)

    # contacts along each side, clear of the corners
    inset = TAP + 0.12
    strips = [(ox1 + inset, oy1, ox2 - inset, iy1), (ox1 + inset, iy2, ox2 - inset, oy2),
              (ox1, oy1 + inset, ix1, oy2 - inset), (ix2, oy1 + inset, ox2, oy2 - inset)]
    for strip in strips:
        _contacts(cell, "licon", tech.LICON, CONTACT_PITCH, *strip)
        _contacts(cell, "mcon", tech.CUT["mcon"]["size"], MCON_PITCH, *strip)

    # implants, well and thick-oxide marker
    grow = tech.IMPLANT_ENCLOSE_TAP
    tap_implant = "psdm" if kind == "nfet" else "nsdm"
    content_implant = "nsdm" if kind == "nfet" else "psdm"
    for sx1, sy1, sx2, sy2 in [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]:
        route.rect(cell, tap_implant, sx1 - (grow if sx1 == ox1 else 0), sy1 - (grow if sy1 == oy1 else 0),
                   sx2 + (grow if sx2 == ox2 else 0), sy2 + (grow if sy2 == oy2 else 0))
    route.rect(cell, tap_implant, ox1 - grow, oy1 - grow, ix1 + grow, oy2 + grow)
    route.rect(cell, tap_implant, ix2 - grow, oy1 - grow, ox2 + grow, oy2 + grow)
    route.rect(cell, tap_implant, ox1 - grow, oy1 - grow, ox2 + grow, iy1 + grow)
    route.rect(cell, tap_implant, ox1 - grow, iy2 - grow, ox2 + grow, oy2 + grow)
    route.rect(cell, content_implant, *region)
    if kind == "nfet":
        route.rect(cell, "hvntm", *region)
        well = (ox1 - 0.185, oy1 - 0.185, ox2 + 0.185, oy2 + 0.185)
    else:
        enclose = tech.HV_NWELL_ENCLOSE_TAP
        well = (ox1 - enclose, oy1 - enclose, ox2 + enclose, oy2 + enclose)
        route.rect(cell, "nwell", *well)
    route.rect(cell, "hvi", *well)
    return Ring(kind, (ox1, oy1, ox2, oy2), (ix1, iy1, ix2, iy2), well)
