import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import ngspice  # noqa: E402
from lavtrimcells.measure.trim import MeasureError, number  # noqa: E402

SLOPE = 6e3
BELOW = 0.1e-3
FREQUENCY = 20e6
LOW_FREQUENCY = 1e3
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
BITS = 7


class HandError(Exception):
    pass


def estimate(capacitance, swing, transconductance, slope=SLOPE):
    """Input beyond the trip point when the off-side load node has moved by swing.

    After the crossing the input drives the node with a current gm * slope * t that grows
    from zero, so at time t the node has moved by gm * slope * t**2 / (2 C), and the input
    has gone on by slope * t = sqrt(2 C swing slope / gm).
    """
    values = [number(name, value) for name, value in
              (("capacitance", capacitance), ("swing", swing), ("transconductance", transconductance), ("slope", slope))]
    if any(value <= 0 for value in values):
        raise HandError("capacitance, swing, transconductance and slope must be positive")
    capacitance, swing, transconductance, slope = values
    return math.sqrt(2 * capacitance * swing * slope / transconductance)


def upper_trip(folder, code):
    """The upper trip point of code in the trim table of a study run, in V."""
    path = folder / "trim_table.csv"
    if not path.is_file():
        raise HandError(f"no {path}")
    with open(path) as stream:
        for row in csv.DictReader(stream):
            if row.get("code") == str(code):
                return number(f"upper trip point of code {code}", row.get("upper_mv")) * 1e-3
    raise HandError(f"{path} has no code {code}")


def figure(folder, name):
    """A figure that the study bench printed in command.log."""
    path = folder / "command.log"
    if not path.is_file():
        raise HandError(f"no {path}")
    return parse(path.read_text(), [name])[name]


def parse(text, names):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).rstrip(",")
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError(f"no line gives {' '.join(missing)}")
    return {name: number(name, found[name]) for name in names}


def circuit(folder, code, level):
    """The circuit of the study deck with static trim levels and the input at level."""
    text = (folder / "study.sp").read_text()
    text = text.split(".control")[0]
    text = text.replace("${header}", str(folder / "header.spice")).replace("${netlist}", str(folder / "cells.spice"))
    text = text.replace("${title}", "hand estimate").replace("${options}", "reltol=1e-6")
    for bit in range(BITS):
        text = re.sub(rf"(?m)^vtrim{bit} trim{bit} 0 .*$", f"vtrim{bit} trim{bit} 0 {{vdd}}" if code >> bit & 1 else f"vtrim{bit} trim{bit} 0 0", text)
    if "vdiff diff 0 pwl(0 0 1 0)" not in text:
        raise HandError("the study deck has no vdiff source to set")
    return text.replace("vdiff diff 0 pwl(0 0 1 0)", f"vdiff diff 0 dc {level:.9g} ac 1")


def held_deck(folder, code, level):
    """A ramp from far below to level, held there: the load nodes of the state before the upper trip."""
    text = circuit(folder, code, level).replace(f"vdiff diff 0 dc {level:.9g} ac 1", f"vdiff diff 0 pwl(0 {level - 20e-3:.9g} 10u {level:.9g})")
    return text + """.control
set num_threads=1
tran 10n 30u 0 10n
let vp = v(xdut.loadp)
let vn = v(xdut.loadn)
let held_p = vp[length(vp)-1]
let held_n = vn[length(vn)-1]
print held_p held_n
.endc
.end
"""


def capacitance_deck(folder, code, level, held):
    """A current into loadp at FREQUENCY with loadn held: the capacitance of loadp in the held state.

    loadn is held at its voltage so that the operating point cannot fall onto the other branch;
    the coupling to loadn then counts as capacitance to ground, as it does until regeneration sets in.
    """
    return circuit(folder, code, level) + f"""iprobe 0 xdut.loadp dc 0 ac 1
vhold xdut.loadn 0 dc {held[1]:.6g}
.nodeset v(xdut.loadp)={held[0]:.6g}
.control
set num_threads=1
alter vdiff acmag=0
op
let op_p = v(xdut.loadp)
print op_p
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let node_f = imag(1/v(xdut.loadp))/(2*pi*{FREQUENCY:g})
print node_f
.endc
.end
"""


def transconductance_deck(folder, code, level, held):
    """loadp held at its voltage: the current that the input drives into the node, for each volt of input."""
    return circuit(folder, code, level) + f"""vhold xdut.loadp 0 dc {held[0]:.6g}
.nodeset v(xdut.loadn)={held[1]:.6g}
.control
set num_threads=1
ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}
let gm_s = abs(i(vhold))
print gm_s
.endc
.end
"""


def simulate(folder, name, text):
    path = folder / f"hand_{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-D", "ngbehavior=hsa", "-b", path.name], cwd=folder, capture_output=True, text=True)
    errors = ngspice.log_errors(done.stdout + done.stderr)
    if done.returncode != 0 or errors:
        raise HandError(f"ngspice failed on {path}: {errors[0] if errors else 'exit ' + str(done.returncode)}")
    return done.stdout


def main(arguments):
    if len(arguments) != 1:
        print("usage: hand.py RUN_FOLDER (a nominal run of the study bench)", file=sys.stderr)
        return 2
    folder = Path(arguments[0]).resolve()
    try:
        code = int(figure(folder, "code_near5"))
        level = upper_trip(folder, code) - BELOW
        held = parse(simulate(folder, "held", held_deck(folder, code, level)), ["held_p", "held_n"])
        held = (held["held_p"], held["held_n"])
        if held[0] <= held[1]:
            raise HandError(f"loadp at {held[0]:.4g} V is not the high node below the upper trip point")
        node = parse(simulate(folder, "capacitance", capacitance_deck(folder, code, level, held)), ["op_p", "node_f"])
        if abs(node["op_p"] - held[0]) > 0.02:
            raise HandError(f"the operating point put loadp at {node['op_p']:.4g} V, not in the held state at {held[0]:.4g} V")
        gm = parse(simulate(folder, "transconductance", transconductance_deck(folder, code, level, held)), ["gm_s"])["gm_s"]
        swing = (held[0] - held[1]) / 2
        result = estimate(node["node_f"], swing, gm)
        bench = figure(folder, "overshoot_mv")
    except (HandError, MeasureError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"capacitance_ff = {node['node_f'] * 1e15:.4g}")
    print(f"swing_mv = {swing * 1e3:.4g}")
    print(f"transconductance_us = {gm * 1e6:.4g}")
    print(f"overshoot_estimate_mv = {result * 1e3:.4g}")
    print(f"overshoot_bench_mv = {bench:.4g}")
    print(f"ratio = {result * 1e3 / bench:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
