import argparse
import math
import sys
import time

from .. import RimtasError
from .. import model
from ..curvature import BENCH_TEMPERATURES, BOW_TEMPERATURES, CALIBRATION_TEMPERATURES
from . import core
from .common import add_local_options, publish, setup_for

TEMPERATURES = BENCH_TEMPERATURES
SAMPLE_TEMPERATURES = BOW_TEMPERATURES   # mismatch samples, to keep CI within its time
CALIBRATION = CALIBRATION_TEMPERATURES
STOPPED_ERROR = 30.0      # degC, the whole range, where no calibration line exists


def counts(fosc, window_cycles):
    """N(T) = floor(f_osc(T) * t_win), with t_win = N_win / REFCLK."""
    window = window_cycles / core.REFCLK_HZ
    return {temp: math.floor(frequency * window) for temp, frequency in fosc.items()}


def calibrated_error(count):
    """T_est - T at each temperature after the line through the counts at 20 and 50 degC, or None without a line."""
    low, high = CALIBRATION
    missing = [temp for temp in CALIBRATION if temp not in count]
    if missing:
        raise RimtasError(f"conversion: no count at {', '.join(map(str, missing))} degC")
    if count[high] <= count[low]:
        return None
    scale = (high - low) / (count[high] - count[low])
    return {temp: low + (count[temp] - count[low]) * scale - temp for temp in sorted(count)}


def two_point_error(count):
    """Largest |T_est - T| after the two-point calibration; the whole range where there is no line."""
    error = calibrated_error(count)
    return STOPPED_ERROR if error is None else max(abs(value) for value in error.values())


def resolution(count):
    """Largest temperature step of one count between neighbouring bench temperatures."""
    temps = sorted(count)
    if len(temps) < 2:
        raise RimtasError("conversion: resolution needs at least two temperatures")
    return max((upper - lower) / max(count[upper] - count[lower], 1) for lower, upper in zip(temps, temps[1:]))


def figures(fosc, window_cycles, overhead_cycles):
    """fosc: {temp: Hz, 0 for a stopped oscillator} -> printed figures."""
    for temp, frequency in fosc.items():
        if not isinstance(frequency, (int, float)) or math.isnan(frequency) or frequency < 0:
            raise RimtasError(f"conversion: f_osc at {temp} degC is {frequency!r}")
    count = counts(fosc, window_cycles)
    values = {f"fosc_khz_{temp}": fosc[temp] / 1e3 for temp in sorted(fosc)}
    values.update({f"count_{temp}": count[temp] for temp in sorted(count)})
    values["error_c"] = two_point_error(count)
    values["resolution_c"] = resolution(count)
    values["rate_sps"] = core.REFCLK_HZ / (window_cycles + overhead_cycles)
    return values


def model_figures(fosc, params, code):
    """The model's f_osc and slope against the bench's, at the bench temperatures; a stopped oscillator is 100 %."""
    values, errors = {}, []
    for temp in sorted(fosc):
        predicted = model.f_osc(params, temp, code)
        values[f"fosc_model_khz_{temp}"] = predicted / 1e3
        measured = fosc[temp]
        errors.append(100.0 if measured <= 0 else abs(predicted - measured) / measured * 100)
    values["fosc_error_pct"] = max(errors)

    low, high = CALIBRATION
    span = high - low
    measured_slope = (fosc[high] - fosc[low]) / span
    model_slope = (model.f_osc(params, high, code) - model.f_osc(params, low, code)) / span
    values["slope_hz_k"] = measured_slope
    values["slope_model_hz_k"] = model_slope
    values["slope_error_pct"] = 100.0 if measured_slope <= 0 else abs(model_slope - measured_slope) / measured_slope * 100
    return values


def measure(run, times, osc, current, stop):
    return core.oscillation(times, osc, run.start, stop, core.vdd_of(None))


def run_bench(setup, jobs, temperatures=TEMPERATURES, code=None):
    code = core.trim_code(setup.corner) if code is None else code
    window_cycles, overhead_cycles = core.window_counter()
    period = core.bench_period(setup.corner, [code], TEMPERATURES)
    runs = [core.Run(f"t{temp}", temp, code, title="conversion") for temp in temperatures]
    measured = core.run_all(runs, setup, period, measure, jobs)
    fosc = {run.temp: measured[run.name].fosc for run in runs}
    values = figures(fosc, window_cycles, overhead_cycles)
    values["code"] = code
    values.update({f"periods_{run.temp}": max(measured[run.name].count - 1, 0) for run in runs})
    values["short_runs"] = sum(1 for run in runs if measured[run.name].short)

    # A missing or stale fit leaves fosc_error_pct unprinted, so the model row fails and the others stand.
    try:
        params = core.corner_model(setup.corner)
    except RimtasError as error:
        print(f"conversion: no model figures: {error}", file=sys.stderr)
    else:
        values.update(model_figures(fosc, params, code))
    return values


def sample_run(setup):
    """A mismatch sample: signoff's header then reads the kit's mismatch libraries."""
    return "_mismatch" in setup.header.read_text()


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench conversion",
                                     description="f_osc of tsense_core from 20 to 50 degC at the corner's code, "
                                                 "the two-point error and the resolution.")
    add_local_options(parser, core.CELL)
    parser.add_argument("--code", type=int, help="TRIM code (default: the corner's, from design/tsense.toml)")
    args = parser.parse_args(argv)
    if args.code is not None and not 0 <= args.code <= 7:
        raise RimtasError(f"--code must be 0 to 7, not {args.code}")
    setup = setup_for("conversion", core.CELL, args)
    started = time.monotonic()
    temperatures = SAMPLE_TEMPERATURES if sample_run(setup) else TEMPERATURES
    values = run_bench(setup, args.jobs, temperatures, args.code)
    values["cpu_s"] = core.cpu_seconds()
    publish(setup, values, started)
