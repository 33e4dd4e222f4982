import re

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
