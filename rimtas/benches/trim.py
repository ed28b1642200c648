import argparse
import math
import sys
import time

from .. import RimtasError
from .. import model
from . import core
from .common import add_local_options, publish, setup_for

TEMPERATURES = (20, 35, 50)
CODES = tuple(range(8))
NO_BOW = -1.0            # null_code where some code has no bow, outside 0 to 7 so that the row fails


def bow(f20, f35, f50):
    """((f(20) + f(50))/2 - f(35)) over the slope (f(50) - f(20))/30, in degC; None without a rising slope."""
    slope = (f50 - f20) / (TEMPERATURES[-1] - TEMPERATURES[0])
    if not slope > 0:
        return None
    return ((f20 + f50) / 2 - f35) / slope


def null_code(bows):
    """Code at which the bow crosses zero, interpolated between neighbours.

    bows: {code: bow in degC, or None}. Where no neighbours change sign, the
    line through the end codes is extended to zero, which lies outside 0 to 7.
    """
    codes = sorted(bows)
    if len(codes) < 2:
        raise RimtasError("trim: the null code needs at least two codes")
    if any(bows[code] is None for code in codes):
        return NO_BOW
    for lower, upper in zip(codes, codes[1:]):
        low, high = bows[lower], bows[upper]
        if low == 0:
            return float(lower)
        if (low < 0) != (high < 0) or high == 0:
            return lower + (upper - lower) * low / (low - high)
    first, last = codes[0], codes[-1]
    if bows[last] == bows[first]:
        return NO_BOW
    return first - bows[first] * (last - first) / (bows[last] - bows[first])


def figures(fosc):
    """fosc: {code: {temp: Hz}} -> printed figures."""
    missing = [(code, temp) for code in CODES for temp in TEMPERATURES if temp not in fosc.get(code, {})]
    if missing:
        raise RimtasError("trim: no f_osc for " + ", ".join(f"code {code} at {temp} degC" for code, temp in missing))
    values, bows = {}, {}
    for code in CODES:
        row = fosc[code]
        for temp in TEMPERATURES:
            frequency = row[temp]
            if not isinstance(frequency, (int, float)) or math.isnan(frequency) or frequency < 0:
                raise RimtasError(f"trim: f_osc of code {code} at {temp} degC is {frequency!r}")
            values[f"fosc_khz_c{code}_{temp}"] = frequency / 1e3
        bows[code] = bow(*(row[temp] for temp in TEMPERATURES))
        if bows[code] is not None:
            values[f"bow_c_c{code}"] = bows[code]
    values["null_code"] = null_code(bows)
    return values


def nearest_code(null):
    """The code in 0 to 7 nearest a null code, which may lie outside the range."""
    return min(max(int(math.floor(null + 0.5)), CODES[0]), CODES[-1])


def model_figures(null, params):
    """The model's code against the code nearest the sweep's null.

    Where the model finds no null in 0 to 7, its code is the end code nearer
    its extrapolated null, and model_null_inside is 0.
    """
    predicted = model.null_code(params)
    inside = CODES[0] <= predicted <= CODES[-1]
    code = nearest_code(predicted)
    return {"model_null_code": predicted, "model_null_inside": int(inside), "model_code": code,
            "code_distance": abs(code - nearest_code(null))}


def measure(run, times, osc, current, stop):
    return core.oscillation(times, osc, run.start, stop, core.vdd_of(None))


def run_bench(setup, jobs, codes=CODES):
    runs = [core.Run(f"c{code}_t{temp}", temp, code, title=f"trim code {code}") for code in codes for temp in TEMPERATURES]
    period = core.bench_period(setup.corner, codes, TEMPERATURES)
    measured = core.run_all(runs, setup, period, measure, jobs)
    fosc = {}
    for run in runs:
        fosc.setdefault(run.code, {})[run.temp] = measured[run.name].fosc
    values = figures(fosc)
    values["short_runs"] = sum(1 for run in runs if measured[run.name].short)

    # A missing or stale fit leaves code_distance unprinted, so the model row fails and the others stand.
    try:
        params = core.corner_model(setup.corner)
    except RimtasError as error:
        print(f"trim: no model figures: {error}", file=sys.stderr)
    else:
        values.update(model_figures(values["null_code"], params))
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench trim",
                                     description="Bow of f_osc of tsense_core at every TRIM code, and the code that nulls it.")
    add_local_options(parser, core.CELL)
    args = parser.parse_args(argv)
    setup = setup_for("trim", core.CELL, args)
    started = time.monotonic()
    values = run_bench(setup, args.jobs)
    values["cpu_s"] = core.cpu_seconds()
    publish(setup, values, started)
