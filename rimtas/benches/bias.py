import argparse
import concurrent.futures
import re
import sys
import time
from dataclasses import dataclass

from .. import RimtasError
from .. import ngspice
from ..curvature import BOW_TEMPERATURES, CALIBRATION_TEMPERATURES
from ..netlist import spice_number, subckt
from ..render import cell_netlist
from .common import add_local_options, cpu_seconds, publish, setup_for

CELL = "tsense_bias"
PROBE_CELL = "tsense_bias_probe"
RATIO_ONE_CELL = "tsense_bias_ratio_one"

START_TEMPERATURES = CALIBRATION_TEMPERATURES   # the ends of the range
LEAK_TEMPERATURE = 50
RATIO_ONE_TEMPERATURE = 50

# TIMING (s)
RAMP_FAST = 1e-6
RAMP_SLOW = 1e-3
EN_AT = 100e-6
EN_EDGE = 100e-9
WINDOW = 200e-6          # each start case ends this long after its event
END_SPAN = 10e-6         # and is read as the mean over its last END_SPAN
STOP = 1.3e-3
SETTLE_FROM = 1.2e-3
EARLY_FROM, EARLY_TO = 0.9e-3, 1.0e-3
STEP = 0.5e-6            # also the largest time step, to resolve a 100 kHz loop oscillation
KICK_AT = 0.8e-3         # current step into d3 of the probe copy, settled again before SETTLE_FROM
KICK = 2e-9
KICK_STEP, KICK_STEPS = 25e-9, 40  # PWL corners that hold the time step fine while the loop answers

# BENCH LOADS
IBIAS_VOLTAGE = 0.3      # near V_C while the oscillator charges
DIODE = "w=1u l=2u"      # stand-in for the comparator's diode device

CASES = {                # name: (unit, end of its event)
    "ramp1u": ("s", RAMP_FAST),
    "ramp1m": ("m", RAMP_SLOW),
    "en": ("e", EN_AT + EN_EDGE),
}

# Off devices are found by connection, because extraction renumbers them.
OFF_GATES = {"nmos": ("su",), "pmos": ("en",)}  # gates that hold each kind off while the loops run
LEAK_GROUPS = {"pp": "ptat", "ng": "ptat", "pb": "bias", "pc": "ctat"}
MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
RESISTORS = ("rhigh", "rppd", "rsil")


# NETLIST READING

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    words: list


def parse_element(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind in "xm":
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) < 2:
            raise RimtasError(f"cannot read the element {line!r}")
        return Element(words[0], [node.lower() for node in positional[:-1]], positional[-1].lower(), words)
    if kind in "rcvil" and len(words) >= 4:
        return Element(words[0], [node.lower() for node in words[1:3]], "", words)
    return Element(words[0], [], "", words)


def read_subckt(text, cell=CELL):
    """Ports and elements of one .subckt; raises when it is absent or unterminated."""
    ports, body = subckt(text, cell)
    return ports, [parse_element(line) for line in body if not line.startswith(".")]


def base_net(net):
    """A net of an rc extraction is split into pieces NET__n."""
    return re.sub(r"__\w*$", "", net.lower())


def net_classes(elements):
    """Map each net to a class that joins the pieces and wires of one schematic net."""
    parent = {}

    def find(net):
        net = base_net(net)
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for element in elements:
        if element.name[0].lower() == "r" and not element.model and len(element.words) >= 4:
            if spice_number(element.words[3]) < 1e6:
                parent[find(element.nodes[0])] = find(element.nodes[1])
    return find


def resistor_chain(elements, top, bottom="vss"):
    """The kit resistor segments in series from net top to net bottom, in order."""
    find = net_classes(elements)
    edges = [(element, find(element.nodes[0]), find(element.nodes[1]))
             for element in elements if element.model in RESISTORS]
    here, end, chain, used = find(top), find(bottom), [], set()
    while here != end:
        steps = [edge for edge in edges if edge[0].name not in used and here in edge[1:] and edge[1] != edge[2]]
        if len(steps) != 1:
            raise RimtasError(f"the resistor string from {top} to {bottom} is not one chain "
                              f"({len(steps)} segments leave net {here})")
        element, first, second = steps[0]
        used.add(element.name)
        chain.append(element)
        here = second if first == here else first
    if not chain:
        raise RimtasError(f"no resistor between {top} and {bottom}")
    return chain


