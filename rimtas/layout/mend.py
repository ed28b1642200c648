from pathlib import Path

import klayout.db as db

from .. import RimtasError
from .rules import EXTBLOCK, NSD, POLYRES, PSD


def mend_gds(source, target, top, implants=()):
    """Add what Magic leaves out of its GDS for the kit's deck and LVS; implants are pSD boxes in nm."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise RimtasError(f"Magic wrote no {source}")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise RimtasError(f"cannot read {source} ({error})") from None
    if layout.cell(top) is None:
        raise RimtasError(f"{source} has no cell {top}")
    polyres, psd = layout.find_layer(*POLYRES), layout.find_layer(*PSD)
    nsd, extblock = layout.layer(*NSD), layout.layer(*EXTBLOCK)
    mended = 0
    for cell in layout.each_cell():
        if polyres is None or cell.shapes(polyres).is_empty():
            continue
        # Magic writes rhigh without nSD and EXTBlock; the kit's PCell draws both over its pSD.
        cover = db.Region(cell.shapes(psd)).merged() if psd is not None else db.Region()
        if cover.is_empty():
            raise RimtasError(f"{source}: resistor cell {cell.name} has no pSD to cover")
        cell.shapes(nsd).insert(cover)
        cell.shapes(extblock).insert(cover)
        mended += 1
    # One pSD box over each PMOS row fills the notches between the devices' own pSD (pSD.b).
    top_cell, psd_layer = layout.cell(top), layout.layer(*PSD)
    for box in implants:
        top_cell.shapes(psd_layer).insert(db.DBox(box.x0 / 1000, box.y0 / 1000, box.x1 / 1000, box.y1 / 1000))
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return mended
