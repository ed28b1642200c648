import argparse
import concurrent.futures
import sys
import time
from dataclasses import dataclass

from .. import ROOT, RimtasError
from .. import ngspice
from ..curvature import BOW_TEMPERATURES, REFERENCE_C
from .common import Numerics, add_local_options, cpu_seconds, need, port_wiring, publish, setup_for

CELL = "tsense_comparator"
BIAS_NETLIST = ROOT / "build" / "spice" / "tsense_bias.spice"

# OSCILLATOR STAND-INS
CAP_SIDE = 22.3         # um, a cap_cmim square of 0.75 pF at cap_typ, as C of tsense_core
SLOPE_FROM, SLOPE_TO = 0.1, 0.2  # V_C span over which C is read from the charging slope
RESET_WIDTH = 0.5e-6     # reset pulse of the supply-current run
LATCH_DELAY = 50e-9      # from the comparator edge to the reset switch
DIODE = "w=1u l=2u"      # the bias bench's stand-in for the comparator diode, and the pulse input
IBIAS_VOLTAGE = 0.3
LOAD_P, LOAD_N = "w=0.3u l=0.13u", "w=0.15u l=0.13u"  # the pulse generator's input gate

# TIMING (s)
RAMP = 1e-6
# V_REF and I_BIAS settle within 2 us of the ramp, but the node min_n1 of the
# first inverter floats while IBIAS is low and leaks down for about 30 us at
# fast. A release at 5 us moved the trip offsets at fast by up to 0.17 mV, so
# the charge and forced decks still release V_C at START.
START = 20e-6
PERIOD_START = 3e-6      # first release of the period deck, whose figures follow the first trip
REFERENCE_STOP = 5e-6    # end of the reference deck, whose V_REF has settled 2 us before
SETTLE_SPAN = 2e-6
FORCED_SPAN = 20e-6      # forced ramp of V_C from 0 to FORCED_TOP
FORCED_TOP = 0.4
KNEE = 0.99              # trip: the V_C source current falls to this share of I_BIAS
EDGE_STOP = START + FORCED_SPAN + 4e-6  # bound of the charge and forced decks, which autostop ends at the last edge
NUMERICS = Numerics("gear", 1e-5, 2e-9)   # at reltol 1e-4 the delay at fast and 50 degC read 3 % short

# Each unit has a deck of its own, which ends at that unit's last edge. The units
# share no node, and unit a alone gives the figures of the former deck of all three.
UNITS = {"charge": (("a", "charge", "V_C charged by I_BIAS into C"),),
         "forced": (("b", "forced", "V_C forced through the trip point"),),
         "reference": (("r", "reference", "bias cell loaded as on the bias bench"),)}
EDGE_DECKS = tuple(UNITS)


@dataclass
class Unit:
    name: str
    kind: str
    title: str


WIRED_PORTS = ("vc", "ibias", "iref", "vref", "out")


def deck(kind, temp, setup, period=None, numerics=NUMERICS):
    if kind in UNITS:
        units = [Unit(*unit) for unit in UNITS[kind]]
        start, stop = (REFERENCE_STOP, REFERENCE_STOP) if kind == "reference" else (START, EDGE_STOP)
    elif kind == "period":
        if not period or period <= RESET_WIDTH:
            raise RimtasError(f"period {period} s is no longer than the reset pulse")
        units = [Unit("p", "period", "periodic reset at the operating rate")]
        start = PERIOD_START
        stop = start + 3 * period
    else:
        raise RimtasError(f"unknown comparator deck '{kind}'")
    return ngspice.render("bench_comparator.sp.j2", kind=kind, temp=temp, corner=setup.corner, header=setup.header,
                          netlist=setup.netlist, bias_netlist=BIAS_NETLIST, units=units, ramp=RAMP, start=start,
                          settle_span=SETTLE_SPAN, forced_span=FORCED_SPAN, forced_top=FORCED_TOP, knee=KNEE,
                          cap_side=CAP_SIDE, slope_from=SLOPE_FROM, slope_to=SLOPE_TO, reset_width=RESET_WIDTH, period=period, diode=DIODE,
                          ibias_voltage=IBIAS_VOLTAGE, load_p=LOAD_P, load_n=LOAD_N, numerics=numerics, stop=stop,
                          wiring=port_wiring(setup, WIRED_PORTS, "comparator"))


def run_edge(temp, setup, folder, numerics=NUMERICS, kind="edge"):
    """Measures of the charge, forced and reference decks in subfolders of folder, or of the one deck kind in folder.

    A unit whose OUT never rises runs its deck to the bound.
    """
    if kind == "edge":
        measured = {}
        for part in EDGE_DECKS:
            measured.update(run_edge(temp, setup, folder / part, numerics, part))
        return measured
    if kind not in UNITS:
        raise RimtasError(f"unknown comparator deck '{kind}'")
    return ngspice.run(deck(kind, temp, setup, numerics=numerics), folder, expect=DECK_NAMES[kind],
                       may_fail=stop_names(kind))


def stop_names(kind):
    """The deck's autostop measures, which a unit that never trips leaves missing."""
    names = []
    for name, role, _ in UNITS[kind]:
        if role != "reference":
            names.append(f"stop_out_{name}")
        if role == "charge":
            names.append(f"stop_vc_{name}")
    return tuple(names)


