import argparse
import concurrent.futures
import datetime
import re
import sys
from dataclasses import dataclass

from . import ROOT, RimtasError
from .benches import core
from .benches.common import local_setup
from .curvature import BOW_TEMPERATURES, bow

TEMPERATURES = BOW_TEMPERATURES
STUDY_PERIODS = 4        # periods of each study run, so that the first core.PERIODS can be held to them
BOW_TOLERANCE = 0.02     # degC, a tenth of the 0.2 degC that separates neighbouring codes' bows
FOSC_TOLERANCE = 0.05    # % of f_osc
REFERENCE = ("method=gear reltol=1e-6 rshunt=1e12", 2e-9)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


@dataclass(frozen=True)
class Setting:
    name: str
    options: str
    max_step: float


def settings(max_step=core.MAX_STEP, options=core.OPTIONS):
    """The bench's setting, its halved step and the reference."""
    return (Setting("bench", options, max_step), Setting("halved", options, max_step / 2),
            Setting("reference", *REFERENCE))


@dataclass
class Result:
    edges: list          # rising edges of OSC from the run's start
    cpu: float           # s, ngspice's analysis time


def retries(step, shares=core.RETRY_SHARES):
    """Shorter steps for a study run that stops on a time step too small, as the benches retry."""
    return tuple(share * step for share in shares)


RAMP_RETRY_SHARES = (0.8, 0.6, 0.4)


def frequency(edges, periods):
    """f_osc from the first periods + 1 edges; the study needs them all."""
    if len(edges) < periods + 1:
        raise RimtasError(f"{len(edges)} edges, fewer than the {periods + 1} the study needs")
    used = edges[:periods + 1]
    return periods / (used[-1] - used[0])


def analysis_time(folder):
    log = folder / "ngspice.log"
    if not log.is_file():
        raise RimtasError(f"{log} not found")
    found = ANALYSIS_TIME.findall(log.read_text())
    if not found:
        raise RimtasError(f"{log}: no analysis time")
    return float(found[-1])


def compare(results, periods=core.PERIODS):
    """results: {setting name: {temp: Result}} -> rows of figures and differences from the reference."""
    for name in ("bench", "halved", "reference"):
        if name not in results:
            raise RimtasError(f"convergence: no runs at the {name} setting")
        missing = [temp for temp in TEMPERATURES if temp not in results[name]]
        if missing:
            raise RimtasError(f"convergence: the {name} setting has no run at {', '.join(map(str, missing))} degC")
    figures = {}
    for name, runs in results.items():
        fosc = {temp: frequency(runs[temp].edges, periods) for temp in TEMPERATURES}
        longer = {temp: frequency(runs[temp].edges, STUDY_PERIODS) for temp in TEMPERATURES}
        curve = bow(*(fosc[temp] for temp in TEMPERATURES))
        if curve is None:
            raise RimtasError(f"convergence: f_osc of the {name} setting does not rise from 20 to 50 degC")
        figures[name] = {"fosc": fosc, "bow": curve, "cpu": sum(run.cpu for run in runs.values()),
                         "periods_pct": max(abs(fosc[temp] - longer[temp]) / longer[temp] * 100 for temp in TEMPERATURES)}
    reference = figures["reference"]
    for name, row in figures.items():
        row["fosc_pct"] = max(abs(row["fosc"][temp] - reference["fosc"][temp]) / reference["fosc"][temp] * 100
                              for temp in TEMPERATURES)
        row["bow_c"] = abs(row["bow"] - reference["bow"])
    bench, halved = figures["bench"], figures["halved"]
    figures["halving"] = {
        "fosc_pct": max(abs(bench["fosc"][temp] - halved["fosc"][temp]) / halved["fosc"][temp] * 100 for temp in TEMPERATURES),
        "bow_c": abs(bench["bow"] - halved["bow"])}
    return figures


def verdict(figures):
    """Failures of one case: the bench and the halved step against the reference, and against each other."""
    failures = []
    for name in ("bench", "halved", "halving"):
        row = figures[name]
        against = "the halved step" if name == "halving" else "the reference"
        label = "bench" if name == "halving" else name
        if row["fosc_pct"] > FOSC_TOLERANCE:
            failures.append(f"{label} f_osc {row['fosc_pct']:.3f} % from {against}")
        if row["bow_c"] > BOW_TOLERANCE:
            failures.append(f"{label} bow {row['bow_c']:.3f} degC from {against}")
    if figures["reference"]["periods_pct"] > FOSC_TOLERANCE:
        failures.append(f"{core.PERIODS} periods differ by {figures['reference']['periods_pct']:.3f} % "
                        f"from {STUDY_PERIODS}")
    return failures


