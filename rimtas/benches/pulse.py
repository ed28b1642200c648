import argparse
import concurrent.futures
import math
import re
import sys
import time
from dataclasses import replace

from .. import ROOT, RimtasError
from .. import ngspice
from ..curvature import BOW_TEMPERATURES, CODES, bow, null_code
from ..spec import design_point
from . import comparator
from .common import Numerics, add_local_options, cpu_seconds, need, port_wiring, publish, setup_for

CELL = "tsense_pulse"
BIAS_NETLIST = ROOT / "build" / "spice" / "tsense_bias.spice"
COMPARATOR_NETLIST = ROOT / "build" / "spice" / "tsense_comparator.spice"
SPAN_CODES = (1, 6)      # codes that must bracket the null of every corner

# DRIVE AND LOADS
DIODE = "w=1u l=2u"      # the bias bench's stand-in for the comparator diode
IBIAS_VOLTAGE = 0.3
SWITCH = "w=1u l=0.13u"  # gate of the reset switch of tsense_core

# TIMING (s)
RAMP = 1e-6
FIRST = 3e-6             # first short input pulse; ISTARVE has settled by then
SPACING = 2.5e-6         # one short pulse per SPACING, and the held input SPACING after the last

# The last short pulse gives the short-input W_p, which needs two pulses before
# it to settle. W_p also grows when the chain has had less than SPACING to
# recover, so the held input keeps the same spacing.
PULSES = tuple(FIRST + index * SPACING for index in range(3))
SHORT = 20e-9
EDGE = 1e-9
HELD = PULSES[-1] + SPACING  # the input is held high from here
TRAIN_PULSES = 4         # short pulses of a train deck; the last two give W_p and its settling
TRAIN_BOUND = 3          # a train deck ends by this many expected W_p after its last pulse
STARVE_WINDOW = 1e-6     # ISTARVE is averaged over this span before FIRST
LEVEL_SPAN = 10          # pulses are counted within this many W_p of the held input
BOUND_SHARE = 1.5        # the bound allows LEVEL_SPAN widths of this many times the expected W_p
NUMERICS = Numerics("gear", 1e-6, 10e-9)  # at reltol 1e-4 the starved edges were stepped over, W_p 1.3 % long


FAILED_AT = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
RETRIES = 3


def run_width_deck(text, folder, changes=None, held=HELD):
    """Run a width deck again where ngspice gives up on a time step or ends too soon.

    ngspice now and then stops on one of the deck's fast edges with a time step
    too small. The deck is first run again with trapezoidal integration. A
    failure after that, before the input is held, is run once more with gear
    and half the largest step. One while the input is held cuts the run 50 ns
    before it, so the pulses before it still count. Any other failure, or more
    than RETRIES reruns, is raised. A run that reached its bound with fewer
    than three held pulses before LEVEL_SPAN of its own W_p is run once more up
    to a bound from that W_p. Each change made is appended to changes.
    """
    halved = cut = extended = False
    expect, may_fail = (PULSE_NAMES, ("rh2", "rh3", "stop_rise")) if held else (TRAIN_NAMES, ("stop_fall",))
    held = held or math.inf
    for attempt in range(RETRIES + 2):
        name = folder if attempt == 0 else folder.with_name(f"{folder.name}_retry{attempt}")
        try:
            measured = ngspice.run(text, name, expect=expect, may_fail=may_fail)
        except ngspice.NgspiceError as error:
            failed = FAILED_AT.search(str(error))
            if not failed or attempt >= RETRIES:
                raise
            moment = float(failed.group(1))
            if "method=gear" in text and not halved:
                text = text.replace("method=gear", "method=trap")
                change = "run again with trap"
            elif moment <= held and not halved:
                text = re.sub(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", lambda match: f"tran {match.group(1)} {match.group(2)} 0 "
                              f"{float(match.group(3)) / 2:.6g}", text.replace("method=trap", "method=gear"), count=1)
                halved = True
                change = "run again with gear and half the largest step"
            elif moment > held:
                text = with_stop(text, moment - 50e-9)
                cut = True
                change = f"run again up to {(moment - 50e-9) * 1e6:.3f} us"
            else:
                raise
            report(folder, changes, f"time step too small at {moment * 1e6:.3f} us, {change}")
            continue

        if cut or held == math.inf:
            return measured
        stop = level_stop(measured, stop_of(text))
        if stop is None:
            return measured
        if extended:
            raise RimtasError(f"{name / 'deck.sp'}: the run up to {stop_of(text) * 1e6:.3f} us still ends before "
                              f"{LEVEL_SPAN} W_p of the held input")
        report(folder, changes, f"{stop_of(text) * 1e6:.3f} us is short of {LEVEL_SPAN} W_p of the held input, "
                                f"run again up to {stop * 1e6:.3f} us")
        text = with_stop(text, stop)
        extended = True
    raise RimtasError(f"{folder / 'deck.sp'}: no run finished after {RETRIES + 1} reruns")


