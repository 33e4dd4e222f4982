"""Devices of the bias block, for its schematic and its layout."""

import sys
from dataclasses import dataclass
from pathlib import Path

from ..schematic import Device, hierarchy
from .comparator_devices import Size
from .feedback_devices import stacked
from .integrator_devices import units

ROOT = Path(__file__).resolve().parents[2]
CELL = "asdm_bias"

PORTS = [("vdd", "inout"), ("vss", "inout"), ("ibias", "inout"), ("ibias_comparator", "out"),
         ("ibias_integrator", "out"), ("ibias_feedback", "out")]


@dataclass(frozen=True)
class Sizing:
    """The ibias diode is reference units in parallel and the leg one of them.

    The feedback output is a unit of the longer feedback length, so that it carries 0.96 of a unit.
    The outputs of 1 uA are single devices of the same width, a quarter of the unit's length.
    """

    unit: Size
    reference: int
    feedback: Size
    output: Size


def devices(sizing):
    found = []
    found += units("MB", "n", "ibias", "ibias", "vss", sizing.unit, sizing.reference)
    found += units("ML", "n", "pbias", "ibias", "vss", sizing.unit, 1)
    found += units("MPD", "p", "pbias", "pbias", "vdd", sizing.unit, 1)
    found += units("MPF", "p", "ibias_feedback", "pbias", "vdd", sizing.feedback, 1)
    found += [Device("MPC", "p", "ibias_comparator", "pbias", "vdd", "vdd", sizing.output.width, sizing.output.length),
              Device("MPI", "p", "ibias_integrator", "pbias", "vdd", "vdd", sizing.output.width, sizing.output.length)]
    return found


# A 1 uA output drawn as four units would cost twelve devices. At one width, the kit's models give
# a single device of L = 15 um 0.99 to 1.00 of four units' current at every corner, while a ratio of
# widths misses by 7 to 16% because of the narrow-width effect.
BIAS = Sizing(
    unit=Size(2.0, 19.2, series=4),
    reference=4,
    feedback=Size(2.0, 20.05, series=4),
    output=Size(2.0, 19.9),
)


# schematic sheets: one for each block, joined by wires on the top sheet

BLOCKS = {
    "sink": ("MB", "ML"),
    "sources": ("MPD", "MPF", "MPC", "MPI"),
}
PINS = {
    "sink": {"left": ["ibias"], "right": ["pbias"], "bottom": ["vss"]},
    "sources": {"top": ["vdd"], "left": ["pbias"], "right": ["ibias_comparator", "ibias_integrator", "ibias_feedback"]},
}


def block_of(group):
    for block, members in BLOCKS.items():
        if group in members:
            return block
    raise ValueError(f"{group} belongs to no block of the bias block's schematic")


def draw_sink(sheet):
    diode = sheet.place("MB", 300, 300, flip=True)
    leg = sheet.place("ML", 560, 300)
    sheet.pin((100, 200), "ibias", "left")
    stacked(sheet, diode, 200, "ibias", 100)
    stacked(sheet, leg, 200, "ibias", 320)
    sheet.pin((800, 100), "pbias", "right")
    sheet.pin((100, 500), "vss", "left")


def draw_sources(sheet):
    top, line = 0, 180
    diode = sheet.place("MPD", 300, 300, flip=True)
    feedback = sheet.place("MPF", 560, 300)
    sheet.pin((100, line), "pbias", "left")
    stacked(sheet, diode, line, "pbias", 100)
    stacked(sheet, feedback, line, "pbias", 320)

    # the 1 uA outputs are single devices, wired to their pins
    start = 540
    for index, (group, net) in enumerate((("MPC", "ibias_comparator"), ("MPI", "ibias_integrator"))):
        x = 800 + 240 * index
        device = sheet.place(group, x, 300)
        device.connect("source", (x + 20, top))
        device.connect("gate", (x - 40, 300), (x - 40, line))
        sheet.wire("pbias", (start, line), (x - 40, line))
        start = x - 40
        device.connect("drain", (x + 20, 420 + 40 * index), (1300, 420 + 40 * index))
        sheet.pin((1300, 420 + 40 * index), net, "right")
        device.body()
    sheet.pin((1300, 540), "ibias_feedback", "right")
    sheet.wire("vdd", (100, top), (1060, top))
    sheet.pin((100, top), "vdd", "left")


def draw_top(sheet, cells):
    sink = sheet.block(cells["sink"], "sink", 400, 500, PINS["sink"])
    sources = sheet.block(cells["sources"], "sources", 900, 250, PINS["sources"])
    top, bottom, right = 0, 700, 1300

    sheet.wire("ibias", (100, sink["ibias"][1]), sink["ibias"])
    sheet.pin((100, sink["ibias"][1]), "ibias", "left")
    middle = (650, sink["pbias"][1])
    sheet.wire("pbias", sink["pbias"], middle, (650, sources["pbias"][1]), sources["pbias"])
    sheet.name(middle, "pbias")
    for name in ("ibias_comparator", "ibias_integrator", "ibias_feedback"):
        sheet.wire(name, sources[name], (right, sources[name][1]))
        sheet.pin((right, sources[name][1]), name, "right")
    sheet.wire("vdd", sources["vdd"], (sources["vdd"][0], top))
    sheet.wire("vdd", (100, top), (sources["vdd"][0], top))
    sheet.pin((100, top), "vdd", "left")
    sheet.wire("vss", sink["vss"], (sink["vss"][0], bottom))
    sheet.wire("vss", (100, bottom), (sink["vss"][0], bottom))
    sheet.pin((100, bottom), "vss", "left")


DRAW = {"sink": draw_sink, "sources": draw_sources}


def write(folder=ROOT / "xschem"):
    files = hierarchy(CELL, devices(BIAS), PORTS, block_of, PINS, DRAW, draw_top,
                      "python3 -m lavtrimcells.cells.bias_devices")
    for name, text in files.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write(*(Path(argument) for argument in sys.argv[1:]))
