from dataclasses import dataclass, field

import klayout.db as db

from .. import RimtasError
from .canvas import Box, Canvas
from .magic import run_magic
from .rules import ACTIV, GATPOLY, METAL1, METALS, MIM, NWELL, PSD, SALBLOCK, TEXT

PITCH = 40000    # nm between probed devices, on top of a capacitor's own size
GENERATORS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rhigh": "rhigh", "cmim": "cap_cmim"}
LABELS = {"nmos": ("D", "S", "G"), "pmos": ("D", "S", "G"), "rhigh": ("R1", "R2"), "cmim": ("C1", "C2")}


@dataclass(frozen=True)
class Variant:
    kind: str            # nmos, pmos, rhigh or cmim
    w: int
    l: int
    gate: str = ""       # top or bottom, the side of the gate contact
    turned: bool = False # rotated by 90 degrees after gencell, so that the channel runs across the row

    @property
    def generator(self):
        if self.kind not in GENERATORS:
            raise RimtasError(f"no kit generator for a device of kind '{self.kind}'")
        return GENERATORS[self.kind]

    @property
    def span(self):
        """Room that the probe leaves for this variant."""
        return PITCH + (max(self.w, self.l) if self.kind == "cmim" else 0)

    def parameters(self, ports):
        w, l = self.w / 1000, self.l / 1000
        if self.kind == "rhigh":
            # bar 0 keeps the end contacts square (CntB.h1), and vias 0 leaves Metal2 to the router
            return {"w": w, "l": l, "m": 1, "nx": 1, "guard": 0, "bar": 0, "vias": 0, "doports": int(ports)}
        if self.kind == "cmim":
            # guard 0, since a guard ring turns the generator's device into a cap_rfcmim
            return {"w": w, "l": l, "nx": 1, "ny": 1, "guard": 0, "doports": int(ports)}
        return {"w": w, "l": l, "m": 1, "nf": 1, "guard": 0,
                "topc": int(self.gate == "top"), "botc": int(self.gate == "bottom"),
                "viasrc": 0, "viadrn": 0, "viagate": 0, "doports": int(ports)}


@dataclass
class Shape:
    """A device as drawn, in nm from the point where gencell is asked to place it."""
    variant: Variant
    pins: dict = field(default_factory=dict)     # label: metal box under it
    layers: dict = field(default_factory=dict)   # label: Magic layer of that box
    activ: Box = None
    poly: Box = None
    body: Box = None                             # every layer that must keep its distance
    nwell: Box = None


def nm_box(dbox):
    return Box(round(dbox.left * 1000), round(dbox.bottom * 1000), round(dbox.right * 1000), round(dbox.top * 1000))


def labelled_pins(layout, cell, window=None):
    """{label: (Magic metal, box in um)} for every label that Magic wrote on a metal over a shape of that metal."""
    found = {}
    for metal, drawing in METALS.items():
        labels, shapes = layout.find_layer(drawing[0], TEXT), layout.find_layer(*drawing)
        if labels is None:
            continue
        if window is None:
            texts, polygons = db.Texts(cell.begin_shapes_rec(labels)), db.Region() if shapes is None else db.Region(cell.begin_shapes_rec(shapes))
        else:
            area = window.to_itype(layout.dbu)
            texts = db.Texts(cell.begin_shapes_rec_touching(labels, area))
            polygons = db.Region() if shapes is None else db.Region(cell.begin_shapes_rec_touching(shapes, area))
        polygons = polygons.merged()
        for text in texts.each():
            point = text.position()
            for polygon in polygons.each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    found[text.string] = (metal, polygon.bbox().to_dtype(layout.dbu))
                    break
    return found


def measure(layout, top, variant, origin_x):
    window = db.DBox(origin_x / 1000 - 1, -1000, (origin_x + variant.span) / 1000 - 1, 1000)
    region = {}
    for spec in (ACTIV, GATPOLY, METAL1, PSD, NWELL, SALBLOCK, MIM, METALS["m5"], METALS["m6"]):
        index = layout.find_layer(*spec)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec_touching(index, window.to_itype(layout.dbu)))
        region[spec] = shapes.merged()
    shape = Shape(variant)
    for label, (metal, dbox) in labelled_pins(layout, top, window).items():
        shape.pins[label] = nm_box(dbox).moved(-origin_x, 0)
        shape.layers[label] = metal
    missing = [name for name in LABELS[variant.kind] if name not in shape.pins]
    if missing:
        raise RimtasError(f"the {variant.generator} generator drew no metal under {', '.join(missing)} "
                          f"for w={variant.w / 1000} l={variant.l / 1000}")
    body = db.Region()
    for spec in (ACTIV, GATPOLY, METAL1, PSD, SALBLOCK, MIM, METALS["m5"], METALS["m6"]):
        body += region[spec]
    shape.body = nm_box(body.bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    if not region[ACTIV].is_empty():
        shape.activ = nm_box(region[ACTIV].bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    if not region[GATPOLY].is_empty():
        shape.poly = nm_box(region[GATPOLY].bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    if not region[NWELL].is_empty():
        shape.nwell = nm_box(region[NWELL].bbox().to_dtype(layout.dbu)).moved(-origin_x, 0)
    return shape


def probe_tcl(variants):
    """The probe's canvas and the x of each variant on it."""
    canvas = Canvas("probe")
    origins, x = [], 0
    for index, variant in enumerate(variants):
        canvas.gencell(variant.generator, f"probe{index}", x, 0, variant.parameters(ports=True), turned=variant.turned)
        origins.append(x)
        x += variant.span
    canvas.save("probe.gds")
    return canvas, origins


def probe(variants, folder):
    """Draw each variant once with its port labels and read back where its pins are."""
    variants = sorted(set(variants), key=lambda v: (v.kind, v.w, v.l, v.gate, v.turned))
    canvas, origins = probe_tcl(variants)
    run_magic(canvas.tcl(), folder, "probe")
    gds = folder / "probe.gds"
    if not gds.is_file():
        raise RimtasError(f"Magic wrote no {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("probe")
    if top is None:
        raise RimtasError(f"{gds} has no cell 'probe'")
    return {variant: measure(layout, top, variant, origin) for variant, origin in zip(variants, origins)}