def replica_lines(chain, name):
    """A copy of the chain with its own nets and its bulk on ground."""
    lines = []
    for index, element in enumerate(chain):
        bottom = "0" if index == len(chain) - 1 else f"{name}_{index + 1}"
        rest = element.words[len(element.nodes) + 2:]
        lines.append(" ".join([f"X{name}_{index}", f"{name}_{index}", bottom, "0", element.model, *rest]))
    return lines


def rename_subckt(text, old, new):
    text, count = re.subn(rf"(?im)^(\.subckt\s+){re.escape(old)}(?=\s)", rf"\g<1>{new}", text)
    if count != 1:
        raise RimtasError(f"expected one .subckt {old}, found {count}")
    return re.sub(rf"(?im)^(\.ends)(\s+{re.escape(old)})?\s*$", rf"\1 {new}", text)


def probe_netlist(text, cell=CELL, name=PROBE_CELL):
    """A copy of the cell with a 0 V ammeter at every off-device terminal on a watched net,
    and a current step into d3 that shows the damping of the CTAT loop.

    Returns the copy and {ammeter index: leak group}.
    """
    ports, elements = read_subckt(text, cell)
    lines, groups = [f".subckt {name} {' '.join(ports)}"], {}
    for element in elements:
        if MOS.fullmatch(element.model) and base_net(element.nodes[1]) in OFF_GATES[element.model[-4:]]:
            words = list(element.words)
            for position in (0, 2):
                net = element.nodes[position]
                if base_net(net) in LEAK_GROUPS:
                    index = len(groups)
                    groups[index] = LEAK_GROUPS[base_net(net)]
                    words[position + 1] = f"leak{index}"
                    lines.append(f"Vleak{index} {net} leak{index} 0")
            lines.append(" ".join(words))
        else:
            lines.append(" ".join(element.words))
    lines.append(f"Ikick VSS d3 pwl 0 0 {KICK_AT:g} 0 " + " ".join(f"{KICK_AT + step * KICK_STEP:.6g} {KICK:g}"
                                                                 for step in range(1, KICK_STEPS + 1)))
    lines.append(f".ends {name}")
    for group in ("ptat", "bias"):
        if group not in groups.values():
            raise RimtasError(f"no start-up or EN device touches the {group} nets of {cell}")
    return "\n".join(lines) + "\n", groups


# FIGURES

def _get(measured, name, where):
    if name not in measured:
        raise RimtasError(f"{where}: ngspice printed no value for {name}")
    return measured[name]


def _deck(results, temp):
    if temp not in results:
        raise RimtasError(f"no results of the {temp} degC deck")
    return results[temp]


