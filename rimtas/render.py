from pathlib import Path

from . import ROOT
from .ngspice import render
from .spec import design_point

BUILD = ROOT / "build"
CELLS = {"tsense_bias": "tsense_bias.spice.j2", "tsense_comparator": "tsense_comparator.spice.j2",
         "tsense_pulse": "tsense_pulse.spice.j2", "tsense_core": "tsense_core.spice.j2"}
CHILDREN = {"tsense_core": ("tsense_bias", "tsense_comparator", "tsense_pulse")}


def cell_netlist(cell, design=None, **overrides):
    design = design or design_point()
    table = dict(design[cell])
    table.update(overrides)
    children = "".join(cell_netlist(child, design) + "\n" for child in CHILDREN.get(cell, ()))
    return children + render(CELLS[cell], bias=table, cell=table)


def render_all(out=BUILD / "spice", design=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = out / f"{cell}.spice"
        path.write_text(cell_netlist(cell, design))
        written.append(path)
    return written
