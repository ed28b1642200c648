import argparse
import time

from .. import RimtasError
from ..curvature import CALIBRATION_TEMPERATURES
from . import core
from .common import add_local_options, publish, setup_for

TEMPERATURES = CALIBRATION_TEMPERATURES   # the ends of the range
SLOW_RAMP = 1e-3
EN_OFF = 5e-6            # EN is held low this long, once the sensor has settled after the 1 us ramp

# The 1 ms ramps take their own largest step and more periods, from their
# own study against the row, since they cost most per run. Each is held to a
# 1 us ramp run at the step that the ramp finished with, so that the step's
# own error in f_osc cancels and its jitter is averaged over the periods.
RAMP_MAX_STEP = 20e-9
RAMP_RETRY_STEPS = (16e-9, 10e-9, 5e-9)
RAMP_PERIODS = 8


def runs_at(temp, code):
    """The runs of one temperature: {name: Run}, the ramp's reference last."""
    en_low = core.RAMP + core.SETTLE
    return {
        "reference": core.Run(f"reference_t{temp}", temp, code, title="1 us ramp"),
        "enable": core.Run(f"enable_t{temp}", temp, code, en_low=en_low, en_high=en_low + EN_OFF,
                           title="1 us ramp and EN cycle"),
        "ramp": core.Run(f"ramp_t{temp}", temp, code, ramp=SLOW_RAMP, title="1 ms ramp", max_step=RAMP_MAX_STEP,
                         periods=RAMP_PERIODS, retry_steps=RAMP_RETRY_STEPS),
        "ramp_reference": ramp_reference(temp, code, RAMP_MAX_STEP),
    }


def ramp_reference(temp, code, step):
    return core.Run(f"ramp_reference_t{temp}", temp, code, title="1 us ramp at the step of the 1 ms ramp",
                    max_step=step, periods=RAMP_PERIODS, retry_steps=RAMP_RETRY_STEPS)


def error_pct(fosc, reference):
    if reference <= 0:
        raise RimtasError("startup: the reference run after a 1 us ramp did not oscillate")
    return abs(fosc - reference) / reference * 100


def figures(measured):
    """measured: {temp: {"reference", "enable", "ramp", "ramp_reference": f_osc in Hz}} -> printed figures."""
    missing = [temp for temp in TEMPERATURES if temp not in measured]
    if missing:
        raise RimtasError(f"startup: no run at {', '.join(map(str, missing))} degC")
    values, errors = {}, []
    for temp in TEMPERATURES:
        row = measured[temp]
        absent = [name for name in ("reference", "enable", "ramp") if name not in row]
        if absent:
            raise RimtasError(f"startup {temp} degC: no f_osc after {', '.join(absent)}")
        values[f"fosc_khz_{temp}"] = row["reference"] / 1e3
        if "ramp_reference" not in row:
            raise RimtasError(f"startup {temp} degC: no f_osc after the 1 us ramp at the step of the 1 ms ramp")
        references = {"enable": row["reference"], "ramp": row["ramp_reference"]}
        for name in ("enable", "ramp"):
            values[f"{name}_error_pct_{temp}"] = error_pct(row[name], references[name])
            errors.append(values[f"{name}_error_pct_{temp}"])
    values["startup_fosc_error_pct"] = max(errors)
    return values


def measure(run, times, osc, current, stop):
    return core.oscillation(times, osc, run.start, stop, core.vdd_of(None), run.periods)


def run_bench(setup, jobs):
    code = core.trim_code(setup.corner)
    period = core.bench_period(setup.corner, [code], TEMPERATURES)
    named = {temp: runs_at(temp, code) for temp in TEMPERATURES}

    # The 1 ms ramps go first, since they are the longest, and their references
    # follow at the step each ramp finished with.
    first = sorted((run for group in named.values() for name, run in group.items() if name != "ramp_reference"),
                   key=lambda run: -run.ramp)
    results = core.run_all(first, setup, period, measure, jobs)
    for temp, group in named.items():
        group["ramp_reference"] = ramp_reference(temp, code, group["ramp"].used_step)
    results.update(core.run_all([group["ramp_reference"] for group in named.values()], setup, period, measure, jobs))

    measured = {temp: {name: results[run.name].fosc for name, run in group.items()} for temp, group in named.items()}
    values = figures(measured)
    for temp, group in named.items():
        values[f"ramp_step_ns_{temp}"] = group["ramp"].used_step * 1e9
    values["short_runs"] = sum(1 for result in results.values() if result.short)
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench startup",
                                     description="f_osc of tsense_core after a 1 us and a 1 ms VDD ramp and an EN cycle, "
                                                 "against its value after the 1 us ramp.")
    add_local_options(parser, core.CELL)
    args = parser.parse_args(argv)
    setup = setup_for("startup", core.CELL, args)
    started = time.monotonic()
    values = run_bench(setup, args.jobs)
    values["cpu_s"] = core.cpu_seconds()
    publish(setup, values, started)
