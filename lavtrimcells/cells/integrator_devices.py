"""Devices of the Gm-C integrator, for its schematic and its layout."""

import sys
from dataclasses import dataclass
from pathlib import Path

from ..layout import mim
from ..schematic import Device, hierarchy
from .comparator_devices import Size, sized, split

ROOT = Path(__file__).resolve().parents[2]
CELL = "asdm_integrator"

PORTS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("ibias", "inout"),
         ("vintp", "out"), ("vintn", "out")]


@dataclass(frozen=True)
class Sizing:
    """Mirror units are single fingers of one size for each kind; counts give the currents."""

    nunit: Size
    punit: Size
    bias: int
    tail: int
    reference: int
    vref: Size
    diode: int
    source: int
    cmfb_tail: int
    pair: Size
    degeneration: Size
    load: Size
    fixed: int
    load_diode: Size
    control: Size
    sense: Size
    cmfb_pair: Size
    common: Size
    cint: dict
    cint_side: float
    cint_grid: tuple


def units(name, kind, drain, gate, rail, unit, count, body=None):
    """count equal units from drain to rail; a unit of series > 1 is a stack of that many fingers.

    The kit's models end at L = 20.2 um, so a longer device is drawn as a stack.
    """
    found = []
    for index in range(count):
        nodes = [drain] + [f"{name.lower()}_{index}_{step}" for step in range(1, unit.series)] + [rail]
        suffix = (lambda step: f"_s{step}") if unit.series > 1 else (lambda step: "")
        found += [Device(f"{name}_{index}{suffix(step)}", kind, nodes[step], gate, nodes[step + 1], body or rail,
                         unit.width, unit.length, shared=True) for step in range(unit.series)]
    return found


def devices(sizing, capacitors=True):
    """Bias, Gm1 with its degeneration, loads, CMFB and C_int.

    The nmos unit at ibias sets the current of every leg. The fixed loads take their gate from a
    diode of the same unit, and the controlled loads carry the rest of the tail current. The CMFB
    reference is a pmos diode at the current density where its voltage hardly moves between the
    slow and the fast corner.
    """
    found = []
    found += units("MB", "n", "ibias", "ibias", "vss", sizing.nunit, sizing.bias)
    found += units("MNP", "n", "pbias", "ibias", "vss", sizing.nunit, sizing.bias)
    found += units("MPD", "p", "pbias", "pbias", "vdd", sizing.punit, sizing.bias)
    found += units("MT", "p", "tail", "pbias", "vdd", sizing.punit, sizing.tail)
    found += units("MPR", "p", "vref", "pbias", "vdd", sizing.punit, sizing.reference)
    found += units("MPL", "p", "vbl", "pbias", "vdd", sizing.punit, sizing.diode)
    found += units("MPZ", "p", "cmfb", "pbias", "vdd", sizing.punit, sizing.source)
    found += units("MTA", "n", "cmtailp", "ibias", "vss", sizing.nunit, sizing.cmfb_tail)
    found += units("MTB", "n", "cmtailn", "ibias", "vss", sizing.nunit, sizing.cmfb_tail)

    # inp drives the side whose drain is vintn, so vintp - vintn rises with inp - inn
    found += units("MRP", "p", "sourcep", "vss", "tail", sizing.degeneration, 1, body="vdd")
    found += units("MRN", "p", "sourcen", "vss", "tail", sizing.degeneration, 1, body="vdd")
    found += [
        sized("MP1", "p", "vintn", "inp", "sourcep", "vdd", sizing.pair),
        sized("MP2", "p", "vintp", "inn", "sourcen", "vdd", sizing.pair),
    ]
    found += units("MLP", "n", "vintp", "vbl", "vss", sizing.load, sizing.fixed)
    found += units("MLN", "n", "vintn", "vbl", "vss", sizing.load, sizing.fixed)
    found += units("MCP", "n", "vintp", "cmfb", "vss", sizing.control, 1)
    found += units("MCN", "n", "vintn", "cmfb", "vss", sizing.control, 1)
    found += units("MLD", "n", "vbl", "vbl", "vss", sizing.load_diode, 1)
    # the reference device sits in a well of its own, tied to its source, so that vref does not move with vdd
    found += [sized("MREF", "p", "vss", "vss", "vref", "vref", sizing.vref)]
    found += units("MZ", "n", "cmfb", "cmfb", "vss", sizing.sense, 1)

    # a rise of the output common mode steers the tails away from cmfb, so its diode current rises
    found += [
        sized("MA1", "n", "vdd", "vintp", "cmtailp", "vss", sizing.cmfb_pair),
        sized("MA2", "n", "cmfb", "vref", "cmtailp", "vss", sizing.cmfb_pair),
        sized("MB1", "n", "vdd", "vintn", "cmtailn", "vss", sizing.cmfb_pair),
        sized("MB2", "n", "cmfb", "vref", "cmtailn", "vss", sizing.cmfb_pair),
    ]
    # gate capacitance on each output sets the dominant pole of the common-mode loop
    found += [sized("MKP", "n", "vss", "vintp", "vss", "vss", sizing.common),
              sized("MKN", "n", "vss", "vintn", "vss", "vss", sizing.common)]
    found = [finger for device in found for finger in split(device)]
    if capacitors:
        found += mim.capacitors(sizing.cint, sizing.cint_side, sizing.cint_grid)
    return found


