import argparse
import os
import sys

from .. import ROOT, RimtasError
from ..area import CELLS, CORE_CELL, area_of, check_devices, measured_box
from ..spec import design_point
from .common import figures_text

GDS = ROOT / "build" / "gds"


def error_pct(model, box):
    """Distance of the modelled area from the measured box, in percent of the box."""
    if box <= 0:
        raise RimtasError(f"the measured box has no area ({box} um2)")
    return abs(model - box) / box * 100


def measure_all(gds_folder, design):
    values, models, missing = {}, {}, []
    for cell in CELLS:
        print(f"area: modelling {cell}", file=sys.stderr)
        models[cell] = area_of(cell, design)
        model = round(models[cell].area_um2, 6)
        try:
            width, height = measured_box(gds_folder / f"{cell}.gds", cell)
        except RimtasError as error:
            missing.append(str(error))
            continue
        box = round(width * height, 6)
        values[f"model_um2_{cell}"] = model
        values[f"box_um2_{cell}"] = box
        values[f"error_pct_{cell}"] = error_pct(model, box)
        print(f"area: {cell} model {model:.1f} um2, box {box:.1f} um2", file=sys.stderr)
    return values, models, missing


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rimtas bench area",
                                     description="Modelled area of each cell against its KLayout cell box.")
    parser.add_argument("--gds", default=str(GDS), help=f"folder of the drawn cells (default {GDS})")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help=f"extracted {CORE_CELL}, whose devices must be those of the model (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    values, models, missing = measure_all(ROOT / args.gds, design_point())
    if args.netlist:
        print(f"area: checking the devices of {args.netlist}", file=sys.stderr)
        check_devices(models[CORE_CELL].devices, args.netlist, CORE_CELL)
    core = f"error_pct_{CORE_CELL}"
    if core in values:
        values = {"error_pct": values[core], **values}
    print(figures_text(values), end="")
    if missing:
        raise RimtasError("; ".join(missing))
