"""Devices of the preamplified hysteresis comparator, for its schematic and its layout."""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ..schematic import Device, schematic, symbol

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


def write(folder=ROOT / "xschem"):
    generator = "generated by python3 -m lavtrimcells.cells.comparator_devices"
    (folder / f"{CELL}.sch").write_text(schematic(devices(COMPARATOR), ports(COMPARATOR.bits), f"{CELL}, {generator}"))
    (folder / f"{CELL}.sym").write_text(symbol(ports(COMPARATOR.bits)))


if __name__ == "__main__":
    write(*(Path(argument) for argument in sys.argv[1:]))