INTEGRATOR = Sizing(
    nunit=Size(2.0, 8.0),
    punit=Size(2.0, 8.0),
    bias=4,
    tail=16,
    reference=2,
    vref=Size(1.7, 10.0),
    diode=3,
    source=3,
    cmfb_tail=1,
    pair=Size(80.0, 1.0, 8),
    degeneration=Size(8.0, 13.0, series=4),
    load=Size(6.6, 20.0, series=10),
    fixed=1,
    load_diode=Size(3.0, 20.0, series=10),
    control=Size(0.5, 20.0, series=5),
    sense=Size(1.0, 20.0, series=5),
    cmfb_pair=Size(4.0, 20.0),
    common=Size(80.0, 8.0, 5),
    cint={"a": ("vintp", "vintn", 12), "b": ("vintn", "vintp", 12)},
    cint_side=28.7,
    cint_grid=(5, 5),
)


# schematic sheets: one for each block, joined by wires on the top sheet

BLOCKS = {
    "bias": ("MB", "MNP", "MPD", "MT", "MPR", "MPL", "MPZ", "MTA", "MTB"),
    "input": ("MRP", "MRN", "MP1", "MP2"),
    "loads": ("MLP", "MLN", "MCP", "MCN", "MLD"),
    "reference": ("MREF",),
    "cmfb": ("MA1", "MA2", "MB1", "MB2", "MZ", "MKP", "MKN"),
    "capacitor": ("Ca", "Cb", "Cdummy"),
}
PINS = {
    "bias": {"top": ["vdd"], "left": ["ibias"], "right": ["tail", "vbl", "cmfb", "cmtailp", "cmtailn", "vref"],
             "bottom": ["vss"]},
    "input": {"top": ["vdd"], "left": ["inp", "inn"], "right": ["vintp", "vintn"], "bottom": ["tail", "vss"]},
    "loads": {"top": ["vintp", "vintn"], "bottom": ["vbl", "cmfb", "vss"]},
    "reference": {"bottom": ["vref", "vss"]},
    "cmfb": {"top": ["vdd", "vintp", "vintn"], "bottom": ["cmfb", "cmtailp", "cmtailn", "vref", "vss"]},
    "capacitor": {"top": ["vintp", "vintn"], "bottom": ["vss"]},
}


def block_of(group):
    for block, members in BLOCKS.items():
        if group in members:
            return block
    raise ValueError(f"{group} belongs to no block of the integrator's schematic")


