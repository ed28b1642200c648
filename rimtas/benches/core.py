import concurrent.futures
import math
import os
import sys
import time
from dataclasses import dataclass

from .. import RimtasError
from .. import ngspice
from ..spec import design_point
from .common import cpu_seconds

CELL = "tsense_core"
REFCLK_HZ = 32768
LOAD = "10f"            # the counter's clock input and its wire

# RUN LENGTH
PERIODS = 2             # periods a run measures, k; the convergence study shows the periods agree
BOUND_SPAN = 3          # the bound allows BOUND_SPAN * k of the longest model period
SLOWEST = 5             # times the model period at which a run still counts as oscillating
EDGE_NAME = "osc_edge"  # measures on the rising edges of OSC, which end the run

# TIMING (s)
RAMP = 1e-6
SETTLE = 4e-6           # from the end of the ramp or the rise of EN to the first counted edge
EN_EDGE = 10e-9
STEP = 1e-9

# INTEGRATION
# The largest steps and the options come from the convergence study. At the
# fast corner the periods are shortest, and a mismatch sample with a high
# I_BIAS read its bow 0.03 degC off at 5 ns, so that corner runs at 3 ns. A
# run that stops on a time step too small is run again at RETRY_SHARES of its
# step, in turn, and never with a looser tolerance. The stops seen so far land
# at a comparator trip or a latch clear, and a step a little shorter passes
# them, so the first retry is not a halving.
MAX_STEP = 5e-9
CORNER_MAX_STEP = {"fast": 3e-9}
RETRY_SHARES = (0.8, 0.5)
OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"


def corner_step(corner):
    """The largest step of a corner's runs."""
    return CORNER_MAX_STEP.get(corner, MAX_STEP)


@dataclass
class Run:
    name: str
    temp: float
    code: int
    ramp: float = RAMP
    en_low: float = None     # EN falls here and rises again at en_high
    en_high: float = None
    title: str = "run"
    max_step: float = None   # the corner's step where none is given
    periods: int = PERIODS
    retry_steps: tuple = None  # RETRY_SHARES of the step where none are given
    used_step: float = None  # the largest step of the attempt that finished, set by simulate

    @property
    def start(self):
        """The first instant at which an edge is counted."""
        return (self.en_high if self.en_high is not None else self.ramp) + SETTLE


@dataclass
class Oscillation:
    fosc: float              # Hz, 0 where fewer than two edges were seen
    count: int               # OSC rising edges used, one for each reset of V_C
    first: float
    last: float
    short: bool = False      # the bound came before PERIODS whole periods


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


# BOUND

def longest_period(params, codes, temperatures):
    """The longest model period over the codes and temperatures of a bench."""
    from .. import model
    periods = []
    for code in codes:
        for temp in temperatures:
            frequency = model.f_osc(params, temp, code)
            if not frequency > 0:
                raise RimtasError(f"the model gives no period at code {code} and {temp} degC ({frequency!r} Hz)")
            periods.append(1 / frequency)
    if not periods:
        raise RimtasError("no code or temperature to bound the runs by")
    return max(periods)


def bound(run, period, periods=PERIODS, slowest=SLOWEST):
    """End of simulated time: the settling time and BOUND_SPAN * k of slowest times the longest model period."""
    if not period > 0:
        raise RimtasError(f"the longest model period is {period!r} s")
    return run.start + BOUND_SPAN * periods * slowest * period


def bench_period(corner, codes, temperatures):
    """Longest model period of a bench from design/fit.toml.

    The bound only limits simulated time, so the fit is read without holding
    it to the design digest, and a planted fault still runs to a bound.
    """
    from ..fit import FIT_PATH, load_fit
    from ..model import Parameters
    from ..spec import read_toml
    written = read_toml(FIT_PATH).get("fit", {}).get("design_digest")
    tables = load_fit(digest=written)
    if corner not in tables:
        raise RimtasError(f"design/fit.toml has no fit for corner '{corner}' (known: {', '.join(tables)})")
    params = Parameters.from_fit(tables[corner], where=f"design/fit.toml [fit.{corner}]")
    return longest_period(params, codes, temperatures)


# DECK

