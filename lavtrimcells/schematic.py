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
