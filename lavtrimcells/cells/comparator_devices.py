"""Devices of the preamplified hysteresis comparator, for its schematic and its layout."""

import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ..schematic import Device, hierarchy

ROOT = Path(__file__).resolve().parents[2]


@dataclass(frozen=True)
class Size:
    """W is the total over the fingers; a finger of series > 1 is that many devices in a stack."""

    width: float
    length: float
    fingers: int = 1
    series: int = 1


@dataclass(frozen=True)
class Ladder:
    """A trim group of equal fingers in levels from the load node to vdd; levels[i] fingers sit in parallel at level i."""

    width: float
    length: float
    levels: tuple

    def __post_init__(self):
        if not self.levels or any(count < 1 for count in self.levels):
            raise ValueError(f"a ladder needs one finger or more at every level, not {self.levels}")

    @property
    def fingers(self):
        return sum(self.levels)


@dataclass(frozen=True)
class Preamp:
    tail: float
    pair: Size
    load: Size
    tail_fingers: int = None


@dataclass(frozen=True)
class Sizing:
    tail: float
    pair: Size
    diode: Size
    cross: Size
    trim: tuple
    preamp: Preamp = None
    tail_fingers: int = None
    stage_fingers: int = 2

    @property
    def bits(self):
        return len(self.trim)


def ports(bits):
    return [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("ibias", "inout"),
            (f"trim[{bits - 1}:0]", "in"), ("outp", "out"), ("outn", "out")]


def mirror_leg(name, drain, current, fingers=None):
    """An nmos leg of the ibias mirror: MB is two 1/2 um fingers at 1 uA, so a leg is 2 um of width a uA.

    With fingers given, the width is split over that many wider fingers.
    """
    return Device(name, "n", drain, "ibias", "vss", "vss", 2.0 * current, 2.0, fingers or 2 * current)


def sized(name, kind, drain, gate, source, body, size):
    return Device(name, kind, drain, gate, source, body, size.width, size.length, size.fingers)


def stack(name, node, gate, size, middle):
    """A trim group whose fingers are stacks of size.series devices from node to vdd."""
    if size.series == 1:
        return [sized(name, "p", node, gate, "vdd", "vdd", size)]
    if size.fingers != 1:
        raise ValueError(f"{name}: a stacked trim group has one finger")
    nodes = [node] + [f"{middle}_{index}" for index in range(1, size.series)] + ["vdd"]
    return [Device(f"{name}_s{index}", "p", nodes[index], gate, nodes[index + 1], "vdd", size.width, size.length, shared=True)
            for index in range(size.series)]


def ladder(name, node, gate, group, middle):
    """The fingers of a ladder, named by level and place; the node between levels i and i + 1 is middle_(i + 1)."""
    nodes = [node] + [f"{middle}_{index}" for index in range(1, len(group.levels))] + ["vdd"]
    devices = []
    for level, count in enumerate(group.levels):
        for place in range(count):
            suffix = f"_s{level}" if count == 1 else f"_s{level}_{place}"
            if len(group.levels) == 1:
                suffix = "" if count == 1 else f"_{place}"
            devices.append(Device(f"{name}{suffix}", "p", nodes[level], gate, nodes[level + 1], "vdd", group.width,
                                  group.length, shared=len(group.levels) > 1 or count > 1))
    return devices


def trim_group(bit, size):
    """Bit k adds the fingers of its group to the cross-coupled load of each side.

    A set bit turns the pass switch on through the inverter, which joins the group's gates
    to the opposite load node; a clear bit holds the gates at vdd.
    """
    pin, inverse = f"trim[{bit}]", f"trimb{bit}"
    devices = []
    for side, node, opposite in (("P", "loadp", "loadn"), ("N", "loadn", "loadp")):
        gate = f"gate{side.lower()}{bit}"
        if isinstance(size, Ladder):
            devices += ladder(f"MF{side}{bit}", node, gate, size, f"stack{side.lower()}{bit}")
        else:
            devices += stack(f"MF{side}{bit}", node, gate, size, f"stack{side.lower()}{bit}")
        devices += [
            Device(f"MS{side}{bit}", "p", gate, inverse, opposite, "vdd", 0.5, 0.5),
            Device(f"MR{side}{bit}", "p", gate, pin, "vdd", "vdd", 0.5, 0.5),
        ]
    devices += [Device(f"MIP{bit}", "p", inverse, pin, "vdd", "vdd", 1.0, 0.5),
                Device(f"MIN{bit}", "n", inverse, pin, "vss", "vss", 0.5, 0.5)]
    return devices