def report(folder, changes, change):
    print(f"pulse: {folder.name}: {change}", file=sys.stderr)
    if changes is not None:
        changes.append(change)


def stop_of(text):
    """End of simulated time of a deck's tran line, in s."""
    found = re.search(r"(?m)^tran \S+ (\S+) ", text)
    if not found:
        raise RimtasError("the width deck has no tran line")
    return float(found.group(1))


def with_stop(text, stop):
    return re.sub(r"(?m)^tran (\S+) \S+ ", lambda match: f"tran {match.group(1)} {stop:.6g} ", text, count=1)


def level_stop(measured, stop):
    """None where a run up to stop counted every held pulse, else a later stop that will.

    The count needs the rises within LEVEL_SPAN W_p of the held input. A run
    that saw three of them needs no more, and one that ended before the
    span is given LEVEL_SPAN widths of BOUND_SHARE times its measured W_p.
    """
    if "rh3" in measured:
        return None
    rise, fall = need(measured, ("rh1", "fh1"), "pulse width deck")
    width = fall - rise
    if not width > 0 or stop >= HELD + LEVEL_SPAN * width:
        return None
    return HELD + LEVEL_SPAN * BOUND_SHARE * width


def expected_width(corner, temp, code, fit=None):
    """W_p of a code at temp from the fit of design/fit.toml, W_0·(1 + beta_w·(T − T0) + gamma_w·(T − T0)²).

    It only bounds simulated time, so the fit is read without holding it to the
    design digest, and a planted fault still runs to a bound.
    """
    from ..fit import FIT_PATH, load_fit
    from ..model import Parameters
    from ..spec import read_toml
    if fit is None:
        written = read_toml(FIT_PATH).get("fit", {}).get("design_digest")
        fit = load_fit(digest=written)
    if corner not in fit:
        raise RimtasError(f"design/fit.toml has no fit for corner '{corner}' (known: {', '.join(fit)})")
    params = Parameters.from_fit(fit[corner], where=f"design/fit.toml [fit.{corner}]")
    delta = temp - params.reference_c
    width = params.wp0[code] * (1 + params.beta_w[code] * delta + params.gamma_w[code] * delta ** 2)
    if not width > 0:
        raise RimtasError(f"design/fit.toml [fit.{corner}]: W_p of code {code} at {temp} degC is {width:.4g} s")
    return width


def stop_time(corner, temp, code, fit=None):
    """Bound of a width deck: LEVEL_SPAN widths of the held input, each BOUND_SHARE of the expected W_p.

    A cell whose held input fires three pulses ends far sooner, by autostop at
    the third rise.
    """
    return HELD + LEVEL_SPAN * BOUND_SHARE * expected_width(corner, temp, code, fit)


WIRED_NODES = {"rst": "rst", "istarve": "istarve_dut"}  # port of the cell, node of the width deck


def check_drive(code, istarve, deck_name):
    if code not in CODES:
        raise RimtasError(f"TRIM code {code} is outside {CODES[0]} to {CODES[-1]}")
    if isinstance(istarve, bool) or not isinstance(istarve, (int, float)) or not istarve > 0:
        raise RimtasError(f"ISTARVE of the {deck_name} must be a current above 0 A, not {istarve!r}")


