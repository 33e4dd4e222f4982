import argparse
import os
import sys

import klayout.db as kdb

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"not a GDS stream: {path}")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS {path}: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no cell in {path}")
    if len(tops) > 1:
        raise CheckError(f"{len(tops)} top cells in {path}, name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def ring_holes(taps):
    # minimum coherence keeps bars that meet only at a corner point apart, so
    # such a ring has no hole and counts as open
    holes = kdb.Region()
    for polygon in taps.merged(True, 0).each():
        for index in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return holes


def check(layout, cell):
    poly, diff, tap, nwell, nsdm, psdm = (
        flat(layout, cell, layer) for layer in (POLY, DIFF, TAP, NWELL, NSDM, PSDM))
    gates = (poly & diff).merged()

    # tap types
    holes = {
        "p+": ring_holes((tap & psdm) - nwell),
        "n+": ring_holes(tap & nsdm & nwell),
    }

    groups = [
        ("nfet", gates.outside(nwell), "p+", "n+"),
        ("pfet", gates.inside(nwell), "n+", "p+"),
    ]
    faults = []
    for kind, group, right, wrong in groups:
        for gate in group.not_inside(holes[right]).each():
            if kdb.Region(gate).inside(holes[wrong]).is_empty():
                reason = f"no closed {right} tap ring"
            else:
                reason = f"only a ring of the wrong type ({wrong} tap)"
            faults.append((kind, gate, reason))

    # half in nwell is neither kind
    for gate in gates.not_outside(nwell).not_inside(nwell).each():
        faults.append(("mos", gate, "gate straddles the nwell edge"))

    lines = []
    for kind, gate, reason in faults:
        centre = gate.bbox().to_dtype(layout.dbu).center()
        lines.append((centre.x, centre.y, f"unguarded {kind} gate at ({centre.x:.3f}, {centre.y:.3f}) um: {reason}"))
    return gates.count(), [line for _, _, line in sorted(lines)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lavtrimcells.checks.guardring",
        description="fail when a MOS gate is not enclosed by a closed tap ring of its type")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        count, faults = check(layout, cell)
    except CheckError as error:
        print(f"guardring: FAIL {error}")
        return 1

    for line in faults:
        print(line)
    if count == 0:
        print(f"guardring: FAIL no MOS gate in {cell.name}, nothing to judge")
        return 1
    if faults:
        print(f"guardring: FAIL {len(faults)} of {count} gates unguarded in {cell.name}")
        return 1
    print(f"guardring: PASS {count} gates guarded in {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