def output_stage(fingers=2):
    return [
        Device("M5", "p", "mirror", "loadp", "vdd", "vdd", 2.0, 0.5, fingers),
        Device("M6", "p", "sense", "loadn", "vdd", "vdd", 2.0, 0.5, fingers),
        Device("M7", "n", "mirror", "mirror", "vss", "vss", 1.0, 2.0, fingers),
        Device("M8", "n", "sense", "mirror", "vss", "vss", 1.0, 2.0, fingers),
        Device("MPA", "p", "buffer", "sense", "vdd", "vdd", 1.0, 0.5),
        Device("MNA", "n", "buffer", "sense", "vss", "vss", 0.5, 0.5),
        Device("MPB", "p", "outn", "buffer", "vdd", "vdd", 1.0, 0.5),
        Device("MNB", "n", "outn", "buffer", "vss", "vss", 0.5, 0.5),
        Device("MPC", "p", "outpb", "buffer", "vdd", "vdd", 1.0, 0.5),
        Device("MNC", "n", "outpb", "buffer", "vss", "vss", 0.5, 0.5),
        Device("MPD", "p", "outp", "outpb", "vdd", "vdd", 1.0, 0.5),
        Device("MND", "n", "outp", "outpb", "vss", "vss", 0.5, 0.5),
    ]


def devices(sizing):
    """The comparator: optional preamplifier, cross-coupled stage with its trim groups, output stage."""
    found = [Device("MB", "n", "ibias", "ibias", "vss", "vss", 2.0, 2.0, 2), mirror_leg("MT", "tail", sizing.tail, sizing.tail_fingers)]
    if sizing.preamp is None:
        positive, negative = "inp", "inn"
    else:
        # the drain of the inn device rises with inp, so it drives the side of inp
        positive, negative = "prep", "pren"
        pre = sizing.preamp
        found += [
            mirror_leg("MTA", "pretail", pre.tail, pre.tail_fingers),
            sized("MA1", "n", "pren", "inp", "pretail", "vss", pre.pair),
            sized("MA2", "n", "prep", "inn", "pretail", "vss", pre.pair),
            sized("MAL1", "n", "vdd", "vdd", "pren", "vss", pre.load),
            sized("MAL2", "n", "vdd", "vdd", "prep", "vss", pre.load),
        ]
    found += [
        sized("M1", "n", "loadp", positive, "tail", "vss", sizing.pair),
        sized("M2", "n", "loadn", negative, "tail", "vss", sizing.pair),
        sized("MD1", "p", "loadp", "loadp", "vdd", "vdd", sizing.diode),
        sized("MD2", "p", "loadn", "loadn", "vdd", "vdd", sizing.diode),
        sized("MC1", "p", "loadp", "loadn", "vdd", "vdd", sizing.cross),
        sized("MC2", "p", "loadn", "loadp", "vdd", "vdd", sizing.cross),
    ]
    for bit, size in enumerate(sizing.trim):
        found += trim_group(bit, size)
    return [finger for device in found + output_stage(sizing.stage_fingers) for finger in split(device)]


def split(device):
    """A device of several fingers as that many one-finger devices.

    The extracted layout holds one device for each finger, and the kit's ss and ff models give
    a multi-finger device more current per finger than a single finger (8.6% at nf = 8, L = 0.5 um,
    ss, 125 C), which would bend the trim weights of the schematic away from the layout's.
    """
    if device.fingers == 1:
        return [device]
    width = round(device.width / device.fingers, 6)
    return [replace(device, name=f"{device.name}_{index}", width=width, fingers=1, shared=True) for index in range(device.fingers)]


def units(width, length, bits):
    """Trim sizes of binary weight: bit k is 2**k equal fingers, so that the weights hold whatever the width effects."""
    return tuple(Size(round(width * 2 ** bit, 4), length, 2 ** bit) for bit in range(bits))


def ladders(width, length, top):
    """Trim groups of one finger size: bits 0 to 2 as ladders of a fifth, a third and about half a
    finger's current, then 1, 2, 4 and 8 fingers, and top fingers for bit 7."""
    levels = ((1,) * 5, (1,) * 3, (2, 1), (1,), (2,), (4,), (8,), (top,))
    return tuple(Ladder(width, length, level) for level in levels)


