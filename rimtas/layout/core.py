from .. import RimtasError
from ..coupling import HIGH_IMPEDANCE, SWITCHING
from .canvas import Box
from .floorplan import Floorplan, Rows
from .instance import Instance
from .probe import Variant
from .rows import Band, Placed, Tier
from .rules import END, HALF_WIRE, M5_F, MIM_C, MIM_I, PART_GAP, PLATE_TAP, TM1_A, TOP_VIA, VIA_HALF

CELL = "tsense_core"
BIAS, COMPARATOR, PULSE = "tsense_bias", "tsense_comparator", "tsense_pulse"
CHILDREN = (BIAS, COMPARATOR, PULSE)
PROBED = "vc"                    # internal net that benches probe, labelled in the top cell

# NET CLASSES
QUIET = HIGH_IMPEDANCE
NOISY = SWITCHING

# LEAD SIDES
# The pulse generator sits on the bias generator, so that ISTARVE passes straight between them,
# and the comparator hangs from the top of its band beside the bias outputs. The integrating
# node and V_REF still meet the capacitor and the reset switches in the channel below, and EN
# joins its inverter there rather than run along the starving reference units.
LEADS = {
    BIAS: {"IBIAS": "top", "ISTARVE": "top", "VREF": "bottom", "EN": "bottom"},
    COMPARATOR: {"IBIAS": "top", "IREF": "top", "OUT": "top", "VDD": "top", "VSS": "top",
                 "VC": "bottom", "VREF": "bottom"},
    PULSE: {"IN": "bottom"},
}


def shifted(tier, dx):
    """A tier moved sideways by dx."""
    for item in tier.items:
        item.x += dx
        item.footprint = item.footprint.moved(dx, 0)
    tier.down = [(net, x + dx, y) for net, x, y in tier.down]
    tier.up = [(net, x + dx, y) for net, x, y in tier.up]
    tier.wires = [(layer, box.moved(dx, 0)) for layer, box in tier.wires]
    tier.body = tier.body.moved(dx, 0)
    return tier


class Capacitor(Band):
    """A cap_cmim with both plates led down to Metal4 under its lower edge.

    The top plate leaves the MIM on a TopMetal1 tab and drops through TopVia1 onto a Metal5
    island clear of the bottom plate, and the bottom plate reaches its own Via4 on a Metal5 tab
    that keeps MIM_I from the MIM.
    """

    def __init__(self, device):
        if device.kind != "cmim":
            raise RimtasError(f"{device.name} is a {device.kind}, not a cap_cmim")
        self.device = device
        self.variant = Variant("cmim", device.w, device.l)
        self.item = self.shape = None

    def variants(self):
        return {self.variant}

    def least_width(self, shapes):
        return self.tier(shapes).width

    def tiers(self, shapes, limit):
        return [self.tier(shapes)]

    def taps(self, plate):
        """Top-plate and bottom-plate tap x, the TopVia1 and Via4 y, in the frame of the plate given."""
        top_x = plate.x0 + TM1_A
        via5_y = plate.y0 - M5_F - TOP_VIA // 2
        via4_y = via5_y - TOP_VIA // 2 - END - VIA_HALF
        return top_x, top_x + PLATE_TAP, via5_y, via4_y

    def tier(self, shapes):
        shape = self.shape = shapes[self.variant]
        plate = shape.pins["C2"]
        if shape.layers.get("C2") != "m5" or shape.layers.get("C1") != "m6":
            raise RimtasError(f"{self.device.name}: the cap_cmim generator drew its plates on "
                              f"{shape.layers.get('C2')} and {shape.layers.get('C1')}, not Metal5 and TopMetal1")
        top_x, bottom_x, via5_y, via4_y = self.taps(plate)
        tier = Tier(self.device.name, metal="m2")
        self.item = Placed(self.device.name, self.variant, 0, 0)
        lowest = via5_y - TM1_A // 2
        self.item.footprint = shape.body.union(Box(plate.x0, lowest, plate.x1, plate.y0))
        tier.items.append(self.item)
        tier.down += [(self.device.nets["top"], top_x, via4_y), (self.device.nets["bottom"], bottom_x, via4_y)]
        tier.body = self.item.footprint
        return tier

    def draw(self, canvas, floorplan):
        plate, top = self.shape.pins["C2"], self.shape.pins["C1"]
        plate, top = plate.moved(self.item.x, self.item.y), top.moved(self.item.x, self.item.y)
        top_x, bottom_x, via5_y, via4_y = self.taps(plate)
        canvas.comment("CAPACITOR PLATES")
        half_tab, half_via = TM1_A // 2, TOP_VIA // 2

        # top plate: TopMetal1 tab, TopVia1, Metal5 island, Via4
        canvas.paint("m6", Box(top_x - half_tab, via5_y - half_tab, top_x + half_tab, top.y0 + TM1_A))
        canvas.paint("m5", Box(top_x - half_via, via4_y - END, top_x + half_via, via5_y + half_via))
        canvas.paint("via5", Box.around(top_x, via5_y, half_via, half_via))
        canvas.paint("via4", Box.around(top_x, via4_y, VIA_HALF, VIA_HALF))

        # bottom plate: Metal5 tab and Via4
        canvas.paint("m5", Box(bottom_x - half_via, via4_y - END, bottom_x + half_via, plate.y0 + MIM_C))
        canvas.paint("via4", Box.around(bottom_x, via4_y, VIA_HALF, VIA_HALF))
        if plate.y0 + MIM_C - (via4_y + VIA_HALF) < MIM_I:
            raise RimtasError(f"{self.device.name}: the bottom plate's Via4 comes closer than {MIM_I} nm to the MIM")
        if self.device.nets["top"] == PROBED:
            canvas.label(PROBED, "m2", top_x, via4_y)