def mirror_row(sheet, members, left, row, rail, line, gate, start, tracks, right):
    """Mirror outputs side by side on one row, gates on a line joined back to start, drains out on their tracks."""
    for index, (group, net) in enumerate(members):
        x = left + 200 * index
        device = sheet.place(group, x, row)
        device.connect("source", (x + 20, rail))
        device.connect("gate", (x - 40, row), (x - 40, line))
        device.connect("drain", (x + 20, tracks[net]), (right, tracks[net]))
        device.body()
        sheet.wire(gate, (start, line), (x - 40, line))
        start = x - 40


def draw_bias(sheet):
    top, bottom, row_p, row_n = 0, 620, 100, 500
    mirror = sheet.place("MB", 240, row_n, flip=True)
    sink = sheet.place("MNP", 440, row_n)
    diode = sheet.place("MPD", 480, row_p, flip=True)
    for device, rail in ((mirror, bottom), (sink, bottom), (diode, top)):
        device.connect("source", (device.point("source")[0], rail))
        device.body()
    sheet.wire("ibias", (100, 420), (220, 420), (280, 420), (280, row_n), (400, row_n))
    sheet.pin((100, 420), "ibias", "left")
    mirror.connect("drain", (220, 420))
    mirror.connect("gate", (280, row_n))
    sink.connect("gate", (400, row_n))
    sink.connect("drain", (460, 200))
    diode.connect("drain", (460, 200))
    diode.connect("gate", (520, row_p))
    sheet.wire("pbias", (460, 200), (520, 200), (520, row_p), (520, 40))

    # current sources from vdd in the order of the output pins, then the cmfb tails from vss
    tracks = {"tail": 180, "vbl": 220, "cmfb": 260, "cmtailp": 300, "cmtailn": 340, "vref": 380}
    right = 1800
    sources = (("MT", "tail"), ("MPL", "vbl"), ("MPZ", "cmfb"), ("MPR", "vref"))
    mirror_row(sheet, sources, 640, row_p, top, 40, "pbias", 520, tracks, right)
    sheet.wire("ibias", (400, row_n), (400, 570))
    mirror_row(sheet, (("MTA", "cmtailp"), ("MTB", "cmtailn")), 1440, row_n, bottom, 570, "ibias", 400, tracks, right)
    for net, y in tracks.items():
        sheet.pin((right, y), net, "right")
    sheet.wire("vdd", (100, top), (1260, top))
    sheet.pin((100, top), "vdd", "left")
    sheet.wire("vss", (100, bottom), (1660, bottom))
    sheet.pin((100, bottom), "vss", "left")


def draw_input(sheet):
    resistor_p, resistor_n = sheet.place("MRP", 300, 150), sheet.place("MRN", 800, 150, flip=True)
    pair_p, pair_n = sheet.place("MP1", 300, 350), sheet.place("MP2", 800, 350, flip=True)
    # the degeneration stacks carry their inner nodes in bus labels, so tail and the sources join by name
    for resistor, pair, outward in ((resistor_p, pair_p, 20), (resistor_n, pair_n, -20)):
        x = resistor.point("source")[0]
        resistor.stub("source", (x, 100), (x + outward, 100))
        resistor.stub("drain", (x, 200), (x + outward, 200))
        resistor.label("gate", "left" if outward > 0 else "right")
        resistor.body()
        pair.stub("source", (x, 300), (x + outward, 300))
        pair.body()
    pair_p.connect("gate", (180, 350))
    sheet.pin((180, 350), "inp", "left")
    pair_n.connect("gate", (920, 350))
    sheet.pin((920, 350), "inn", "right")
    pair_p.connect("drain", (320, 480), (1000, 480))
    pair_n.connect("drain", (780, 440), (1000, 440))
    sheet.pin((1000, 440), "vintp", "right")
    sheet.pin((1000, 480), "vintn", "right")
    for index, name in enumerate(("vdd", "vss", "tail")):
        sheet.pin((60, 40 * index), name, "left")