# Every finger of the loads and the trim has one size, because at the loads' current density the
# kit's models give a 1.8 um finger 0.29 to 0.61 times the current per um of a 0.45 um finger, and
# that share moves with the corner; bits of different finger width would not keep their weight
# ratios. The ladders stand in for fractions of a finger, and bit 7 holds 20 fingers, not 16,
# because h bends over at the top codes. The wide tail fingers carry about 10% more current per um
# than MB's at tt, so the tail is drawn at 24.5 and 3.5 uA of MB's density.
FINGER = Size(1.6, 0.5)
COMPARATOR = Sizing(
    tail=24.5,
    tail_fingers=4,
    pair=Size(5.0, 0.5, 2),
    diode=Size(6 * FINGER.width, FINGER.length, 6),
    cross=Size(7 * FINGER.width, FINGER.length, 7),
    trim=ladders(FINGER.width, FINGER.length, 20),
    preamp=Preamp(tail=3.5, pair=Size(8.0, 1.0, 2), load=Size(0.5, 3.5, 1), tail_fingers=1),
    stage_fingers=1,
)
CELL = "asdm_comparator"


# schematic sheets: one for each block, joined by wires on the top sheet

BLOCKS = {
    "bias": ("MB", "MT", "MTA"),
    "preamplifier": ("MA1", "MA2", "MAL1", "MAL2"),
    "cross": ("M1", "M2", "MD1", "MD2", "MC1", "MC2"),
    "output": ("M5", "M6", "M7", "M8", "MPA", "MNA", "MPB", "MNB", "MPC", "MNC", "MPD", "MND"),
}
TRIM = re.compile(r"M[FSRI][PN]\d+")
PINS = {
    "bias": {"left": ["ibias"], "right": ["pretail", "tail"], "bottom": ["vss"]},
    "preamplifier": {"top": ["vdd"], "left": ["inp", "inn", "pretail"], "right": ["prep", "pren"], "bottom": ["vss"]},
    "cross": {"top": ["vdd"], "left": ["prep", "pren", "tail"], "right": ["loadp", "loadn"], "bottom": ["vss"]},
    "trim": {"top": ["vdd", "loadp", "loadn"], "left": ["trim[7:0]"], "bottom": ["vss"]},
    "output": {"top": ["vdd"], "left": ["loadp", "loadn"], "right": ["outp", "outn"], "bottom": ["vss"]},
}
TOP, BOTTOM, MIDDLE = 0, 360, 180
SLICE, ROW, PER_ROW = 1200, 520, 4


def block_of(group):
    for block, members in BLOCKS.items():
        if group in members:
            return block
    if TRIM.fullmatch(group):
        return "trim"
    raise ValueError(f"{group} belongs to no block of the comparator's schematic")


def rails(sheet, left, right, ground=True):
    sheet.wire("vdd", (left, TOP), (right, TOP))
    sheet.pin((left, TOP), "vdd", "left")
    if ground:
        sheet.wire("vss", (left, BOTTOM), (right, BOTTOM))
        sheet.pin((left, BOTTOM), "vss", "left")


def draw_bias(sheet):
    mirror = sheet.place("MB", 240, 200, flip=True)
    tail = sheet.place("MT", 440, 200)
    pretail = sheet.place("MTA", 640, 200)
    for device in (mirror, tail, pretail):
        device.connect("source", (device.point("source")[0], BOTTOM))
        device.body()
    sheet.wire("ibias", (100, 120), (220, 120), (280, 120), (280, 200), (400, 200))
    mirror.connect("drain", (220, 120))
    mirror.connect("gate", (280, 200))
    tail.connect("gate", (400, 200))
    sheet.wire("ibias", (400, 200), (400, 270), (600, 270), (600, 200))
    pretail.connect("gate", (600, 200))
    sheet.pin((100, 120), "ibias", "left")
    tail.connect("drain", (460, 60), (780, 60))
    pretail.connect("drain", (660, 100), (780, 100))
    sheet.pin((780, 60), "tail", "right")
    sheet.pin((780, 100), "pretail", "right")
    sheet.wire("vss", (100, BOTTOM), (660, BOTTOM))
    sheet.pin((100, BOTTOM), "vss", "left")


