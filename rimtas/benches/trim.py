import argparse
import sys
import time

from .. import RimtasError
from .. import model
from ..curvature import BOW_TEMPERATURES, CODES, NO_NULL, bow, nearest_code, null_code
from . import core
from .common import add_local_options, publish, setup_for


def sweep(fosc):
    """fosc: {code: {temp: Hz}} -> printed figures, and the null code or None where the sweep has none."""
    missing = [(code, temp) for code in CODES for temp in BOW_TEMPERATURES if temp not in fosc.get(code, {})]
    if missing:
        raise RimtasError("trim: no f_osc for " + ", ".join(f"code {code} at {temp} degC" for code, temp in missing))
    values, bows = {}, {}
    for code in CODES:
        row = fosc[code]
        try:
            bows[code] = bow(*(row[temp] for temp in BOW_TEMPERATURES))
        except RimtasError as error:
            raise RimtasError(f"trim: code {code}: {error}") from None
        for temp in BOW_TEMPERATURES:
            values[f"fosc_khz_c{code}_{temp}"] = row[temp] / 1e3
        if bows[code] is not None:
            values[f"bow_c_c{code}"] = bows[code]
    null = null_code(bows)
    values["null_code"] = NO_NULL if null is None else null
    return values, null


def figures(fosc):
    return sweep(fosc)[0]


def model_figures(null, params):
    """The model's code against the code nearest the sweep's null.

    Where the model finds no null in 0 to 7, its code is the end code nearer
    its extrapolated null, and model_null_inside is 0. Where the sweep has no
    null (None), code_distance is left out so that its row fails.
    """
    predicted = model.null_code(params)
    if predicted is None:
        raise RimtasError("the model's dT^2 coefficient is the same at codes 0 and 7 and crosses nowhere")
    code = nearest_code(predicted)
    values = {"model_null_code": predicted, "model_null_inside": int(CODES[0] <= predicted <= CODES[-1]),
              "model_code": code}
    if null is not None:
        values["code_distance"] = abs(code - nearest_code(null))
    return values


def measure(run, times, osc, current, stop):
    return core.oscillation(times, osc, run.start, stop, core.vdd_of(None))


def run_bench(setup, jobs, codes=CODES):
    runs = [core.Run(f"c{code}_t{temp}", temp, code, title=f"trim code {code}")
            for code in codes for temp in BOW_TEMPERATURES]
    period = core.bench_period(setup.corner, codes, BOW_TEMPERATURES)
    measured = core.run_all(runs, setup, period, measure, jobs)
    fosc = {}
    for run in runs:
        fosc.setdefault(run.code, {})[run.temp] = measured[run.name].fosc
    values, null = sweep(fosc)
    values["short_runs"] = sum(1 for run in runs if measured[run.name].short)
    if null is None:
        print("trim: some code has no bow or the bows cross nowhere, so there is no null code", file=sys.stderr)

    # A missing or stale fit leaves code_distance unprinted, so the model row fails and the others stand.
    try:
        values.update(model_figures(null, core.corner_model(setup.corner)))
    except RimtasError as error:
        print(f"trim: no model figures: {error}", file=sys.stderr)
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