def deck(run, setup, stop, max_step, options=OPTIONS, periods=PERIODS):
    bits = [(run.code >> bit) & 1 for bit in range(3)]
    return ngspice.render("bench_core.sp.j2", title=run.title, temp=run.temp, corner=setup.corner,
                          header=setup.header, netlist=setup.netlist, ramp=run.ramp, en_low=run.en_low,
                          en_high=run.en_high, en_edge=EN_EDGE, bits=bits, load=LOAD, step=STEP, stop=stop,
                          max_step=max_step, options=options, start=run.start, edges=periods + 1,
                          edge_name=EDGE_NAME, level=vdd_of(setup) / 2)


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


def oscillation(times, osc, start, stop, vdd, periods=PERIODS):
    """f_osc from the first periods + 1 rising edges of OSC from start to stop.

    A run that reached stop with fewer edges is measured from those it has,
    and marked short. Fewer than two edges is a stopped oscillator.
    """
    edges = [edge for edge in rising_edges(times, osc, vdd / 2) if start <= edge <= stop][:periods + 1]
    if len(edges) < 2:
        return Oscillation(0.0, len(edges), math.nan, math.nan, True)
    return Oscillation((len(edges) - 1) / (edges[-1] - edges[0]), len(edges), edges[0], edges[-1],
                       len(edges) < periods + 1)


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


def simulate(run, setup, period, periods=None, options=OPTIONS):
    """Run one deck up to its bound, or until ngspice's autostop after the last measured edge.

    The run first goes to the bound at the model period. A stopped oscillator
    still takes the largest step throughout, so it ends there with no edge,
    while a run with an edge but too few goes again to the bound at SLOWEST
    times the model period: a sample at slow and 20 degC has run at 22 % of
    the model's f_osc. A run that stops on a time step too small is run again with
    each of the run's retry steps below its own, and a run that still fails
    raises with its deck named.
    """
    started = time.monotonic()
    periods = run.periods if periods is None else periods
    folder = setup.folder / run.name
    first = run.max_step if run.max_step is not None else corner_step(setup.corner)
    retries = run.retry_steps if run.retry_steps is not None else tuple(share * first for share in RETRY_SHARES)
    steps = [first] + [step for step in retries if step < first]
    may_fail = tuple(f"{EDGE_NAME}{index}" for index in range(1, periods + 2))
    for stop in (bound(run, period, periods, 1), bound(run, period, periods)):
        for attempt, max_step in enumerate(steps):
            try:
                ngspice.run(deck(run, setup, stop, max_step, options, periods), folder, expect=("points",),
                            may_fail=may_fail)
                run.used_step = max_step
                break
            except ngspice.NgspiceError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                    raise
                print(f"{CELL}: {setup.corner} {run.name}: time step too small, run again with steps "
                      f"of at most {steps[attempt + 1] * 1e9:.3g} ns", file=sys.stderr)
        times, osc, current = read_wave(folder / "wave.txt")
        found = oscillation(times, osc, run.start, stop, vdd_of(setup), periods)
        if times[-1] < stop * 0.999 and found.short:
            raise RimtasError(f"{folder / 'deck.sp'}: the run ended at {times[-1]:.4g} s, before its bound of "
                              f"{stop:.4g} s, with {found.count} edges")
        if not found.short or found.count == 0:
            break
        print(f"{CELL}: {setup.corner} {run.name}: {found.count} edges by {stop * 1e6:.1f} us, run again to "
              f"the bound of {SLOWEST} model periods", file=sys.stderr)
    if found.short:
        state = "stopped" if found.fosc == 0 else f"measured from {found.count} edges"
        print(f"{CELL}: {setup.corner} {run.name}: {found.count} edges by the bound of {stop * 1e6:.1f} us, "
              f"{state}", file=sys.stderr)
    print(f"{CELL}: {setup.corner} {run.name} done in {time.monotonic() - started:.0f} s, "
          f"{times[-1] * 1e6:.1f} us simulated", file=sys.stderr)
    return times, osc, current, stop


def run_all(runs, setup, period, measure, jobs):
    """measure(run, times, osc, current, stop) for every run, in parallel; returns {run.name: result}."""
    def one(run):
        return run.name, measure(run, *simulate(run, setup, period))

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
