import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import trim  # noqa: E402
from lavtrimcells.cells.comparator_devices import CELL, COMPARATOR, Ladder, devices, ports  # noqa: E402
from lavtrimcells.measure import hand, ngspice  # noqa: E402
from lavtrimcells.measure.trim import MeasureError, hysteresis  # noqa: E402
from lavtrimcells.schematic import MODELS, spice  # noqa: E402

CODES = (0, 19, 64, 255)
HAND_DECK = HERE / "hand.sp"
TABLE = ROOT / "doc" / "comparator_h.csv"
FLAT = "flat.spice"
OPTIONS = "reltol=1e-6"

# The input is held MARGIN inside the fine crossing, which lies a few uV outside the static
# trip point; a hold that flips is made again from twice the margin, at most TRIES times.
MARGIN = 5e-6
TRIES = 4
# fast approach from -SPAN, a slow last millivolt, then the hold
SLOW = 1e-3
SLOW_RATE = 100.0
HOLD = 40e-6
HOLD_STEP = 50e-9
# the operating point must stay this close to the held load nodes
AGREE = 1e-3

# current of a ladder, in fingers, at the loads' density (datasheet Hysteresis comparator, ladder table)
LADDER_SHARES = {"tt": (0.15, 0.26, 0.51), "slow": (0.16, 0.28, 0.56), "fast": (0.13, 0.24, 0.45)}


class BenchError(Exception):
    pass


def flat_ports():
    """The cell's ports with the trim bus written bit by bit, as xschem writes it."""
    found = []
    for name, direction in ports(COMPARATOR.bits):
        if name.startswith("trim["):
            found += [(f"trim[{bit}]", direction) for bit in reversed(range(COMPARATOR.bits))]
        else:
            found.append((name, direction))
    return found


def internal_nets(cell_devices, cell_ports):
    names = {name for name, _ in cell_ports}
    nets = {net for device in cell_devices for net in (device.drain, device.gate, device.source, device.body)}
    return sorted(nets - names)


def groups(cell_devices, code):
    """Device names of each current that the model reads, with the input rising towards the upper trip point.

    Side a is loadp, whose pair device M1 takes the rising input. The cross-coupled current of a
    side is its fixed fingers and the fingers of the set bits next to the load node.
    """
    def cross(side, node):
        enabled = tuple(f"MF{side}{bit}" for bit in range(COMPARATOR.bits) if code >> bit & 1)
        prefixes = (f"MC{1 if side == 'P' else 2}_",) + enabled
        return [device.name for device in cell_devices if device.drain == node and device.name.startswith(prefixes)]

    found = {
        "cross_a": cross("P", "loadp"),
        "cross_b": cross("N", "loadn"),
        "diode_a": [device.name for device in cell_devices if device.name.startswith("MD1_")],
        "diode_b": [device.name for device in cell_devices if device.name.startswith("MD2_")],
        "pair_a": [device.name for device in cell_devices if device.name.startswith("M1_")],
        "pair_b": [device.name for device in cell_devices if device.name.startswith("M2_")],
    }
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise BenchError(f"no devices for {' '.join(empty)}")
    return found


def instance(device):
    return f"@m.xdut.x{device.name.lower()}.msky130_fd_pr__{MODELS[device.kind]}[id]"


def ngspice_run(folder, name, text):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = ngspice.log_errors(output)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    return output


def gain_and_ucox(setting):
    """The hand bench's deck on the signoff netlist: preamp_gain, latch_tail_v and ucox_ua_v2."""
    title, *body = HAND_DECK.read_text().splitlines()
    text = "\n".join([title, f'.include "{setting.header}"', f'.include "{setting.netlist}"', *body]) + "\n"
    output = ngspice_run(setting.folder, "hand", text)
    return hand.printed(output, ["preamp_gain", "latch_tail_v", "ucox_ua_v2"])


def hold_control(setting, code, level, nets):
    pairs = trim.segments(-trim.SPAN, [(level - SLOW, trim.APPROACH), (level, SLOW_RATE)])
    pairs.append((pairs[-1][0] + HOLD, level))
    columns = ["v(outp)"] + [f"v(xdut.{net})" for net in nets]
    return trim.trim_lines(code, setting.vdd) + [
        trim.pwl(pairs),
        f"tran {HOLD_STEP:.6g} {pairs[-1][0]:.12g} 0 {HOLD_STEP:.6g}",
        f"wrdata hold_code{code}.dat {' '.join(columns)}",
    ], columns


