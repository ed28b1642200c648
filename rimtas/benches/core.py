import concurrent.futures
import math
import os
import sys
import time
from dataclasses import dataclass

from .. import RimtasError
from .. import ngspice
from ..spec import design_point

CELL = "tsense_core"
REFCLK_HZ = 32768
MIN_PERIODS = 5

# TIMING (s)
RAMP = 1e-6
SETTLE = 4e-6           # from the end of the ramp or the rise of EN to the first counted edge
STEP = 1e-9
MAX_STEP = 20e-9
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"
# A run that stops on a time step too small is run again with these largest
# steps and options, in turn. The last relaxes reltol, which cleared the
# 1 ms ramp at fast and 50 degC where every smaller step had stopped.
RERUNS = ((13e-9, None), (5e-9, None), (MAX_STEP, "method=gear reltol=1e-3 rshunt=1e12"))
LONGEST_WINDOW = 4          # a slow run is extended up to this many windows
EN_EDGE = 10e-9
LOAD = "10f"            # the counter's clock input and its wire

# Simulated window after the settling time. A run with fewer than
# MIN_PERIODS + 1 edges in it is extended, as tt and slow were at 20 to
# 30 degC in the runs with the extracted cells.
WINDOW = {"tt": 16e-6, "slow": 45e-6, "fast": 10e-6}


@dataclass
class Run:
    name: str
    temp: float
    code: int
    ramp: float = RAMP
    en_low: float = None     # EN falls here and rises again at en_high
    en_high: float = None
    title: str = "run"

    @property
    def start(self):
        """The first instant at which an edge is counted."""
        return (self.en_high if self.en_high is not None else self.ramp) + SETTLE


@dataclass
class Oscillation:
    fosc: float              # Hz, 0 where fewer than MIN_PERIODS whole periods were seen
    count: int               # OSC rising edges, one for each reset of V_C, in the window
    first: float
    last: float


def corner_window(corner):
    if corner not in WINDOW:
        raise RimtasError(f"no simulated window for corner '{corner}' (known: {', '.join(WINDOW)})")
    return WINDOW[corner]


def trim_code(corner, design=None):
    """The TRIM code of a corner from design/tsense.toml [tsense_core.trim]."""
    design = design_point() if design is None else design
    codes = design.get("tsense_core", {}).get("trim", {})
    if corner not in codes:
        raise RimtasError(f"design/tsense.toml [tsense_core.trim] has no code for corner '{corner}'")
    code = codes[corner]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise RimtasError(f"design/tsense.toml [tsense_core.trim] {corner}: code must be a whole number 0 to 7, not {code!r}")
    return code


def window_counter(design=None):
    """N_win and the overhead cycles of a conversion, from design/tsense.toml [counter]."""
    design = design_point() if design is None else design
    counter = design.get("counter")
    if not isinstance(counter, dict):
        raise RimtasError("design/tsense.toml: table [counter] is missing")
    values = []
    for key in ("window_cycles", "overhead_cycles"):
        value = counter.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < (1 if key == "window_cycles" else 0):
            raise RimtasError(f"design/tsense.toml [counter] {key}: expected a whole number, not {value!r}")
        values.append(value)
    return tuple(values)


# DECK

def deck(run, setup, stop, max_step=MAX_STEP, options=OPTIONS):
    bits = [(run.code >> bit) & 1 for bit in range(3)]
    return ngspice.render("bench_core.sp.j2", title=run.title, temp=run.temp, corner=setup.corner,
                          header=setup.header, netlist=setup.netlist, ramp=run.ramp, en_low=run.en_low,
                          en_high=run.en_high, en_edge=EN_EDGE, bits=bits, load=LOAD, step=STEP, stop=stop,
                          max_step=max_step, options=options)


