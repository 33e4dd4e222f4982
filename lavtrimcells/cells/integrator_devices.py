"""Devices of the Gm-C integrator, for its schematic and its layout."""

import sys
from dataclasses import dataclass
from pathlib import Path

from ..layout import mim
from ..schematic import Device, schematic, spice, symbol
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


def write(folder=ROOT / "xschem"):
    generator = "generated by python3 -m lavtrimcells.cells.integrator_devices"
    (folder / f"{CELL}.sch").write_text(schematic(devices(INTEGRATOR), PORTS, f"{CELL}, {generator}"))
    (folder / f"{CELL}.sym").write_text(symbol(PORTS))


if __name__ == "__main__":
    write(*(Path(argument) for argument in sys.argv[1:]))
