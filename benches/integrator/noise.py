import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netlist import NetlistError, chains, read  # noqa: E402

CELL = "asdm_integrator"
INSTANCE = "xdut"
OUTPUTS = ("vintp", "vintn")
RAIL = "vss"
CONTRIBUTIONS = "contributions.txt"
TOTAL = "onoise_total"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def contributions(text, source=CONTRIBUTIONS):
    """{name: integrated rms} of the output noise, each one checked to be a number of at least 0.

    The kit gives some devices a negative thermal noise (a fully-on nfet_g5v0d10v5), which ngspice
    integrates to nan or to a negative figure and subtracts from the total without a word.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{source} line {number} is not 'name = value': {line.strip()[:80]}")
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{source} line {number}: {match.group(2)!r} is not a number") from None
    if TOTAL not in found:
        raise NoiseError(f"{source} holds no {TOTAL}")
    wrong = [f"{name} = {value:g}" for name, value in found.items() if not (math.isfinite(value) and value >= 0)]
    if wrong:
        raise NoiseError(f"{len(wrong)} contributions are negative or not numbers, so the total is not true: "
                         + "; ".join(wrong[:4]))
    return found


def device_parts(found, device, instance=INSTANCE):
    """{generator: rms} of one device of the cell, with '' for the device's own total."""
    prefix = f"{TOTAL}.m.{instance}.{device.lower()}."
    parts = {}
    for name, value in found.items():
        if name.startswith(prefix):
            rest = name[len(prefix):]
            parts[rest.split(".", 1)[1] if "." in rest else ""] = value
    if "" not in parts:
        raise NoiseError(f"no noise of device {device} among the contributions")
    return parts


def load_devices(circuit):
    found = []
    for output in OUTPUTS:
        every = chains(circuit, output, RAIL)
        if not every:
            raise NoiseError(f"no nmos load from {output} to {RAIL}")
        found += [device.name for chain in every for device in chain.devices]
    return found


def load_share(found, devices):
    """(every generator, channel thermal only) of the load devices, root-sum-square."""
    total = thermal = 0.0
    for device in devices:
        parts = device_parts(found, device)
        if "id" not in parts:
            raise NoiseError(f"no channel thermal noise (id) of device {device}")
        total += parts[""] ** 2
        thermal += parts["id"] ** 2
    return math.sqrt(total), math.sqrt(thermal)


def main(environment=None):
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        print(f"noise: not set: {' '.join(missing)}", file=sys.stderr)
        return 2
    path = Path(environment["SIGNOFF_DIR"]) / CONTRIBUTIONS
    try:
        found = contributions(path.read_text(), str(path))
        load, thermal = load_share(found, load_devices(read(environment["SIGNOFF_NETLIST"], CELL)))
    except OSError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    except (NoiseError, NetlistError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"noise_load_pa = {load * 1e12:.6g}")
    print(f"noise_load_thermal_pa = {thermal * 1e12:.6g}")
    print(f"noise_load_share_pct = {100 * (load / found[TOTAL]) ** 2:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
