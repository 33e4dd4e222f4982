"""Transistors of a subcircuit, its sub-blocks expanded, and the series chains that load a node towards a rail."""

import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lavtrimcells.schematic import NetlistError, logical_lines  # noqa: E402

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
TOKEN = re.compile(r"""\S+?='[^']*'|\S+?="[^"]*"|\S+""")
# relative tolerance when sizes are compared
TOLERANCE = 0.01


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

    def text(self):
        """The flat copy as a netlist of its own."""
        return "\n".join(line for _, line in self.lines[self.start:self.end + 1]) + "\n"


def number(text, where):
    found = NUMBER.match(text.strip("'\""))
    if not found:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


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


def definitions(lines):
    """{lower-case name: (start, end)} of every subcircuit, as indices into lines."""
    found, start = {}, None
    for index, (_, line) in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2:
            if start is not None:
                raise NetlistError(f"line {lines[index][0]}: .subckt inside {lines[start][1].split()[1]}")
            if words[1].lower() in found:
                raise NetlistError(f"the netlist defines {words[1]} twice")
            start = index
        elif words[0].lower().startswith(".ends") and start is not None:
            found[lines[start][1].split()[1].lower()] = (start, index)
            start = None
    if start is not None:
        raise NetlistError(f"subcircuit {lines[start][1].split()[1]} has no .ends")
    return found


def port_names(line):
    return [word for word in line.split()[2:] if "=" not in word and word.lower() != "params:"]


def flat_name(name):
    """The name of a device in a flat copy: xloads.XMLP[0] becomes Xxloads_XMLP_0, led by the device's own letter."""
    if "." not in name:
        return name
    return name.rsplit(".", 1)[1][0] + re.sub(r"[.\[\]:]+", "_", name).rstrip("_")


def subcircuit(text, name):
    """Subcircuit name with every subcircuit of the netlist that it holds expanded.

    A device inside an instance xblock is named xblock.device, and a net inside it xblock.net, as
    ngspice names them. lines holds a flat copy of the subcircuit, each line keyed by its place,
    in which an expanded device is named by flat_name; an extracted netlist is flat and keeps its
    lines as they are.
    """
    lines = logical_lines(text)
    found = definitions(lines)
    if name.lower() not in found:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    transistors, other, flat = [], [], []

    def rename(words, nodes, path, nets):
        """words with the first one named by path and the positional ones at places nodes renamed."""
        renamed, place = [], 0
        for word in words:
            if "=" not in word:
                if place == 0:
                    word = flat_name(path + word)
                elif place in nodes and word != "0":
                    word = nets.get(word, path + word)
                place += 1
            renamed.append(word)
        return renamed

    def expand(cell, nets, path, depth):
        if depth > 20:
            raise NetlistError(f"{cell} holds itself")
        start, end = found[cell.lower()]
        for number_, line in lines[start + 1:end]:
            if not line.strip() or line.lstrip()[0] in "*$;":
                flat.append((len(flat), line))
                continue
            first = line.lstrip()[0].lower()
            words = tokens(line.strip())
            positional = [word for word in words if "=" not in word]
            if first in "xm":
                inner = positional[-1].lower() if len(positional) >= 2 else ""
                if first == "x" and inner in found:
                    ports = port_names(lines[found[inner][0]][1])
                    nodes = [nets.get(node, path + node) for node in positional[1:-1]]
                    if len(nodes) != len(ports):
                        raise NetlistError(f"line {number_}: {len(nodes)} nodes for the {len(ports)} ports of {inner}")
                    expand(inner, dict(zip(ports, nodes)), f"{path}{positional[0]}.", depth + 1)
                    continue
                renamed = rename(words, range(1, len(positional) - 1), path, nets)
                device = transistor(renamed, number_)
                if device:
                    transistors.append(replace(device, name=path + positional[0], line=len(flat)))
                else:
                    other.append([word for word in renamed if "=" not in word][1:-1])
            elif first in "rlcdvi":
                renamed = rename(words, (1, 2), path, nets)
                if first != "c":
                    other.append([word for word in renamed if "=" not in word][1:3])
            elif first == "." or path:
                raise NetlistError(f"line {number_}: {line.split()[0]} inside {cell} is not handled")
            else:
                renamed = words
            flat.append((len(flat), " ".join(renamed) if path else line))

    start, end = found[name.lower()]
    ports = port_names(lines[start][1])
    flat.append((0, lines[start][1]))
    expand(name, {port: port for port in ports}, "", 0)
    flat.append((len(flat), lines[end][1]))
    if not transistors:
        raise NetlistError(f"subcircuit {name} holds no transistor")
    names = Counter(line.split()[0].lower() for _, line in flat[1:-1] if line.strip() and line.lstrip()[0] not in "*$;")
    twice = sorted(item for item, count in names.items() if count > 1)
    if twice:
        raise NetlistError(f"the flat copy of {name} names {' '.join(twice[:4])} more than once")
    return Subcircuit(lines[start][1].split()[1], ports, flat, 0, len(flat) - 1, transistors, other)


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