def draw_loads(sheet):
    diode = sheet.place("MLD", 200, 300)
    loads = [sheet.place(group, 500 + 300 * index, 300) for index, group in enumerate(("MLP", "MCP", "MCN", "MLN"))]
    sheet.wire("vbl", (100, 150), (160, 150), (460, 150), (1360, 150))
    sheet.wire("cmfb", (100, 120), (760, 120), (1060, 120))
    sheet.pin((100, 150), "vbl", "left")
    sheet.pin((100, 120), "cmfb", "left")
    for device, rail in ((diode, 150), (loads[0], 150), (loads[1], 120), (loads[2], 120), (loads[3], 150)):
        x = device.point("gate")[0]
        device.connect("gate", (x - 20, device.y), (x - 20, rail))
        device.stub("drain", (x + 40, 250), (x + 60, 250))
        device.stub("source", (x + 40, 350), (x + 60, 350))
        device.body()
    for index, name in enumerate(("vintp", "vintn", "vss")):
        sheet.pin((100, 420 + 40 * index), name, "left")


def draw_reference(sheet):
    reference = sheet.place("MREF", 300, 200)
    reference.connect("source", (320, 100), (100, 100))
    reference.connect("drain", (320, 300))
    reference.connect("gate", (260, 200), (260, 300))
    reference.body()
    sheet.wire("vss", (100, 300), (260, 300), (320, 300))
    sheet.pin((100, 100), "vref", "left")
    sheet.pin((100, 300), "vss", "left")


def draw_cmfb(sheet):
    y = 250
    sense_p, reference_p = sheet.place("MA1", 300, y), sheet.place("MA2", 700, y, flip=True)
    reference_n, sense_n = sheet.place("MB2", 1000, y), sheet.place("MB1", 1400, y, flip=True)
    diode = sheet.place("MZ", 1650, y)
    hold_p, hold_n = sheet.place("MKP", 300, 450), sheet.place("MKN", 1400, 450, flip=True)
    for sense in (sense_p, sense_n):
        sense.connect("drain", (sense.point("drain")[0], 0))
    for reference in (reference_p, reference_n):
        reference.connect("drain", (reference.point("drain")[0], 100))
    sheet.wire("cmfb", (680, 100), (1020, 100), (1600, 100), (1800, 100))
    sheet.pin((1800, 100), "cmfb", "right")
    for left, right, tail, middle in ((sense_p, reference_p, "cmtailp", 500), (reference_n, sense_n, "cmtailn", 1200)):
        left.connect("source", (left.point("source")[0], 310))
        right.connect("source", (right.point("source")[0], 310))
        sheet.wire(tail, (left.point("source")[0], 310), (middle, 310), (right.point("source")[0], 310))
        sheet.wire(tail, (middle, 310), (middle, 370))
        sheet.pin((middle, 370), tail, "right")
    for device in (sense_p, reference_p, reference_n, sense_n, diode):
        device.body()
    reference_p.connect("gate", (850, y))
    reference_n.connect("gate", (850, y))
    sheet.wire("vref", (850, y), (850, 390))
    sheet.pin((850, 390), "vref", "right")
    sense_p.connect("gate", (200, y), (100, y))
    sheet.pin((100, y), "vintp", "left")
    sense_n.connect("gate", (1460, y), (1500, y))
    sheet.pin((1500, y), "vintn", "right")
    hold_p.connect("gate", (200, 450), (200, y))
    hold_n.connect("gate", (1460, 450), (1460, y))
    for hold in (hold_p, hold_n):
        x = hold.point("drain")[0]
        hold.connect("drain", hold.point("body"))
        hold.connect("body", hold.point("source"))
        hold.connect("source", (x, 560))
    diode.connect("gate", (1600, y), (1600, 100))
    diode.stub("drain", (1670, 200), (1690, 200))
    diode.stub("source", (1670, 300), (1690, 300))
    sheet.wire("vdd", (100, 0), (1380, 0))
    sheet.pin((100, 0), "vdd", "left")
    sheet.wire("vss", (100, 560), (1380, 560))
    sheet.pin((100, 560), "vss", "left")


