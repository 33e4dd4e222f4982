import re
import subprocess
import sys
from collections import Counter
from pathlib import Path
from dataclasses import dataclass

MODELS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
GEOMETRY = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)
# a finger that shares each diffusion with its neighbour, as Magic extracts one from a row
SHARED = (
    "ad=\"'W * 0.145'\" pd=\"'W + 0.29'\" as=\"'W * 0.145'\" ps=\"'W + 0.29'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)
CAPACITOR = "cap_mim_m3_1"
PIN_SYMBOLS = {"inout": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}

COLUMNS = 8
PITCH_X = 260
PITCH_Y = 220


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1
    shared: bool = False

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.name}: kind {self.kind!r} is neither n nor p")
        if self.fingers < 1 or self.width <= 0 or self.length <= 0:
            raise ValueError(f"{self.name}: W, L and nf must be positive")
        if self.shared and self.fingers != 1:
            raise ValueError(f"{self.name}: only a single finger shares its diffusions")

    @property
    def geometry(self):
        return SHARED if self.shared else GEOMETRY


@dataclass(frozen=True)
class Capacitor:
    """A cap_mim_m3_1 of W x L um; the top plate (met4) is the symbol's c0, the bottom plate (met3) its c1."""

    name: str
    top: str
    bottom: str
    width: float
    length: float

    def __post_init__(self):
        if self.width <= 0 or self.length <= 0:
            raise ValueError(f"{self.name}: W and L must be positive")


def number(value):
    return f"{value:.6g}"


def check(devices):
    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"device names used twice: {' '.join(repeated)}")


def spice(cell, ports, devices):
    """The subcircuit as xschem writes it, for sizing runs that skip the schematic."""
    check(devices)
    lines = [f".subckt {cell} {' '.join(name for name, _ in ports)}"]
    for device in devices:
        if isinstance(device, Capacitor):
            lines.append(f"X{device.name} {device.top} {device.bottom} sky130_fd_pr__{CAPACITOR} "
                         f"W={number(device.width)} L={number(device.length)} MF=1 m=1")
            continue
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
            f"sky130_fd_pr__{MODELS[device.kind]} L={number(device.length)} W={number(device.width)} "
            f"nf={device.fingers} {device.geometry.replace(chr(34), '')} mult=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def pin_label(x, y, rotation, name, index):
    return f"C {{lab_pin.sym}} {x} {y} {rotation} 0 {{name=l{index} sig_type=std_logic lab={name}}}"


