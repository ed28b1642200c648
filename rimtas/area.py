import tempfile
from collections import Counter
from copy import deepcopy
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import RimtasError
from .layout.bias import CELL as BIAS_CELL, bias_floorplan
from .layout.canvas import Box
from .layout.comparator import CELL as COMPARATOR_CELL, comparator_floorplan
from .layout.core import LEADS, NOISY, QUIET
from .layout.floorplan import Floorplan, Rows
from .layout.instance import read_gds_cell
from .layout.netlist import read_cell, to_nm
from .layout.probe import Shape, Variant
from .layout.pulse import CELL as PULSE_CELL, pulse_floorplan
from .layout.rows import Band, Placed, Tier
from .layout.rules import (CNT_A, END, HALF_WIRE, M5_F, MN_B, PAD_DROP, PART_GAP, PLATE_TAP, RING_DIFF, RING_GAP,
                           TM1_A, TOP_VIA, VIA_HALF)
from .netlist import subckt
from .render import cell_netlist
from .spec import CELL_TABLES, CMIM_WMIN, _number, check_bias, check_cell, design_point

CORE_CELL = "tsense_core"
CELLS = (BIAS_CELL, COMPARATOR_CELL, PULSE_CELL, CORE_CELL)

# KIT DEVICE GEOMETRY (nm)
# Values of the kit's Magic device generators and of the layout rules that they follow.
CONTACT_ENCLOSURE = 70           # Activ and GatPoly around a Cont
CONTACT_AREA = CNT_A + 2 * CONTACT_ENCLOSURE
GATE_TO_DIFF_CONTACT = 190       # Cnt.f and half a Cont
GATE_TO_POLY_CONTACT = 220       # half a Cont and the space of a gate contact to Activ
POLY_TO_ACTIV = 70               # GatPoly space to Activ, which a dogbone must keep
GATE_EXTENSION = 180             # Gat.c
METAL_ENDCAP = 50                # M1.c1
NARROW_GATE = 160                # narrower devices have their gate contact NARROW_STEP further out
NARROW_STEP = 10
NW_C = 310                       # NW.c NWell enclosure of P+Activ
PSD_C = 180                      # pSD.c pSD enclosure of P+Activ
PSD_I = 300                      # pSD.i pSD enclosure of the PFET gate
TIE_PSD = 30                     # pSD that Magic grows round a substrate tie, as on the guard ring
SAL_C = 200                      # Sal.c SalBlock extension over GatPoly
RHI_C = 180                      # Rhi.c and Rhi.e implant and EXTBlock enclosure of the poly
RHI_D = 200                      # Rhi.d SalBlock space to Cont
MIM_C = 600                      # MIM.c Metal5 enclosure of MIM
MIM_TOP = 200                    # the MIM round its TopMetal1 plate


def box(x0, y0, x1, y1):
    return Box(round(x0), round(y0), round(x1), round(y1))


def turned(found):
    """The box after Magic's rotation by 90 degrees clockwise, about the origin."""
    return Box(found.y0, -found.x1, found.y1, -found.x0)


# DEVICE SHAPES

def gate_to_poly_contact(w, l):
    """Distance from the channel edge to the centre of the gate contact."""
    distance = GATE_TO_POLY_CONTACT
    if l >= CONTACT_AREA and w < NARROW_GATE:
        # The generator moves this contact out by 10 nm on devices narrower than a contact, which
        # the probe shows for the 0.15 um devices although no spacing rule asks for it.
        distance += NARROW_STEP
    if l < CONTACT_AREA and w < CONTACT_AREA:
        # Both dogbones at once: the gate contact clears the widened Activ of the end contacts.
        distance += (CONTACT_AREA - w) / 2
    return distance