def draw_capacitor(sheet):
    top, bottom, rail = 100, 300, 380
    forward = sheet.place("Ca", 300, 200)
    backward = sheet.place("Cb", 600, 200, mirror=True)
    dummy = sheet.place("Cdummy", 900, 200)
    forward.connect("top", (300, top))
    forward.connect("bottom", (300, bottom))
    backward.connect("bottom", (600, top))
    backward.connect("top", (600, bottom))
    sheet.wire("vintp", (100, top), (300, top), (600, top))
    sheet.wire("vintn", (100, bottom), (300, bottom), (600, bottom))
    # the dummies' top plates loop round clear of the symbol's text to vss
    dummy.connect("top", (900, 130), (1040, 130), (1040, rail))
    dummy.connect("bottom", (900, rail))
    sheet.wire("vss", (100, rail), (900, rail), (1040, rail))
    sheet.pin((100, top), "vintp", "left")
    sheet.pin((100, bottom), "vintn", "left")
    sheet.pin((100, rail), "vss", "left")


def draw_top(sheet, cells):
    bias = sheet.block(cells["bias"], "bias", 300, 800, PINS["bias"])
    stage = sheet.block(cells["input"], "input", 700, 300, PINS["input"])
    loads = sheet.block(cells["loads"], "loads", 1100, 520, PINS["loads"])
    cmfb = sheet.block(cells["cmfb"], "cmfb", 1600, 520, PINS["cmfb"])
    reference = sheet.block(cells["reference"], "reference", 2000, 520, PINS["reference"])
    capacitor = sheet.block(cells["capacitor"], "capacitor", 2350, 520, PINS["capacitor"])
    top, bottom, right = 0, 1040, 2600

    for name in ("inp", "inn"):
        sheet.wire(name, (100, stage[name][1]), stage[name])
        sheet.pin((100, stage[name][1]), name, "left")
    sheet.wire("ibias", (100, bias["ibias"][1]), bias["ibias"])
    sheet.pin((100, bias["ibias"][1]), "ibias", "left")
    for name in ("vintp", "vintn"):
        line = stage[name][1]
        taps = [block[name][0] for block in (loads, cmfb, capacitor)]
        sheet.wire(name, stage[name], *[(x, line) for x in taps], (right, line))
        for block in (loads, cmfb, capacitor):
            sheet.wire(name, (block[name][0], line), block[name])
        sheet.pin((right, line), name, "right")

    # bias currents run on tracks below the blocks, each ending at its last user
    users = {"tail": [stage], "vbl": [loads], "cmfb": [loads, cmfb], "cmtailp": [cmfb], "cmtailn": [cmfb],
             "vref": [cmfb, reference]}
    for net, blocks in users.items():
        track = bias[net][1]
        taps = sorted(block[net][0] for block in blocks)
        sheet.wire(net, bias[net], *[(x, track) for x in taps])
        for block in blocks:
            sheet.wire(net, (block[net][0], track), block[net])
        sheet.name((taps[0], track), net)

    for block in (bias, stage, cmfb):
        sheet.wire("vdd", block["vdd"], (block["vdd"][0], top))
    for block in (bias, stage, loads, cmfb, reference, capacitor):
        sheet.wire("vss", block["vss"], (block["vss"][0], bottom))
    sheet.wire("vdd", (100, top), (cmfb["vdd"][0], top))
    sheet.wire("vss", (100, bottom), (capacitor["vss"][0], bottom))
    sheet.pin((100, top), "vdd", "left")
    sheet.pin((100, bottom), "vss", "left")


DRAW = {"bias": draw_bias, "input": draw_input, "loads": draw_loads, "reference": draw_reference, "cmfb": draw_cmfb,
        "capacitor": draw_capacitor}


def write(folder=ROOT / "xschem"):
    files = hierarchy(CELL, devices(INTEGRATOR), PORTS, block_of, PINS, DRAW, draw_top,
                      "python3 -m lavtrimcells.cells.integrator_devices")
    for name, text in files.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write(*(Path(argument) for argument in sys.argv[1:]))
