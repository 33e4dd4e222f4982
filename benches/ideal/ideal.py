import argparse
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import ngspice  # noqa: E402
from lavtrimcells.measure.modulator import measure  # noqa: E402
from lavtrimcells.measure.trim import MeasureError  # noqa: E402

DECK = Path(__file__).with_name("ideal.sp")

VDD = 3.3
TONE = 1e3
LEVEL = 0.05
PERIODS = 4
POINTS = 1024
RELTOL = 1e-7
MAXSTEP = 5e-9

# input schedule in s: zero input, +LEVEL, -LEVEL, then the tone
PLUS_START = 60e-6
MINUS_START = 120e-6
TONE_START = 180e-6
RAMP = 1e-9
# the first cycles after each change are left out
SKIP = 20e-6
SETTLE = 0.5e-3
# the record must end inside a whole cycle; the longest at 150 kHz and 80% depth is 18.5 us
SPARE = 40e-6


class BenchError(Exception):
    pass


def windows():
    return {
        "zero": (SKIP, PLUS_START),
        "plus": (PLUS_START + SKIP, MINUS_START),
        "minus": (MINUS_START + SKIP, TONE_START),
    }


def deck(fc0, periods, reltol, maxstep, output):
    stop = TONE_START + SETTLE + periods / TONE + SPARE
    return Template(DECK.read_text()).substitute(
        title=f"fc0 {fc0 / 1e3:g} kHz", tone=f"{TONE:g}", level=f"{LEVEL:g}", fc0=f"{fc0:g}",
        plus_start=f"{PLUS_START:g}", plus_edge=f"{PLUS_START + RAMP:g}",
        minus_start=f"{MINUS_START:g}", minus_edge=f"{MINUS_START + RAMP:g}",
        tone_start=f"{TONE_START:g}", tone_edge=f"{TONE_START + RAMP:g}",
        options=f"reltol={reltol:g}", maxstep=f"{maxstep:g}", stop=f"{stop:g}", output=output)


def run(folder, fc0, periods=PERIODS, points=POINTS, reltol=RELTOL, maxstep=MAXSTEP):
    """Figures of the ideal loop at fc0, with the CPU seconds of the ngspice run as cpu_s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"ideal_{fc0 / 1e3:g}k"
    output = folder / f"{name}.dat"
    output.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(fc0, periods, reltol, maxstep, output.name))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = ngspice.log_errors(text)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {folder / name}.sp (exit {done.returncode}): "
                         f"{errors[0] if errors else 'see the log'}")
    if not output.is_file():
        raise BenchError(f"ngspice wrote no {output}")

    columns = ngspice.read_columns(output.read_text(), ["time", "v(outp)"], output.name)
    figures = measure(columns["time"], columns["v(outp)"], VDD / 2, TONE, TONE_START + SETTLE, periods,
                      points * periods, LEVEL, **windows())
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["time_points"] = columns["time"].size
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the ideal loop with the staircase reconstruction")
    parser.add_argument("--fc0-khz", type=float, nargs="+", default=[250.0, 150.0])
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--maxstep-ns", type=float, default=MAXSTEP * 1e9)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ideal")
    options = parser.parse_args(argv)
    for fc0 in options.fc0_khz:
        try:
            figures = run(options.out, fc0 * 1e3, options.periods, reltol=options.reltol,
                          maxstep=options.maxstep_ns * 1e-9)
        except (BenchError, MeasureError) as error:
            print(error, file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name}_{fc0:g}k = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
