"""Devices of the current-steering feedback bridge, for its schematic and its layout."""

import sys
from dataclasses import dataclass
from pathlib import Path

from ..schematic import Device, hierarchy
from .comparator_devices import Size, sized, split
from .integrator_devices import units

ROOT = Path(__file__).resolve().parents[2]
CELL = "asdm_feedback"

PORTS = [("vdd", "inout"), ("vss", "inout"), ("ibias", "inout"), ("outp", "in"), ("outn", "in"),
         ("vintp", "out"), ("vintn", "out")]


@dataclass(frozen=True)
class Sizing:
    """Every mirror device is one unit, so the source and the sink each carry the current at ibias."""

    unit: Size
    switch: Size
    dummy: Size


def switches(sizing):
    """The four steering switches and a dummy of half their size on the node side of each.

    A high outp turns on the sink into vintp and the source into vintn, so it pulls vintp down.
    Each dummy has its drain and source on the node and takes the gate of the opposite phase.
    """
    found = [
        sized("MSPP", "p", "vintp", "outp", "pfeed", "vdd", sizing.switch),
        sized("MSPN", "p", "vintn", "outn", "pfeed", "vdd", sizing.switch),
        sized("MSNP", "n", "vintp", "outp", "nfeed", "vss", sizing.switch),
        sized("MSNN", "n", "vintn", "outn", "nfeed", "vss", sizing.switch),
        sized("MDPP", "p", "vintp", "outn", "vintp", "vdd", sizing.dummy),
        sized("MDPN", "p", "vintn", "outp", "vintn", "vdd", sizing.dummy),
        sized("MDNP", "n", "vintp", "outn", "vintp", "vss", sizing.dummy),
        sized("MDNN", "n", "vintn", "outp", "vintn", "vss", sizing.dummy),
    ]
    return [finger for device in found for finger in split(device)]


def devices(sizing):
    """The ibias diode, the sink, the leg to the pmos diode, the source, then the switches."""
    found = []
    found += units("MND", "n", "ibias", "ibias", "vss", sizing.unit, 1)
    found += units("MNS", "n", "nfeed", "ibias", "vss", sizing.unit, 1)
    found += units("MNL", "n", "pbias", "ibias", "vss", sizing.unit, 1)
    found += units("MPD", "p", "pbias", "pbias", "vdd", sizing.unit, 1)
    found += units("MPS", "p", "pfeed", "pbias", "vdd", sizing.unit, 1)
    return found + switches(sizing)


# the switch is two fingers so that a dummy of one finger is exactly half of it
FEEDBACK = Sizing(
    unit=Size(4.0, 20.0, series=4),
    switch=Size(0.84, 0.5, 2),
    dummy=Size(0.42, 0.5),
)


# schematic sheets: one for each block, joined by wires on the top sheet

BLOCKS = {
    "mirror": ("MND", "MNS", "MNL", "MPD", "MPS"),
    "switches": ("MSPP", "MSPN", "MSNP", "MSNN", "MDPP", "MDPN", "MDNP", "MDNN"),
}
PINS = {
    "mirror": {"top": ["vdd"], "left": ["ibias"], "right": ["pfeed", "nfeed"], "bottom": ["vss"]},
    "switches": {"top": ["vdd"], "left": ["pfeed", "nfeed", "outp", "outn"], "right": ["vintp", "vintn"],
                 "bottom": ["vss"]},
}


def block_of(group):
    for block, members in BLOCKS.items():
        if group in members:
            return block
    raise ValueError(f"{group} belongs to no block of the feedback's schematic")


def stacked(sheet, device, gate_line, gate_net, start):
    """A stack with its gate on a line back to start and its ends labelled, as the stacks' inner nodes are."""
    x = device.point("gate")[0]
    device.connect("gate", (x, gate_line))
    sheet.wire(gate_net, (start, gate_line), (x, gate_line))
    outward = -20 if device.flip else 20
    for terminal in ("drain", "source"):
        end = device.point(terminal)
        away = end[1] + (-20 if end[1] < device.y else 20)
        device.stub(terminal, (end[0], away), (end[0] + outward, away))
    device.body()


def draw_mirror(sheet):
    top, bottom, row_p, row_n = 0, 620, 160, 460
    diode = sheet.place("MND", 300, row_n, flip=True)
    sink = sheet.place("MNS", 560, row_n)
    leg = sheet.place("MNL", 800, row_n)
    pdiode = sheet.place("MPD", 800, row_p, flip=True)
    source = sheet.place("MPS", 1060, row_p)

    # the nmos gates hang on ibias, the pmos gates on pbias
    sheet.pin((100, 380), "ibias", "left")
    stacked(sheet, diode, 380, "ibias", 100)
    stacked(sheet, sink, 380, "ibias", 320)
    stacked(sheet, leg, 380, "ibias", 540)
    stacked(sheet, pdiode, 240, "pbias", 760)
    stacked(sheet, source, 240, "pbias", 820)
    sheet.wire("pbias", (760, 240), (700, 240))
    sheet.label((700, 240), "pbias", "left")

    # the stacks' ends join the rails and the outputs by name
    sheet.pin((1300, 40), "pfeed", "right")
    sheet.pin((1300, 80), "nfeed", "right")
    sheet.pin((100, top), "vdd", "left")
    sheet.pin((100, bottom), "vss", "left")


