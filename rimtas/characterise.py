import datetime
import math
import os
import shutil
import sys
import time
from pathlib import Path

from . import ROOT, RimtasError
from . import ngspice
from .curvature import BOW_TEMPERATURES, CODES, REFERENCE_C
from .benches import bias, comparator, pulse
from .benches.common import Setup, need
from .coupling import read_wiring
from .spec import DESIGN, corners, design_point

CELLS = ("tsense_bias", "tsense_comparator", "tsense_pulse")
NETLISTS = ROOT / "build" / "signoff" / "tsense" / "netlists"
OUTPUT = ROOT / "build" / "characterise"
RESULTS = "results.toml"
EXTRACT_COMMAND = ("python3 -m rimtas render && python3 -m rimtas draw && "
                   "signoff run signoff/tsense.toml --only pex")
VC = "vc"                # integration node, whose wiring the core's extraction adds to C
# bench: (cell, {deck port: (net of the cell, net of tsense_core)})
CORE_PORTS = {
    "comparator": ("tsense_comparator", {"vc": ("VC", "vc"), "ibias": ("IBIAS", "ibias"), "iref": ("IREF", "iref"),
                                         "vref": ("VREF", "vref"), "out": ("OUT", "cmp")}),
    "pulse": ("tsense_pulse", {"rst": ("RST", "rst"), "istarve": ("ISTARVE", "istarve")}),
}
CAP_FREQUENCY = 1e5      # Hz, where the reactance of 0.75 pF is about 2 Mohm
BENCHES = {"bias": bias, "comparator": comparator, "pulse": pulse}


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


# NETLISTS

