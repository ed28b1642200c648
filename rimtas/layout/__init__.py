from pathlib import Path

from .. import ROOT, RimtasError
from ..spec import design_point
from .bias import CELL as BIAS_CELL, BiasLayout
from .magic import magic_binary, run_magic
from .mend import mend_gds
from .netlist import read_cell
from .probe import probe

BUILD = ROOT / "build"


def draw_bias(netlist=None, design=None, build=BUILD):
    build = Path(build)
    netlist = Path(netlist) if netlist else build / "spice" / f"{BIAS_CELL}.spice"
    magic_binary()
    cell = read_cell(netlist, BIAS_CELL)
    design = design or design_point()
    dummies = design["tsense_bias"]["resistor"]["dummies"]
    folder = build / "layout" / BIAS_CELL
    layout = BiasLayout(cell, dummies, folder)

    print(f"layout: probing {len(layout.variants())} device shapes in Magic")
    layout.plan(probe(layout.variants(), folder))

    print(f"layout: drawing {BIAS_CELL} in Magic")
    raw = f"{BIAS_CELL}.magic.gds"
    run_magic(layout.draw(raw), folder, BIAS_CELL)

    target = build / "gds" / f"{BIAS_CELL}.gds"
    count = mend_gds(folder / raw, target, BIAS_CELL, layout.implants())
    print(f"layout: added nSD and EXTBlock to {count} rhigh cell(s)")
    return target


DRAWERS = {BIAS_CELL: draw_bias}


def draw_all(cells=None):
    cells = list(cells or DRAWERS)
    unknown = [cell for cell in cells if cell not in DRAWERS]
    if unknown:
        raise RimtasError(f"no layout writer for {', '.join(unknown)} (known: {', '.join(DRAWERS)})")
    return [DRAWERS[cell]() for cell in cells]