def mos_shape(variant):
    """Activ, poly, Metal1 pins, body and n-well of one transistor, drawn about its channel and then moved where gencell puts it."""
    w, l = variant.w, variant.l
    half_w, half_l = w / 2, l / 2
    contact_height = max(w, CONTACT_AREA)
    to_contact = GATE_TO_DIFF_CONTACT
    if w < CONTACT_AREA:
        # A narrow device gets wider Activ under its end contacts, which must keep their space to the gate.
        to_contact += max(0, POLY_TO_ACTIV - (GATE_TO_DIFF_CONTACT - CONTACT_AREA / 2))
    column = half_l + to_contact
    activ_half = column + CNT_A / 2 + CONTACT_ENCLOSURE
    gate = half_w + gate_to_poly_contact(w, l)
    sign = 1 if variant.gate == "top" else -1

    activ = box(-activ_half, -contact_height / 2, activ_half, contact_height / 2)
    poly_half = max(half_l, CONTACT_AREA / 2)
    far = gate + CNT_A / 2 + CONTACT_ENCLOSURE
    near = half_w + GATE_EXTENSION
    poly = box(-poly_half, -near, poly_half, far) if sign > 0 else box(-poly_half, -far, poly_half, near)

    stripe_half = max(w - 2 * CONTACT_ENCLOSURE, CNT_A) / 2
    stripe_width = CNT_A / 2 + METAL_ENDCAP
    pad_half = max(l - 2 * CONTACT_ENCLOSURE, CNT_A) / 2 + METAL_ENDCAP
    pins = {"D": box(-column - stripe_width, -stripe_half, -column + stripe_width, stripe_half),
            "S": box(column - stripe_width, -stripe_half, column + stripe_width, stripe_half),
            "G": box(-pad_half, sign * gate - CNT_A / 2, pad_half, sign * gate + CNT_A / 2)}

    body = activ.union(poly)
    for pin in pins.values():
        body = body.union(pin)
    nwell = None
    if variant.kind == "pmos":
        implant_half = max(half_w + PSD_I, contact_height / 2 + PSD_C)
        body = body.union(box(-activ_half - PSD_C, -implant_half, activ_half + PSD_C, implant_half))
        nwell = activ.grown(NW_C)

    if variant.turned:
        activ, poly, body = turned(activ), turned(poly), turned(body)
        pins = {label: turned(pin) for label, pin in pins.items()}
        nwell = turned(nwell) if nwell else None

    # gencell puts the lower-left corner of the device, n-well included, at the placement point
    outline = body.union(nwell) if nwell else body
    dx, dy = -outline.x0, -outline.y0
    return Shape(variant, pins={label: pin.moved(dx, dy) for label, pin in pins.items()},
                 layers={label: "m1" for label in pins}, activ=activ.moved(dx, dy), poly=poly.moved(dx, dy),
                 body=body.moved(dx, dy), nwell=nwell.moved(dx, dy) if nwell else None)


def rhigh_shape(variant):
    """A rhigh segment from its lower end: poly, head contacts, SalBlock and implants."""
    w, l = variant.w, variant.l
    head = CONTACT_ENCLOSURE + CNT_A + RHI_D
    length = l + 2 * head
    poly = Box(0, 0, w, length)
    inset = CONTACT_ENCLOSURE - METAL_ENDCAP
    pins = {"R2": Box(inset, CONTACT_ENCLOSURE, w - inset, CONTACT_ENCLOSURE + CNT_A),
            "R1": Box(inset, length - CONTACT_ENCLOSURE - CNT_A, w - inset, length - CONTACT_ENCLOSURE)}
    salblock = Box(-SAL_C, head - SAL_C, w + SAL_C, length - head + SAL_C)
    body = poly.grown(RHI_C).union(salblock)
    return Shape(variant, pins=pins, layers={label: "m1" for label in pins}, poly=poly, body=body)


def cmim_shape(variant):
    """A cap_cmim: its Metal5 plate round the MIM, from the plate's lower-left corner."""
    mim = Box(MIM_C, MIM_C, MIM_C + variant.w, MIM_C + variant.l)
    body = mim.grown(MIM_C)
    return Shape(variant, pins={"C1": mim.grown(-MIM_TOP), "C2": body}, layers={"C1": "m6", "C2": "m5"}, body=body)


SHAPES = {"nmos": mos_shape, "pmos": mos_shape, "rhigh": rhigh_shape, "cmim": cmim_shape}


def model_shapes(variants):
    """What the Magic probe would read for each variant, from the kit's rules alone."""
    unknown = sorted({variant.kind for variant in variants} - set(SHAPES))
    if unknown:
        raise RimtasError(f"no area model for devices of kind {', '.join(unknown)}")
    return {variant: SHAPES[variant.kind](variant) for variant in variants}


# CORE BANDS
# The core places its children as drawn cells, so each child is modelled as the writer would read
# it back: its box, a port label on the Metal2 stub at each port point, and the Metal2 to Metal4
# shapes that a lead from a pin must keep clear of.


