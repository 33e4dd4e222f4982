import csv
import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure.trim import MeasureError, number  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

# An earlier sizing of the preamplifier candidate at fast crossed a trip point at the medium rate
# 4 to 14 uV before its static trip point (code 32, falling), so the trim bench's 5 uV allowance for one crossing
# voided the fine pass. The study allows 20 uV, under 0.5% of h near 5 mV.
trim.SPREAD = 20e-6

# The study's cells have the seven trim bits and the code table of the trim bench at the time of the study.
trim.BITS = 7
trim.CODES = range(128)
trim.FINE_CODES = (0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112, 127)
trim.MEDIUM_CODES = (24, 40, 56, 72, 88, 104, 120)
trim.PLANNED = 2 * (len(trim.CHAIN) * len(trim.FINE_CODES) + (len(trim.CHAIN) - 1) * len(trim.MEDIUM_CODES)
                    + len(trim.CHAIN) * trim.NEAR) + 2
trim.CROSSINGS = trim.PLANNED + trim.SPARE

# wiring that stands for the layout, in fF: (net, other terminal, capacitance); a name in place
# of a capacitance is a corner parameter, so that the wiring budget can be swept with --at
FIRST_LAYOUT = [("loadp", "vdd", 184), ("loadn", "vdd", 184), ("loadp", "xdut.loadn", 43)]
EXPECTED = {
    "loads": [("loadp", "vdd", "load_wiring_ff"), ("loadn", "vdd", "load_wiring_ff"), ("loadp", "xdut.loadn", "coupling_wiring_ff")],
    "preamp": [("prep", "vss", "preamp_wiring_ff"), ("pren", "vss", "preamp_wiring_ff"), ("pretail", "vss", 10)],
    "stage": [("tail", "vss", 20), ("mirror", "vss", 10), ("sense", "vss", 10), ("buffer", "vss", 10),
              ("outpb", "vss", 10)],
    "gates": [(f"gate{side}{bit}", "vdd", 5) for bit in range(7) for side in "pn"],
}
WIRING = {
    "study_comparator_first": FIRST_LAYOUT,
    "study_comparator_a": EXPECTED["loads"] + EXPECTED["stage"] + EXPECTED["gates"],
    "study_comparator_b": EXPECTED["loads"] + EXPECTED["preamp"] + EXPECTED["stage"] + EXPECTED["gates"],
}
INSTANCE = " trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn asdm_comparator\n"
CONTROL = "\n.control\n"


class StudyError(Exception):
    pass


def template(cell, wiring, text):
    """The trim bench deck with the study cell in place of asdm_comparator and the wiring capacitors added."""
    if text.count(INSTANCE) != 1 or text.count(CONTROL) != 1:
        raise StudyError("the trim bench deck no longer has one asdm_comparator instance and one control block")
    lines = []
    for index, (net, other, femtofarads) in enumerate(wiring):
        value = number(f"wiring of {net}", femtofarads)
        if value <= 0:
            raise StudyError(f"the wiring of {net} is {value} fF")
        lines.append(f"cwire{index} xdut.{net} {other} {value:g}f")
    text = text.replace(INSTANCE, f" trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn {cell}\n")
    return text.replace(CONTROL, "\n" + "\n".join(["* wiring"] + lines) + CONTROL)


def resolved(wiring, environment):
    """The wiring with each named capacitance taken from its corner parameter."""
    found = []
    for net, other, value in wiring:
        if isinstance(value, str):
            variable = f"SIGNOFF_{value.upper()}"
            if not environment.get(variable):
                raise StudyError(f"the wiring of {net} needs {variable}")
            value = environment[variable]
        found.append((net, other, value))
    return found


def near_step(rows, code):
    """Mean step of h over the near codes of code (trim.near_codes), from trim_table.csv rows {code: h_mv}."""
    near = trim.near_codes(code)
    missing = [each for each in near if each not in rows]
    if missing:
        raise StudyError(f"the table has no h at code {' '.join(map(str, missing))} beside code {code}")
    return (rows[near[-1]] - rows[near[0]]) / (near[-1] - near[0])


def read_h(folder):
    path = folder / "trim_table.csv"
    if not path.is_file():
        raise StudyError(f"no {path}")
    rows = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            try:
                rows[int(row["code"])] = float(row["h_mv"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path} has a row that is not a code and an h: {row}") from None
    if not rows:
        raise StudyError(f"{path} has no rows")
    return rows


def main(environment=None, arguments=()):
    def emit(name, value):
        figures[name] = value
        print(trim.figure_line(name, value), flush=True)

    environment = os.environ if environment is None else environment
    arguments = list(arguments)
    if len(arguments) != 1 or arguments[0] not in WIRING:
        print(f"study: name one cell of {', '.join(WIRING)}", file=sys.stderr)
        return 2
    cell = arguments[0]
    figures = {}
    try:
        setting = trim.setting(environment)
        deck = setting.folder / "study.sp"
        deck.write_text(template(cell, resolved(WIRING[cell], environment), trim.TEMPLATE.read_text()))
        setting.template = deck
        if environment.get("SIGNOFF_SEED", ""):
            if not environment.get("SIGNOFF_CODE"):
                raise StudyError("a mismatch sample needs SIGNOFF_CODE")
            used = trim.one_code(setting, trim.whole(environment["SIGNOFF_CODE"]), emit)
        else:
            used = trim.measure(setting, emit, table=True)
            emit("step_near5_mv", near_step(read_h(setting.folder), figures["code_near5"]))
    except (trim.BenchError, MeasureError, StudyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"note: {cell}, {used} crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
