import re
import subprocess
from pathlib import Path

import numpy as np

from lavtrimcells.measure.trim import MeasureError


class OutputError(MeasureError):
    """ngspice output that cannot be read, as against a reading that shows no crossing."""

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^\s*undefined parameter|unable to open|cannot open|"
    r"could not find a valid modelname|too (few|many) parameters for subcircuit|unknown subckt|"
    r"^\s*doanalyses:|iteration limit|singular matrix|no such vector",
    re.IGNORECASE,
)


def log_errors(text):
    """The lines of an ngspice log that make its results worthless.

    A stop condition pauses the analysis at the time point that met it, and ngspice then
    reports the pause, or at times the state of a step that it had not yet taken; a line
    right after the stop is therefore not counted.
    """
    found, stopped = [], False
    for line in text.splitlines():
        if not line.strip():
            continue
        if ERROR.search(line) and not (stopped and line.lstrip().lower().startswith("doanalyses:")):
            found.append(line.strip())
        stopped = "condition met: stop" in line
    return found


def read_columns(text, names, source="wrdata output"):
    """{name: array} from wrdata output written with wr_vecnames and wr_singlescale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise OutputError(f"{source} is empty")
    header = lines[0].split()
    if header != list(names):
        raise OutputError(f"{source} has the columns {' '.join(header)}, not {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise OutputError(f"{source} line {number} is not numbers: {line.strip()[:80]}") from None
        if len(row) != len(names):
            raise OutputError(f"{source} line {number} has {len(row)} values, not {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise OutputError(f"{source} has {len(rows)} rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise OutputError(f"{source} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def command_inputs(environment, numbers=("SIGNOFF_VDD",)):
    """Run folder, header, netlist and the named numbers that signoff gives a command bench.

    The folder is made if missing. A name that is not set, a missing file or a number that
    does not parse raises ValueError.
    """
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + tuple(numbers)
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ValueError(f"not set: {' '.join(missing)}")
    folder, header, netlist = (Path(environment[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise ValueError(f"no such file: {path}")
    values = []
    for name in numbers:
        try:
            values.append(float(environment[name]))
        except ValueError:
            raise ValueError(f"{name} {environment[name]!r} is not a number") from None
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, values


def batch(folder, name, text, outputs=(), error=OutputError):
    """Run the deck text as folder/name.sp in batch; (log, {output: text}) of the wrdata files it must write.

    A non-zero exit, an error line in the log or a missing output raises error.
    """
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    errors = log_errors(log_text)
    if done.returncode != 0 or errors:
        raise error(f"ngspice failed on {path} (exit {done.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    found = {}
    for output in outputs:
        file = folder / output
        if not file.is_file():
            raise error(f"ngspice wrote no {file}; see {log}")
        found[output] = file.read_text()
    return log_text, found