def held(setting, code, level, nets):
    """Node voltages at the end of a hold at level, or None when the latch has flipped.

    A dc sweep loses the latch's branch here (see trim.py), so the branch is followed by a
    transient, and its last point seeds the operating point.
    """
    control, columns = hold_control(setting, code, level, nets)
    output = f"hold_code{code}.dat"
    found = trim.run(setting, f"hold_code{code}", trim.deck(setting, f"hold at code {code}", OPTIONS, control), [output])
    table = ngspice.read_columns(found[output], ["time"] + columns, output)
    last = {name: float(values[-1]) for name, values in table.items()}
    if last["v(outp)"] > setting.vdd / 2 or last["v(xdut.loadp)"] <= last["v(xdut.loadn)"]:
        return None
    return last


def operating_point(setting, code, level, voltages, currents):
    """Drain currents of the named devices at an operating point started from the held voltages."""
    nodeset = ".nodeset " + " ".join(f"{name}={value:.9g}" for name, value in voltages.items() if name != "time")
    control = trim.trim_lines(code, setting.vdd) + [f"alter @vdiff[pwl] = [ 0 {level:.12g} 1 {level:.12g} ]", "op"]
    names = list(currents)
    control += [f"let d{index} = {currents[name]}" for index, name in enumerate(names)]
    nodes = ["op_outp", "op_loadp", "op_loadn", "op_input", "op_stage", "op_tail"]
    control += ["let op_outp = v(outp)", "let op_loadp = v(xdut.loadp)", "let op_loadn = v(xdut.loadn)",
                "let op_input = v(diff)", "let op_stage = v(xdut.prep) - v(xdut.pren)", "let op_tail = v(xdut.tail)"]
    control += ["print " + " ".join([f"d{index}" for index in range(len(names))] + nodes)]
    text = trim.deck(setting, f"operating point at code {code}", OPTIONS, control)
    text = text.replace("\n.control\n", f"\n{nodeset}\n.control\n", 1)
    output = ngspice_run(setting.folder, f"op_code{code}", text)
    values = hand.printed(output, [f"d{index}" for index in range(len(names))] + nodes)
    if abs(values["op_input"] - level) > 1e-9:
        raise BenchError(f"code {code}: the operating point was found at {values['op_input'] * 1e3:.6f} mV, "
                         f"not {level * 1e3:.6f} mV")
    if values["op_outp"] > setting.vdd / 2:
        raise BenchError(f"code {code}: the operating point has flipped the output")
    for node in ("loadp", "loadn"):
        if abs(values[f"op_{node}"] - voltages[f"v(xdut.{node})"]) > AGREE:
            raise BenchError(f"code {code}: {node} is {values[f'op_{node}']:.6g} V at the operating point, "
                             f"{voltages[f'v(xdut.{node})']:.6g} V in the hold")
    return {name: values[f"d{index}"] for index, name in enumerate(names)}, {node[3:]: values[node] for node in nodes[1:]}


def trip_currents(setting, code, upper, nets, cell_devices):
    """(held level, {group: current}, {node: voltage}) just inside the upper trip point of code."""
    for attempt in range(TRIES):
        level = upper - MARGIN * 2 ** attempt
        voltages = held(setting, code, level, nets)
        if voltages is not None:
            break
    else:
        raise BenchError(f"code {code}: every hold flipped the latch, the last at {level * 1e3:.6f} mV")

    by_name = {device.name: device for device in cell_devices}
    members = groups(cell_devices, code)
    currents = {name: instance(by_name[name]) for group in members.values() for name in group}
    found, nodes = operating_point(setting, code, level, voltages, currents)
    return level, {group: sum(found[name] for name in names) for group, names in members.items()}, nodes