def figures(results, leak_groups):
    """Figures from the measured values of each temperature's deck, {temperature: {name: value}}."""
    out = {}
    settled = {temp: _get(_deck(results, temp), "ibias", f"{temp} degC") for temp in BOW_TEMPERATURES}

    # start-up
    percents, times = {}, {}
    for temp in START_TEMPERATURES:
        measured = _deck(results, temp)
        for case, (_, event_end) in CASES.items():
            # Every instance of a deck draws its own mismatch, so each case is held to its own settled value.
            end = _get(measured, f"end_{case}", f"{temp} degC")
            final = _get(measured, f"final_{case}", f"{temp} degC")
            percents[f"{case}_{temp}"] = 100 * end / final if final > 0 else 0.0
            crossed = measured.get(f"t90_{case}")
            if crossed is not None:
                times[f"{case}_{temp}"] = 1e6 * (crossed - event_end)
    out["startup_worst_pct"] = min(percents.values())
    if times:
        out["startup_time_us"] = max(times.values())

    # operating point
    out["ibias_min_na"] = 1e9 * min(settled.values())

    # leakage
    measured = _deck(results, LEAK_TEMPERATURE)
    leaks = {group: 0.0 for group in sorted(set(leak_groups.values()))}
    for index, group in leak_groups.items():
        leaks[group] += abs(_get(measured, f"leak{index}", f"{LEAK_TEMPERATURE} degC"))
    if "ptat" not in leaks or "bias" not in leaks:
        raise RimtasError("the leakage groups ptat and bias are both needed")
    out["leak_max_na"] = 1e9 * max(leaks["ptat"], leaks["bias"])

    # pair ratio one
    measured = _deck(results, RATIO_ONE_TEMPERATURE)
    out["ratio_one_ibias_na"] = 1e9 * _get(measured, "one_ibias", f"{RATIO_ONE_TEMPERATURE} degC")
    out["ratio_one_iptat_na"] = 1e9 * _get(measured, "one_iptat", f"{RATIO_ONE_TEMPERATURE} degC")

    # table
    for quantity, name, scale in (("iptat", "iptat_na", 1e9), ("ictat", "ictat_na", 1e9), ("ibias", "ibias_na", 1e9),
                                  ("vref", "vref_mv", 1e3), ("iref", "iref_na", 1e9),
                                  ("istarve", "istarve_na", 1e9)):
        for temp in BOW_TEMPERATURES:
            out[f"{name}_{temp}"] = scale * _get(results[temp], quantity, f"{temp} degC")

    # record
    for key, value in percents.items():
        out[f"startup_pct_{key}"] = value
    for key, value in times.items():
        out[f"startup_us_{key}"] = value
    for group, value in leaks.items():
        out[f"leak_{group}_na"] = 1e9 * value
    for temp in BOW_TEMPERATURES:
        out[f"idd_na_{temp}"] = -1e9 * _get(results[temp], "idd", f"{temp} degC")
    for temp in START_TEMPERATURES:
        out[f"idd_off_na_{temp}"] = -1e9 * _get(results[temp], "idd_off", f"{temp} degC")
    before, peak, after = (_get(_deck(results, LEAK_TEMPERATURE), name, f"{LEAK_TEMPERATURE} degC")
                           for name in ("g3_before", "g3_peak", "g3_after"))
    if after > before:
        out["ctat_overshoot_pct"] = 100 * (peak - after) / (after - before)
    running = [temp for temp in BOW_TEMPERATURES if settled[temp] > 0]
    ripple = [_get(results[temp], "ibias_pp", f"{temp} degC") / settled[temp] for temp in running]
    drift = [_get(results[temp], "ibias_early", f"{temp} degC") / settled[temp] - 1 for temp in running]
    if ripple:
        out["ripple_pct"] = 100 * max(ripple)
        out["settle_drift_pct"] = 100 * max(map(abs, drift))
    return out


# DECKS

@dataclass
class Unit:
    name: str
    title: str
    cell: str
    ramp: float
    en_at: float = None
    replicas: tuple = ()


def replica(unit, net, chain):
    name = f"rep_{unit}_{'r1' if net == 'r1' else 'r2'}"
    return {"name": name, "net": net, "lines": replica_lines(chain, name)}