def draw_preamplifier(sheet):
    load_p, pair_p = sheet.place("MAL1", 200, 100), sheet.place("MA1", 200, 260)
    load_n, pair_n = sheet.place("MAL2", 640, 100, flip=True), sheet.place("MA2", 640, 260, flip=True)
    for load, pair, outward in ((load_p, pair_p, -30), (load_n, pair_n, 30)):
        x = load.point("source")[0]
        gate = load.point("gate")[0] + outward
        load.connect("drain", (x, TOP))
        load.connect("gate", (gate, 100), (gate, TOP))
        load.connect("source", (x, MIDDLE))
        pair.connect("drain", (x, MIDDLE))
        pair.connect("source", (x, 320))
        load.body()
        pair.body()
    sheet.wire("pren", (220, MIDDLE), (280, MIDDLE))
    sheet.pin((280, MIDDLE), "pren", "right")
    sheet.wire("prep", (620, MIDDLE), (560, MIDDLE))
    sheet.pin((560, MIDDLE), "prep", "left")
    pair_p.connect("gate", (100, 260))
    sheet.pin((100, 260), "inp", "left")
    pair_n.connect("gate", (740, 260))
    sheet.pin((740, 260), "inn", "right")
    sheet.wire("pretail", (620, 320), (220, 320), (100, 320))
    sheet.pin((100, 320), "pretail", "left")
    rails(sheet, 60, 690, ground=False)
    sheet.pin((60, 400), "vss", "left")


def draw_cross(sheet):
    diode_p, cross_p = sheet.place("MD1", 240, 100, flip=True), sheet.place("MC1", 440, 100, flip=True)
    cross_n, diode_n = sheet.place("MC2", 780, 100), sheet.place("MD2", 980, 100)
    pair_p, pair_n = sheet.place("M1", 400, 260), sheet.place("M2", 820, 260, flip=True)
    for device in (diode_p, cross_p, cross_n, diode_n):
        device.connect("source", (device.point("source")[0], TOP))
        device.body()
    diode_p.connect("drain", (220, MIDDLE))
    diode_p.connect("gate", (280, 100), (280, MIDDLE))
    diode_n.connect("drain", (1000, MIDDLE))
    diode_n.connect("gate", (940, 100), (940, MIDDLE))
    sheet.wire("loadp", (140, MIDDLE), (220, MIDDLE), (280, MIDDLE), (420, MIDDLE))
    sheet.wire("loadn", (800, MIDDLE), (940, MIDDLE), (1000, MIDDLE), (1080, MIDDLE))
    cross_p.connect("drain", (420, 160), (420, MIDDLE))
    cross_n.connect("drain", (800, 150), (800, MIDDLE))
    cross_p.connect("gate", (560, 100), (560, 150), (800, 150))
    cross_n.connect("gate", (660, 100), (660, 160), (420, 160))
    pair_p.connect("drain", (420, MIDDLE))
    pair_n.connect("drain", (800, MIDDLE))
    for pair in (pair_p, pair_n):
        pair.connect("source", (pair.point("source")[0], 320))
        pair.body()
    sheet.wire("tail", (420, 320), (610, 320), (800, 320))
    sheet.wire("tail", (610, 320), (610, 380))
    sheet.pin((610, 380), "tail", "right")
    pair_p.connect("gate", (300, 260))
    sheet.pin((300, 260), "prep", "left")
    pair_n.connect("gate", (920, 260))
    sheet.pin((920, 260), "pren", "right")
    sheet.pin((140, MIDDLE), "loadp", "left")
    sheet.pin((1080, MIDDLE), "loadn", "right")
    rails(sheet, 60, 1000, ground=False)
    sheet.pin((60, 400), "vss", "left")


