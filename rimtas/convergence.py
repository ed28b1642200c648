import concurrent.futures
import datetime
import math
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from typing import Callable

import numpy

from . import ROOT, RimtasError, ngspice
from .benches import comparator, pulse
from .benches.common import Numerics, Setup, need, pick_netlist, write_header
from .curvature import BENCH_TEMPERATURES, BOW_TEMPERATURES, REFERENCE_C
from .fit import quadratic
from .spec import corners

OUTPUT = ROOT / "build" / "convergence"
REFERENCE = Numerics("gear", 1e-6, 2e-9)
HALVED_SHARE = 0.1       # halving the step may move a figure by under this share of the limit
JOBS = 3
ROLES = ("bench", "halved", "reference")


@dataclass(frozen=True)
class Study:
    name: str
    cell: str
    numerics: Numerics   # the bench's own setting
    tolerance: float     # largest difference from the reference, as a share of it or in the unit
    cases: tuple
    names: tuple         # figures that every run of the study must give
    unit: str
    run: Callable        # (setup, numerics, case, folder, notes) -> {figure: value}
    label: Callable      # case -> name of its run folder
    about: Callable      # case -> words for the progress lines
    needs: tuple = ()    # files the decks include besides the cell
    absolute: bool = False  # tolerance in the unit, for the bench and the halved step alike
    analysis: Callable = None  # {role: figures} -> text added to the report


# PULSE BENCH

PULSE_TEMPERATURES = (20, 50)
PULSE_CODES = (0, 4, 7)  # both ends of the trim and the code nearest the null at tt


def pulse_run(setup, numerics, case, folder, notes):
    temp, code = case
    istarve = pulse.starving_current(temp, setup, folder.with_name(f"{folder.name}_starve"), numerics)
    measured = pulse.run_width_deck(pulse.deck(temp, code, setup, istarve, numerics), folder, notes)
    held, short = pulse.widths_of({f"{name}_{code}": value for name, value in measured.items()}, code,
                                  f"pulse {temp} degC")
    return {f"wp_ns_c{code}_{temp}": held * 1e9, f"wp_short_ns_c{code}_{temp}": short * 1e9}


PULSE_CASES = tuple((temp, code) for code in PULSE_CODES for temp in PULSE_TEMPERATURES)
PULSE = Study(
    name="pulse", cell=pulse.CELL, numerics=pulse.NUMERICS, tolerance=0.005, cases=PULSE_CASES,
    names=tuple(f"{kind}_c{code}_{temp}" for temp, code in PULSE_CASES for kind in ("wp_ns", "wp_short_ns")),
    unit="ns", run=pulse_run, label=lambda case: f"t{case[0]}_c{case[1]}",
    about=lambda case: f"{case[0]} degC code {case[1]}", needs=(pulse.BIAS_NETLIST,))


# COMPARATOR BENCH

def comparator_run(setup, numerics, temp, folder, notes):
    measured = comparator.run_edge(temp, setup, folder, numerics, kind="charge")
    return {f"delay_ns_{temp}": comparator.edge_delay(measured, f"comparator {temp} degC") * 1e9}


COMPARATOR = Study(
    name="comparator", cell=comparator.CELL, numerics=comparator.NUMERICS, tolerance=0.01,
    cases=BOW_TEMPERATURES, names=tuple(f"delay_ns_{temp}" for temp in BOW_TEMPERATURES),
    unit="ns", run=comparator_run, label=lambda temp: f"t{temp}", about=lambda temp: f"{temp} degC",
    needs=(comparator.BIAS_NETLIST,))


# TRIP POINT

def trip_run(setup, numerics, temp, folder, notes):
    where = f"forced deck {temp} degC"
    measured = comparator.run_edge(temp, setup, folder, numerics, kind="forced")
    vref, ibias, trip = need(measured, ("vref_b", "ibias_b", "trip_b"), where)
    if not ibias > 0:
        raise RimtasError(f"{where}: I_BIAS is {ibias:.3g} A, the bias cell has not started")
    return {f"trip_offset_mv_{temp}": (trip - vref) * 1e3, f"vtrip_mv_{temp}": trip * 1e3}


@dataclass(frozen=True)
class Parabola:
    value: float         # at REFERENCE_C
    slope: float         # per K
    bend: float          # per K^2
    bend_error: float = None  # standard error of bend from the residuals
    rms: float = None    # of the residuals


