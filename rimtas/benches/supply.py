import argparse
import time

from .. import RimtasError
from . import core
from .common import add_local_options, publish, setup_for

TEMPERATURE = 27


def figures(oscillation, current, vdd):
    """Supply current averaged over whole periods; a stopped oscillator has no periods to average over."""
    if oscillation.fosc <= 0:
        raise RimtasError(f"supply: the oscillator gave {oscillation.count} edges, so there is no whole "
                          f"period to average over")
    idd = -current
    return {"idd_ua": idd * 1e6, "power_uw": idd * vdd * 1e6, "fosc_khz": oscillation.fosc / 1e3,
            "periods": oscillation.count - 1}


def measure(run, times, osc, current, stop):
    vdd = core.vdd_of(None)
    found = core.oscillation(times, osc, run.start, stop, vdd)
    average = core.mean_current(times, current, found.first, found.last) if found.fosc > 0 else 0.0
    return figures(found, average, vdd)


def run_bench(setup, jobs):
    code = core.trim_code(setup.corner)
    run = core.Run(f"t{TEMPERATURE}", TEMPERATURE, code, title="supply")
    period = core.bench_period(setup.corner, [code], [TEMPERATURE])
    return core.run_all([run], setup, period, measure, jobs)[run.name]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench supply",
                                     description="Average supply current and power of tsense_core at 27 degC.")
    add_local_options(parser, core.CELL)
    args = parser.parse_args(argv)
    setup = setup_for("supply", core.CELL, args)
    started = time.monotonic()
    values = run_bench(setup, args.jobs)
    values["cpu_s"] = core.cpu_seconds()
    publish(setup, values, started)