def draw_switches(sheet):
    pfeed, nfeed, middle = 60, 700, 380
    left, right = 400, 1400
    source_p = sheet.place("MSPP", left, 200)
    source_n = sheet.place("MSPN", right, 200, flip=True)
    sink_p = sheet.place("MSNP", left, 560)
    sink_n = sheet.place("MSNN", right, 560, flip=True)
    for device, rail in ((source_p, pfeed), (source_n, pfeed), (sink_p, nfeed), (sink_n, nfeed)):
        device.connect("source", (device.point("source")[0], rail))
        device.body()
    sheet.wire("pfeed", (100, pfeed), (left + 20, pfeed), (right - 20, pfeed))
    sheet.pin((100, pfeed), "pfeed", "left")
    sheet.wire("nfeed", (100, nfeed), (left + 20, nfeed), (right - 20, nfeed))
    sheet.pin((100, nfeed), "nfeed", "left")

    # the gates of one side take one phase, on lines outside the switches
    sheet.wire("outp", (100, 300), (280, 300), (280, 200), (left - 20, 200))
    sheet.wire("outp", (280, 300), (280, 560), (left - 20, 560))
    sheet.pin((100, 300), "outp", "left")
    sheet.wire("outn", (100, 460), (220, 460), (220, 780), (1540, 780), (1540, 560), (1540, 200), (right + 20, 200))
    sheet.wire("outn", (1540, 560), (right + 20, 560))
    sheet.pin((100, 460), "outn", "left")

    # dummies inside the switches, drain and source on the node, gates of the other phase by name
    taps = {"vintp": [left + 20], "vintn": [right - 20]}
    for group, x, y, node in (("MDPP", 620, 200, "vintp"), ("MDNP", 620, 560, "vintp"),
                              ("MDPN", 1180, 200, "vintn"), ("MDNN", 1180, 560, "vintn")):
        flip = node == "vintn"
        dummy = sheet.place(group, x, y, flip=flip)
        drain, source = dummy.point("drain"), dummy.point("source")
        loop = x + 60 if flip else x - 60
        turn = source[1] + (-30 if source[1] < y else 30)
        dummy.connect("drain", (drain[0], middle))
        dummy.connect("source", (source[0], turn), (loop, turn), (loop, middle))
        dummy.label("gate", "right" if flip else "left")
        dummy.body()
        taps[node] += [loop, drain[0]]

    # each side's source, sink and dummies meet on its node line
    for device in (source_p, sink_p, source_n, sink_n):
        device.connect("drain", (device.point("drain")[0], middle))
    vintp = sorted(taps["vintp"]) + [820]
    vintn = sorted(taps["vintn"], reverse=True) + [980]
    sheet.wire("vintp", *[(x, middle) for x in vintp])
    sheet.pin((820, middle), "vintp", "right")
    sheet.wire("vintn", *[(x, middle) for x in vintn])
    sheet.pin((980, middle), "vintn", "left")
    sheet.pin((100, 0), "vdd", "left")
    sheet.pin((100, 840), "vss", "left")


def draw_top(sheet, cells):
    mirror = sheet.block(cells["mirror"], "mirror", 400, 400, PINS["mirror"])
    steering = sheet.block(cells["switches"], "switches", 1000, 400, PINS["switches"])
    top, bottom, right = 0, 800, 1400

    sheet.wire("ibias", (100, mirror["ibias"][1]), mirror["ibias"])
    sheet.pin((100, mirror["ibias"][1]), "ibias", "left")
    for name, x in (("pfeed", 680), ("nfeed", 720)):
        middle = (x, mirror[name][1])
        sheet.wire(name, mirror[name], middle, (x, steering[name][1]), steering[name])
        sheet.name(middle, name)
    for index, name in enumerate(("outp", "outn")):
        track = 640 + 40 * index
        sheet.wire(name, (100, track), (760 + 40 * index, track), (760 + 40 * index, steering[name][1]),
                   steering[name])
        sheet.pin((100, track), name, "left")
    for name in ("vintp", "vintn"):
        sheet.wire(name, steering[name], (right, steering[name][1]))
        sheet.pin((right, steering[name][1]), name, "right")

    for block in (mirror, steering):
        sheet.wire("vdd", block["vdd"], (block["vdd"][0], top))
        sheet.wire("vss", block["vss"], (block["vss"][0], bottom))
    sheet.wire("vdd", (100, top), (steering["vdd"][0], top))
    sheet.wire("vss", (100, bottom), (steering["vss"][0], bottom))
    sheet.pin((100, top), "vdd", "left")
    sheet.pin((100, bottom), "vss", "left")


DRAW = {"mirror": draw_mirror, "switches": draw_switches}


def write(folder=ROOT / "xschem"):
    files = hierarchy(CELL, devices(FEEDBACK), PORTS, block_of, PINS, DRAW, draw_top,
                      "python3 -m lavtrimcells.cells.feedback_devices")
    for name, text in files.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write(*(Path(argument) for argument in sys.argv[1:]))