def least_squares(values):
    """Parabola about REFERENCE_C through {temp: value} by least squares, at four temperatures or more."""
    temps = sorted(values)
    if len(temps) < 4:
        raise RimtasError(f"a least-squares parabola needs four temperatures or more, not {len(temps)}")
    offsets = numpy.array(temps, dtype=float) - REFERENCE_C
    basis = numpy.column_stack([numpy.ones_like(offsets), offsets, offsets ** 2])
    measured = numpy.array([values[temp] for temp in temps], dtype=float)
    coefficients = numpy.linalg.lstsq(basis, measured, rcond=None)[0]
    residuals = measured - basis @ coefficients
    spread = float(residuals @ residuals)
    covariance = numpy.linalg.inv(basis.T @ basis) * spread / (len(temps) - 3)
    value, slope, bend = (float(coefficient) for coefficient in coefficients)
    return Parabola(value, slope, bend, math.sqrt(covariance[2, 2]), math.sqrt(spread / len(temps)))


TRIP_QUANTITIES = (("V_trip", "vtrip_mv"), ("trip offset", "trip_offset_mv"))


def trip_fits(figures):
    lines = [f"Parabolas V0 + V1·ΔT + V2·ΔT² about {REFERENCE_C} degC, by least squares over "
             f"{', '.join(map(str, BENCH_TEMPERATURES))} degC and through "
             f"{', '.join(map(str, BOW_TEMPERATURES))} degC alone (rimtas.fit.quadratic). "
             "The standard error of V2 and the rms residual are those of the least-squares fit.", "",
             "| setting | quantity | fit | V0 (V) | V1 (V/K) | V2 (V/K²) | standard error of V2 (V/K²) "
             "| rms residual (µV) |", "|---|---|---|---|---|---|---|---|"]
    for role in ("bench", "reference"):
        for quantity, prefix in TRIP_QUANTITIES:
            values = {temp: figures.get(role, {}).get(f"{prefix}_{temp}") for temp in BENCH_TEMPERATURES}
            missing = [str(temp) for temp, value in values.items() if not usable(value)]
            if missing:
                lines.append(f"| {role} | {quantity} | none | no usable value at {', '.join(missing)} degC "
                             "| | | | |")
                continue
            volts = {temp: value * 1e-3 for temp, value in values.items()}
            fits = ((f"{len(volts)} points", least_squares(volts)),
                    (f"{len(BOW_TEMPERATURES)} points", Parabola(*quadratic(volts, f"{role} {quantity}"))))
            for name, fit in fits:
                error = "" if fit.bend_error is None else f"{fit.bend_error:.3e}"
                rms = "" if fit.rms is None else f"{fit.rms * 1e6:.1f}"
                lines.append(f"| {role} | {quantity} | {name} | {fit.value:.6f} | {fit.slope:.4e} | {fit.bend:.3e} "
                             f"| {error} | {rms} |")
    return "\n".join(lines) + "\n"


TRIP = Study(
    name="trip", cell=comparator.CELL, numerics=comparator.NUMERICS, tolerance=0.05, absolute=True,
    cases=BENCH_TEMPERATURES,
    names=tuple(f"{prefix}_{temp}" for _, prefix in reversed(TRIP_QUANTITIES) for temp in BENCH_TEMPERATURES),
    unit="mV", run=trip_run, label=lambda temp: f"t{temp}", about=lambda temp: f"{temp} degC",
    needs=(comparator.BIAS_NETLIST,), analysis=trip_fits)

STUDIES = {study.name: study for study in (PULSE, COMPARATOR, TRIP)}


# PASS AND FAIL

