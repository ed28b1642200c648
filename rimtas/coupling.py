import re
import sys
from pathlib import Path

from . import RimtasError

HIGH_IMPEDANCE = ("istarve", "ibias", "iref", "vref", "vc")
SWITCHING = (
    "rst", "oscb", "OSC", "cmp", "EN", "enb",
    # pulse generator latch, starved chain and restoring stages
    "xpulse_sn", "xpulse_sa", "xpulse_q", "xpulse_qa", "xpulse_qb", "xpulse_ba", "xpulse_ready",
    "xpulse_n1", "xpulse_a1", "xpulse_b1", "xpulse_n2", "xpulse_n3", "xpulse_c1", "xpulse_d1", "xpulse_n4",
    # comparator inverters
    "xcomparator_x", "xcomparator_min_n1", "xcomparator_lim",
)
LIMIT_FF = 2.0                   # all switching nets together onto one high-impedance net

SUFFIXES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(text):
    match = NUMBER.match(text)
    if not match:
        return None
    value, unit = match.groups()
    unit = unit.lower()
    if not unit:
        return float(value)
    if unit.startswith("meg") or unit[0] not in SUFFIXES:
        return None
    return float(value) * SUFFIXES[unit[0]]


def read_wiring(path):
    """Nets named in a flat extracted netlist and its wiring capacitors (Cw lines) in fF, keyed by the pair of nets."""
    path = Path(path)
    if not path.is_file():
        raise RimtasError(f"{path} not found (run signoff's pex first)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RimtasError(f"cannot read {path} ({error})") from None

    # join continuation lines
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    nets, wiring = set(), {}
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "XxRrMm":
            nets.update(word for word in words[1:] if "=" not in word)
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        if not words[0].startswith("Cw"):
            continue
        value = farads(words[3]) if len(words) == 4 else None
        if value is None or value < 0:
            raise RimtasError(f"{path}:{number}: cannot read the wiring capacitor '{line.strip()}'")
        first, second = words[1], words[2]
        nets.update((first, second))
        if first != second:
            pair = frozenset((first, second))
            wiring[pair] = wiring.get(pair, 0.0) + value * 1e15
    if not wiring:
        raise RimtasError(f"{path}: no wiring capacitors (Cw lines); was it extracted with coupling?")
    return nets, wiring


def coupling(path, high=HIGH_IMPEDANCE, switching=SWITCHING):
    """For each high-impedance net: its total wiring capacitance, its coupling to each switching net and the largest."""
    nets, wiring = read_wiring(path)
    missing = [net for net in (*high, *switching) if net not in nets]
    if missing:
        raise RimtasError(f"{path}: no net {', '.join(missing)} in the netlist")
    found = {}
    for net in high:
        each = {other: wiring.get(frozenset((net, other)), 0.0) for other in switching}
        worst = max(switching, key=lambda other: each[other])
        if each[worst] <= 0:
            worst = "none"
        found[net] = {
            "total": sum(value for pair, value in wiring.items() if net in pair),
            "each": each,
            "switching": sum(each.values()),
            "worst": worst,
        }
    return found


def report(found, limit=LIMIT_FF):
    """name = value lines and the nets whose summed switching coupling reaches the limit."""
    lines, over = [], []
    for net, figures in found.items():
        lines.append(f"{net}.total_ff = {figures['total']:.3f}")
        lines.append(f"{net}.switching_ff = {figures['switching']:.3f}")
        lines.append(f"{net}.worst = {figures['worst']}")
        lines.append(f"{net}.worst_ff = {figures['each'].get(figures['worst'], 0.0):.3f}")
        lines += [f"{net}.{other}_ff = {value:.3f}" for other, value in figures["each"].items()]
        if figures["switching"] >= limit:
            over.append(net)
    lines.append(f"coupling.limit_ff = {limit:g}")
    lines.append(f"coupling.over = {','.join(over) or 'none'}")
    return lines, over


def check(path, limit=LIMIT_FF):
    """Print the coupling figures of one netlist; 1 when a net reaches the limit, else 0."""
    print(f"coupling: reading {path}", file=sys.stderr)
    found = coupling(path)
    lines, over = report(found, limit)
    print("\n".join(lines))
    print(f"coupling: {len(over)} of {len(found)} high-impedance nets at or over {limit:g} fF", file=sys.stderr)
    return 1 if over else 0
