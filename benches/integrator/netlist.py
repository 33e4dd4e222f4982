"""Transistors of a flat subcircuit, and the series chains that load a node towards a rail."""

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
TOKEN = re.compile(r"""\S+?='[^']*'|\S+?="[^"]*"|\S+""")
# relative tolerance when sizes are compared
TOLERANCE = 0.01


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    line: int

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Chain:
    """Devices in series from a node to the rail, top first, all on one gate net."""

    gate: str
    devices: tuple
    top: str

    @property
    def width(self):
        return self.devices[0].width

    @property
    def length(self):
        return sum(device.length for device in self.devices)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list
    start: int
    end: int
    transistors: list
    other: list


def number(text, where):
    found = NUMBER.match(text.strip("'\""))
    if not found:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first physical line."""
    found = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"line {number_}: a continuation with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number_, line.rstrip()))
    return found


def tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def transistor(words, number_):
    positional = [word for word in words if "=" not in word]
    if len(positional) < 6:
        return None
    model = positional[5]
    kind = "n" if "nfet" in model.lower() else "p" if "pfet" in model.lower() else None
    if kind is None:
        return None
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    where = f"line {number_} ({positional[0]})"
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: a transistor without {key.upper()}=")
    width, length = number(values["w"], where), number(values["l"], where)
    if width <= 0 or length <= 0:
        raise NetlistError(f"{where}: W and L must be positive")
    drain, gate, source, body = positional[1:5]
    return Transistor(positional[0], kind, drain, gate, source, body, model, width, length, number_)


def subcircuit(text, name):
    lines = logical_lines(text)
    start = None
    for index, (number_, line) in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if start is not None:
                raise NetlistError(f"the netlist defines {name} twice")
            start = index
    if start is None:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index][1].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {name} has no .ends")

    ports = [word for word in lines[start][1].split()[2:] if "=" not in word and word.lower() != "params:"]
    transistors, other = [], []
    for number_, line in lines[start + 1:end]:
        if not line.strip() or line.lstrip()[0] in "*$;":
            continue
        if line.lstrip()[0].lower() in "xm":
            words = tokens(line.strip())
            found = transistor(words, number_)
            if found:
                transistors.append(found)
            else:
                other.append([word for word in words[1:] if "=" not in word][:-1])
        elif line.lstrip()[0].lower() in "rld":
            other.append(line.split()[1:3])
        elif line.lstrip()[0].lower() == ".":
            raise NetlistError(f"line {number_}: {line.split()[0]} inside {name} is not handled")
    if not transistors:
        raise NetlistError(f"subcircuit {name} holds no transistor")
    return Subcircuit(lines[start][1].split()[1], ports, lines, start, end, transistors, other)


def read(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(str(error)) from None
    return subcircuit(text, name)


def chains(circuit, node, rail, kind="n"):
    """Every chain of kind from node to rail; other paths from node are left out.

    A node inside a chain joins exactly two channel terminals and nothing else but parasitic
    capacitors, and is no port. Drain and source may come in either order, as extraction gives them.
    """
    channel = defaultdict(list)
    for device in circuit.transistors:
        for terminal in device.channel:
            channel[terminal].append(device)
    used = defaultdict(int)
    for device in circuit.transistors:
        for terminal in (device.gate, device.body):
            used[terminal] += 1
    for nodes in circuit.other:
        for terminal in nodes:
            used[terminal] += 1
    ports = set(circuit.ports)

    def inner(net):
        return net not in ports and len(channel[net]) == 2 and not used[net]

    found = []
    for first in channel[node]:
        if first.kind != kind or first.gate == node or first.drain == first.source:
            continue
        devices, here, device = [first], node, first
        while True:
            here = device.source if device.drain == here else device.drain
            if here == rail:
                found.append(Chain(first.gate, tuple(devices), node))
                break
            if not inner(here):
                break
            device = next(other for other in channel[here] if other is not device)
            if device.kind != kind or device.gate != first.gate or device.width != first.width:
                break
            devices.append(device)
    return found


def close(value, target):
    return abs(value - target) <= TOLERANCE * abs(target)


def sized_loads(circuit, outputs, rail, width, length):
    """{output: [chains]} of the loads of total width and length on each output, with one gate net.

    Parallel chains of one gate and one length count as one load whose widths add, so that a
    load split into fingers is still found.
    """
    found, seen = {}, []
    for output in outputs:
        every = chains(circuit, output, rail)
        groups = defaultdict(list)
        for chain in every:
            groups[(chain.gate, round(chain.length, 6))].append(chain)
        matched = [group for (gate, total), group in groups.items()
                   if close(total, length) and close(sum(chain.width for chain in group), width)]
        seen.append(f"{output}: " + (", ".join(f"{chain.width:g}/{chain.length:g} on {chain.gate}"
                                                for chain in every) or "none"))
        if len(matched) != 1:
            raise NetlistError(f"{len(matched)} loads of W/L {width:g}/{length:g} from {output} to {rail}, "
                               f"not 1; chains found {'; '.join(seen)}")
        found[output] = matched[0]
    gates = {chain.gate for group in found.values() for chain in group}
    if len(gates) != 1:
        raise NetlistError(f"the loads of W/L {width:g}/{length:g} have the gates {' '.join(sorted(gates))}, not one net")
    return found