def read_wave(path):
    """time, v(osc) and i(vdd) from the deck's wrdata file."""
    if not path.is_file():
        raise RimtasError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RimtasError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 4:
            raise RimtasError(f"{path}:{number}: expected 4 columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise RimtasError(f"{path}: no waveform")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


# WAVEFORM FIGURES

def rising_edges(times, values, level):
    """Instants at which values rises through level, linearly interpolated."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def oscillation(times, osc, start, stop, vdd):
    edges = [edge for edge in rising_edges(times, osc, vdd / 2) if start <= edge <= stop]
    if len(edges) < MIN_PERIODS + 1:
        return Oscillation(0.0, len(edges), math.nan, math.nan)
    return Oscillation((len(edges) - 1) / (edges[-1] - edges[0]), len(edges), edges[0], edges[-1])


def mean_current(times, current, start, stop):
    """Average of current from start to stop, by the trapezoid rule on the simulator's own points."""
    if stop <= start:
        raise RimtasError(f"no interval to average over ({start:.4g} to {stop:.4g} s)")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        def at(instant):
            return current[index - 1] + (current[index] - current[index - 1]) * (instant - times[index - 1]) / span
        total += (at(left) + at(right)) / 2 * (right - left)
    return total / (stop - start)


# RUNNING

def vdd_of(setup):
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        return 1.2
    try:
        return float(value)
    except ValueError:
        raise RimtasError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def simulate_once(run, setup, stop):
    """Run one deck; a time step too small is run again with smaller largest steps, and said so."""
    folder = setup.folder / run.name
    attempts = ((MAX_STEP, None), *RERUNS)
    for attempt, (max_step, options) in enumerate(attempts):
        try:
            ngspice.run(deck(run, setup, stop, max_step, options or OPTIONS), folder, expect=("points",))
            break
        except ngspice.NgspiceError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(attempts) - 1:
                raise
            step, changed = attempts[attempt + 1]
            print(f"{CELL}: {setup.corner} {run.name}: time step too small, run again with steps "
                  f"of at most {step * 1e9:.0f} ns" + (f" and {changed}" if changed else ""), file=sys.stderr)
    times, osc, current = read_wave(folder / "wave.txt")
    if times[-1] < stop * 0.999:
        raise RimtasError(f"{folder}: the run ended at {times[-1]:.4g} s, before {stop:.4g} s")
    return times, osc, current


def simulate(run, setup, window):
    """Run one deck and return its waveform and the end of its counted window.

    A run that oscillates too slowly for MIN_PERIODS whole periods in the
    window is run again with a window twice as long, up to LONGEST_WINDOW
    windows. A run with fewer than two edges has stopped and is not extended.
    """
    started = time.monotonic()
    span = window
    while True:
        stop = run.start + span
        times, osc, current = simulate_once(run, setup, stop)
        count = oscillation(times, osc, run.start, stop, vdd_of(setup)).count
        if count >= MIN_PERIODS + 1 or count < 2 or span >= window * LONGEST_WINDOW:
            break
        span *= 2
        print(f"{CELL}: {setup.corner} {run.name}: {count} edges, run again over {span * 1e6:.0f} us", file=sys.stderr)
    print(f"{CELL}: {setup.corner} {run.name} done in {time.monotonic() - started:.0f} s", file=sys.stderr)
    return times, osc, current, stop


def run_all(runs, setup, window, measure, jobs):
    """measure(run, times, osc, current, stop) for every run, in parallel; returns {run.name: result}."""
    def one(run):
        return run.name, measure(run, *simulate(run, setup, window))

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, runs))


# MODEL

def corner_model(corner, fit=None):
    """The model's parameters of a corner from design/fit.toml, held to the design digest."""
    from ..model import Parameters
    if fit is None:
        from ..fit import load_fit
        fit = load_fit()
    if corner not in fit:
        raise RimtasError(f"design/fit.toml has no fit for corner '{corner}' (known: {', '.join(fit)})")
    return Parameters.from_fit(fit[corner], where=f"design/fit.toml [fit.{corner}]")
