import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import ngspice  # noqa: E402
from lavtrimcells.measure.trim import MeasureError  # noqa: E402

SWEEP = "sweep.dat"
COLUMNS = ("v-sweep", "current")

AMPLITUDE = 0.12
SPAN = 0.15
DEGREE = 7
POINTS = 31
# largest rms residual of the fit, as a share of the current range (-72 dBc is 2.5e-4 of the peak)
RESIDUAL = 1e-6
SAMPLES = 4096


def transfer(text, source=SWEEP):
    columns = ngspice.read_columns(text, COLUMNS, source)
    vin, current = columns["v-sweep"], columns["current"]
    if np.any(np.diff(vin) <= 0):
        raise MeasureError(f"{source}: the input does not rise from row to row")
    if vin[0] > -SPAN + 1e-9 or vin[-1] < SPAN - 1e-9:
        raise MeasureError(f"{source} spans {vin[0] * 1e3:.1f} to {vin[-1] * 1e3:.1f} mV, "
                           f"not -{SPAN * 1e3:.0f} to +{SPAN * 1e3:.0f} mV")
    return vin, current


def fitted(vin, current):
    inside = np.abs(vin) <= SPAN + 1e-9
    if inside.sum() < POINTS:
        raise MeasureError(f"{inside.sum()} points within +-{SPAN * 1e3:.0f} mV, fewer than {POINTS}")
    polynomial = np.polynomial.Polynomial.fit(vin[inside], current[inside], DEGREE)
    spread = np.ptp(current[inside])
    if spread <= 0:
        raise MeasureError("the current does not change over the sweep")
    residual = np.sqrt(np.mean((polynomial(vin[inside]) - current[inside]) ** 2)) / spread
    if residual > RESIDUAL:
        raise MeasureError(f"the fit leaves an rms residual of {residual:.2e} of the current range, "
                           f"above {RESIDUAL:.0e}")
    return polynomial


def third_harmonic(polynomial, amplitude=AMPLITUDE):
    """Third harmonic over the fundamental, in dBc, of the polynomial driven by a sine."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    spectrum = np.fft.rfft(polynomial(amplitude * np.sin(phase)))
    fundamental, third = abs(spectrum[1]), abs(spectrum[3])
    if fundamental <= 1e-9 * np.max(np.abs(spectrum[1:])):
        raise MeasureError("the fitted current has no fundamental")
    return 20 * np.log10(third / fundamental)


def main(environment=None):
    environment = os.environ if environment is None else environment
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        print("fit: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / SWEEP
    try:
        text = path.read_text()
    except OSError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    try:
        hd3 = third_harmonic(fitted(*transfer(text, str(path))))
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(f"hd3_fit_dbc = {hd3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
