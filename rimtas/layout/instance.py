from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import RimtasError
from .canvas import Box
from .probe import labelled_pins, nm_box
from .rows import Band, Placed, Tier
from .rules import END, HALF_WIRE, METALS, MN_B, PAD_DROP, TEXT, VIA_HALF


@dataclass
class DrawnCell:
    name: str
    gds: Path
    outline: Box             # nm, in the cell's own coordinates
    pins: dict               # label: (Magic metal, Box)
    metal: dict              # Magic metal: klayout Region in dbu, for the walls round each pin
    dbu: float
    points: dict = None      # label: (x, y) nm of its text, where a via stack may land on the pin


def read_gds_cell(gds, cell, hint):
    """The layout of a GDS and one of its cells; hint says how to make a missing file."""
    gds = Path(gds)
    if not gds.is_file():
        raise RimtasError(f"{gds} not found ({hint})")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RimtasError(f"cannot read {gds} ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise RimtasError(f"{gds} has no cell {cell}")
    return layout, top


def read_drawn(gds, cell):
    """Outline and labelled pins of a cell that Rimtas drew, read from its GDS."""
    gds = Path(gds)
    layout, top = read_gds_cell(gds, cell, f"draw {cell} first")
    pins = {label: (metal, nm_box(dbox)) for label, (metal, dbox) in labelled_pins(layout, top).items()}
    if not pins:
        raise RimtasError(f"{gds}: cell {cell} has no labelled pins")
    metal = {}
    for name, spec in METALS.items():
        index = layout.find_layer(*spec)
        metal[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    points = {}
    for name, (number, _) in METALS.items():
        index = layout.find_layer(number, TEXT)
        for text in ([] if index is None else db.Texts(top.shapes(index)).each()):
            if text.string in pins and pins[text.string][0] == name:
                position = text.position()
                points[text.string] = (round(position.x * layout.dbu * 1000), round(position.y * layout.dbu * 1000))
    return DrawnCell(cell, gds.resolve(), nm_box(top.dbbox()), pins, metal, layout.dbu, points)


class Instance(Band):
    """A band of the floorplan: one drawn cell of the project, with a Metal2 lead from each pin to an edge.

    side is the edge that the leads run to: bottom for the channel below, top for the one above,
    or either for whichever of the two a pin reaches with no Metal2 of the cell in the way.
    nets maps pin labels to the parent's nets (default: the same names); pins not in it stay open.
    With climb, a pin that Metal2 cannot lead out rises through a via stack to Metal5, which
    no drawn cell uses, and its lead runs over the cell on Metal5 instead.
    sides maps pin labels to the edge of their own lead, where it differs from side.
    """

    def __init__(self, drawn, name, side="either", nets=None, climb=False, sides=None):
        self.sides = dict(sides or {})
        for edge in (side, *self.sides.values()):
            if edge not in ("bottom", "top", "either"):
                raise RimtasError(f"instance {name}: side must be bottom, top or either, not '{edge}'")
        self.drawn, self.name, self.side, self.climb = drawn, name, side, climb
        self.nets = dict(nets) if nets is not None else {label: label for label in drawn.pins}
        unknown = sorted(set(self.nets) - set(drawn.pins))
        if unknown:
            raise RimtasError(f"instance {name}: {drawn.name} has no pins {', '.join(unknown)}")
        unknown = sorted(set(self.sides) - set(self.nets))
        if unknown:
            raise RimtasError(f"instance {name}: no lead to give a side for {', '.join(unknown)}")

    def variants(self):
        return set()

    def least_width(self, shapes):
        return self.drawn.outline.width

    def tiers(self, shapes, limit):
        return [self.tier()]

    def lead(self, label, side):
        """The Metal2 lead from a pin to one edge and the point where it meets the channel stub, or None when walled in."""
        metal, box = self.drawn.pins[label]
        if metal != "m2":
            raise RimtasError(f"instance {self.name}: pin {label} of {self.drawn.name} is on {metal}, not Metal2")
        outline = self.drawn.outline
        x = box.center[0]
        if side == "bottom":
            y = outline.y0 - MN_B - END
            lead = Box(x - HALF_WIRE, y - END, x + HALF_WIRE, box.center[1])
        else:
            y = outline.y1 + MN_B + END
            lead = Box(x - HALF_WIRE, box.center[1], x + HALF_WIRE, y + END)
        return (x, y, [("m2", lead)]) if self.clear("m2", box.center, lead) else None

    def climbed(self, label, side, taken):
        """A lead that rises to Metal5 at the pin's label and runs to one edge, or None when the via stack has no room."""
        _, box = self.drawn.pins[label]
        x, y = (self.drawn.points or {}).get(label, box.center)
        outline = self.drawn.outline
        if side == "bottom":
            end = outline.y0 - MN_B - END
            lead = Box(x - HALF_WIRE, end - END, x + HALF_WIRE, y + END)
        else:
            end = outline.y1 + MN_B + END
            lead = Box(x - HALF_WIRE, y - END, x + HALF_WIRE, end + END)
        pads = [Box(x - HALF_WIRE, y - PAD_DROP, x + HALF_WIRE, y + END), Box(x - HALF_WIRE, y - END, x + HALF_WIRE, y + PAD_DROP)]
        pad = next((pad for pad in pads if self.clear("m3", (x, y), pad) and self.clear("m4", (x, y), pad)), None)
        if pad is None:
            return None
        if any(not (lead.x1 + MN_B <= other.x0 or other.x1 + MN_B <= lead.x0 or
                    lead.y1 + MN_B <= other.y0 or other.y1 + MN_B <= lead.y0) for other in taken):
            return None
        wires = [("via2", via(x, y)), ("m3", pad), ("via3", via(x, y)), ("m4", pad), ("via4", via(x, y))]
        if side == "bottom":
            return x, end, wires + [("m5", lead), ("via4", via(x, end))]

        # The channel above meets the lead on Metal2 with a track as near as LOW_CLEAR, so the
        # stack down to Metal2 stands a space lower and its pads reach down over the cell's edge.
        low = end - MN_B
        drop = Box(x - HALF_WIRE, low - PAD_DROP, x + HALF_WIRE, low + END)
        tail = Box(x - HALF_WIRE, low - END, x + HALF_WIRE, end + END)
        if not all(self.clear(metal, None, drop) for metal in ("m3", "m4")) or not self.clear("m2", None, tail):
            return None
        lead = Box(lead.x0, lead.y0, lead.x1, low + END)
        return x, end, wires + [("m5", lead), ("via4", via(x, low)), ("m4", drop), ("via3", via(x, low)),
                                ("m3", drop), ("via2", via(x, low)), ("m2", tail)]

    def reach(self, label, sides, taken):
        """(side, lead) of the first lead that fits: Metal2 towards each side, then Metal5 with climb."""
        for side in sides:
            found = self.lead(label, side)
            if found:
                return side, found
        for side in sides if self.climb else ():
            found = self.climbed(label, side, taken)
            if found:
                taken.append(next(box for layer, box in found[2] if layer == "m5"))
                return side, found
        return None

    def clear(self, metal, point, lead):
        """Whether a lead keeps Mn.b from every shape of the cell on that metal but those at the pin (point)."""
        scale = 1 / (1000 * self.drawn.dbu)

        def dbu(value):
            return round(value * scale)

        region = self.drawn.metal[metal]
        own = db.Region()
        if point:
            x, y = point
            own = region.interacting(db.Region(db.Box(dbu(x), dbu(y), dbu(x) + 1, dbu(y) + 1)))
        lane = db.Region(db.Box(dbu(lead.x0), dbu(lead.y0), dbu(lead.x1), dbu(lead.y1))).sized(dbu(MN_B))
        return ((region - own) & lane).is_empty()

    def tier(self):
        tier = Tier(self.name, metal="m2")
        tier.items.append(Placed(self.name, x=0, y=0, footprint=self.drawn.outline, cell=self.drawn.name,
                                 source=str(self.drawn.gds)))
        taken = []
        for label, net in sorted(self.nets.items()):
            side = self.sides.get(label, self.side)
            sides = ("bottom", "top") if side == "either" else (side,)
            found = self.reach(label, sides, taken)
            if not found:
                walled = "Metal2 and Metal5" if self.climb else "Metal2"
                raise RimtasError(f"instance {self.name}: pin {label} of {self.drawn.name} is walled in on {walled} "
                                  f"towards the {' and '.join(sides)} edge")
            side, found = found
            x, y, wires = found
            (tier.down if side == "bottom" else tier.up).append((net, x, y))
            tier.wires += wires
        tier.body = self.drawn.outline
        return tier


def via(x, y):
    return Box.around(x, y, VIA_HALF, VIA_HALF)