def trim_bit(sheet, bit, x, y):
    """Bit bit of the trim bank with its corner at (x, y): inverter, then reset and pass switch and finger group of each side."""
    inverter, ground = sheet.place(f"MIP{bit}", x + 100, y + 100), sheet.place(f"MIN{bit}", x + 100, y + 260)
    inverter.connect("source", (x + 120, y))
    ground.connect("source", (x + 120, y + 420))
    for device in (inverter, ground):
        device.connect("drain", (x + 120, y + MIDDLE))
        device.connect("gate", (x + 80, y + MIDDLE))
        device.body()
    left, right = x + 300, x + 760
    sheet.wire(f"trim[{bit}]", (x + 40, y + MIDDLE), (x + 80, y + MIDDLE))
    sheet.label((x + 40, y + MIDDLE), f"trim[{bit}]", "left")
    sheet.wire(f"trim[{bit}]", (x + 80, y + 100), (x + 80, y + 40), (left - 40, y + 40), (right - 40, y + 40))
    sheet.wire(f"trimb{bit}", (x + 120, y + MIDDLE), (left - 60, y + MIDDLE), (left - 60, y + 260), (left - 20, y + 260))
    sheet.wire(f"trimb{bit}", (left - 60, y + 260), (left - 60, y + 310), (right - 60, y + 310), (right - 60, y + 260),
               (right - 20, y + 260))

    for side, column, drain_line, pass_line in (("P", left, y + 340, y + 370), ("N", right, y + 370, y + 340)):
        reset = sheet.place(f"MR{side}{bit}", column, y + 100)
        switch = sheet.place(f"MS{side}{bit}", column, y + 260, mirror=True)
        fingers = sheet.place(f"MF{side}{bit}", column + 200, y + 200)
        reset.connect("source", (column + 20, y))
        reset.connect("gate", (column - 40, y + 100), (column - 40, y + 40))
        reset.connect("drain", (column + 20, y + MIDDLE))
        switch.connect("drain", (column + 20, y + MIDDLE))
        switch.connect("source", (column + 20, pass_line))
        sheet.wire(None, (column + 20, y + MIDDLE), (column + 160, y + MIDDLE), (column + 160, y + 200))
        fingers.connect("gate", (column + 160, y + 200))
        # a stacked group holds its inner nodes in bus labels, so its ends join by name
        if fingers.net("source") is None:
            fingers.stub("source", (column + 220, y + 150), (column + 240, y + 150))
        else:
            fingers.connect("source", (column + 220, y))
        if fingers.net("drain") is None:
            fingers.stub("drain", (column + 220, y + 250), (column + 240, y + 250))
        else:
            fingers.connect("drain", (column + 220, drain_line))
        for device in (reset, switch, fingers):
            device.body()