def operating_period(edge):
    """Charge time to the comparator edge, the latch delay and the reset pulse."""
    charge = edge["tout_a"] - START
    if charge <= 0:
        raise RimtasError(f"the comparator edge comes {charge} s after V_C is released")
    return charge + LATCH_DELAY + RESET_WIDTH


# FIGURES

EDGE_NAMES = ("vref_a", "ibias_a", "tvref_a", "tout_a", "vcout_a", "tlow_a", "thigh_a",
              "vref_b", "ibias_b", "trip_b", "vref_r", "delay_a")
PERIOD_NAMES = ("idd_p",)
DECK_NAMES = {kind: tuple(name for name in EDGE_NAMES if name.endswith("_" + units[0][0]))
              for kind, units in UNITS.items()}
CHARGE_NAMES = DECK_NAMES["charge"]


def edge_delay(measured, where):
    """Delay of unit a, from V_C crossing V_REF to OUT crossing VDD/2, in s.

    ngspice prints a measured time to seven digits, 10 ps at 20 us, so the
    delay is taken from its own trig-targ measure and not from tout_a - tvref_a.
    """
    (delay,) = need(measured, ("delay_a",), where)
    return delay


def figures(results):
    """results: {temp: measures of the edge and period decks} -> printed figures."""
    missing = [temp for temp in BOW_TEMPERATURES if temp not in results]
    if missing:
        raise RimtasError(f"comparator: no run at {', '.join(map(str, missing))} degC")
    values, offsets, shifts, delays, currents = {}, {}, {}, {}, {}
    for temp in BOW_TEMPERATURES:
        measured = results[temp]
        vref, ibias, tvref, _, vcout, tlow, thigh, vref_forced, ibias_forced, trip, vref_bench, _ = \
            need(measured, EDGE_NAMES, f"comparator {temp} degC")
        (idd,) = need(measured, PERIOD_NAMES, f"comparator {temp} degC")
        for unit, current in (("charged", ibias), ("forced", ibias_forced)):
            if current <= 0:
                raise RimtasError(f"comparator {temp} degC: I_BIAS of the {unit} unit is {current:.3g} A, "
                                  "the bias cell has not started")
        if thigh <= tlow:
            raise RimtasError(f"comparator {temp} degC: V_C reached {SLOPE_TO} V no later than {SLOPE_FROM} V")
        capacitance = ibias * (thigh - tlow) / (SLOPE_TO - SLOPE_FROM)
        delay = edge_delay(measured, f"comparator {temp} degC")
        offsets[temp] = (trip - vref_forced) * 1e3
        shifts[temp] = abs(vref - vref_bench) * 1e3
        delays[temp] = delay * 1e9
        currents[temp] = -idd * 1e9
        values[f"ibias_na_{temp}"] = ibias * 1e9
        values[f"vref_mv_{temp}"] = vref * 1e3
        values[f"vref_bench_mv_{temp}"] = vref_bench * 1e3
        values[f"delay_ns_{temp}"] = delays[temp]
        values[f"cap_pf_{temp}"] = capacitance * 1e12
        if tvref <= START:
            raise RimtasError(f"comparator {temp} degC: V_C reached V_REF before its release")
        values[f"charge_ns_{temp}"] = (tvref - START) * 1e9
        values[f"delay_trip_ns_{temp}"] = (delay + capacitance * (vref - trip) / ibias) * 1e9
        values[f"vc_at_edge_mv_{temp}"] = vcout * 1e3
        values[f"trip_offset_mv_{temp}"] = offsets[temp]
        values[f"idd_na_{temp}"] = currents[temp]
    cold, hot = BOW_TEMPERATURES[0], BOW_TEMPERATURES[-1]
    values["trip_shift_mv_k"] = (offsets[hot] - offsets[cold]) / (hot - cold)
    values["trip_offset_abs_mv"] = abs(offsets[REFERENCE_C])
    values["vref_shift_mv"] = max(shifts.values())
    values["delay_max_ns"] = max(delays.values())
    values["idd_max_na"] = max(currents.values())
    return values


# RUNNING

def run_decks(setup, jobs):
    if not BIAS_NETLIST.is_file():
        raise RimtasError(f"{BIAS_NETLIST} not found (run 'python3 -m rimtas render')")

    def one(temp):
        started = time.monotonic()
        edge = run_edge(temp, setup, setup.folder / f"edge_t{temp}")
        period = operating_period(edge)
        timed = ngspice.run(deck("period", temp, setup, period), setup.folder / f"period_t{temp}",
                            expect=PERIOD_NAMES)
        print(f"comparator: {setup.corner} {temp} degC done in {time.monotonic() - started:.0f} s, "
              f"period {period * 1e6:.2f} us", file=sys.stderr)
        return temp, {**edge, **timed}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, BOW_TEMPERATURES))
    return {**figures(results), "cpu_s": cpu_seconds()}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench comparator",
                                     description="Delay, trip point, V_REF loading and supply current of tsense_comparator.")
    add_local_options(parser, CELL)
    args = parser.parse_args(argv)
    setup = setup_for("comparator", CELL, args)
    started = time.monotonic()
    publish(setup, run_decks(setup, max(1, min(args.jobs, 3))), started)