def deck_wiring(setup):
    return {WIRED_NODES[port]: farads for port, farads in port_wiring(setup, tuple(WIRED_NODES), "pulse").items()}


def deck(temp, code, setup, istarve, numerics=NUMERICS):
    check_drive(code, istarve, "width deck")
    return ngspice.render("bench_pulse.sp.j2", temp=temp, code=code, corner=setup.corner, header=setup.header,
                          netlist=setup.netlist, istarve=istarve, ramp=RAMP,
                          stop=stop_time(setup.corner, temp, code),
                          pulses=PULSES, width=SHORT, edge=EDGE, held=HELD, switch=SWITCH, numerics=numerics,
                          wiring=deck_wiring(setup))


def train_deck(temp, code, setup, istarve, spacing, numerics=NUMERICS):
    """TRAIN_PULSES short input pulses spaced as the core spaces them, with no held input.

    In the core the reset line is low for the charge time and the comparator
    and latch delays, and the chain recovers over that time, so W_p of a train
    follows the period that the core runs at.
    """
    check_drive(code, istarve, "train deck")
    if isinstance(spacing, bool) or not isinstance(spacing, (int, float)) or not SHORT + 2 * EDGE < spacing < 1e-4:
        raise RimtasError(f"the train deck's pulse spacing must lie between {(SHORT + 2 * EDGE) * 1e9:g} ns and "
                          f"100 us, not {spacing!r}")
    pulses = tuple(FIRST + index * spacing for index in range(TRAIN_PULSES))
    stop = pulses[-1] + TRAIN_BOUND * BOUND_SHARE * expected_width(setup.corner, temp, code)
    return ngspice.render("bench_pulse.sp.j2", temp=temp, code=code, corner=setup.corner, header=setup.header,
                          netlist=setup.netlist, istarve=istarve, ramp=RAMP, stop=stop,
                          pulses=pulses, width=SHORT, edge=EDGE, held=None, switch=SWITCH, numerics=numerics,
                          wiring=deck_wiring(setup))


def train_widths(measured, where):
    """W_p of the last pulse of a train and of the one before it, in s."""
    rise, fall, earlier_rise, earlier_fall = need(measured, ("rs", "fs", "rp", "fp"), where)
    width, earlier = fall - rise, earlier_fall - earlier_rise
    if not width > 0 or not earlier > 0:
        raise RimtasError(f"{where}: no pulse on RST")
    return width, earlier


def starve_deck(temp, setup, numerics=NUMERICS):
    return ngspice.render("bench_pulse_starve.sp.j2", temp=temp, corner=setup.corner, header=setup.header,
                          netlist=setup.netlist, bias_netlist=BIAS_NETLIST, ramp=RAMP, stop=FIRST,
                          window=STARVE_WINDOW, ibias_voltage=IBIAS_VOLTAGE, diode=DIODE, switch=SWITCH,
                          numerics=numerics)


def starving_current(temp, setup, folder, numerics=NUMERICS):
    """ISTARVE in A that tsense_bias gives the pulse generator at temp, averaged up to FIRST."""
    measured = ngspice.run(starve_deck(temp, setup, numerics), folder, expect=("istarve",))
    current = measured["istarve"]
    if not current > 0:
        raise RimtasError(f"{folder / 'deck.sp'}: ISTARVE is {current:.4g} A; the bias cell gives the pulse generator "
                          "no current")
    return current


# FIGURES

PULSE_NAMES = ("rs", "fs", "tin", "idd", "rh1", "fh1")
TRAIN_NAMES = ("rs", "fs", "rp", "fp")


def pulse_names(code):
    return [f"{name}_{code}" for name in PULSE_NAMES]


def period(oscillator, pulse_width):
    """One period of the oscillator: C·V_REF/I_BIAS, the comparator delay, the latch and the pulse."""
    return (oscillator["capacitance"] * oscillator["vref"] / oscillator["ibias"]
            + oscillator["delay"] + oscillator["latch"] + pulse_width)


