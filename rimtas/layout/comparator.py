from .. import RimtasError
from .floorplan import Floorplan, Rows

CELL = "tsense_comparator"
NMOS_ORDER = ("MON", "MIN")  # left of the input pair, under their PMOS
PMOS_ORDER = ("MOP", "MIP", "ML")
QUIET = ("IBIAS", "IREF", "VREF", "VC")
NOISY = ("x", "OUT", "lim", "min_n1")


def pair_row(cell):
    """The common-gate device between the two diode units, which set the trip point together."""
    common, diode = cell.by_group("MCG"), cell.by_group("MD")
    if not common or not diode:
        raise RimtasError(f"{CELL}: the input pair MCG and MD is missing from the netlist")
    half = (len(diode) + 1) // 2
    return [*diode[:half], *common, *diode[half:]]


def in_order(devices, groups):
    """Devices of the named groups first, in that order, then the rest as the netlist has them."""
    rank = {group: index for index, group in enumerate(groups)}
    return sorted(devices, key=lambda device: rank.get(device.group, len(groups)))


def comparator_floorplan(cell):
    """One NMOS row with both inverters left of the input pair, and the PMOS row with the limiter on the right.

    The inverters sit at the same end as their PMOS, so that the first inverter's input and
    output keep short trunks. The long limiter then spans the input pair.
    """
    pair = pair_row(cell)
    rest = [device for device in cell.devices if device.kind == "nmos" and device not in pair]
    nmos = in_order(rest, NMOS_ORDER) + pair
    pmos = in_order([device for device in cell.devices if device.kind == "pmos"], PMOS_ORDER)
    if not pmos:
        raise RimtasError(f"{CELL}: the netlist holds no PMOS")
    return Floorplan(cell, [Rows(nmos, keep={device.name for device in pair}), Rows(pmos)], quiet=QUIET, noisy=NOISY)
