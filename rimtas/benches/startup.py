import argparse
import time

from .. import RimtasError
from ..curvature import CALIBRATION_TEMPERATURES
from . import core
from .common import add_local_options, publish, setup_for

TEMPERATURES = CALIBRATION_TEMPERATURES   # the ends of the range
SLOW_RAMP = 1e-3
EN_OFF = 5e-6            # EN is held low this long, after the reference window
REFERENCE_SPAN = 1.5     # the reference window, in corner windows, since it cannot be extended


def runs_at(temp, code, window):
    """The 1 us ramp, whose first window is the conversion bench's f_osc and is followed by an EN cycle, and the 1 ms ramp."""
    en_low = core.RAMP + core.SETTLE + window * REFERENCE_SPAN
    fast = core.Run(f"fast_t{temp}", temp, code, en_low=en_low, en_high=en_low + EN_OFF, title="1 us ramp and EN cycle")
    slow = core.Run(f"slow_t{temp}", temp, code, ramp=SLOW_RAMP, title="1 ms ramp")
    return fast, slow


def error_pct(fosc, reference):
    if reference <= 0:
        raise RimtasError("startup: the reference run after a 1 us ramp did not oscillate")
    return abs(fosc - reference) / reference * 100


def figures(measured):
    """measured: {temp: {"reference", "enable", "ramp": f_osc in Hz}} -> printed figures."""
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
        for name in ("enable", "ramp"):
            values[f"{name}_error_pct_{temp}"] = error_pct(row[name], row["reference"])
            errors.append(values[f"{name}_error_pct_{temp}"])
    values["startup_fosc_error_pct"] = max(errors)
    return values


def measure_fast(run, times, osc, current, stop):
    """f_osc in the window after the ramp, and in the window after EN rises again."""
    vdd = core.vdd_of(None)
    reference = core.oscillation(times, osc, core.RAMP + core.SETTLE, run.en_low, vdd)
    enable = core.oscillation(times, osc, run.start, stop, vdd)
    return {"reference": reference.fosc, "enable": enable.fosc}


def measure_slow(run, times, osc, current, stop):
    return {"ramp": core.oscillation(times, osc, run.start, stop, core.vdd_of(None)).fosc}


def run_bench(setup, jobs):
    code = core.trim_code(setup.corner)
    window = core.corner_window(setup.corner)
    pairs = [runs_at(temp, code, window) for temp in TEMPERATURES]

    def measure(run, *wave):
        return (measure_fast if run.en_low is not None else measure_slow)(run, *wave)

    # The 1 us run simulates its first window, the EN cycle and a second window.
    results = core.run_all([run for pair in pairs for run in pair], setup, window, measure, jobs)
    measured = {}
    for temp, (fast, slow) in zip(TEMPERATURES, pairs):
        measured[temp] = {**results[fast.name], **results[slow.name]}
    return figures(measured)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench startup",
                                     description="f_osc of tsense_core after a 1 us and a 1 ms VDD ramp and an EN cycle, "
                                                 "against its value after the 1 us ramp.")
    add_local_options(parser, core.CELL)
    args = parser.parse_args(argv)
    setup = setup_for("startup", core.CELL, args)
    started = time.monotonic()
    publish(setup, run_bench(setup, args.jobs), started)