def schematic(devices, ports, note):
    """xschem schematic text: port pins, then each device on a grid with a label on each terminal."""
    check(devices)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{note}}} -300 -120 0 0 0.4 0.4 {{}}"]
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -300 {index * 30} 0 0 {{name=p{index + 1} lab={name}}}")

    label = 0
    for index, device in enumerate(devices):
        x = 200 + (index % COLUMNS) * PITCH_X
        y = 100 + (index // COLUMNS) * PITCH_Y
        if isinstance(device, Capacitor):
            lines += [
                f"C {{sky130_fd_pr/{CAPACITOR}.sym}} {x} {y} 0 0 {{name={device.name}",
                f"W={number(device.width)}", f"L={number(device.length)}", "MF=1",
                f"model={CAPACITOR}", "spiceprefix=X", "}",
            ]
            for (x0, y0, x1, y1, rotation), net in zip(((x, y - 30, x, y - 60, 3), (x, y + 30, x, y + 60, 1)),
                                                       (device.top, device.bottom)):
                label += 1
                lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")
                lines.append(pin_label(x1, y1, rotation, net, label))
            continue
        lines += [
            f"C {{sky130_fd_pr/{MODELS[device.kind]}.sym}} {x} {y} 0 0 {{name={device.name}",
            f"L={number(device.length)}", f"W={number(device.width)}", f"nf={device.fingers}", "mult=1",
            device.geometry, f"model={MODELS[device.kind]}", "spiceprefix=X", "}",
        ]
        # the kit's nfet symbol has its drain above and the pfet symbol its source; gate left, body right
        top, bottom = (device.drain, device.source) if device.kind == "n" else (device.source, device.drain)
        for (x0, y0, x1, y1, rotation), net in zip(
                ((x + 20, y - 30, x + 20, y - 60, 3), (x + 20, y + 30, x + 20, y + 60, 1),
                 (x - 20, y, x - 60, y, 0), (x + 20, y, x + 60, y, 2)),
                (top, bottom, device.gate, device.body)):
            label += 1
            lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")
            lines.append(pin_label(x1, y1, rotation, net, label))
    return "\n".join(lines) + "\n"


def symbol(ports):
    """A box symbol with the inputs on the left and the outputs on the right, supplies at top and bottom."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    left = [name for name, direction in ports if direction != "out" and name not in ("vdd", "vss")]
    right = [name for name, direction in ports if direction == "out"]
    height = max(len(left), len(right), 2) * 30 + 40
    top = -(height // 20) * 10
    lines.append(f"P 4 5 -80 {top} 80 {top} 80 {-top} -80 {-top} -80 {top} {{}}")
    for name, direction in ports:
        if name == "vdd":
            lines += [f"B 5 -2.5 {top - 22.5} 2.5 {top - 17.5} {{name=vdd dir=inout}}",
                      f"L 4 0 {top - 20} 0 {top} {{}}", f"T {{vdd}} 4 {top + 6} 0 0 0.2 0.2 {{}}"]
        elif name == "vss":
            lines += [f"B 5 -2.5 {-top + 17.5} 2.5 {-top + 22.5} {{name=vss dir=inout}}",
                      f"L 4 0 {-top + 20} 0 {-top} {{}}", f"T {{vss}} 4 {-top - 18} 0 0 0.2 0.2 {{}}"]
    for side, names, x in ((-1, left, -100), (1, right, 100)):
        for index, name in enumerate(names):
            y = top + 30 + index * 30
            direction = dict(ports)[name]
            lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}",
                      f"L 4 {x} {y} {x - 20 * side} {y} {{}}",
                      f"T {{{name}}} {x - 25 * side} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -60 {-top - 30} 0 0 0.2 0.2 {{}}", f"T {{@name}} -60 {top - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


# hierarchical sheets drawn with wires

KIT = "sky130_fd_pr"
PINS = {
    "n": {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "body": (20, 0)},
    "p": {"source": (20, -30), "gate": (-20, 0), "drain": (20, 30), "body": (20, 0)},
    "c": {"top": (0, -30), "bottom": (0, 30)},
}
# lab_pin orientation (rotation, flip) that puts the text on that side of the point
LABEL = {"left": (0, 0), "right": (0, 1), "up": (1, 0), "down": (3, 0)}
DIRECTIONS = {"left": (-1, 0), "right": (1, 0), "up": (0, -1), "down": (0, 1)}
# the kit symbols print their model and size right of the body pin, so a body wire clears them
BODY_STUB = 110
STUB = 20
PIN_PITCH = 40
BOX = 100


def group_name(device):
    if isinstance(device, Capacitor):
        return device.name.rstrip("0123456789")
    return device.name.split("_")[0]


def grouped(devices):
    found = {}
    for device in devices:
        found.setdefault(group_name(device), []).append(device)
    for name, members in found.items():
        if len({size(device) for device in members}) > 1:
            raise ValueError(f"{name}: an instance array needs fingers of one size")
    return found


def size(device):
    return (type(device), getattr(device, "kind", "c"), device.width, device.length, getattr(device, "fingers", 1),
            getattr(device, "shared", False))


def bits(port):
    """The nets of a port name, trim[7:0] giving trim[7] .. trim[0]."""
    match = re.fullmatch(r"(.*)\[(\d+):(\d+)\]", port)
    if not match:
        return [port]
    base, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return [f"{base}[{index}]" for index in range(high, low + step, step)]


def bus(nets):
    """xschem text of a bus: runs of one base and stepping index as base[a:b], repeats as net*n."""
    parts = []
    for net in nets:
        match = re.fullmatch(r"(.*)\[(\d+)\]", net)
        if parts and parts[-1][0] == "repeat" and parts[-1][1] == net:
            parts[-1][2] += 1
            continue
        if parts and parts[-1][0] == "run" and parts[-1][2] == parts[-1][3] and net == f"{parts[-1][1]}[{parts[-1][2]}]":
            parts[-1] = ["repeat", net, 2]
            continue
        if match and parts and parts[-1][0] == "run" and parts[-1][1] == match.group(1):
            run = parts[-1]
            index = int(match.group(2))
            step = (1 if run[3] > run[2] else -1) if run[3] != run[2] else index - run[3]
            if abs(step) == 1 and index - run[3] == step:
                run[3] = index
                continue
        if match:
            parts.append(["run", match.group(1), int(match.group(2)), int(match.group(2))])
        else:
            parts.append(["repeat", net, 1])
    text = []
    for part in parts:
        if part[0] == "run":
            text.append(f"{part[1]}[{part[2]}]" if part[2] == part[3] else f"{part[1]}[{part[2]}:{part[3]}]")
        else:
            text.append(part[1] if part[2] == 1 else f"{part[1]}*{part[2]}")
    return ",".join(text)


def step(point, toward, length):
    dx, dy = DIRECTIONS[toward]
    return (point[0] + dx * length, point[1] + dy * length)


class Instance:
    """A group of devices as one xschem instance array at (x, y); flip puts the gate right, mirror the drain of an nfet below."""

    def __init__(self, sheet, name, devices, x, y, flip, mirror):
        self.sheet, self.name, self.devices = sheet, name, devices
        self.x, self.y, self.flip, self.mirror = x, y, flip, mirror
        self.kind = "c" if isinstance(devices[0], Capacitor) else devices[0].kind

    def point(self, terminal):
        dx, dy = PINS[self.kind][terminal]
        return (self.x - dx if self.flip else self.x + dx, self.y - dy if self.mirror else self.y + dy)

    def nets(self, terminal):
        """The net of each finger in xschem's order, the highest index first."""
        return [self.sheet.rename.get(getattr(device, terminal), getattr(device, terminal))
                for device in reversed(self.devices)]

    def net(self, terminal):
        nets = set(self.nets(terminal))
        return nets.pop() if len(nets) == 1 else None

    def connect(self, terminal, *points):
        """Wire the terminal through points; a terminal whose fingers differ gets a bus label on a stub instead."""
        start = self.point(terminal)
        net = self.net(terminal)
        if net is not None:
            self.sheet.wire(net, start, *points)
            return
        end = points[0]
        toward = ("right" if end[0] > start[0] else "left") if end[1] == start[1] else ("down" if end[1] > start[1] else "up")
        self.label(terminal, toward)

    def label(self, terminal, toward, length=STUB):
        self.stub(terminal, step(self.point(terminal), toward, length))

    def stub(self, terminal, *points):
        """A wire from the terminal through points that ends in a label of its net, or of its bus."""
        path = [self.point(terminal), *points]
        (x0, y0), (x1, y1) = path[-2], path[-1]
        toward = ("right" if x1 > x0 else "left") if y0 == y1 else ("down" if y1 > y0 else "up")
        nets = self.nets(terminal)
        self.sheet.wire(None, *path)
        self.sheet.label(path[-1], self.net(terminal) or bus(nets), toward, names=False)
        self.sheet.bussed.update(nets)

    def body(self):
        """Tie the body to the source along the symbol's lead, or run it clear of the symbol's text to a label."""
        if self.net("body") is not None and self.net("body") == self.net("source"):
            self.sheet.wire(None, self.point("body"), self.point("source"))
            return
        self.label("body", "left" if self.flip else "right", BODY_STUB)


class Sheet:
    """An xschem sheet: devices placed by group, joined by wires, with pins for the ports."""

    def __init__(self, devices, ports, title):
        check(devices)
        self.groups = grouped(devices)
        self.ports = dict(ports)
        self.port_nets = {net for name, _ in ports for net in bits(name)}
        self.title = title
        self.lines, self.placed, self.named, self.bussed, self.arrayed = [], [], set(), set(), set()
        self.points = {}
        self.count = 0
        self.rename = self.inner_names(devices)

    def inner_names(self, devices):
        """Nodes inside one stack, named base_k by the generator, become base[k] so that a bus label can hold a range."""
        users = {}
        for device in devices:
            names = ("top", "bottom") if isinstance(device, Capacitor) else ("drain", "gate", "source", "body")
            for terminal in names:
                users.setdefault(getattr(device, terminal), set()).add((group_name(device), terminal))
        found = {}
        for net, used in users.items():
            match = re.fullmatch(r"(.*)_(\d+)", net)
            if match and net not in self.port_nets and len({group for group, _ in used}) == 1 \
                    and {terminal for _, terminal in used} <= {"drain", "source"}:
                found[net] = f"{match.group(1)}[{match.group(2)}]"
        return found

    def next_name(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def place(self, group, x, y, flip=False, mirror=False):
        if group not in self.groups:
            raise ValueError(f"the sheet has no device group {group}")
        if group in self.placed:
            raise ValueError(f"{group} is placed twice")
        self.placed.append(group)
        devices = self.groups[group]
        if len(devices) > 1:
            self.arrayed.update(self.rename.get(net, net) for device in devices for net in terminals(device))
        name = group if len(devices) == 1 else f"{group}[{len(devices) - 1}:0]"
        first = devices[0]
        rotation, mirrored = (2, 1 - int(flip)) if mirror else (0, int(flip))
        if isinstance(first, Capacitor):
            properties = [f"W={number(first.width)}", f"L={number(first.length)}", "MF=1", f"model={CAPACITOR}"]
            symbol = f"{KIT}/{CAPACITOR}.sym"
        else:
            properties = [f"L={number(first.length)}", f"W={number(first.width)}", f"nf={first.fingers}", "mult=1",
                          first.geometry, f"model={MODELS[first.kind]}"]
            symbol = f"{KIT}/{MODELS[first.kind]}.sym"
        self.lines += [f"C {{{symbol}}} {x} {y} {rotation} {mirrored} {{name={name}", *properties, "spiceprefix=X", "}"]
        return Instance(self, name, devices, x, y, flip, mirror)

    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            if start != end:
                self.lines.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{}}")
        if net is not None:
            self.points.setdefault(net, points[-1])

    def label(self, point, net, toward, names=True):
        rotation, flip = LABEL[toward]
        self.lines.append(f"C {{lab_pin.sym}} {point[0]} {point[1]} {rotation} {flip} "
                          f"{{name={self.next_name('l')} sig_type=std_logic lab={net}}}")
        if names:
            self.named.add(net)

    def pin(self, point, name, toward):
        """A port pin with its text toward that side: an input pin points into the sheet from it."""
        direction = self.ports[name]
        symbol = PIN_SYMBOLS[direction]
        flip = int((toward == "left") != (direction == "in"))
        self.lines.append(f"C {{{symbol}}} {point[0]} {point[1]} 0 {flip} {{name={self.next_name('p')} lab={name}}}")
        self.named.update(bits(name))

    def block(self, cell, name, x, y, pins):
        """An instance x<name> of a sub-block symbol; returns where each of its pins lies."""
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name=x{name}}}")
        return {name: (x + px, y + py) for name, (px, py) in block_pins(pins).items()}

    def name(self, point, net):
        """A net label on a wire, for a net that joins blocks and must keep its name in the netlist."""
        self.lines.append(f"C {{lab_wire.sym}} {point[0]} {point[1]} 0 0 {{name={self.next_name('l')} sig_type=std_logic lab={net}}}")
        self.named.add(net)

    def text(self):
        missing = [group for group in self.groups if group not in self.placed]
        if missing:
            raise ValueError(f"the sheet places no {' '.join(missing)}")
        # a wired net that a bus label or an instance array also uses must carry its name, or xschem
        # keeps the two apart and gives an unnamed net the width of the array
        for net in sorted((self.bussed | self.arrayed) - self.named - self.port_nets):
            if net in self.points:
                self.name(self.points[net], net)
        places = [re.match(r"[CN] (?:\{[^}]*\} )?(-?[\d.]+) (-?[\d.]+)", line) for line in self.lines]
        coordinates = [(float(place.group(1)), float(place.group(2))) for place in places if place]
        left = min((x for x, _ in coordinates), default=0)
        top = min((y for _, y in coordinates), default=0)
        header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                  f"T {{{self.title}}} {left:g} {top - 140:g} 0 0 0.4 0.4 {{}}"]
        return "\n".join(header + self.lines) + "\n"


