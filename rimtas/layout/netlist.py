import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import RimtasError
from ..netlist import spice_number, subckt

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RESISTOR_MODELS = {"rhigh": "rhigh"}
CAPACITOR_MODELS = {"cap_cmim": "cmim"}
SEGMENT = re.compile(r"^(R\d+)_(\d+)$")
SIZE = re.compile(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?[unmpUNMP]?")


@dataclass
class Device:
    name: str            # instance name without the leading X
    kind: str            # nmos, pmos, rhigh, cmim or cell
    nets: dict           # d g s b, a b body, top bottom, or the drawn cell's ports
    w: int               # nm
    l: int               # nm
    cell: str = ""       # for kind cell: the drawn cell of the project that is placed

    @property
    def group(self):
        return self.name.rsplit("_", 1)[0]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def by_group(self, group):
        return [device for device in self.devices if device.group == group]


def to_nm(text, where):
    if not SIZE.fullmatch(text):
        raise RimtasError(f"{where}: cannot read the size '{text}'")
    return round(spice_number(text) * 1e9)


def _device(words, where, cells=None):
    name = words[0][1:]
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    if not positional:
        raise RimtasError(f"{where}: instance {words[0]} has no model")
    model, nets = positional[-1], positional[:-1]
    if cells and model in cells:
        ports = cells[model]
        if len(nets) != len(ports):
            raise RimtasError(f"{where}: {words[0]} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
        return Device(name, "cell", dict(zip(ports, nets)), 0, 0, model)
    for key in ("w", "l"):
        if key not in params:
            raise RimtasError(f"{where}: instance {words[0]} has no {key}=")
    if "m" in params and params["m"] not in ("1", "1.0"):
        raise RimtasError(f"{where}: instance {words[0]} has m={params['m']}; unit devices must be separate instances")
    w, l = to_nm(params["w"], where), to_nm(params["l"], where)
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise RimtasError(f"{where}: {words[0]} needs four nets (d g s b), not {len(nets)}")
        return Device(name, MOS_MODELS[model], dict(zip("dgsb", nets)), w, l)
    if model in RESISTOR_MODELS:
        if len(nets) != 3:
            raise RimtasError(f"{where}: {words[0]} needs three nets (a b body), not {len(nets)}")
        if not SEGMENT.match(name):
            raise RimtasError(f"{where}: resistor {words[0]} is not named RN_K")
        return Device(name, RESISTOR_MODELS[model], dict(zip(("a", "b", "body"), nets)), w, l)
    if model in CAPACITOR_MODELS:
        if len(nets) != 2:
            raise RimtasError(f"{where}: {words[0]} needs two nets (top bottom), not {len(nets)}")
        return Device(name, CAPACITOR_MODELS[model], dict(zip(("top", "bottom"), nets)), w, l)
    raise RimtasError(f"{where}: instance {words[0]} uses model '{model}', which the layout writer cannot draw")


def read_cell(path, cell, drawn=()):
    """The devices of one .subckt; drawn names cells of the project, defined in the same file, that it places."""
    path = Path(path)
    if not path.is_file():
        raise RimtasError(f"{path}: netlist not found (run 'python3 -m rimtas render' first)")
    where = str(path)
    try:
        ports, body = subckt(path.read_text(errors="replace"), cell)
    except RimtasError as error:
        raise RimtasError(f"{path}: {error}") from None
    cells = {}
    for name in drawn:
        try:
            cells[name] = subckt(path.read_text(errors="replace"), name)[0]
        except RimtasError as error:
            raise RimtasError(f"{path}: {error}") from None
    found = Cell(cell, ports)
    for line in body:
        words = line.split()
        head = words[0].lower()
        if head.startswith("x"):
            found.devices.append(_device(words, where, cells))
        elif not head.startswith("."):
            raise RimtasError(f"{where}: cannot draw the element '{words[0]}'")
    if not found.devices:
        raise RimtasError(f"{path}: .subckt {cell} holds no devices")
    return found