def usable(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass
class Judgement:
    problems: list = field(default_factory=list)
    against_reference: dict = field(default_factory=dict)  # role -> {figure: difference from the reference}
    moved: dict = field(default_factory=dict)              # figure -> halved minus bench

    @property
    def passed(self):
        return not self.problems


def judge(figures, names, tolerance, unit=None):
    """figures: {role: {figure: value}} of the bench, halved and reference rows.

    The bench row must lie within tolerance of the reference, and the halved row
    must move each figure by under HALVED_SHARE of that limit. With a unit, the
    differences are kept in it, and tolerance is an absolute limit in that unit for
    the bench and the halved row alike. A figure that is missing or not a finite
    number, in any row, fails.
    """
    result = Judgement(against_reference={role: {} for role in ROLES})
    bench, halved, reference = (figures.get(role, {}) for role in ROLES)
    if not names:
        result.problems.append("the study names no figure")
    for name in names:
        base = reference.get(name)
        if not usable(base) or (base == 0 and unit is None):
            result.problems.append(f"reference: no usable {name} ({base!r})")
            continue
        scale = abs(base) if unit is None else 1.0
        for role in ROLES[:2]:
            value = figures.get(role, {}).get(name)
            if not usable(value):
                result.problems.append(f"{role}: no usable {name} ({value!r})")
                continue
            result.against_reference[role][name] = (value - base) / scale
        result.against_reference["reference"][name] = 0.0
        if usable(bench.get(name)) and usable(halved.get(name)):
            result.moved[name] = (halved[name] - bench[name]) / scale

    past = {name: difference for name, difference in result.against_reference["bench"].items()
            if abs(difference) > tolerance}
    if past:
        name, difference = worst(past)
        result.problems.append(f"bench: {len(past)} of {len(names)} figures off the reference by more than "
                               f"{amount(tolerance, unit)}, worst {name} at {difference_text(difference, unit)}")
    limit = halved_limit(tolerance, unit)
    unsettled = {name: difference for name, difference in result.moved.items() if not abs(difference) < limit}
    if unsettled:
        name, difference = worst(unsettled)
        result.problems.append(f"halved: {len(unsettled)} of {len(names)} figures move {amount(limit, unit)} "
                               f"or more, worst {name} by {difference_text(difference, unit)}")
    return result


def halved_limit(tolerance, unit=None):
    return tolerance * HALVED_SHARE if unit is None else tolerance


def study_unit(study):
    """The unit that judge() takes for the study, None where its tolerance is a share."""
    return study.unit if study.absolute else None


def worst(shares):
    """The figure of the largest |share|, and the share; (None, None) where there is none."""
    if not shares:
        return None, None
    name = max(sorted(shares), key=lambda key: abs(shares[key]))
    return name, shares[name]


# TABLES

@dataclass
class Row:
    role: str
    numerics: Numerics
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    runs: int = 0
    notes: list = field(default_factory=list)    # retries of the bench's own rerun path
    errors: list = field(default_factory=list)


def amount(limit, unit=None):
    return f"{limit * 100:g} %" if unit is None else f"{limit:g} {unit}"


def difference_text(difference, unit=None):
    if difference is None:
        return ""
    return f"{difference * 100:+.3f} %" if unit is None else f"{difference:+.4f} {unit}"


def value_text(value):
    return f"{value:.6g}" if usable(value) else "missing"


def table(study, rows, judgement):
    unit = study_unit(study)
    lines = ["| setting | integration | reltol | largest step (ns) | figure | value "
             f"({study.unit}) | against reference | against bench | CPU (s) | runs |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row.role == "halved":
            name, moved = worst(judgement.moved)
            name = name or worst(judgement.against_reference["halved"])[0]
        else:
            name, moved = worst(judgement.against_reference[row.role])[0], None
        difference = judgement.against_reference[row.role].get(name) if name else None
        shown = value_text(row.figures.get(name)) if name else "missing"
        lines.append(f"| {row.role} | {row.numerics.method} | {row.numerics.reltol:.0e} | {row.numerics.step * 1e9:g} "
                     f"| {name or ''} | {shown} | {difference_text(difference, unit)} | {difference_text(moved, unit)} "
                     f"| {row.seconds:.0f} | {row.runs} |")
    lines += ["", f"| figure ({study.unit}) | reference | bench | halved | bench against reference "
              "| halved against bench |", "|---|---|---|---|---|---|"]
    by_role = {row.role: row.figures for row in rows}
    for name in study.names:
        lines.append(f"| {name} | {value_text(by_role['reference'].get(name))} "
                     f"| {value_text(by_role['bench'].get(name))} | {value_text(by_role['halved'].get(name))} "
                     f"| {difference_text(judgement.against_reference['bench'].get(name), unit)} "
                     f"| {difference_text(judgement.moved.get(name), unit)} |")
    return "\n".join(lines) + "\n"


def verdict(study, corner, judgement):
    if judgement.passed:
        return f"{study.name} {corner}: PASS"
    return f"{study.name} {corner}: FAIL ({'; '.join(judgement.problems)})"


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def report(study, corner, rows, judgement, command, netlist, stamp, commit):
    retries = [f"{row.role} {note}" for row in rows for note in row.notes]
    failures = [f"{row.role}: {error}" for row in rows for error in row.errors]
    unit = study_unit(study)
    text = [f"Study {study.name} at {corner}: `{command}` on {netlist}, run {stamp} at {commit}.", "",
            table(study, rows, judgement),
            f"Limits: the bench setting within {amount(study.tolerance, unit)} of the reference "
            f"({REFERENCE.label()}), and the halved step moving each figure by under "
            f"{amount(halved_limit(study.tolerance, unit), unit)}{' of it' if unit is None else ''}.", "",
            "Reruns of the bench's own retry path: " + ("; ".join(retries) if retries else "none") + ".", ""]
    if failures:
        text += ["Failed runs: " + "; ".join(failures) + ".", ""]
    if study.analysis:
        text.append(study.analysis({row.role: row.figures for row in rows}))
    text.append(verdict(study, corner, judgement))
    return "\n".join(text) + "\n"


# RUNNING

def study_setups(study, names, netlist_args):
    table_of_corners = corners()
    unknown = [name for name in names if name not in table_of_corners]
    if unknown:
        raise RimtasError(f"unknown corner {', '.join(unknown)} (known: {', '.join(table_of_corners)})")
    for path in study.needs:
        if not path.is_file():
            raise RimtasError(f"{path} not found (run 'python3 -m rimtas render')")
    netlist, kind = pick_netlist(study.cell, netlist_args)
    setups = {}
    for name in names:
        folder = OUTPUT / study.name / name
        setups[name] = Setup(name, write_header(folder, table_of_corners[name]), netlist, folder, kind)
    return setups


def settings(study, numerics=None):
    chosen = numerics or study.numerics
    return {"bench": chosen, "halved": chosen.halved(), "reference": REFERENCE}


def run_study(study, names, netlist_args, jobs=JOBS, numerics=None, command=None):
    """Run the study at each corner, write build/convergence/STUDY_CORNER.md; return {corner: (text, judgement)}."""
    jobs = max(1, min(jobs, JOBS))
    setups = study_setups(study, names, netlist_args)
    chosen = settings(study, numerics)
    rows = {(corner, role): Row(role, chosen[role]) for corner in names for role in ROLES}
    commit = revision()
    work = [(corner, role, case) for role in reversed(ROLES) for case in study.cases for corner in names]
    print(f"convergence: {study.name} at {', '.join(names)}, {len(work)} runs, {jobs} at once", file=sys.stderr)

    def one(item):
        corner, role, case = item
        notes, started = [], time.monotonic()
        with ngspice.cpu_meter() as meter:
            try:
                values, error = study.run(setups[corner], chosen[role], case,
                                          setups[corner].folder / role / study.label(case), notes), None
            except RimtasError as failure:
                values, error = {}, f"{study.about(case)}: {failure}"
        return item, values, error, notes, meter, time.monotonic() - started

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for done, future in enumerate(concurrent.futures.as_completed([pool.submit(one, item) for item in work]), 1):
            (corner, role, case), values, error, notes, meter, wall = future.result()
            row = rows[corner, role]
            row.figures.update(values)
            row.seconds += meter.seconds
            row.runs += meter.runs
            row.notes += [f"{study.label(case)}: {note}" for note in notes]
            if error:
                row.errors.append(error)
            state = "FAILED" if error else "done"
            print(f"convergence: {study.name} {corner} {role} {study.about(case)} {state} in {wall:.0f} s "
                  f"({meter.seconds:.0f} s CPU) [{done}/{len(work)}]", file=sys.stderr)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner in names:
        corner_rows = [rows[corner, role] for role in ROLES]
        judgement = judge({row.role: row.figures for row in corner_rows}, study.names, study.tolerance,
                          study_unit(study))
        judgement.problems += [f"failed run, {row.role} {error}" for row in corner_rows for error in row.errors]
        netlist = setups[corner].netlist
        shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
        text = report(study, corner, corner_rows, judgement, command or f"python3 -m rimtas convergence {study.name}",
                      shown, stamp, commit)
        (OUTPUT / f"{study.name}_{corner}.md").write_text(text)
        results[corner] = text, judgement
    return results


def command_line(args):
    words = ["python3 -m rimtas convergence", args.study]
    words += [f"--corner {corner}" for corner in args.corner or ()]
    if args.netlist:
        words.append(f"--netlist {args.netlist}")
    if args.schematic:
        words.append("--schematic")
    if args.step is not None:
        words.append(f"--step {args.step:g}")
    if args.reltol is not None:
        words.append(f"--reltol {args.reltol:g}")
    return " ".join(words)


def main(args):
    from . import core_study
    if args.study in core_study.STUDIES:
        return core_study.main(args)
    if args.study not in STUDIES:
        raise RimtasError(f"unknown study '{args.study}' (known: {', '.join([*STUDIES, *core_study.STUDIES])})")
    study = STUDIES[args.study]
    numerics = None
    if args.step is not None or args.reltol is not None:
        numerics = replace(study.numerics, **({"step": args.step * 1e-9} if args.step is not None else {}),
                           **({"reltol": args.reltol} if args.reltol is not None else {}))
    names = args.corner or list(corners())
    results = run_study(study, names, args, args.jobs, numerics, command_line(args))
    for corner, (text, _) in results.items():
        print(text)
    for corner, (_, judgement) in results.items():
        print(verdict(study, corner, judgement))
    return 0 if all(judgement.passed for _, judgement in results.values()) else 1
