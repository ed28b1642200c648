from .. import RimtasError
from .floorplan import Floorplan, Rows

CELL = "tsense_pulse"
LEG_GROUPS = ("MLB", "ML0", "ML1", "ML2")  # base and trim legs, the same unit as the reference


def leg_row(cell):
    """The base and trim legs in the middle of the reference units, every one the same unit device."""
    reference = cell.by_group("MR")
    legs = [device for group in LEG_GROUPS for device in cell.by_group(group)]
    if not reference or not legs:
        raise RimtasError(f"{CELL}: the reference units MR or the legs {', '.join(LEG_GROUPS)} are missing from the netlist")
    units = {(device.w, device.l) for device in reference + legs}
    if len(units) > 1:
        raise RimtasError(f"{CELL}: the reference and leg units differ in size")
    half = (len(reference) + 1) // 2
    return [*reference[:half], *legs, *reference[half:]]


def pulse_floorplan(cell):
    """NMOS rows with the matched units at the bottom, and the PMOS rows under the n-well."""
    matched = leg_row(cell)
    nmos = matched + [device for device in cell.devices if device.kind == "nmos" and device not in matched]
    pmos = [device for device in cell.devices if device.kind == "pmos"]
    if not pmos:
        raise RimtasError(f"{CELL}: the netlist holds no PMOS")
    return Floorplan(cell, [Rows(nmos, keep={device.name for device in matched}), Rows(pmos)])
