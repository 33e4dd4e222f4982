import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from lavtrimcells.measure import ngspice  # noqa: E402
from lavtrimcells.measure.trim import MeasureError  # noqa: E402
from netlist import NetlistError, read, sized_loads  # noqa: E402

CELL = "asdm_integrator"
BROKEN = "asdm_integrator_loop"
OUTPUTS = ("vintp", "vintn")
RAIL = "vss"
# the controlled loads, in total over the segments of a stack
CONTROL_WIDTH = 0.5
CONTROL_LENGTH = 100.0
LOAD_NET = "cmfb_load"

START = 1e-3
STOP = 1e9
POINTS = 50


class BenchError(Exception):
    pass


@dataclass
class Loop:
    frequency: np.ndarray
    gain: np.ndarray


# The outputs are shorted differentially, so that the operating point does not hang on the
# integrator's offset. The common-mode loop does not see the short.
TOP = """vsupply vdd 0 {vdd}
ireference vdd ibias 1u
vinp inp 0 0.8
vinn inn 0 0.8
vshort vintp vintn 0
xdut vdd 0 inp inn ibias vintp vintn drive load {cell}
.nodeset v(vintp)=1.4 v(vintn)=1.4"""

# the probe runs from the driver side to the load side, and the injected current enters the load side
PROBES = """vprobe drive load dc 0 ac 1
iinject 0 load dc 0 ac 0"""

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec {points} {start} {stop}
let drive_re = real(v(drive))
let drive_im = imag(v(drive))
let load_re = real(v(load))
let load_im = imag(v(load))
wrdata voltage.dat drive_re drive_im load_re load_im
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec {points} {start} {stop}
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata current.dat probe_re probe_im
.endc
.end
"""


def broken(text, circuit, devices, drive, load=LOAD_NET, name=BROKEN):
    """A copy of the subcircuit in which devices take their gate from the new port load, and drive is a port too."""
    taken = {word for _, line in circuit.lines[circuit.start:circuit.end + 1] for word in re.split(r"[\s=()]+", line)}
    while load in taken:
        load += "_x"
    lines = [f".subckt {name} {' '.join(circuit.ports)} {drive} {load}"]
    moved = {device.line for device in devices}
    for number_, line in circuit.lines[circuit.start + 1:circuit.end + 1]:
        if number_ in moved:
            line = re.sub(r"^(\s*\S+\s+\S+\s+)(\S+)", lambda found: found.group(1) + load, line)
        lines.append(line)
    return "\n".join(lines) + "\n", load


def deck(header, cells, extra, top, points=POINTS, start=START, stop=STOP):
    includes = [f'.include "{header}"', f'.include "{cells}"'] + [f'.include "{path}"' for path in extra]
    control = CONTROL.format(points=points, start=start, stop=stop)
    return "\n".join(["* cmfb loop gain, double injection"] + includes + [top, PROBES, control])


def run(folder, text):
    path, log = folder / "loop.sp", folder / "loop.log"
    for output in ("voltage.dat", "current.dat"):
        (folder / output).unlink(missing_ok=True)
    path.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = ngspice.log_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:2]) if errors else f"see {log}"
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {shown}")
    found = []
    for output, names in (("voltage.dat", ["frequency", "drive_re", "drive_im", "load_re", "load_im"]),
                          ("current.dat", ["frequency", "probe_re", "probe_im"])):
        file = folder / output
        if not file.is_file():
            raise BenchError(f"ngspice wrote no {file}; see {log}")
        found.append(ngspice.read_columns(file.read_text(), names, output))
    return found


def loop_gain(voltage, current):
    """T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -v(drive) / v(load) in the run with the probe voltage, and Ti = -i / (i + 1) in the run
    with the injected current, where i is the probe current from drive to load.
    """
    frequency = voltage["frequency"]
    if len(current["frequency"]) != len(frequency) or not np.allclose(current["frequency"], frequency, rtol=1e-9):
        raise MeasureError("the two ac runs have different frequencies")
    drive = voltage["drive_re"] + 1j * voltage["drive_im"]
    load = voltage["load_re"] + 1j * voltage["load_im"]
    probe = current["probe_re"] + 1j * current["probe_im"]
    if np.any(load == 0) or np.any(probe == -1):
        raise MeasureError("the injection left a side of the break without signal")
    tv = -drive / load
    ti = -probe / (probe + 1)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return Loop(frequency, (tv * ti - 1) / denominator)


def margins(loop):
    """(phase margin in degrees, unity-gain frequency in Hz, low-frequency gain in dB).

    The margin is the least over every crossing of unity, the frequency is the first crossing from above.
    """
    frequency, gain = loop.frequency, loop.gain
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs at least two rising frequencies")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasureError("the loop gain holds a value that is zero or not finite")
    if gain[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, "
                           "so the loop is not a negative feedback one")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above 1")
    if magnitude[-1] >= 1:
        raise MeasureError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz, the end of the sweep")

    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    above = level > 0
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = level[index] / (level[index] - level[index + 1])
        where = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((np.exp(where), 180.0 + angle, level[index] > level[index + 1]))
    first = next(found for found, _, falling in crossings if falling)
    return min(margin for _, margin, _ in crossings), first, 20 * np.log10(magnitude[0])


def setting(environment):
    try:
        folder, header, netlist, (vdd,) = ngspice.command_inputs(environment)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return folder, header, netlist, vdd


def measure(folder, header, netlist, vdd):
    text = netlist.read_text()
    circuit = read(netlist, CELL)
    loads = sized_loads(circuit, OUTPUTS, RAIL, CONTROL_WIDTH, CONTROL_LENGTH)
    devices = [device for group in loads.values() for chain in group for device in chain.devices]
    drive = next(iter(loads.values()))[0].gate
    if drive in circuit.ports:
        raise BenchError(f"the gate net {drive} of the controlled loads is a port of {CELL}")
    copy, load = broken(text, circuit, devices, drive)
    (folder / "loop_cell.spice").write_text(copy)
    top = TOP.format(vdd=vdd, cell=BROKEN)
    voltage, current = run(folder, deck(header, netlist, [folder / "loop_cell.spice"], top))
    return margins(loop_gain(voltage, current)), drive, load, len(devices)


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        folder, header, netlist, vdd = setting(environment)
        (margin, unity, gain), drive, load, count = measure(folder, header, netlist, vdd)
    except (BenchError, NetlistError, MeasureError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    print(f"note: loop broken at the gates of {count} controlled load devices, {drive} to {load}")
    print(f"pm_deg = {margin:.6g}")
    print(f"ugf_khz = {unity / 1e3:.6g}")
    print(f"loop_gain_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