def run_case(setup, code, jobs, steps=None):
    """Every setting at the bow temperatures, for one corner and netlist; returns {setting: {temp: Result}}."""
    period = core.bench_period(setup.corner, [code], TEMPERATURES)
    jobs_list = [(setting, temp) for setting in (steps or settings(core.corner_step(setup.corner)))
                 for temp in TEMPERATURES]

    def one(job):
        setting, temp = job
        run = core.Run(f"{setting.name}_t{temp}", temp, code, title=f"convergence, {setting.name}",
                       max_step=setting.max_step, retry_steps=retries(setting.max_step))
        times, osc, _, stop = core.simulate(run, setup, period, STUDY_PERIODS, setting.options)
        if run.used_step != setting.max_step:
            print(f"convergence: {setup.corner} {run.name} finished only at {run.used_step * 1e9:g} ns", file=sys.stderr)
        edges = [edge for edge in core.rising_edges(times, osc, core.vdd_of(setup) / 2) if run.start <= edge <= stop]
        return setting.name, temp, Result(edges, analysis_time(setup.folder / run.name))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name, temp, result in pool.map(one, jobs_list):
            results.setdefault(name, {})[temp] = result
    return results


def table(rows):
    """rows: [(corner, case, code, figures)] -> markdown lines."""
    lines = ["| corner | case | code | setting | largest step (ns) | reltol | f_osc 20/35/50 (kHz) | bow (degC) | "
             "f_osc from reference (%) | bow from reference (degC) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, case, code, figures, steps in rows:
        for setting in steps:
            row = figures[setting.name]
            reltol = re.search(r"reltol=(\S+)", setting.options)
            lines.append(f"| {corner} | {case} | {code} | {setting.name} | {setting.max_step * 1e9:g} | "
                         f"{reltol.group(1) if reltol else ''} | "
                         + "/".join(f"{row['fosc'][temp] / 1e3:.3f}" for temp in TEMPERATURES)
                         + f" | {row['bow']:+.4f} | {row['fosc_pct']:.4f} | {row['bow_c']:.4f} | {row['cpu']:.0f} |")
    return lines


# 1 MS RAMPS

RAMP_TOLERANCE = 0.1     # % of f_osc, a tenth of the start-up row


def ramp_case(setup, code, temperatures, steps, jobs):
    """The 1 ms ramp and its 1 us reference at each step: {step: {temp: ramp error in %}}, and the CPU seconds."""
    from .benches import startup
    period = core.bench_period(setup.corner, [code], temperatures)
    jobs_list = [(step, temp, kind) for step in steps for temp in temperatures for kind in ("ramp", "reference")]

    def one(job):
        step, temp, kind = job
        name = f"{kind}_t{temp}_s{step * 1e9:g}"
        if kind == "ramp":
            run = core.Run(name, temp, code, ramp=startup.SLOW_RAMP, title=f"convergence, 1 ms ramp at {step * 1e9:g} ns",
                           max_step=step, periods=startup.RAMP_PERIODS, retry_steps=retries(step, RAMP_RETRY_SHARES))
        else:
            run = core.Run(name, temp, code, title=f"convergence, 1 us ramp at {step * 1e9:g} ns",
                           max_step=step, periods=startup.RAMP_PERIODS, retry_steps=retries(step, RAMP_RETRY_SHARES))
        try:
            times, osc, _, stop = core.simulate(run, setup, period)
        except RimtasError as error:
            print(f"convergence: {name} failed: {error}", file=sys.stderr)
            return step, temp, kind, None, 0.0, f"{name}: {str(error)[-160:]}"
        if run.used_step != step:
            print(f"convergence: {name} finished only at {run.used_step * 1e9:g} ns", file=sys.stderr)
        found = core.oscillation(times, osc, run.start, stop, core.vdd_of(setup), run.periods)
        if found.short:
            raise RimtasError(f"convergence: {name} gave {found.count} edges, fewer than {run.periods + 1}")
        note = f"{name} finished at {run.used_step * 1e9:g} ns" if run.used_step != step else None
        return step, temp, kind, found.fosc, analysis_time(setup.folder / name), note

    fosc, cpu, notes = {}, 0.0, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for step, temp, kind, value, seconds, note in pool.map(one, jobs_list):
            fosc.setdefault(step, {}).setdefault(temp, {})[kind] = value
            cpu += seconds
            if note:
                notes.append(note)
    errors = {step: {temp: None if None in row.values() else abs(row["ramp"] - row["reference"]) / row["reference"] * 100
                     for temp, row in rows.items()} for step, rows in fosc.items()}
    return errors, fosc, cpu, notes


def ramp_verdict(errors, steps):
    """Failures: the figure at the coarser step against the halved one, per temperature."""
    coarse, fine = steps
    failures = []
    for temp in sorted(errors[coarse]):
        if errors[coarse][temp] is None or errors[fine][temp] is None:
            failures.append(f"{temp} degC: a run stopped, so the step's effect is not shown")
            continue
        moved = abs(errors[coarse][temp] - errors[fine][temp])
        if moved >= RAMP_TOLERANCE:
            failures.append(f"{temp} degC: the ramp's error moves {moved:.3f} % when the step is halved")
    return failures


# COMMAND

STUDIES = ("core", "ramp")
OUTPUT = ROOT / "build" / "convergence"


def corner_setup(name, corner, args, sample=None):
    local = argparse.Namespace(corner=corner, schematic=getattr(args, "schematic", False),
                               netlist=getattr(args, "netlist", None), sample=sample)
    return local_setup(name, core.CELL, local)


def stamp_line(command):
    from .convergence import revision
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`{command}`, run {stamp} at {revision()}."


def core_main(args, corners, command):
    for name in ("step", "reltol"):
        if getattr(args, name, None) is not None:
            raise RimtasError(f"the core study takes the core benches' own setting; --{name} is not used")
    if args.sample is not None and args.sample < 0:
        raise RimtasError(f"--sample must be 0 (none) or a sample number, not {args.sample}")
    failed, outputs = [], []
    for corner in corners:
        code = core.trim_code(corner) if args.code is None else args.code
        cases = [("nominal", None)] + ([(f"sample {args.sample}", args.sample)] if args.sample else [])
        rows = []
        for case, sample in cases:
            setup = corner_setup("convergence_core", corner, args, sample)
            print(f"convergence: core {corner} {case} code {code}", file=sys.stderr)
            figures = compare(run_case(setup, code, min(max(1, args.jobs), 3)))
            problems = verdict(figures)
            rows.append((corner, case, code, figures, settings(core.corner_step(corner))))
            failed += [f"core {corner} {case}: {problem}" for problem in problems]
            outputs.append(f"core {corner} {case}: " + ("PASS" if not problems else "FAIL (" + "; ".join(problems) + ")"))
        text = "\n".join([stamp_line(command), "", *table(rows), "",
                          f"Limits: f_osc within {FOSC_TOLERANCE:g} % and the bow within {BOW_TOLERANCE:g} degC of the "
                          f"reference, at the bench step and at half of it, and between the two; f_osc from "
                          f"{core.PERIODS} periods within {FOSC_TOLERANCE:g} % of f_osc from {STUDY_PERIODS}.", ""]
                         + [line for line in outputs if line.startswith(f"core {corner} ")]) + "\n"
        OUTPUT.mkdir(parents=True, exist_ok=True)
        (OUTPUT / f"core_{corner}.md").write_text(text)
        print(text)
    return failed


def ramp_main(args, corners, command):
    from .benches import startup
    step = startup.RAMP_MAX_STEP if args.step is None else args.step * 1e-9
    if args.reltol is not None:
        raise RimtasError("the ramp study takes the core benches' tolerance; --reltol is not used")
    steps = (step, step / 2)
    failed = []
    for corner in corners:
        code = core.trim_code(corner) if args.code is None else args.code
        setup = corner_setup("convergence_ramp", corner, args)
        errors, fosc, cpu, notes = ramp_case(setup, code, startup.TEMPERATURES, steps, min(max(1, args.jobs), 3))
        problems = ramp_verdict(errors, steps)
        failed += [f"ramp {corner}: {problem}" for problem in problems]
        lines = [stamp_line(command), "",
                 "| corner | code | temperature (degC) | largest step (ns) | f_osc after the 1 ms ramp (kHz) | "
                 "after the 1 us ramp (kHz) | error (%) |", "|---|---|---|---|---|---|---|"]
        for temp in startup.TEMPERATURES:
            for each in steps:
                row = fosc[each][temp]
                shown = [("stopped" if row.get(kind) is None else f"{row[kind] / 1e3:.3f}") for kind in ("ramp", "reference")]
                error = errors[each][temp]
                lines.append(f"| {corner} | {code} | {temp} | {each * 1e9:g} | {shown[0]} | {shown[1]} | "
                             f"{'' if error is None else f'{error:.4f}'} |")
        lines += ["", f"Limit: the error moves by under {RAMP_TOLERANCE:g} % of f_osc when the step is halved. "
                  f"Retries: {'; '.join(notes) if notes else 'none'}. CPU {cpu:.0f} s.", "",
                  f"ramp {corner}: " + ("PASS" if not problems else "FAIL (" + "; ".join(problems) + ")")]
        text = "\n".join(lines) + "\n"
        OUTPUT.mkdir(parents=True, exist_ok=True)
        (OUTPUT / f"ramp_{corner}.md").write_text(text)
        print(text)
    return failed


def main(args):
    from .convergence import command_line
    from .spec import corners as table
    known = list(table())
    names = args.corner or known
    unknown = [name for name in names if name not in known]
    if unknown:
        raise RimtasError(f"unknown corner {', '.join(unknown)} (known: {', '.join(known)})")
    if args.code is not None and not 0 <= args.code <= 7:
        raise RimtasError(f"--code must be 0 to 7, not {args.code}")
    command = command_line(args)
    if args.code is not None:
        command += f" --code {args.code}"
    failed = (core_main if args.study == "core" else ramp_main)(args, names, command)
    for line in failed:
        print(f"convergence: FAIL {line}", file=sys.stderr)
    return 1 if failed else 0
