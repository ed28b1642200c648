from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import RimtasError
from .canvas import Box
from .probe import labelled_pins, nm_box
from .rows import Band, Placed, Tier
from .rules import END, HALF_WIRE, METALS, MN_B


@dataclass
class DrawnCell:
    name: str
    gds: Path
    outline: Box             # nm, in the cell's own coordinates
    pins: dict               # label: (Magic metal, Box)
    metal: dict              # Magic metal: klayout Region in dbu, for the walls round each pin
    dbu: float


def read_drawn(gds, cell):
    """Outline and labelled pins of a cell that Rimtas drew, read from its GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise RimtasError(f"{gds} not found (draw {cell} first)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RimtasError(f"cannot read {gds} ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise RimtasError(f"{gds} has no cell {cell}")
    pins = {label: (metal, nm_box(dbox)) for label, (metal, dbox) in labelled_pins(layout, top).items()}
    if not pins:
        raise RimtasError(f"{gds}: cell {cell} has no labelled pins")
    metal = {}
    for name, spec in METALS.items():
        index = layout.find_layer(*spec)
        metal[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return DrawnCell(cell, gds.resolve(), nm_box(top.dbbox()), pins, metal, layout.dbu)


class Instance(Band):
    """A band of the floorplan: one drawn cell of the project, with a Metal2 lead from each pin to an edge.

    side is the edge that the leads run to: bottom for the channel below, top for the one above,
    or either for whichever of the two a pin reaches with no Metal2 of the cell in the way.
    nets maps pin labels to the parent's nets (default: the same names); pins not in it stay open.
    """

    def __init__(self, drawn, name, side="either", nets=None):
        if side not in ("bottom", "top", "either"):
            raise RimtasError(f"instance {name}: side must be bottom, top or either, not '{side}'")
        self.drawn, self.name, self.side = drawn, name, side
        self.nets = dict(nets) if nets is not None else {label: label for label in drawn.pins}
        unknown = sorted(set(self.nets) - set(drawn.pins))
        if unknown:
            raise RimtasError(f"instance {name}: {drawn.name} has no pins {', '.join(unknown)}")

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
        return (x, y, lead) if self.clear(box, lead) else None

    def clear(self, box, lead):
        """Whether a lead keeps Mn.b from every Metal2 shape of the cell but its own pin's."""
        scale = 1 / (1000 * self.drawn.dbu)

        def dbu(value):
            return round(value * scale)

        region = self.drawn.metal["m2"]
        x, y = box.center
        own = region.interacting(db.Region(db.Box(dbu(x), dbu(y), dbu(x) + 1, dbu(y) + 1)))
        lane = db.Region(db.Box(dbu(lead.x0), dbu(lead.y0), dbu(lead.x1), dbu(lead.y1))).sized(dbu(MN_B))
        return ((region - own) & lane).is_empty()

    def tier(self):
        tier = Tier(self.name, metal="m2")
        tier.items.append(Placed(self.name, x=0, y=0, footprint=self.drawn.outline, cell=self.drawn.name,
                                 source=str(self.drawn.gds)))
        sides = ("bottom", "top") if self.side == "either" else (self.side,)
        for label, net in sorted(self.nets.items()):
            for side in sides:
                found = self.lead(label, side)
                if found:
                    break
            else:
                raise RimtasError(f"instance {self.name}: pin {label} of {self.drawn.name} is walled in on Metal2 "
                                  f"towards the {' and '.join(sides)} edge")
            x, y, lead = found
            (tier.down if side == "bottom" else tier.up).append((net, x, y))
            tier.wires.append(("m2", lead))
        tier.body = self.drawn.outline
        return tier