def netlist_paths(folder=None):
    """The extracted netlist of each cell, newer than the design point and the cell templates."""
    folder = Path(folder) if folder else NETLISTS
    paths = {cell: folder / f"{cell}.spice" for cell in CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise RimtasError(f"extracted netlists not found: {', '.join(missing)} "
                          f"(make them with '{EXTRACT_COMMAND}')")
    sources = [DESIGN] + [ROOT / "templates" / f"{cell}.spice.j2" for cell in CELLS]
    newest = max(sources, key=lambda path: path.stat().st_mtime)
    stale = [str(path) for path in paths.values() if path.stat().st_mtime < newest.stat().st_mtime]
    if stale:
        raise RimtasError(f"extracted netlists older than {newest.relative_to(ROOT)}: {', '.join(stale)} "
                          f"(make them again with '{EXTRACT_COMMAND}')")
    return paths


def wiring_capacitance(netlist, net, read=read_wiring):
    """Sum in F of the extracted wiring capacitors that touch a net of a flat extracted cell."""
    nets, wiring = read(netlist)
    if net not in nets:
        raise RimtasError(f"{netlist}: net {net} not found")
    return 1e-15 * sum(value for pair, value in wiring.items() if net in pair)


def core_wiring(core, cells):
    """{bench: {port: F}}, the wiring that tsense_core hangs on each port net beyond the cell's own.

    Coupling to other nets is counted as if to ground. The vc wiring goes
    into C of the fit as well, so the charge deck sees the C of the model.
    """
    cache = {}

    def read(path):
        if path not in cache:
            cache[path] = read_wiring(path)
        return cache[path]

    loads = {}
    for bench, (cell, ports) in CORE_PORTS.items():
        loads[bench] = {}
        for port, (cell_net, core_net) in ports.items():
            added = wiring_capacitance(core, core_net, read) - wiring_capacitance(cells[cell], cell_net, read)
            if added < 0:
                raise RimtasError(f"{core}: net {core_net} carries less wiring than {cell_net} of {cell} alone")
            loads[bench][port] = added
    return loads


def corner_header(corner, folder):
    table = corners()
    if corner not in table:
        raise RimtasError(f"unknown corner '{corner}' (known: {', '.join(table)})")
    entry = table[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(ngspice.model_header(entry.get("process", "tt"), entry.get("res", "typ"), entry.get("cap", "typ"))
                      + f".option seed=1\n.temp {entry.get('temp', 27)}\n.param vdd={entry['vdd']}\n")
    return header


# DEVICE DECKS

def resistor_deck(temp, corner, header, chains, currents):
    """The R1 and R2 strings of the extracted bias cell, each fed with its loop current of this temperature.

    The voltages are dVGS and V(g3). V(g3) stands for V_GS of M3, because M3 has its source on VSS, and it
    keeps the drain voltage and DIBL of the loop, which a diode-connected copy of M3 would not.
    """
    lines = [f"* rhigh strings of tsense_bias at {temp} degC, corner {corner}", f'.include "{header}"', ""]
    for net, current in currents.items():
        name = f"rep_{net}"
        lines += bias.replica_lines(chains[net], name)
        lines.append(f"i{net} 0 {name}_0 {current:.6g}")
    lines += ["", ".control", "set num_threads=1", f"option temp={temp}", "op"]
    lines += [f"let v_{net} = v(rep_{net}_0)" for net in currents]
    lines += [f"print v_{net}" for net in currents]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitor_deck(corner, header, side):
    lines = [f"* cap_cmim of tsense_core, {side} um square, corner {corner}", f'.include "{header}"', "",
             "vtop top 0 dc 0 ac 1",
             f"xc top 0 cap_cmim w={side}u l={side}u", "",
             ".control", "set num_threads=1", f"option temp={REFERENCE_C}",
             f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
             f"let cap = -imag(i(vtop))/(2*pi*{CAP_FREQUENCY:g})",
             "print cap", ".endc", ".end", ""]
    return "\n".join(lines)


def run_devices(corner, header, bias_netlist, bias_figures, folder):
    """dVGS, V_GS of M3 and R1 at each temperature, and the integration capacitor."""
    _, elements = bias.read_subckt(bias_netlist.read_text())
    chains = {net: bias.resistor_chain(elements, net) for net in ("r1", "g3")}
    values = {}
    for temp in BOW_TEMPERATURES:
        currents = {"r1": 1e-9 * bias_figures[f"iptat_na_{temp}"], "g3": 1e-9 * bias_figures[f"ictat_na_{temp}"]}
        for net, current in currents.items():
            if not current > 0:
                raise RimtasError(f"{corner} {temp} degC: the bias bench gives {current:.3g} A into {net}")
        measured = ngspice.run(resistor_deck(temp, corner, header, chains, currents), folder / f"strings_t{temp}",
                               expect=("v_r1", "v_g3"))
        values[f"dvgs_mv_{temp}"] = 1e3 * measured["v_r1"]
        values[f"vgs_m3_mv_{temp}"] = 1e3 * measured["v_g3"]
        values[f"r1_kohm_{temp}"] = 1e-3 * measured["v_r1"] / currents["r1"]
        values[f"r2_kohm_{temp}"] = 1e-3 * measured["v_g3"] / currents["g3"]
    side = design_point()["tsense_core"]["cap_side"]
    measured = ngspice.run(capacitor_deck(corner, header, side), folder / "capacitor", expect=("cap",))
    if not measured["cap"] > 0:
        raise RimtasError(f"{corner}: the capacitor deck gives {measured['cap']:.3g} F")
    values["cap_pf"] = 1e12 * measured["cap"]
    values["r1_segments"] = len(chains["r1"])
    values["r2_segments"] = len(chains["g3"])
    return values


# PULSE TRAINS

def train_gaps(comparator_figures, latch_ns):
    """{temp: s} the reset line is low in the core: V_C from 0 to V_REF, the comparator delay and the latch."""
    gaps = {}
    for temp in BOW_TEMPERATURES:
        charge, delay = need(comparator_figures, (f"charge_ns_{temp}", f"delay_ns_{temp}"), "comparator bench")
        gaps[temp] = 1e-9 * (charge + delay + latch_ns)
        if not gaps[temp] > 0:
            raise RimtasError(f"comparator bench: the core's reset line would be low for {gaps[temp]:.3g} s "
                              f"at {temp} degC")
    return gaps


def core_trains(corner, header, netlists, folder, wiring, groups, jobs):
    """W_p of trains spaced by the comparator bench's charge and delay, first spaced with the short-input W_p."""
    pulse_figures = groups["pulse"]
    (latch,) = need(pulse_figures, ("latch_delay_ns",), "pulse bench")
    gaps = train_gaps(groups["comparator"], latch)
    estimates = {}
    for temp in BOW_TEMPERATURES:
        for code in CODES:
            (width,) = need(pulse_figures, (f"wp_short_ns_c{code}_{temp}",), "pulse bench")
            estimates[temp, code] = 1e-9 * width
    setup = Setup(corner, header, Path(netlists["tsense_pulse"]).resolve(), folder, "extracted", wiring)
    setup.folder.mkdir(parents=True, exist_ok=True)
    return pulse.core_widths(setup, jobs, gaps, estimates)


# RESULTS

def results_text(corner, digest, netlists, groups, seconds):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f'corner = "{corner}"', f'design_digest = "{digest}"',
             f'netlists = "{netlists}"', f'finished = "{stamp}"', f"seconds = {seconds:.0f}"]
    for group, values in groups.items():
        lines += ["", f"[{group}]"]
        for name, value in values.items():
            if not math.isfinite(value):
                raise RimtasError(f"{corner}: {group}.{name} is {value}")
            lines.append(f"{name} = {float(f'{value:.7g}')!r}")
    return "\n".join(lines) + "\n"


def write_results(path, text):
    """Replace the results file only once the new text is whole."""
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".new")
    scratch.write_text(text)
    os.replace(scratch, path)