def drawn(code, corner):
    if corner not in LADDER_SHARES:
        raise BenchError(f"no ladder shares for corner {corner}; there are {' '.join(LADDER_SHARES)}")
    shares = iter(LADDER_SHARES[corner])
    weights = [next(shares) if isinstance(group, Ladder) and len(group.levels) > 1 else group.fingers for group in COMPARATOR.trim]
    return hand.drawn_delta(code, COMPARATOR.cross.fingers, COMPARATOR.diode.fingers, weights)


def main(environment=None):
    lines = []

    def emit(name, value):
        lines.append(trim.figure_line(name, value))
        print(lines[-1], flush=True)

    environment = os.environ if environment is None else environment
    try:
        folder, header, netlist, (vdd,) = ngspice.command_inputs(environment)
        corner = environment.get("SIGNOFF_CORNER", "")
        table = TABLE.read_text()
        for code in CODES:
            drawn(code, corner)
            hand.bench_h(table, code, corner)
        setting = trim.Setting(folder, header, netlist, vdd, 0.0)

        # trip points as the trim bench crosses them, on the netlist that signoff gives
        trips = {}
        budget = trim.Budget(2 * len(trim.CHAIN) * len(CODES) + trim.SPARE)
        trim.cross_codes(setting, trips, CODES, "trip", budget)
        crossed = trim.fine_crossed(trips)

        figures = gain_and_ucox(setting)
        for name in ("preamp_gain", "latch_tail_v", "ucox_ua_v2"):
            emit(name, figures[name])

        # currents on the flat netlist of the same devices, whose instance names do not move
        cell_devices = devices(COMPARATOR)
        cell_ports = flat_ports()
        (folder / FLAT).write_text(spice(CELL, cell_ports, cell_devices))
        flat = trim.Setting(folder, header, folder / FLAT, vdd, 0.0)
        nets = internal_nets(cell_devices, cell_ports)

        tail = COMPARATOR.tail * 1e-6
        ratio = COMPARATOR.pair.width / COMPARATOR.pair.length
        for code in CODES:
            upper, lower = crossed[code]
            h = hysteresis(upper, lower, trim.TOLERANCE)[0]
            emit(f"upper_code{code}_mv", upper * 1e3)
            emit(f"lower_code{code}_mv", lower * 1e3)
            emit(f"h_code{code}_mv", h * 1e3)

            level, currents, nodes = trip_currents(flat, code, upper, nets, cell_devices)
            emit(f"held_code{code}_mv", level * 1e3)
            for group in ("cross_a", "diode_b", "diode_a", "cross_b", "pair_a", "pair_b"):
                emit(f"{group}_code{code}_ua", currents[group] * 1e6)
            emit(f"stage_input_code{code}_mv", nodes["stage"] * 1e3)
            emit(f"trip_gain_code{code}", nodes["stage"] / level)
            for node in ("loadp", "loadn", "tail"):
                emit(f"{node}_code{code}_v", nodes[node])

        # the model from the printed figures, as a reader of the log finds them
        text = "\n".join(lines)
        for code in CODES:
            found = hand.model(text, code, tail, ratio)
            bench = hand.bench_h(table, code, corner)
            delta = drawn(code, corner)
            square = hand.square_law(delta, tail, figures["ucox_ua_v2"] * 1e-6, ratio, figures["preamp_gain"])
            emit(f"delta_code{code}", found["delta"])
            emit(f"pair_ratio_code{code}", found["pair_ratio"])
            emit(f"h_model_code{code}_mv", found["h"] * 1e3)
            emit(f"h_pair_code{code}_mv", hand.square_law(found["pair_ratio"], tail, figures["ucox_ua_v2"] * 1e-6, ratio,
                                                          figures["preamp_gain"]) * 1e3)
            emit(f"delta_drawn_code{code}", delta)
            emit(f"h_drawn_code{code}_mv", square * 1e3)
            emit(f"h_bench_code{code}_mv", bench * 1e3)
            emit(f"model_ratio_code{code}", found["h"] / bench)
            emit(f"drawn_ratio_code{code}", square / bench)
        print(f"note: currents of the flat netlist {FLAT} of lavtrimcells.cells.comparator_devices at corner {corner}, "
              f"h_bench from {TABLE.relative_to(ROOT)}")
    except (BenchError, trim.BenchError, MeasureError, OSError, ValueError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