def strip(x, y0, y1):
    return Box(x - HALF_WIRE, y0, x + HALF_WIRE, y1)


def routing_metal(floorplan):
    """Metal2 to Metal4 boxes that the writer paints for a planned floorplan, by Magic metal."""
    found = {"m2": [], "m3": [], "m4": []}
    for tier in floorplan.tiers:
        for layer, wire in tier.wires:
            if layer in found:
                found[layer].append(wire)

    # stubs and via stacks
    for channel in floorplan.channels:
        for pin in channel.pins:
            trunk = pin.net in channel.trunks
            track = channel.track_y(pin.net) if trunk else None
            if pin.side == "low":
                top = (track if trunk else pin.y + PAD_DROP) + END
                found["m2"].append(strip(pin.x, min(pin.y - END, top - PAD_DROP - END), top))
                continue
            found["m2"].append(strip(pin.x, pin.y - PAD_DROP, pin.y + END))
            if trunk:
                found["m3"].append(strip(pin.x, pin.y - PAD_DROP, pin.y + END))
                found["m4"].append(strip(pin.x, track - END, pin.y + END))
        for net in channel.trunks:
            found["m3"].append(floorplan.trunk_box(channel, net))

    # spines, the n-tap pads and the ground drops
    ntap_y = floorplan.ntap.center[1] if floorplan.ntap else None
    for net, x in floorplan.spines.items():
        ys = [channel.track_y(net) for channel in floorplan.channels if net in channel.trunks]
        if net == floorplan.supply and floorplan.ntap:
            ys.append(ntap_y)
            inward = 1 if x < floorplan.ntap.x0 else -1
            ends = (x - inward * END, x + inward * PAD_DROP)
            for layer in ("m2", "m3"):
                found[layer].append(Box(min(ends), ntap_y - HALF_WIRE, max(ends), ntap_y + HALF_WIRE))
        found["m4"].append(strip(x, min(ys) - END, max(ys) + END))
    for channel in floorplan.channels:
        if floorplan.ground in channel.trunks:
            y = channel.track_y(floorplan.ground)
            found["m2"].append(strip(floorplan.ground_x(), y - END, y + PAD_DROP))
    return found


def modelled_cell(floorplan):
    """A planned child as read_drawn would read its GDS, in nm."""
    metal = {}
    for layer, boxes in routing_metal(floorplan).items():
        region = db.Region()
        for found in boxes:
            region.insert(db.Box(found.x0, found.y0, found.x1, found.y1))
        metal[layer] = region.merged()
    pins, points = {}, {}
    for port in floorplan.cell.ports:
        x, y = points[port] = floorplan.port_point(port)
        point = db.Point(x, y)
        shape = next((polygon for polygon in metal["m2"].each() if polygon.inside(point) or polygon.bbox().contains(point)), None)
        if shape is None:
            raise RimtasError(f"{floorplan.name}: no Metal2 under the label of port {port}")
        bbox = shape.bbox()
        pins[port] = ("m2", Box(bbox.left, bbox.bottom, bbox.right, bbox.top))
    return ModelCell(floorplan.name, cell_box(floorplan), pins, metal, points, placed_devices(floorplan))


@dataclass
class ModelCell:
    name: str
    outline: Box
    pins: dict                   # port: (Magic metal, Box)
    metal: dict                  # Magic metal: klayout Region in nm
    points: dict                 # port: (x, y) of its label
    devices: Counter             # (kind, w, l) of every device placed in it, dummies included


def apart(one, other):
    return (one.x1 + MN_B <= other.x0 or other.x1 + MN_B <= one.x0 or
            one.y1 + MN_B <= other.y0 or other.y1 + MN_B <= one.y0)