def characterise(corner, netlists, jobs=3, output=OUTPUT):
    """Run the benches and device decks of one corner and write output/CORNER/results.toml."""
    from .fit import design_digest

    started = time.monotonic()
    digest = design_digest()
    folder = Path(output) / corner
    runs = folder / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    header = corner_header(corner, runs)
    jobs = max(1, min(jobs, 3))

    core = Path(netlists["tsense_bias"]).parent / "tsense_core.spice"
    loads = core_wiring(core, {cell: Path(path) for cell, path in netlists.items()})
    groups = {"wiring": {f"{bench}_{port}_ff": 1e15 * farads
                         for bench, ports in loads.items() for port, farads in ports.items()}}
    for name, module in BENCHES.items():
        cell = module.CELL
        setup = Setup(corner, header, Path(netlists[cell]).resolve(), runs / name, "extracted", loads.get(name, {}))
        setup.folder.mkdir(parents=True, exist_ok=True)
        begun = time.monotonic()
        say(f"{corner}: {name} bench on {setup.netlist}")
        groups[name] = module.run_decks(setup, jobs)
        say(f"{corner}: {name} bench done in {time.monotonic() - begun:.0f} s")

    begun = time.monotonic()
    say(f"{corner}: pulse trains spaced as in the core")
    groups["pulse"].update(core_trains(corner, header, netlists, runs / "trains", loads.get("pulse", {}), groups, jobs))
    say(f"{corner}: pulse trains done in {time.monotonic() - begun:.0f} s")

    begun = time.monotonic()
    groups["devices"] = run_devices(corner, header, Path(netlists["tsense_bias"]), groups["bias"], runs / "devices")
    groups["devices"]["vc_wiring_pf"] = 1e12 * wiring_capacitance(core, VC)
    say(f"{corner}: device decks done in {time.monotonic() - begun:.0f} s")

    seconds = time.monotonic() - started
    path = folder / RESULTS
    write_results(path, results_text(corner, digest, Path(netlists["tsense_bias"]).parent, groups, seconds))
    say(f"{corner}: wrote {path} after {seconds:.0f} s")
    return path
