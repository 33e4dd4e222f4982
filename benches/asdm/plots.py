import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lavtrimcells.measure import modulator, ngspice  # noqa: E402
from lavtrimcells.measure.trim import MeasureError  # noqa: E402

WIDTH, HEIGHT = 480, 240
MARGIN = 48
FLOOR = -140.0


def frame(title, xlabel, ylabel, xticks, yticks, scale):
    """SVG lines of the axes, their ticks and labels; scale maps (x, y) in data units to pixels."""
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" '
             f'font-size="10">', f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{WIDTH / 2}" y="14" text-anchor="middle">{title}</text>',
             f'<text x="{WIDTH / 2}" y="{HEIGHT - 4}" text-anchor="middle">{xlabel}</text>',
             f'<text x="12" y="{HEIGHT / 2}" text-anchor="middle" transform="rotate(-90 12 {HEIGHT / 2})">{ylabel}</text>']
    left, top, right, bottom = MARGIN, 24, WIDTH - 12, HEIGHT - MARGIN + 12
    lines.append(f'<rect x="{left}" y="{top}" width="{right - left}" height="{bottom - top}" fill="none" stroke="black"/>')
    for value in xticks:
        x, _ = scale(value, 0)
        lines.append(f'<text x="{x:.1f}" y="{bottom + 12}" text-anchor="middle">{value:g}</text>')
    for value in yticks:
        _, y = scale(0, value)
        lines.append(f'<line x1="{left}" y1="{y:.1f}" x2="{right}" y2="{y:.1f}" stroke="#dddddd"/>')
        lines.append(f'<text x="{left - 4}" y="{y + 3:.1f}" text-anchor="end">{value:g}</text>')
    return lines, (left, top, right, bottom)


def mapper(xrange, yrange):
    left, top, right, bottom = MARGIN, 24, WIDTH - 12, HEIGHT - MARGIN + 12

    def scale(x, y):
        fx = (x - xrange[0]) / (xrange[1] - xrange[0])
        fy = (y - yrange[0]) / (yrange[1] - yrange[0])
        return left + fx * (right - left), bottom - min(max(fy, 0.0), 1.0) * (bottom - top)
    return scale


def polyline(points, colour):
    text = " ".join(f"{x:.1f},{y:.1f}" for x, y in points)
    return f'<polyline points="{text}" fill="none" stroke="{colour}" stroke-width="1"/>'


def spectrum_svg(record, periods, tone, band, title):
    """The Hann-windowed spectrum of the record up to band, in dB of the tone's peak bin."""
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(record.size) / record.size)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    level = 10 * np.log10(np.maximum(power / power[periods], 1e-30))
    frequency = np.arange(power.size) * tone / periods
    inside = frequency <= band
    scale = mapper((0, band / 1e3), (FLOOR, 0))
    lines, _ = frame(title, "frequency (kHz)", "dB of the tone", range(0, int(band / 1e3) + 1, 2),
                     range(int(FLOOR), 1, 20), scale)
    for f, value in zip(frequency[inside] / 1e3, level[inside]):
        x, y = scale(f, value)
        _, base = scale(f, FLOOR)
        lines.append(f'<line x1="{x:.1f}" y1="{base:.1f}" x2="{x:.1f}" y2="{y:.1f}" stroke="#0055ee"/>')
    return "\n".join(lines + ["</svg>"]) + "\n"


def staircase_svg(found, start, stop, tone, amplitude, title):
    """The staircase over one tone period from start, with the input's sine in vin / FS beside it."""
    chosen = modulator.window_cycles(found, start, stop)
    scale = mapper((0, (stop - start) * 1e6), (-1, 1))
    lines, _ = frame(title, "time (us)", "vin / FS", range(0, int((stop - start) * 1e6) + 1, 200),
                     (-1, -0.5, 0, 0.5, 1), scale)
    steps = []
    for begin, end, value in zip(chosen.start, chosen.end, chosen.value):
        steps += [scale((begin - start) * 1e6, value), scale((end - start) * 1e6, value)]
    lines.append(polyline(steps, "#0055ee"))
    time = np.linspace(start, stop, 400)
    # the tone's phase at start follows from the tone starting at time 0
    sine = amplitude * np.sin(2 * np.pi * tone * time)
    lines.append(polyline([scale((t - start) * 1e6, v) for t, v in zip(time, sine)], "#bb2200"))
    return "\n".join(lines + ["</svg>"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="small plots of an sndr run of the modulator")
    parser.add_argument("run", type=Path, help="run folder of the sndr bench, holding tone.dat")
    parser.add_argument("target", type=Path, help="folder of the figures")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--tone", type=float, default=1e3)
    parser.add_argument("--depth", type=float, default=0.8)
    parser.add_argument("--settle", type=float, default=0.5e-3)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--points", type=int, default=1024)
    parser.add_argument("--band", type=float, default=10e3)
    options = parser.parse_args(argv)
    try:
        text = (options.run / "tone.dat").read_text()
        columns = ngspice.read_columns(text, ["time", "v(outp)"], "tone.dat")
        found = modulator.cycles(*modulator.edges(columns["time"], columns["v(outp)"], options.vdd / 2))
        record = modulator.tone_window(found, options.settle, options.tone, options.periods,
                                       options.periods * options.points)
        spectrum = spectrum_svg(record, options.periods, options.tone, options.band,
                                "output spectrum, 1 kHz at 0.8 FS, Hann window")
        staircase = staircase_svg(found, options.settle, options.settle + 1 / options.tone, options.tone,
                                  options.depth, "reconstructed staircase and input, one period")
    except (OSError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    options.target.mkdir(parents=True, exist_ok=True)
    for name, svg in (("asdm_spectrum.svg", spectrum), ("asdm_staircase.svg", staircase)):
        (options.target / name).write_text(f"<!-- generated by python3 benches/asdm/plots.py -->\n{svg}")
        print(options.target / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
