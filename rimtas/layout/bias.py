from .. import RimtasError
from .array import ResistorArray
from .floorplan import Floorplan, Rows
from .netlist import Device

CELL = "tsense_bias"
GROUND = "VSS"
QUIET = ("IBIAS", "IREF", "VREF", "ISTARVE")   # outputs that the core keeps off switching nets
NOISY = ("EN",)


def pair_row(cell):
    """The PTAT pair in common centroid: M1 in the middle of the M2 units, a dummy at each end."""
    first, second = cell.by_group("M1"), cell.by_group("M2")
    if not first or not second:
        raise RimtasError(f"{CELL}: the PTAT pair M1 and M2 is missing from the netlist")
    half = (len(second) + 1) // 2
    unit = first[0]
    dummy = [Device(f"MD_{index}", "nmos", {"d": GROUND, "g": GROUND, "s": GROUND, "b": GROUND}, unit.w, unit.l)
             for index in range(2)]
    return [dummy[0], *second[:half], *first, *second[half:], dummy[1]]


def bias_floorplan(cell, dummies):
    """NMOS rows with the PTAT pair at the bottom, the resistor array, and the PMOS rows under the n-well."""
    pair = pair_row(cell)
    nmos = pair + [device for device in cell.devices if device.kind == "nmos" and device.group not in ("M1", "M2")]
    # The output device goes last, into the top PMOS row, so that the IBIAS lead that the core
    # takes upwards does not pass the EN switches.
    pmos = sorted((device for device in cell.devices if device.kind == "pmos"),
                  key=lambda device: device.nets["d"] == "IBIAS")
    if not pmos:
        raise RimtasError(f"{CELL}: the netlist holds no PMOS")
    bands = [Rows(nmos, keep={device.name for device in pair}), ResistorArray(cell, dummies, GROUND), Rows(pmos)]
    return Floorplan(cell, bands, ground=GROUND, quiet=QUIET, noisy=NOISY)
