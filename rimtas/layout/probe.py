from dataclasses import dataclass, field

import klayout.db as db

from .. import RimtasError
from .canvas import Box, Canvas
from .magic import run_magic

PITCH = 40000    # nm between probed devices
ACTIV, GATPOLY, METAL1, PSD, NWELL, SALBLOCK = (1, 0), (5, 0), (8, 0), (14, 0), (31, 0), (28, 0)
LABEL = (8, 25)


@dataclass(frozen=True)
class Variant:
    kind: str            # nmos, pmos or rhigh
    w: int
    l: int
    gate: str = ""       # top or bottom, the side of the gate contact
    turned: bool = False # rotated by 90 degrees after gencell, so that the channel runs across the row

    @property
    def generator(self):
        return "rhigh" if self.kind == "rhigh" else f"sg13_lv_{self.kind}"

    def parameters(self, ports):
        if self.kind == "rhigh":
            # bar 0 keeps the end contacts square (CntB.h1), and vias 0 leaves Metal2 to the router
            return {"w": self.w / 1000, "l": self.l / 1000, "m": 1, "nx": 1, "guard": 0,
                    "bar": 0, "vias": 0, "doports": int(ports)}
        return {"w": self.w / 1000, "l": self.l / 1000, "m": 1, "nf": 1, "guard": 0,
                "topc": int(self.gate == "top"), "botc": int(self.gate == "bottom"),
                "viasrc": 0, "viadrn": 0, "viagate": 0, "doports": int(ports)}


@dataclass
class Shape:
    """A device as drawn, in nm from the point where gencell is asked to place it."""
    variant: Variant
    pins: dict = field(default_factory=dict)     # label: Metal1 box under it
    activ: Box = None
    poly: Box = None
    body: Box = None                             # every layer that must keep its distance
    nwell: Box = None


def _box(dbox):
    return Box(round(dbox.left * 1000), round(dbox.bottom * 1000), round(dbox.right * 1000), round(dbox.top * 1000))


def _measure(layout, top, variant, origin_x):
    window = db.DBox(origin_x / 1000 - 1, -1000, (origin_x + PITCH) / 1000 - 1, 1000)
    region = {}
    for spec in (ACTIV, GATPOLY, METAL1, PSD, NWELL, SALBLOCK):
        index = layout.find_layer(*spec)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec_touching(index, window.to_itype(layout.dbu)))
        region[spec] = shapes.merged()
    shape = Shape(variant)
    labels = layout.find_layer(*LABEL)
    if labels is not None:
        texts = db.Texts(top.begin_shapes_rec_touching(labels, window.to_itype(layout.dbu)))
        for text in texts.each():
            point = text.position()
            for polygon in region[METAL1].each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    shape.pins[text.string] = _box(polygon.bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
                    break
    wanted = ("R1", "R2") if variant.kind == "rhigh" else ("D", "S", "G")
    missing = [name for name in wanted if name not in shape.pins]
    if missing:
        raise RimtasError(f"the {variant.generator} generator drew no Metal1 under {', '.join(missing)} "
                          f"for w={variant.w / 1000} l={variant.l / 1000}")
    body = db.Region()
    for spec in (ACTIV, GATPOLY, METAL1, PSD, SALBLOCK):
        body += region[spec]
    shape.body = _box(body.bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    if not region[ACTIV].is_empty():
        shape.activ = _box(region[ACTIV].bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    if not region[GATPOLY].is_empty():
        shape.poly = _box(region[GATPOLY].bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    if not region[NWELL].is_empty():
        shape.nwell = _box(region[NWELL].bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    return shape


def probe(variants, folder):
    """Draw each variant once with its port labels and read back where its pins are."""
    variants = sorted(set(variants), key=lambda v: (v.kind, v.w, v.l, v.gate, v.turned))
    canvas = Canvas("probe")
    for index, variant in enumerate(variants):
        canvas.gencell(variant.generator, f"probe{index}", index * PITCH, 0, variant.parameters(ports=True),
                       turned=variant.turned)
    canvas.save("probe.gds")
    run_magic(canvas.tcl(), folder, "probe")
    gds = folder / "probe.gds"
    if not gds.is_file():
        raise RimtasError(f"Magic wrote no {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("probe")
    if top is None:
        raise RimtasError(f"{gds} has no cell 'probe'")
    return {variant: _measure(layout, top, variant, index * PITCH) for index, variant in enumerate(variants)}