def oscillator_point(edge):
    ibias, vref, tvref, tout, tlow, thigh = need(edge, ("ibias_a", "vref_a", "tvref_a", "tout_a", "tlow_a", "thigh_a"),
                                                 "comparator edge deck")
    if ibias <= 0 or thigh <= tlow:
        raise RimtasError(f"comparator edge deck: I_BIAS {ibias:.3g} A or the charging slope is not usable")
    capacitance = ibias * (thigh - tlow) / (comparator.SLOPE_TO - comparator.SLOPE_FROM)
    return {"ibias": ibias, "vref": vref, "delay": tout - tvref, "capacitance": capacitance}


def widths_of(measured, code, where):
    """W_p of the held input and of the short input, in s, from one code's measures."""
    rise, fall, held_rise, held_fall = need(measured, [f"{name}_{code}" for name in ("rs", "fs", "rh1", "fh1")], where)
    width, short = held_fall - held_rise, fall - rise
    if not width > 0 or not short > 0:
        raise RimtasError(f"{where}, code {code}: no pulse on RST")
    return width, short


def figures(results, oscillators):
    """results: {temp: pulse deck measures}; oscillators: {temp: oscillator_point(...)}."""
    missing = [temp for temp in BOW_TEMPERATURES if temp not in results or temp not in oscillators]
    if missing:
        raise RimtasError(f"pulse: no run at {', '.join(map(str, missing))} degC")
    values, widths, shorts, currents, latches, levels = {}, {}, {}, {}, {}, {}
    for temp in BOW_TEMPERATURES:
        measured = results[temp]
        for code in CODES:
            rise, _, start, idd, _, _ = need(measured, pulse_names(code), f"pulse {temp} degC")
            width, short = widths_of(measured, code, f"pulse {temp} degC")
            widths[temp, code], shorts[temp, code] = width, short
            currents[temp, code] = -idd * 1e9
            latches[temp, code] = rise - start
            later = [measured.get(f"rh{count}_{code}") for count in (1, 2, 3)]
            levels[temp, code] = sum(1 for moment in later
                                     if moment is not None and moment <= HELD + LEVEL_SPAN * width)
            values[f"wp_ns_c{code}_{temp}"] = width * 1e9
            values[f"wp_short_ns_c{code}_{temp}"] = short * 1e9

    low, middle, high = BOW_TEMPERATURES
    steps = [(widths[temp, code] - widths[temp, code + 1]) / widths[temp, code] * 100
             for temp in BOW_TEMPERATURES for code in CODES[:-1]]
    slopes = [abs(widths[high, code] - widths[low, code]) / ((high - low) * widths[middle, code]) * 100
              for code in CODES]
    latch = max(latches.values())

    # A missing bow or null raises here, because f_osc is built from the measured I_BIAS, which must rise.
    bows = {}
    for code in CODES:
        frequencies = [1 / period(dict(oscillators[temp], latch=latch), widths[temp, code])
                       for temp in BOW_TEMPERATURES]
        bows[code] = bow(*frequencies)
        if bows[code] is None:
            raise RimtasError(f"pulse: code {code}: f_osc does not rise from {low} to {high} degC, "
                              "so there is no calibration line")
        values[f"bow_c{code}"] = bows[code]
    null = null_code(bows)
    if null is None:
        raise RimtasError("pulse: the bows of the end codes are equal and cross nowhere, so there is no null code")
    inside = min(max(int(math.floor(null)), CODES[0]), CODES[-2])

    values["wp_step_min_pct"] = min(steps)
    values["wp_tc_pct_k"] = max(slopes)
    values["null_code"] = null
    values["span_margin_codes"] = min(null - SPAN_CODES[0], SPAN_CODES[1] - null)
    values["step_error_c"] = abs(bows[inside + 1] - bows[inside])
    values["short_input_pct"] = max(abs(shorts[key] - widths[key]) / widths[key] * 100 for key in widths)
    values["level_set_pulses"] = min(levels.values())
    values["idd_max_na"] = max(currents.values())
    values["latch_delay_ns"] = latch * 1e9
    return values


# RUNNING

