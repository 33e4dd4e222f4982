import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from lavtrimcells.measure import ngspice  # noqa: E402
from netlist import NetlistError, chains, flat_name, number, read  # noqa: E402
from noise import CELL, CONTRIBUTIONS, INSTANCE, LINE, OUTPUTS, RAIL, NoiseError, contributions, load_share  # noqa: E402

BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
DECK = HERE / "noise.sp"
PARAMETERS = ("gm", "gds", "gmbs")


class HandError(Exception):
    pass


def noise_deck(text):
    """(circuit, analysis, band in Hz) of the noise deck, so that the hand check runs the same noise analysis."""
    lines = text.splitlines()
    end = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if end is None:
        raise HandError("the noise deck has no .control")
    analysis = next((line.strip() for line in lines[end:] if line.split()[:1] == ["noise"]), None)
    if analysis is None:
        raise HandError("the noise deck runs no noise analysis")
    words = analysis.split()
    if len(words) < 7 or words[3] != "dec":
        raise HandError(f"the noise analysis is not 'noise output source dec points start stop': {analysis}")
    try:
        band = (number(words[5], analysis), number(words[6], analysis))
    except NetlistError as error:
        raise HandError(str(error)) from None
    return lines[1:end], analysis, band


def printed_values(text, source):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise HandError(f"{source}: {line.strip()} is not a number") from None
    return found


def instance(device):
    """The device in the flat copy of the cell; ngspice reads no bracket of an array inside an @ name."""
    return f"m.{INSTANCE}.{flat_name(device.name).lower()}.m{device.model.lower()}"


def deck(header, netlist, circuit, analysis, devices):
    names = [f"@{instance(device)}[{parameter}]" for device in devices for parameter in PARAMETERS]
    lines = [f".include \"{header}\"", f".include \"{netlist}\""] + circuit
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "op"]
    lines += [f"let p{index} = {name}" for index, name in enumerate(names)]
    lines += ["print " + " ".join(f"p{index}" for index in range(len(names))) + " > operating.txt"]
    lines += [analysis, "setplot noise2", f"print all > {CONTRIBUTIONS}", ".endc", ".end"]
    return "* noise of the integrator's loads against 4kT gamma gm\n" + "\n".join(lines) + "\n"


def chain_gm(points):
    """Transconductance of a series chain from its top, held at AC ground, to the rail.

    points holds (gm, gds, gmbs) of each device, top first. Every gate moves by 1 V, the body is
    the rail, and each inner node takes the voltage that carries one current through all devices.
    """
    count = len(points)
    # unknowns: the inner node voltages v1 .. v(count-1) and the current i
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    for index, (gm, gds, gmbs) in enumerate(points):
        # i = gm (1 - vs) - gmbs vs + gds (vd - vs), with vd = v(index), vs = v(index + 1)
        row = matrix[index]
        row[count - 1] = 1.0
        if index + 1 < count:
            row[index] += gm + gmbs + gds
        if index > 0:
            row[index - 1] -= gds
        right[index] = gm
    return float(np.linalg.solve(matrix, right)[count - 1])


def hand_noise(groups, temperature, band):
    """rms short-circuit current of the loads' channel noise, 4kT gamma gm for each chain.

    A load current i on one output sends i/2 through the short, so each side enters with a quarter of its power.
    """
    kelvin = temperature + 273.15
    power = sum(4 * BOLTZMANN * kelvin * GAMMA * gm / 4 for gm in groups)
    return math.sqrt(power * (band[1] - band[0]))


def main(environment=None):
    environment = os.environ if environment is None else environment
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        print(f"noise_hand: not set: {' '.join(missing)}", file=sys.stderr)
        return 2
    folder = Path(environment["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
        circuit = read(environment["SIGNOFF_NETLIST"], CELL)
        loads = [chain for output in OUTPUTS for chain in chains(circuit, output, RAIL)]
        if not loads:
            raise HandError("no nmos load chain on the outputs")
        devices = [device for chain in loads for device in chain.devices]
        circuit_text, analysis, band = noise_deck(DECK.read_text())
        # the flat copy of the cell, so that every device has a name that an @ vector can hold
        (folder / "cell.spice").write_text(circuit.text())
        text = deck(environment["SIGNOFF_HEADER"], folder / "cell.spice", circuit_text, analysis, devices)
        (folder / "hand.sp").write_text(text)
        for output in ("operating.txt", CONTRIBUTIONS):
            (folder / output).unlink(missing_ok=True)
        with open(folder / "hand.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        errors = ngspice.log_errors((folder / "hand.log").read_text(errors="replace"))
        if done.returncode != 0 or errors:
            shown = "; ".join(errors[:2]) if errors else "see hand.log"
            raise HandError(f"ngspice failed (exit {done.returncode}): {shown}")

        values = printed_values((folder / "operating.txt").read_text(), "operating.txt")
        table = {}
        for index, device in enumerate(devices):
            try:
                table[device.name] = tuple(values[f"p{index * 3 + step}"] for step in range(3))
            except KeyError:
                raise HandError(f"operating.txt holds no operating point of {device.name}") from None
        groups = [chain_gm([table[device.name] for device in chain.devices]) for chain in loads]
        if min(groups) <= 0:
            raise HandError("a load chain has no transconductance")

        found = contributions((folder / CONTRIBUTIONS).read_text())
        _, simulated = load_share(found, [flat_name(device.name) for device in devices])
    except (OSError, ValueError, NetlistError, NoiseError, HandError, ngspice.OutputError) as error:
        print(f"noise_hand: {error}", file=sys.stderr)
        return 1

    hand = hand_noise(groups, temperature, band)
    print(f"note: {len(loads)} load chains of {len(devices)} devices, gm {sum(groups) * 1e6:.4g} uS in all")
    print(f"noise_load_thermal_pa = {simulated * 1e12:.6g}")
    print(f"noise_load_hand_pa = {hand * 1e12:.6g}")
    print(f"load_ratio = {simulated / hand:.6g}")
    print(f"gamma_effective = {GAMMA * (simulated / hand) ** 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
