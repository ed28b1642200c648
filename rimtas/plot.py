import re
from pathlib import Path

from . import ROOT, RimtasError
from .benches import conversion
from .curvature import BENCH_TEMPERATURES

PICTURES = ROOT / "doc" / "img"
COLOURS = {"tt": "#1f6fb4", "slow": "#c0392b", "fast": "#27864a"}
WIDTH, HEIGHT, MARGIN = 520, 320, 56
FIGURE = re.compile(r"^(fosc_khz|count|fosc_model_khz)_(\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_conversion(path):
    """f_osc in kHz and N per temperature from a conversion bench's figures.txt."""
    path = Path(path)
    if not path.is_file():
        raise RimtasError(f"{path} not found (run 'python3 -m rimtas bench conversion' first)")
    tables = {"fosc_khz": {}, "count": {}, "fosc_model_khz": {}}
    for line in path.read_text().splitlines()[1:]:
        match = FIGURE.match(line.strip())
        if match:
            tables[match.group(1)][int(match.group(2))] = float(match.group(3))
    fosc, count = tables["fosc_khz"], tables["count"]
    missing = [temp for temp in BENCH_TEMPERATURES if temp not in fosc or temp not in count]
    if missing:
        raise RimtasError(f"{path}: no f_osc or count at {', '.join(map(str, missing))} degC")
    return fosc, count


def read_model(path):
    """The model's f_osc in kHz per temperature from a conversion bench's figures.txt."""
    path = Path(path)
    if not path.is_file():
        raise RimtasError(f"{path} not found (run 'python3 -m rimtas bench conversion' first)")
    model = {}
    for line in path.read_text().splitlines()[1:]:
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "fosc_model_khz":
            model[int(match.group(2))] = float(match.group(3))
    missing = [temp for temp in BENCH_TEMPERATURES if temp not in model]
    if missing:
        raise RimtasError(f"{path}: no model f_osc at {', '.join(map(str, missing))} degC (no fit for the run?)")
    return model


def calibrated_error(count):
    error = conversion.calibrated_error(count)
    if error is None:
        raise RimtasError("the count does not rise from 20 to 50 degC, so there is no calibration line")
    return error


def svg_plot(series, title, label, out):
    """A line plot of {name: {temp: value}} over temperature, written as SVG."""
    values = [value for points in series.values() for value in points.values()]
    low, high = min(values), max(values)
    if high == low:
        low, high = low - 1, high + 1
    low, high = low - 0.05 * (high - low), high + 0.05 * (high - low)
    temps = BENCH_TEMPERATURES
    left, right = temps[0], temps[-1]

    def x(temp):
        return MARGIN + (temp - left) / (right - left) * (WIDTH - 1.5 * MARGIN)

    def y(value):
        return HEIGHT - MARGIN - (value - low) / (high - low) * (HEIGHT - 1.5 * MARGIN)

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="12">',
             '<rect width="100%" height="100%" fill="white"/>',
             f'<text x="{WIDTH / 2}" y="18" text-anchor="middle" font-size="14">{title}</text>',
             f'<text x="14" y="{HEIGHT / 2}" transform="rotate(-90 14 {HEIGHT / 2})" text-anchor="middle">{label}</text>',
             f'<text x="{WIDTH / 2}" y="{HEIGHT - 12}" text-anchor="middle">temperature (degC)</text>']
    for temp in temps:
        lines.append(f'<line x1="{x(temp):.1f}" y1="{y(low):.1f}" x2="{x(temp):.1f}" y2="{y(high):.1f}" stroke="#ddd"/>')
        lines.append(f'<text x="{x(temp):.1f}" y="{y(low) + 16:.1f}" text-anchor="middle">{temp}</text>')
    for step in range(5):
        value = low + (high - low) * step / 4
        lines.append(f'<line x1="{x(left):.1f}" y1="{y(value):.1f}" x2="{x(right):.1f}" y2="{y(value):.1f}" stroke="#ddd"/>')
        lines.append(f'<text x="{x(left) - 6:.1f}" y="{y(value) + 4:.1f}" text-anchor="end">{value:.3g}</text>')
    for index, (name, points) in enumerate(series.items()):
        colour = COLOURS.get(name.split()[0], "black")
        dash = ' stroke-dasharray="6 4"' if name.endswith("model") else ""
        path = " ".join(f"{x(temp):.1f},{y(points[temp]):.1f}" for temp in sorted(points))
        lines.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"{dash}/>')
        lines.append(f'<text x="{WIDTH - MARGIN / 2 - 70}" y="{40 + 16 * index}" fill="{colour}">{name}</text>')
    lines.append("</svg>")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def plot_conversion(runs, out=PICTURES):
    """runs: {corner: figures.txt of its conversion run} -> the f_osc and error pictures."""
    fosc, error = {}, {}
    for corner, path in runs.items():
        frequency, count = read_conversion(path)
        fosc[corner] = frequency
        error[corner] = calibrated_error(count)
    out = Path(out)
    written = [svg_plot(fosc, "f_osc of tsense_core at each corner's TRIM code", "f_osc (kHz)", out / "core_fosc.svg"),
               svg_plot(error, "error after the two-point calibration at 20 and 50 degC", "T_est - T (degC)",
                        out / "core_error.svg")]

    # model against ngspice
    both, deviation = {}, {}
    for corner, path in runs.items():
        model = read_model(path)
        both[corner], both[f"{corner} model"] = fosc[corner], model
        deviation[corner] = {temp: (model[temp] - fosc[corner][temp]) / fosc[corner][temp] * 100
                             if fosc[corner][temp] > 0 else 100.0 for temp in model}
    written += [svg_plot(both, "f_osc of the model (dashed) and of ngspice", "f_osc (kHz)", out / "model_fosc.svg"),
                svg_plot(deviation, "model f_osc against ngspice", "(f_model - f) / f (%)", out / "model_error.svg")]
    return written