def run_decks(setup, jobs):
    for path in (BIAS_NETLIST, COMPARATOR_NETLIST):
        if not path.is_file():
            raise RimtasError(f"{path} not found (run 'python3 -m rimtas render')")
    oscillator_setup = replace(setup, netlist=COMPARATOR_NETLIST, wiring={})

    def starve(temp):
        return temp, starving_current(temp, setup, setup.folder / f"starve_t{temp}")

    def width(job):
        temp, code = job
        started = time.monotonic()
        measured = run_width_deck(deck(temp, code, setup, starving[temp]), setup.folder / f"t{temp}_c{code}")
        print(f"pulse: {setup.corner} {temp} degC code {code} done in {time.monotonic() - started:.0f} s",
              file=sys.stderr)
        return temp, {f"{name}_{code}": value for name, value in measured.items()}

    def edge(temp):
        measured = comparator.run_edge(temp, oscillator_setup, setup.folder / f"charge_t{temp}", kind="charge")
        print(f"pulse: {setup.corner} {temp} degC oscillator point done", file=sys.stderr)
        return temp, oscillator_point(measured)

    results = {temp: {} for temp in BOW_TEMPERATURES}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        starving = dict(pool.map(starve, BOW_TEMPERATURES))
        oscillators = pool.map(edge, BOW_TEMPERATURES)
        for temp, measured in pool.map(width, [(temp, code) for temp in BOW_TEMPERATURES for code in CODES]):
            results[temp].update(measured)
        oscillators = dict(oscillators)
    return {**figures(results, oscillators), "cpu_s": cpu_seconds()}


def core_widths(setup, jobs, gaps, estimates, passes=2):
    """W_p of every code at each temperature from trains spaced as in the core.

    gaps: {temp: s} the reset line stays low in the core between pulses, the
    charge time and the comparator and latch delays. estimates: {(temp, code):
    s} W_p to space the first pass with; each later pass is spaced with the
    widths of the one before. Returns the figures of the last pass, how far
    its last pulse lies from the one before, and how far the last pass moved.
    """
    missing = [temp for temp in BOW_TEMPERATURES if temp not in gaps]
    missing += [f"{temp} degC code {code}" for temp in BOW_TEMPERATURES for code in CODES if (temp, code) not in estimates]
    if missing:
        raise RimtasError(f"pulse trains: no gap or first width for {', '.join(map(str, missing))}")
    if passes < 1:
        raise RimtasError(f"pulse trains need at least one pass, not {passes}")

    def starve(temp):
        return temp, starving_current(temp, setup, setup.folder / f"train_starve_t{temp}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        starving = dict(pool.map(starve, BOW_TEMPERATURES))
        widths, moves, settling = dict(estimates), {}, {}
        for number in range(1, passes + 1):
            def train(key, number=number, before=dict(widths)):
                temp, code = key
                text = train_deck(temp, code, setup, starving[temp], gaps[temp] + before[key])
                measured = run_width_deck(text, setup.folder / f"train{number}_t{temp}_c{code}", held=None)
                return key, train_widths(measured, f"pulse train {number}, {temp} degC code {code}")
            done = dict(pool.map(train, [(temp, code) for temp in BOW_TEMPERATURES for code in CODES]))
            moves = {key: abs(width - widths[key]) / width for key, (width, _) in done.items()}
            settling = {key: abs(width - earlier) / width for key, (width, earlier) in done.items()}
            widths = {key: width for key, (width, _) in done.items()}
            print(f"pulse: {setup.corner} train pass {number} done, W_p moved by up to {100 * max(moves.values()):.3f} %",
                  file=sys.stderr)
    values = {f"wp_core_ns_c{code}_{temp}": widths[temp, code] * 1e9 for temp in BOW_TEMPERATURES for code in CODES}
    values["wp_core_pass_pct"] = 100 * max(moves.values())
    values["wp_core_settle_pct"] = 100 * max(settling.values())
    return values


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench pulse",
                                     description="Pulse width per code, its slope, level set and supply current of tsense_pulse.")
    add_local_options(parser, CELL)
    args = parser.parse_args(argv)
    setup = setup_for("pulse", CELL, args)
    started = time.monotonic()
    publish(setup, run_decks(setup, max(1, min(args.jobs, 3))), started)