class Beside(Band):
    """Bands drawn side by side in one tier, left to right, with their bottoms aligned or, for the parts in raised, their tops."""

    def __init__(self, parts, name="beside", raised=()):
        if not parts:
            raise RimtasError("a band side by side needs at least one part")
        self.parts, self.name = list(parts), name
        self.raised = list(raised)
        if not all(any(part is other for other in self.parts) for part in self.raised):
            raise RimtasError(f"{self.name}: a raised part must be one of its parts")

    def is_raised(self, part):
        return any(part is other for other in self.raised)

    def variants(self):
        found = set()
        for part in self.parts:
            found |= part.variants()
        return found

    def least_width(self, shapes):
        return self.tiers(shapes, 0)[0].width

    def tiers(self, shapes, limit):
        tier = Tier(self.name, metal="m2")
        pieces = []
        for part in self.parts:
            found = part.tiers(shapes, limit)
            if len(found) != 1:
                raise RimtasError(f"{self.name}: a part side by side must be one row, not {len(found)}")
            piece = found[0]
            if piece.metal != "m2" or piece.well:
                raise RimtasError(f"{self.name}: {piece.name} has pins on {piece.metal} or an n-well of its own")
            pieces.append(piece)
        lowered = [piece for part, piece in zip(self.parts, pieces) if not self.is_raised(part)]
        top = max(piece.body.y1 for piece in lowered or pieces)
        right = None
        for part, piece in zip(self.parts, pieces):
            if self.is_raised(part):
                piece.moved(top - piece.body.y1)
            piece = shifted(piece, 0 if right is None else right + PART_GAP - piece.body.x0)
            right = piece.body.x1
            tier.items += piece.items
            tier.down += piece.down
            tier.up += piece.up
            tier.wires += piece.wires
            tier.body = piece.body if tier.body is None else tier.body.union(piece.body)
        return [tier]

    def check(self, floorplan):
        for part in self.parts:
            part.check(floorplan)

    def draw(self, canvas, floorplan):
        for part in self.parts:
            part.draw(canvas, floorplan)

    def owned(self):
        return set().union(*(part.owned() for part in self.parts))


def placed(cell, name):
    found = [device for device in cell.devices if device.kind == "cell" and device.cell == name]
    if len(found) != 1:
        raise RimtasError(f"{cell.name}: expected one instance of {name}, found {len(found)}")
    return found[0]


def core_floorplan(cell, drawn):
    """The core's NMOS row, the bias generator, comparator and capacitor side by side, the pulse generator and the PMOS row.

    drawn maps each child cell's name to its read_drawn outline and pins.
    """
    missing = [name for name in CHILDREN if name not in drawn]
    if missing:
        raise RimtasError(f"{cell.name}: no drawn layout of {', '.join(missing)}")
    parts = {name: Instance(drawn[name], placed(cell, name).name, nets=placed(cell, name).nets, climb=True,
                            sides=LEADS[name])
             for name in CHILDREN}
    capacitors = [device for device in cell.devices if device.kind == "cmim"]
    if len(capacitors) != 1:
        raise RimtasError(f"{cell.name}: expected one cap_cmim, found {len(capacitors)}")
    nmos = [device for device in cell.devices if device.kind == "nmos"]
    pmos = [device for device in cell.devices if device.kind == "pmos"]
    if not nmos or not pmos:
        raise RimtasError(f"{cell.name}: the netlist needs both NMOS and PMOS devices")
    middle = Beside([parts[BIAS], parts[COMPARATOR], Capacitor(capacitors[0])], raised=[parts[COMPARATOR]])
    return Floorplan(cell, [Rows(nmos), middle, parts[PULSE], Rows(pmos)], quiet=QUIET, noisy=NOISY)