def deck(temp, corner, header, netlist, dut_chains, probe=None, ratio_one=None):
    """Text of the deck at one temperature; probe and ratio_one are (path, chains)."""
    units = [Unit("s", "settled, 1 us VDD ramp", CELL, RAMP_FAST,
                  replicas=(replica("s", "r1", dut_chains["r1"]), replica("s", "g3", dut_chains["g3"])))]
    cases = []
    extra = []
    if temp in START_TEMPERATURES:
        units += [Unit("m", "1 ms VDD ramp", CELL, RAMP_SLOW), Unit("e", "EN rising", CELL, RAMP_FAST, EN_AT)]
        cases = [{"name": case, "unit": unit, "end": event_end + WINDOW} for case, (unit, event_end) in CASES.items()]
    ammeters = []
    if probe:
        extra.append(probe[0])
        units.append(Unit("p", "off-device currents", PROBE_CELL, RAMP_FAST))
        ammeters = sorted(probe[1])
    if ratio_one:
        extra.append(ratio_one[0])
        units.append(Unit("r", "pair ratio one", RATIO_ONE_CELL, RAMP_FAST,
                          replicas=(replica("r", "r1", ratio_one[1]["r1"]),)))
    return ngspice.render("bench_bias_start.sp.j2", temp=temp, corner=corner, header=header, netlist=netlist,
                          extra_netlists=extra, ibias_voltage=IBIAS_VOLTAGE, diode=DIODE, en_edge=EN_EDGE,
                          units=units, cases=cases, ammeters=ammeters, ratio_one=bool(ratio_one),
                          en_at=EN_AT, step=STEP, stop=STOP, end_span=END_SPAN, kick_at=KICK_AT, settle_from=SETTLE_FROM,
                          early_from=EARLY_FROM, early_to=EARLY_TO)


# RUNNING

def run_decks(setup, jobs):
    text = setup.netlist.read_text()
    ports, elements = read_subckt(text)
    if [port.lower() for port in ports] != ["vdd", "vss", "en", "ibias", "iref", "vref", "istarve"]:
        raise RimtasError(f"{setup.netlist}: ports of {CELL} are {' '.join(ports)}")
    dut_chains = {net: resistor_chain(elements, net) for net in ("r1", "g3")}

    probe_text, leak_groups = probe_netlist(text)
    probe_path = setup.folder / f"{PROBE_CELL}.spice"
    probe_path.write_text(probe_text)

    one_text = rename_subckt(cell_netlist(CELL, pair_ratio=1), CELL, RATIO_ONE_CELL)
    one_path = setup.folder / f"{RATIO_ONE_CELL}.spice"
    one_path.write_text(one_text)
    one_chains = {"r1": resistor_chain(read_subckt(one_text, RATIO_ONE_CELL)[1], "r1")}

    decks = {}
    for temp in BOW_TEMPERATURES:
        decks[temp] = deck(temp, setup.corner, setup.header, setup.netlist, dut_chains,
                           probe=(probe_path, leak_groups) if temp == LEAK_TEMPERATURE else None,
                           ratio_one=(one_path, one_chains) if temp == RATIO_ONE_TEMPERATURE else None)

    def one(temp):
        started = time.monotonic()
        expect = ["ibias", "ibias_early", "ibias_pp", "iptat", "ictat", "vref", "iref", "istarve", "idd"]
        if temp in START_TEMPERATURES:
            expect += [f"{name}_{case}" for case in CASES for name in ("end", "final")] + ["idd_off"]
        measured = ngspice.run(decks[temp], setup.folder / f"t{temp}", expect=expect,
                               may_fail=[f"t90_{case}" for case in CASES])
        print(f"bias: {setup.corner} {temp} degC done in {time.monotonic() - started:.0f} s", file=sys.stderr)
        return temp, measured

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, sorted(BOW_TEMPERATURES, key=lambda temp: -len(decks[temp]))))
    for temp in START_TEMPERATURES:
        for case in CASES:
            if f"t90_{case}" not in results[temp]:
                print(f"bias: {setup.corner} {temp} degC, case {case} never reached 90 % of I_BIAS", file=sys.stderr)
    return figures(results, leak_groups)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench bias",
                                     description="Start-up, operating point and leakage of tsense_bias.")
    add_local_options(parser, CELL)
    args = parser.parse_args(argv)
    setup = setup_for("bias", CELL, args)
    started = time.monotonic()
    values = run_decks(setup, max(1, min(args.jobs, 3)))
    values["cpu_s"] = cpu_seconds()
    publish(setup, values, started)
