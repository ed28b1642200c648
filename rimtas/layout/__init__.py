from pathlib import Path

from .. import ROOT, RimtasError
from ..spec import design_point
from .bias import CELL as BIAS_CELL, bias_floorplan
from .comparator import CELL as COMPARATOR_CELL, comparator_floorplan
from .core import CELL as CORE_CELL, CHILDREN as CORE_CHILDREN, core_floorplan
from .instance import read_drawn
from .magic import magic_binary, run_magic
from .mend import mend_gds
from .netlist import read_cell
from .probe import probe
from .pulse import CELL as PULSE_CELL, pulse_floorplan

BUILD = ROOT / "build"


def draw_layout(floorplan, build=BUILD):
    """Probe the devices of a floorplan, draw it in Magic and write build/gds/CELL.gds."""
    build = Path(build)
    name = floorplan.name
    folder = build / "layout" / name
    magic_binary()
    print(f"layout: probing {len(floorplan.variants())} device shapes in Magic")
    floorplan.plan(probe(floorplan.variants(), folder))

    print(f"layout: drawing {name} in Magic")
    raw = f"{name}.magic.gds"
    run_magic(floorplan.draw(raw), folder, name)

    target = build / "gds" / f"{name}.gds"
    count = mend_gds(folder / raw, target, name, floorplan.implants())
    if count:
        print(f"layout: added nSD and EXTBlock to {count} rhigh cell(s)")
    return target


def draw_cell(name, floorplan_of, netlist=None, build=BUILD, drawn=()):
    build = Path(build)
    netlist = Path(netlist) if netlist else build / "spice" / f"{name}.spice"
    magic_binary()
    return draw_layout(floorplan_of(read_cell(netlist, name, drawn=drawn)), build)


def draw_bias(netlist=None, design=None, build=BUILD):
    dummies = (design or design_point())["tsense_bias"]["resistor"]["dummies"]
    return draw_cell(BIAS_CELL, lambda cell: bias_floorplan(cell, dummies), netlist, build)


def draw_comparator(netlist=None, build=BUILD):
    return draw_cell(COMPARATOR_CELL, comparator_floorplan, netlist, build)


def draw_pulse(netlist=None, build=BUILD):
    return draw_cell(PULSE_CELL, pulse_floorplan, netlist, build)


def draw_core(netlist=None, build=BUILD):
    """Place the drawn bias, comparator and pulse cells, read from build/gds, with the core's own devices."""
    build = Path(build)
    drawn = {name: read_drawn(build / "gds" / f"{name}.gds", name) for name in CORE_CHILDREN}
    return draw_cell(CORE_CELL, lambda cell: core_floorplan(cell, drawn), netlist, build, drawn=CORE_CHILDREN)


DRAWERS = {BIAS_CELL: draw_bias, COMPARATOR_CELL: draw_comparator, PULSE_CELL: draw_pulse, CORE_CELL: draw_core}


def draw_all(cells=None):
    cells = list(cells or DRAWERS)
    unknown = [cell for cell in cells if cell not in DRAWERS]
    if unknown:
        raise RimtasError(f"no layout writer for {', '.join(unknown)} (known: {', '.join(DRAWERS)})")
    return [DRAWERS[cell]() for cell in cells]