class ModelInstance(Band):
    """A modelled child placed as the core writer places a drawn cell.

    Each pin leaves on Metal2 towards the bottom edge, else the top one, where no Metal2 of the
    cell is in the way. Otherwise it climbs to Metal5 at its label and runs over the cell, the
    bottom edge first, where its Metal3 and Metal4 pads fit and its lead keeps clear of the
    Metal5 leads before it. A pin named in sides leaves towards that edge only.
    """

    def __init__(self, drawn, name, nets, sides=None):
        self.drawn, self.name, self.nets = drawn, name, dict(nets)
        self.sides = dict(sides or {})

    def variants(self):
        return set()

    def least_width(self, shapes):
        return self.drawn.outline.width

    def clear(self, metal, point, lead):
        region = self.drawn.metal[metal]
        own = db.Region()
        if point:
            own = region.interacting(db.Region(db.Box(point[0], point[1], point[0] + 1, point[1] + 1)))
        lane = db.Region(db.Box(lead.x0, lead.y0, lead.x1, lead.y1)).sized(MN_B)
        return ((region - own) & lane).is_empty()

    def edge(self, side):
        outline = self.drawn.outline
        return outline.y0 - MN_B - END if side == "bottom" else outline.y1 + MN_B + END

    def lead(self, label, side):
        _, pin = self.drawn.pins[label]
        x, end = pin.center[0], self.edge(side)
        lead = strip(x, end - END, pin.center[1]) if side == "bottom" else strip(x, pin.center[1], end + END)
        return (x, end) if self.clear("m2", pin.center, lead) else None

    def climbed(self, label, side, taken):
        x, y = self.drawn.points[label]
        end = self.edge(side)
        lead = strip(x, end - END, y + END) if side == "bottom" else strip(x, y - END, end + END)
        pads = (strip(x, y - PAD_DROP, y + END), strip(x, y - END, y + PAD_DROP))
        if not any(self.clear("m3", (x, y), pad) and self.clear("m4", (x, y), pad) for pad in pads):
            return None
        if not all(apart(lead, other) for other in taken):
            return None
        if side == "top":
            low = end - MN_B
            drop, tail = strip(x, low - PAD_DROP, low + END), strip(x, low - END, end + END)
            if not (self.clear("m3", None, drop) and self.clear("m4", None, drop) and self.clear("m2", None, tail)):
                return None
            lead = strip(x, lead.y0, low + END)
        taken.append(lead)
        return x, end

    def tiers(self, shapes, limit):
        tier = Tier(self.name, metal="m2")
        tier.items.append(Placed(self.name, footprint=self.drawn.outline, cell=self.drawn.name))
        taken = []
        for label, net in sorted(self.nets.items()):
            found = None
            edges = (self.sides[label],) if label in self.sides else ("bottom", "top")
            for side in edges:
                point = self.lead(label, side)
                if point:
                    found = side, point
                    break
            else:
                for side in edges:
                    point = self.climbed(label, side, taken)
                    if point:
                        found = side, point
                        break
            if not found:
                raise RimtasError(f"instance {self.name}: pin {label} of {self.drawn.name} is walled in on Metal2 and Metal5")
            side, (x, y) = found
            (tier.down if side == "bottom" else tier.up).append((net, x, y))
        tier.body = self.drawn.outline
        return [tier]


