import re

from . import RimtasError

NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def logical_lines(text):
    """Cards of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s(?:\$|;)|^\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RimtasError(f"continuation line without a card: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise RimtasError(f"not a SPICE number: {text!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise RimtasError(f"not a SPICE number: {text!r}") from None
    return value * SCALE.get(match.group(2), 1)


def subckt(text, cell):
    """Ports and body cards of one .subckt; raises when it is absent or has no .ends."""
    ports, body = None, []
    for line in logical_lines(text):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and card == ".ends":
            return ports, body
        elif ports is not None:
            body.append(line)
    if ports is None:
        raise RimtasError(f"no .subckt {cell} in the netlist")
    raise RimtasError(f".subckt {cell} has no .ends")