def draw_trim(sheet):
    count = sum(1 for group in sheet.groups if group.startswith("MIP"))
    for bit in range(count):
        row, place = divmod(bit, PER_ROW)
        trim_bit(sheet, bit, place * SLICE, row * ROW)
    for row in range((count + PER_ROW - 1) // PER_ROW):
        y = row * ROW
        last = (min(PER_ROW, count - row * PER_ROW) - 1) * SLICE
        # each line ends on its last tap, as an end on a wire of another net would join the two
        for net, line, right in (("vdd", y, 980), ("loadp", y + 340, 780), ("loadn", y + 370, 980), ("vss", y + 420, 120)):
            sheet.wire(net, (-40, line), (last + right, line))
            if row == 0:
                sheet.pin((-40, line), net, "left")
            else:
                sheet.label((-40, line), net, "left")
    sheet.pin((-40, -80), f"trim[{count - 1}:0]", "left")


def inverter(sheet, pull_up, pull_down, x):
    up, down = sheet.place(pull_up, x, 100), sheet.place(pull_down, x, 260)
    for device, rail in ((up, TOP), (down, BOTTOM)):
        device.connect("source", (x + 20, rail))
        device.connect("drain", (x + 20, MIDDLE))
        device.connect("gate", (x - 20, MIDDLE))
        device.body()
    return (x - 20, MIDDLE), (x + 20, MIDDLE)


def draw_output(sheet):
    m5, m7 = sheet.place("M5", 200, 100), sheet.place("M7", 240, 260, flip=True)
    m6, m8 = sheet.place("M6", 440, 100), sheet.place("M8", 440, 260)
    for device, rail in ((m5, TOP), (m6, TOP), (m7, BOTTOM), (m8, BOTTOM)):
        device.connect("source", (device.point("source")[0], rail))
        device.body()
    m5.connect("drain", (220, MIDDLE))
    m7.connect("drain", (220, MIDDLE))
    sheet.wire("mirror", (220, MIDDLE), (290, MIDDLE), (290, 260))
    m7.connect("gate", (290, 260))
    m8.connect("gate", (290, 260))
    m6.connect("drain", (460, MIDDLE))
    m8.connect("drain", (460, MIDDLE))
    m5.connect("gate", (100, 100))
    sheet.pin((100, 100), "loadp", "left")
    m6.connect("gate", (380, 100), (380, 40), (100, 40))
    sheet.pin((100, 40), "loadn", "left")

    a_in, a_out = inverter(sheet, "MPA", "MNA", 640)
    sheet.wire("sense", (460, MIDDLE), a_in)
    b_in, b_out = inverter(sheet, "MPB", "MNB", 840)
    sheet.wire("buffer", a_out, (780, MIDDLE), b_in)
    sheet.wire("outn", b_out, (920, MIDDLE))
    sheet.pin((920, MIDDLE), "outn", "right")
    c_in, c_out = inverter(sheet, "MPC", "MNC", 1140)
    sheet.wire("buffer", (780, MIDDLE), (780, 320), (1080, 320), (1080, MIDDLE), c_in)
    d_in, d_out = inverter(sheet, "MPD", "MND", 1340)
    sheet.wire("outpb", c_out, d_in)
    sheet.wire("outp", d_out, (1440, MIDDLE))
    sheet.pin((1440, MIDDLE), "outp", "right")
    rails(sheet, 60, 1360)


def draw_top(sheet, cells):
    preamplifier = sheet.block(cells["preamplifier"], "preamplifier", 500, 300, PINS["preamplifier"])
    cross = sheet.block(cells["cross"], "cross", 1000, 300, PINS["cross"])
    output = sheet.block(cells["output"], "output", 1700, 280, PINS["output"])
    bias = sheet.block(cells["bias"], "bias", 300, 650, PINS["bias"])
    trim = sheet.block(cells["trim"], "trim", 1350, 650, PINS["trim"])
    bottom = 900

    for name in ("inp", "inn"):
        sheet.wire(name, (100, preamplifier[name][1]), preamplifier[name])
        sheet.pin((100, preamplifier[name][1]), name, "left")
    sheet.wire("ibias", (100, bias["ibias"][1]), bias["ibias"])
    sheet.pin((100, bias["ibias"][1]), "ibias", "left")
    sheet.wire("trim[7:0]", (100, 800), (1190, 800), (1190, trim["trim[7:0]"][1]), trim["trim[7:0]"])
    sheet.pin((100, 800), "trim[7:0]", "left")

    sheet.wire("pretail", bias["pretail"], (440, bias["pretail"][1]), (440, 480), (340, 480),
               (340, preamplifier["pretail"][1]), preamplifier["pretail"])
    sheet.name((440, 480), "pretail")
    sheet.wire("tail", bias["tail"], (820, bias["tail"][1]), (820, cross["tail"][1]), cross["tail"])
    sheet.name((820, cross["tail"][1]), "tail")
    for name in ("prep", "pren"):
        middle = (760, preamplifier[name][1])
        sheet.wire(name, preamplifier[name], middle, cross[name])
        sheet.name(middle, name)
    for name in ("loadp", "loadn"):
        tap = (trim[name][0], cross[name][1])
        sheet.wire(name, cross[name], tap, output[name])
        sheet.wire(name, tap, trim[name])
        sheet.name(tap, name)
    for name in ("outp", "outn"):
        sheet.wire(name, output[name], (1960, output[name][1]))
        sheet.pin((1960, output[name][1]), name, "right")

    for block in (preamplifier, cross, output, trim):
        sheet.wire("vdd", block["vdd"], (block["vdd"][0], TOP))
    for block in (preamplifier, cross, output, trim, bias):
        sheet.wire("vss", block["vss"], (block["vss"][0], bottom))
    sheet.wire("vdd", (100, TOP), (output["vdd"][0], TOP))
    sheet.wire("vss", (100, bottom), (output["vss"][0], bottom))
    sheet.pin((100, TOP), "vdd", "left")
    sheet.pin((100, bottom), "vss", "left")


DRAW = {"bias": draw_bias, "preamplifier": draw_preamplifier, "cross": draw_cross, "trim": draw_trim,
        "output": draw_output}


def write(folder=ROOT / "xschem"):
    files = hierarchy(CELL, devices(COMPARATOR), ports(COMPARATOR.bits), block_of, PINS, DRAW, draw_top,
                      "python3 -m lavtrimcells.cells.comparator_devices")
    for name, text in files.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write(*(Path(argument) for argument in sys.argv[1:]))
