"""Wiring capacitance of nets, summed from the capacitors of an extracted netlist."""

import os
import re
import sys
from pathlib import Path

from .trim import MeasureError

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)

# nets of the comparator whose wiring the comparator study budgeted, and the pairs whose coupling it did
NETS = ("loadp", "loadn", "prep", "pren")
PAIRS = (("loadp", "loadn"), ("prep", "pren"))


def value(text, line):
    found = VALUE.match(text)
    if not found:
        raise MeasureError(f"capacitor value {text!r} is not a number: {line}")
    number = float(found.group(1)) * SCALES.get(found.group(2).lower(), 1.0)
    if number < 0:
        raise MeasureError(f"capacitor value {text!r} is negative: {line}")
    return number


def capacitors(text):
    """[(net, net, farads)] of every capacitor line; continuation lines are not expected here."""
    found = []
    for line in text.splitlines():
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasureError(f"capacitor line with fewer than two nets and a value: {line}")
        found.append((fields[1], fields[2], value(fields[3], line)))
    if not found:
        raise MeasureError("the netlist holds no capacitor, so it is not an extracted one")
    return found


def total(found, net):
    """Capacitance from net to every other net."""
    if not any(net in (first, second) for first, second, _ in found):
        raise MeasureError(f"no capacitor touches {net}")
    return sum(farads for first, second, farads in found if net in (first, second) and first != second)


def between(found, first, second):
    return sum(farads for a, b, farads in found if {a, b} == {first, second})


def figures(text, nets=NETS, pairs=PAIRS):
    found = capacitors(text)
    result = {f"wiring_{net}_ff": total(found, net) * 1e15 for net in nets}
    result.update({f"coupling_{first}_{second}_ff": between(found, first, second) * 1e15 for first, second in pairs})
    return result


def main(arguments=None, environment=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    environment = os.environ if environment is None else environment
    path = arguments[0] if arguments else environment.get("SIGNOFF_NETLIST")
    if not path:
        print("wiring: give an extracted netlist, or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        text = Path(path).read_text()
    except OSError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    try:
        result = figures(text)
    except MeasureError as error:
        print(f"wiring: {path}: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
