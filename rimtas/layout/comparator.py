from .. import RimtasError
from .floorplan import Floorplan, Rows

CELL = "tsense_comparator"


def pair_row(cell):
    """The common-gate device between the two diode units, which set the trip point together."""
    common, diode = cell.by_group("MCG"), cell.by_group("MD")
    if not common or not diode:
        raise RimtasError(f"{CELL}: the input pair MCG and MD is missing from the netlist")
    half = (len(diode) + 1) // 2
    return [*diode[:half], *common, *diode[half:]]


def comparator_floorplan(cell):
    """The input pair in the bottom row, the inverters' NMOS beside or above it, and the PMOS rows on top."""
    pair = pair_row(cell)
    nmos = pair + [device for device in cell.devices if device.kind == "nmos" and device.group not in ("MCG", "MD")]
    pmos = [device for device in cell.devices if device.kind == "pmos"]
    if not pmos:
        raise RimtasError(f"{CELL}: the netlist holds no PMOS")
    return Floorplan(cell, [Rows(nmos, keep={device.name for device in pair}), Rows(pmos)])