class Capacitor(Band):
    """The cap_cmim with both plates led down under its lower edge, a TopVia1 island and a Via4 tab."""

    def __init__(self, device):
        self.device = device
        self.variant = Variant("cmim", device.w, device.l)

    def variants(self):
        return {self.variant}

    def least_width(self, shapes):
        return self.tiers(shapes, 0)[0].width

    def tiers(self, shapes, limit):
        shape = shapes[self.variant]
        plate = shape.pins["C2"]
        top_x = plate.x0 + TM1_A
        via5_y = plate.y0 - M5_F - TOP_VIA // 2
        via4_y = via5_y - TOP_VIA // 2 - END - VIA_HALF
        tier = Tier(self.device.name, metal="m2")
        footprint = shape.body.union(Box(plate.x0, via5_y - TM1_A // 2, plate.x1, plate.y0))
        tier.items.append(Placed(self.device.name, self.variant, footprint=footprint))
        tier.down = [(self.device.nets["top"], top_x, via4_y), (self.device.nets["bottom"], top_x + PLATE_TAP, via4_y)]
        tier.body = footprint
        return [tier]


class Beside(Band):
    """One-row bands left to right, PART_GAP apart, each at its own height but those in raised, whose tops meet the others'."""

    def __init__(self, parts, raised=()):
        self.parts = list(parts)
        self.raised = list(raised)

    def variants(self):
        return set().union(*(part.variants() for part in self.parts))

    def least_width(self, shapes):
        return self.tiers(shapes, 0)[0].width

    def tiers(self, shapes, limit):
        tier = Tier("beside", metal="m2")
        pieces = [part.tiers(shapes, limit)[0] for part in self.parts]
        raised = [any(part is other for other in self.raised) for part in self.parts]
        top = max(piece.body.y1 for piece, up in zip(pieces, raised) if not up)
        right = None
        for piece, up in zip(pieces, raised):
            if up:
                piece.moved(top - piece.body.y1)
            dx = 0 if right is None else right + PART_GAP - piece.body.x0
            for item in piece.items:
                item.x += dx
                item.footprint = item.footprint.moved(dx, 0)
            tier.items += piece.items
            tier.down += [(net, x + dx, y) for net, x, y in piece.down]
            tier.up += [(net, x + dx, y) for net, x, y in piece.up]
            tier.wires += [(layer, wire.moved(dx, 0)) for layer, wire in piece.wires]
            body = piece.body.moved(dx, 0)
            tier.body = body if tier.body is None else tier.body.union(body)
            right = body.x1
        return [tier]


def core_floorplan(cell, children):
    """The core NMOS row, bias, comparator and capacitor side by side with the comparator raised, the pulse generator and the core PMOS row."""
    nmos = [device for device in cell.devices if device.kind == "nmos"]
    pmos = [device for device in cell.devices if device.kind == "pmos"]
    capacitors = [device for device in cell.devices if device.kind == "cmim"]
    if len(capacitors) != 1:
        raise RimtasError(f"{cell.name}: expected one cap_cmim, found {len(capacitors)}")
    if not nmos or not pmos:
        raise RimtasError(f"{cell.name}: the core needs its own NMOS and PMOS devices")
    parts = {}
    for name in (BIAS_CELL, COMPARATOR_CELL, PULSE_CELL):
        found = [device for device in cell.devices if device.kind == "cell" and device.cell == name]
        if len(found) != 1:
            raise RimtasError(f"{cell.name}: expected one instance of {name}, found {len(found)}")
        parts[name] = ModelInstance(modelled_cell(children[name]), found[0].name, nets=found[0].nets, sides=LEADS[name])
    middle = Beside([parts[BIAS_CELL], parts[COMPARATOR_CELL], Capacitor(capacitors[0])], raised=[parts[COMPARATOR_CELL]])
    return Floorplan(cell, [Rows(nmos), middle, parts[PULSE_CELL], Rows(pmos)], quiet=QUIET, noisy=NOISY)


# AREA

@dataclass
class Area:
    cell: str
    width_um: float
    height_um: float
    parts: dict                  # um2 of each part, summing to the area
    devices: Counter             # (kind, w, l) of every device placed, in the children too

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def placed_devices(floorplan):
    found = Counter()
    for tier in floorplan.tiers:
        for item in tier.items:
            if not item.cell:
                found[item.variant.kind, item.variant.w, item.variant.l] += 1
    bands = [part for band in floorplan.bands for part in getattr(band, "parts", [band])]
    for band in bands:
        if isinstance(band, ModelInstance):
            found += band.drawn.devices
    return found


def cell_box(floorplan):
    """The cell box in nm: the guard ring and the pSD round it."""
    return floorplan.inner.grown(RING_DIFF + TIE_PSD)


PART_OF_KIND = {"nmos": "transistors", "pmos": "transistors", "rhigh": "resistors", "cmim": "capacitor"}


def breakdown(floorplan):
    """Area of each part of a planned floorplan, in um2."""
    inner, outer = floorplan.inner, cell_box(floorplan)
    parts = dict.fromkeys(("transistors", "resistors", "capacitor", "cells", "row_spacing", "row_ends",
                           "channels", "n_tap", "ring_clearance", "guard_ring"), 0)
    for tier in floorplan.tiers:
        placed = 0
        for item in tier.items:
            part = "cells" if item.cell else PART_OF_KIND[item.variant.kind]
            if part == "resistors":
                continue
            size = item.footprint.width * item.footprint.height
            parts[part] += size
            placed += size
        if tier.name == "array":
            # Neighbouring strips share their SalBlock and implants, so the array is counted as one band.
            parts["resistors"] += tier.width * tier.body.height
        else:
            parts["row_spacing"] += tier.width * tier.body.height - placed
        parts["row_ends"] += (inner.width - tier.width) * tier.body.height
    for below, above in zip(floorplan.tiers, floorplan.tiers[1:]):
        parts["channels"] += (above.body.y0 - below.body.y1) * inner.width
    parts["n_tap"] = (inner.y1 - RING_GAP - floorplan.tiers[-1].body.y1) * inner.width
    parts["ring_clearance"] = 2 * RING_GAP * inner.width
    parts["guard_ring"] = outer.width * outer.height - inner.width * inner.height
    return {name: value / 1e6 for name, value in parts.items()}


def checked_design(design):
    """A validated copy of a design point, with the same checks as design/tsense.toml gets."""
    design = deepcopy(design)
    if "tsense_bias" not in design:
        raise RimtasError("design point: table [tsense_bias] is missing")
    check_bias(design["tsense_bias"], "design point [tsense_bias]")
    for cell, (integers, devices) in CELL_TABLES.items():
        if cell not in design:
            raise RimtasError(f"design point: table [{cell}] is missing")
        check_cell(design[cell], integers, devices, f"design point [{cell}]")
    _number(design["tsense_core"], "cap_side", "design point [tsense_core]", minimum=CMIM_WMIN)
    return design


def read_netlist(cell, design, folder):
    path = Path(folder) / f"{cell}.spice"
    path.write_text(cell_netlist(cell, design))
    drawn = (BIAS_CELL, COMPARATOR_CELL, PULSE_CELL) if cell == CORE_CELL else ()
    return read_cell(path, cell, drawn=drawn)


def planned(cell, design, folder):
    """The writer's floorplan of one cell, planned on modelled device shapes."""
    netlist = read_netlist(cell, design, folder)
    if cell == BIAS_CELL:
        floorplan = bias_floorplan(netlist, design[BIAS_CELL]["resistor"]["dummies"])
    elif cell == COMPARATOR_CELL:
        floorplan = comparator_floorplan(netlist)
    elif cell == PULSE_CELL:
        floorplan = pulse_floorplan(netlist)
    else:
        children = {child: planned(child, design, folder) for child in (BIAS_CELL, COMPARATOR_CELL, PULSE_CELL)}
        floorplan = core_floorplan(netlist, children)
    floorplan.plan(model_shapes(floorplan.variants()))
    return floorplan


def area_of(cell, design=None):
    """Modelled box and parts of one cell for a design point (default design/tsense.toml)."""
    if cell not in CELLS:
        raise RimtasError(f"no area model for cell '{cell}' (known: {', '.join(CELLS)})")
    design = design_point() if design is None else checked_design(design)
    with tempfile.TemporaryDirectory(prefix="rimtas_area_") as folder:
        floorplan = planned(cell, design, folder)
    outer = cell_box(floorplan)
    return Area(cell, outer.width / 1000, outer.height / 1000, breakdown(floorplan), placed_devices(floorplan))


# MEASURED BOX

def measured_box(gds, cell):
    """(width, height) in um of a cell's box in a GDS, as KLayout reads it."""
    _, top = read_gds_cell(gds, cell, f"run 'python3 -m rimtas draw {cell}' first")
    found = top.dbbox()
    if found.empty():
        raise RimtasError(f"{gds}: cell {cell} is empty")
    return found.width(), found.height()


# EXTRACTED DEVICES

EXTRACTED_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh", "cap_cmim": "cmim"}


def extracted_devices(path, cell):
    """(kind, w, l) of every device in an extracted netlist of one cell, with its count."""
    path = Path(path)
    if not path.is_file():
        raise RimtasError(f"{path}: netlist not found")
    try:
        _, body = subckt(path.read_text(errors="replace"), cell)
    except RimtasError as error:
        raise RimtasError(f"{path}: {error}") from None
    found = Counter()
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        models = [word for word in words[1:] if "=" not in word]
        kind = EXTRACTED_MODELS.get(models[-1] if models else "")
        if kind is None or "w" not in params or "l" not in params:
            raise RimtasError(f"{path}: cannot read the device '{line}'")
        found[kind, to_nm(params["w"], str(path)), to_nm(params["l"], str(path))] += 1
    return found


def check_devices(modelled, path, cell):
    """Fails unless the extracted netlist holds exactly the devices that the model placed."""
    extracted = extracted_devices(path, cell)
    if extracted != modelled:
        lines = [f"{kind} w={w / 1000:g} l={l / 1000:g}: model {modelled[kind, w, l]}, extracted {extracted[kind, w, l]}"
                 for kind, w, l in sorted(set(extracted) | set(modelled)) if extracted[kind, w, l] != modelled[kind, w, l]]
        raise RimtasError(f"{path}: the layout of {cell} holds other devices than the model: {'; '.join(lines)}")