def box(pins):
    """Half width and half height of a sub-block symbol's box."""
    rows = max(len(pins.get("left", ())), len(pins.get("right", ())), 1)
    across = max(len(pins.get("top", ())), len(pins.get("bottom", ())), 1)
    return max(BOX, PIN_PITCH * (across - 1) + 40), (rows + 1) * PIN_PITCH // 2


def block_pins(pins):
    """Pin places of a sub-block symbol: pins maps left, right, top and bottom to port names."""
    width, half = box(pins)
    found = {}
    for side, x in (("left", -width - 20), ("right", width + 20)):
        for index, name in enumerate(pins.get(side, ())):
            found[name] = (x, -half + PIN_PITCH * (index + 1))
    for side, y in (("top", -half - 20), ("bottom", half + 20)):
        names = pins.get(side, ())
        for index, name in enumerate(names):
            found[name] = (PIN_PITCH * (2 * index - len(names) + 1), y)
    return found


def block_symbol(ports, pins, label=None):
    """A box symbol for a sub-block, its pins in the order of ports, placed on the sides that pins gives."""
    places = block_pins(pins)
    if set(places) != {name for name, _ in ports}:
        raise ValueError(f"the symbol's pins {sorted(places)} are not its ports {[name for name, _ in ports]}")
    width, half = box(pins)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 {-width} {-half} {width} {-half} {{}}", f"L 4 {width} {-half} {width} {half} {{}}",
             f"L 4 {width} {half} {-width} {half} {{}}", f"L 4 {-width} {half} {-width} {-half} {{}}"]
    for name, direction in ports:
        x, y = places[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if abs(x) > width:
            inner = width if x > 0 else -width
            lines += [f"L 4 {x} {y} {inner} {y} {{}}",
                      f"T {{{name}}} {inner - 5 if x > 0 else inner + 5} {y - 6} 0 {int(x > 0)} 0.2 0.2 {{}}"]
        else:
            inner = half if y > 0 else -half
            lines += [f"L 4 {x} {y} {x} {inner} {{}}",
                      f"T {{{name}}} {x + 4} {inner - 18 if y > 0 else inner + 6} 0 0 0.2 0.2 {{}}"]
    lines += [f"T {{{label or '@symname'}}} 10 {half + 6} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} {-width - 5} {-half - 20} 0 1 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def terminals(device):
    if isinstance(device, Capacitor):
        return (device.top, device.bottom)
    return (device.drain, device.gate, device.source, device.body)


def blocks(devices, block_of, ports, pins):
    """{block: (devices, ports)}: a block's ports are its nets that the cell's ports or another block use.

    pins gives each block's symbol pins by side; they must be exactly its ports, and are ordered
    top, left, right, bottom.
    """
    parts = {}
    for device in devices:
        parts.setdefault(block_of(group_name(device)), []).append(device)
    if set(parts) != set(pins):
        raise ValueError(f"blocks {sorted(parts)} are not the drawn blocks {sorted(pins)}")
    users = {}
    for block, members in parts.items():
        for device in members:
            for net in terminals(device):
                users.setdefault(net, set()).add(block)
    outside = {net for name, _ in ports for net in bits(name)}
    found = {}
    for block, members in parts.items():
        crossing = {net for device in members for net in terminals(device) if net in outside or len(users[net]) > 1}
        sides = pins[block]
        names = [name for side in ("top", "left", "right", "bottom") for name in sides.get(side, ())]
        drawn = {net for name in names for net in bits(name)}
        if drawn != crossing:
            raise ValueError(f"{block}: pins {sorted(drawn)} are not the nets that leave it {sorted(crossing)}")
        side_of = {name: side for side, listed in sides.items() for name in listed}
        gates = {device.gate for device in members if isinstance(device, Device)}
        others = {net for device in members
                  for net in ((device.top, device.bottom) if isinstance(device, Capacitor)
                              else (device.drain, device.source, device.body))}

        def direction(name):
            # xschem counts an output pin that a block only reads on gates as undriven, and two
            # output pins on one net as shorted, so only a driving pin on the right is an output
            if all(net in gates and net not in others for net in bits(name)):
                return "in"
            return "out" if side_of[name] == "right" else "inout"

        found[block] = (members, [(name, direction(name)) for name in names])
    return found


def hierarchy(cell, devices, ports, block_of, pins, draw, top, generator):
    """{file name: text} of the top sheet and symbol of cell and of a sheet and symbol for each block.

    draw maps a block to the function that draws its sheet, top draws the top sheet from the
    pins of each block's symbol.
    """
    note = f"generated by {generator}"
    files = {}
    parts = blocks(devices, block_of, ports, pins)
    for block, (members, block_ports) in parts.items():
        name = f"{cell}_{block}"
        sheet = Sheet(members, block_ports, f"{name}, {note}")
        draw[block](sheet)
        files[f"{name}.sch"] = sheet.text()
        files[f"{name}.sym"] = block_symbol(block_ports, pins[block])
    sheet = Sheet([], ports, f"{cell}, {note}")
    top(sheet, {block: f"{cell}_{block}" for block in parts})
    files[f"{cell}.sch"] = sheet.text()
    files[f"{cell}.sym"] = symbol(ports)
    return files


# reading a netlist back

LEAF = "sky130_fd_pr__"
NUMERIC = {"w", "l", "nf", "mult", "m", "mf"}
TOKEN = re.compile(r"""[^\s=]+='[^']*'|[^\s=]+="[^"]*"|\S+""")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    parameters: tuple


def logical_lines(text):
    found = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"line {index}: a continuation with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((index, line.strip()))
    return found


def value(key, text, where):
    text = text.strip("'\"")
    if key.lower() not in NUMERIC:
        return " ".join(text.split())
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: {key}={text} is not a number") from None


def element(line, where):
    words = TOKEN.findall(line)
    if any(word.startswith("=") or word.endswith("=") for word in words):
        raise NetlistError(f"{where}: a parameter without a name or value: {line}")
    positional = [word for word in words if "=" not in word]
    named = [word for word in words if "=" in word]
    if words[:len(positional)] != positional:
        raise NetlistError(f"{where}: a node after the parameters: {line}")
    if len(positional) < 3:
        raise NetlistError(f"{where}: an instance needs nodes and a model: {line}")
    parameters = {}
    for word in named:
        key, text = word.split("=", 1)
        parameters[key.lower()] = value(key, text, where)
    return Element(positional[0], tuple(positional[1:-1]), positional[-1], tuple(sorted(parameters.items())))


def subcircuits(text):
    """{name: (ports, elements)} of every subcircuit in a netlist as xschem writes it."""
    found, current = {}, None
    for index, line in logical_lines(text):
        where = f"line {index}"
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current[0]}")
            parts = line.split()
            if len(parts) < 2 or any("=" in part for part in parts):
                raise NetlistError(f"{where}: a .subckt line that is not '.subckt name ports': {line}")
            current = (parts[1], parts[2:], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if current[0] in found:
                raise NetlistError(f"{where}: {current[0]} is defined twice")
            found[current[0]] = (current[1], current[2])
            current = None
        elif word == ".end" and current is None:
            continue
        elif word.startswith("x") and current is not None:
            current[2].append(element(line, where))
        else:
            raise NetlistError(f"{where}: a line that is read as neither an instance nor a subcircuit boundary: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def flatten(text, cell):
    """The kit devices of cell with every subcircuit expanded; inner nets are named path.net."""
    definitions = subcircuits(text)
    if cell not in definitions:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    devices = []

    def expand(name, nets, path, depth):
        if depth > 20:
            raise NetlistError(f"{name} holds itself")
        ports, elements = definitions[name]
        for item in elements:
            nodes = tuple(nets.get(node, f"{path}{node}") for node in item.nodes)
            if item.model in definitions:
                inner_ports = definitions[item.model][0]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{path}{item.name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {item.model}")
                expand(item.model, dict(zip(inner_ports, nodes)), f"{path}{item.name}.", depth + 1)
            elif item.model.startswith(LEAF):
                devices.append(Element(f"{path}{item.name}", nodes, item.model, item.parameters))
            else:
                raise NetlistError(f"{path}{item.name}: model {item.model} is neither a kit device nor a subcircuit")

    expand(cell, {port: port for port in definitions[cell][0]}, "", 0)
    for device in devices:
        keys = dict(device.parameters)
        expected = 2 if device.model.endswith(CAPACITOR) else 4
        if len(device.nodes) != expected or "w" not in keys or "l" not in keys:
            raise NetlistError(f"{device.name}: {len(device.nodes)} nodes, W and L needed, in {device.model}")
    return devices


def matched(found, expected):
    """Differences of two device lists, names of devices aside and nets matched by their place in the circuit.

    Nets of one name in both lists that are not inside a subcircuit anchor the match. A net is then
    matched by the devices on it and the matched nets around them, a net whose view is unique on both
    sides first, a class of alike nets in name order when nothing unique is left. Returns a line for
    each device that only one list holds, so that a wrong device shows alone and not its whole circuit.
    """
    sides = (found, expected)
    nets = [sorted({net for device in side for net in device.nodes}) for side in sides]
    touching = [{net: [] for net in side} for side in nets]
    for side, users in zip(sides, touching):
        for device in side:
            for net in set(device.nodes):
                users[net].append(device)
    anchors = set(nets[0]) & set(nets[1])
    anchors = {net for net in anchors if "." not in net}
    mapping = {net: net for net in anchors}

    def view(net, users, names):
        return tuple(sorted((device.model, device.parameters,
                             tuple("*" if node == net else names.get(node, "?") for node in device.nodes))
                            for device in users[net]))

    while True:
        taken = set(mapping.values())
        views = [{}, {}]
        for side, (pool, names) in enumerate(((nets[0], mapping), (nets[1], {net: net for net in taken}))):
            for net in pool:
                if (net in mapping) if side == 0 else (net in taken):
                    continue
                views[side].setdefault(view(net, touching[side], names), []).append(net)
        common = [key for key in views[0] if key in views[1] and len(views[0][key]) == len(views[1][key])]
        unique = [key for key in common if len(views[0][key]) == 1]
        if unique:
            mapping.update((views[0][key][0], views[1][key][0]) for key in unique)
        elif common:
            key = min(common, key=lambda key: (len(views[0][key]), views[0][key]))
            mapping.update(zip(views[0][key], views[1][key]))
        else:
            break

    renamed = Counter((device.model, device.parameters, tuple(mapping.get(net, f"?{net}") for net in device.nodes))
                      for device in found)
    wanted = Counter((device.model, device.parameters, device.nodes) for device in expected)
    lines = []
    for label, extra in (("schematic only", renamed - wanted), ("generator only", wanted - renamed)):
        for (model, parameters, nodes), count in sorted(extra.items()):
            sizes = " ".join(f"{key}={text:g}" for key, text in parameters if isinstance(text, float))
            lines.append(f"{label}: {count} x {model} {' '.join(nodes)} {sizes}")
    return lines


# figures

# xschem's zoom_full leaves texts out of the view, so the view is taken from the sheet itself
MARGIN = 160
TEXT_WIDTH = 30
SCALE = 1.0


def frame(text):
    """(left, top, right, bottom) of a sheet's instances, wires and texts, with a margin for the symbols."""
    xs, ys = [], []
    for line in text.splitlines():
        instance = re.match(r"C \{[^}]*\} (-?[\d.]+) (-?[\d.]+) ", line)
        wire = re.match(r"N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) ", line)
        note = re.match(r"T \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) \d \d ([\d.]+) ", line)
        if instance:
            xs.append(float(instance.group(1)))
            ys.append(float(instance.group(2)))
        elif wire:
            xs += [float(wire.group(1)), float(wire.group(3))]
            ys += [float(wire.group(2)), float(wire.group(4))]
        elif note:
            x, y, size = float(note.group(2)), float(note.group(3)), float(note.group(4))
            xs += [x, x + len(note.group(1)) * TEXT_WIDTH * size]
            ys += [y - 150 * size, y + 50 * size]
    if not xs:
        raise ValueError("the sheet holds nothing to draw")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def figures(folder, target, cells, rcfile):
    """Export every sheet of each cell, its top sheet and its cell_block sheets, as target/sheet.svg with xschem."""
    folder, target = Path(folder).resolve(), Path(target).resolve()
    sheets = []
    for cell in cells:
        found = [folder / f"{cell}.sch"] + sorted(folder.glob(f"{cell}_*.sch"))
        missing = [str(path) for path in found if not path.is_file()]
        if missing:
            raise FileNotFoundError(f"no sheet {' '.join(missing)}")
        sheets += found
    script = []
    outputs = []
    for path in sheets:
        left, top, right, bottom = frame(path.read_text())
        output = target / f"{path.stem}.svg"
        output.unlink(missing_ok=True)
        outputs.append(output)
        script += [f"xschem load {{{path}}}", f"xschem zoom_box {left:g} {top:g} {right:g} {bottom:g}",
                   f"xschem print svg {{{output}}} {round((right - left) * SCALE)} {round((bottom - top) * SCALE)}"]
    tcl = target / "figures.tcl"
    tcl.write_text("\n".join(script) + "\n")
    try:
        result = subprocess.run(["xschem", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set dark_colorscheme 0",
                                 "--script", str(tcl)], cwd=folder, capture_output=True, text=True, timeout=600)
    finally:
        tcl.unlink()
    empty = [output.name for output in outputs if not output.is_file() or output.stat().st_size == 0]
    if result.returncode != 0 or empty:
        raise RuntimeError(f"xschem wrote no figure {' '.join(empty)} (exit {result.returncode}):\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return outputs


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] != "figures":
        sys.exit("usage: python3 -m lavtrimcells.schematic figures RCFILE SHEET_FOLDER TARGET_FOLDER CELL...")
    for written in figures(sys.argv[3], sys.argv[4], sys.argv[5:], sys.argv[2]):
        print(written)
