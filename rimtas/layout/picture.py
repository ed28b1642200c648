from pathlib import Path

from .. import ROOT, RimtasError
from ..spec import kit_path

PICTURES = ROOT / "doc" / "img"
PIXELS_PER_UM = 16
LONGEST = 1600                   # pixels on the longer side at most, which keeps a wide cell's PNG small


def picture(cell, gds=None, out=None):
    """A PNG of the drawn cell with the kit's layer colours."""
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds) if gds else ROOT / "build" / "gds" / f"{cell}.gds"
    out = Path(out) if out else PICTURES / f"{cell}.png"
    if not gds.is_file():
        raise RimtasError(f"{gds} not found (run 'python3 -m rimtas draw {cell}' first)")
    layers = kit_path() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not layers.is_file():
        raise RimtasError(f"layer properties {layers} not found")

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(layers))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
    scale = min(PIXELS_PER_UM, LONGEST / max(box.width(), box.height()))
    width, height = (max(200, round(size * scale)) for size in (box.width(), box.height()))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)
    return out
