import re
from dataclasses import dataclass, field

from .. import RimtasError
from .array import DUMMY, Segment, interleave, segment_sides, straps
from .canvas import Box, Canvas
from .channel import END, TRACK, WIRE, Channel, Pin
from .netlist import Device
from .probe import Variant, probe

CELL = "tsense_bias"
PORTS = ("VDD", "VSS", "EN", "IBIAS", "IREF", "VREF")
GROUND, SUPPLY = "VSS", "VDD"

# PLACEMENT RULES (nm)
COLUMN = 480            # stub pitch: 200 wire and 210 space, with margin
DEVICE_GAP = 250        # between the footprints of neighbouring transistors
RESISTOR_SPACE = 480    # between the SalBlock of neighbouring strips, as the kit's generator uses
PAD_DROP = 600          # Metal2 and Metal3 pads of a via stack reach this far towards the channel
CLEAR = 250             # Metal3 pad or trunk to the next one
VIA_HALF = 100
SD_PATCH = 370          # Metal1 under a source or drain via, enough for the least Metal1 area
RING_GAP = 700          # inner edge of the guard ring to the nearest device
RING_DIFF = 360
RING_METAL = 300
CONTACT = 160
NTAP_GAP = 400          # PMOS pSD to the n-tap diffusion
NWELL_MARGIN = 400
SPINE_GAP = 600


@dataclass
class Placed:
    name: str
    variant: Variant
    x: int                  # where gencell puts the device
    y: int
    pins: list = field(default_factory=list)     # (net, column x, via y, Metal1 patch)
    footprint: Box = None


def _check_supplies(cell):
    missing = [port for port in PORTS if port not in cell.ports]
    if missing:
        raise RimtasError(f"{CELL}: the netlist lacks the ports {', '.join(missing)}")
    for device in cell.devices:
        if device.kind == "pmos" and device.nets["b"] != SUPPLY:
            raise RimtasError(f"{CELL}: {device.name} has its bulk on {device.nets['b']}; every PMOS shares the n-well on {SUPPLY}")
        if device.kind == "nmos" and device.nets["b"] != GROUND:
            raise RimtasError(f"{CELL}: {device.name} has its bulk on {device.nets['b']}; the substrate is {GROUND}")
        if device.kind == "rhigh" and device.nets["body"] != GROUND:
            raise RimtasError(f"{CELL}: {device.name} has its body on {device.nets['body']}; the substrate is {GROUND}")


def resistor_strings(cell):
    """Segments of each resistor in string order, checked to form one series chain."""
    strings = {}
    for device in cell.devices:
        if device.kind == "rhigh":
            name, index = re.match(r"^(R\d+)_(\d+)$", device.name).groups()
            strings.setdefault(name, {})[int(index)] = device
    chains = {}
    for name, segments in strings.items():
        if sorted(segments) != list(range(len(segments))):
            raise RimtasError(f"{CELL}: the segments of {name} are not numbered 0 to {len(segments) - 1}")
        chain = [segments[index] for index in range(len(segments))]
        for here, there in zip(chain, chain[1:]):
            if here.nets["b"] != there.nets["a"]:
                raise RimtasError(f"{CELL}: {here.name} and {there.name} are not in series")
        chains[name] = chain
    if not chains:
        raise RimtasError(f"{CELL}: the netlist holds no rhigh segments")
    sizes = {(device.w, device.l) for chain in chains.values() for device in chain}
    if len(sizes) > 1:
        raise RimtasError(f"{CELL}: the array needs equal segments, not {sorted(sizes)}")
    return chains


def _pair_row(cell):
    """The PTAT pair in common centroid: M1 in the middle of the M2 units, a dummy at each end."""
    first, second = cell.by_group("M1"), cell.by_group("M2")
    if not first or not second:
        raise RimtasError(f"{CELL}: the PTAT pair M1 and M2 is missing from the netlist")
    half = (len(second) + 1) // 2
    unit = first[0]
    dummy = [Device(f"MD_{index}", "nmos", {"d": GROUND, "g": GROUND, "s": GROUND, "b": GROUND}, unit.w, unit.l)
             for index in range(2)]
    return [dummy[0], *second[:half], *first, *second[half:], dummy[1]]


def _mos_pins(shape, side):
    """Pins of one transistor: (terminal, column x, via y, Metal1 patch), relative to its placement point."""
    pins = []
    columns = []
    for terminal, label in (("d", "D"), ("s", "S")):
        stripe = shape.pins[label]
        x = stripe.center[0]
        half = max(105, stripe.width // 2)
        if side == "top":
            via, patch = stripe.y1 - END, Box(x - half, stripe.y1 - SD_PATCH, x + half, stripe.y1)
        else:
            via, patch = stripe.y0 + END, Box(x - half, stripe.y0, x + half, stripe.y0 + SD_PATCH)
        pins.append((terminal, x, via, patch))
        columns.append(x)
    pad = shape.pins["G"]
    x = pad.center[0]
    if min(abs(x - column) for column in columns) < COLUMN:
        # A short gate leaves no room for its own column, so its pad is carried past the source.
        x = max(columns) + COLUMN
    if side == "top":
        via, patch = pad.y0 + 105, Box(min(pad.x0, x - END), pad.y0, max(pad.x1, x + END), pad.y0 + 210)
    else:
        via, patch = pad.y1 - 105, Box(min(pad.x0, x - END), pad.y1 - 210, max(pad.x1, x + END), pad.y1)
    pins.append(("g", x, via, patch))
    return pins


def _place_row(devices, shapes, side, x, edge):
    """Place transistors left to right; edge is the row's bottom (side top) or top (side bottom)."""
    placed = []
    for device in devices:
        variant = Variant(device.kind, device.w, device.l, side)
        shape = shapes[variant]
        relative = _mos_pins(shape, side)
        footprint = shape.body
        for _, column, _, patch in relative:
            footprint = footprint.union(patch).union(Box(column - COLUMN // 2, footprint.y0, column + COLUMN // 2, footprint.y1))
        dx = x - footprint.x0
        dy = edge - shape.body.y0 if side == "top" else edge - shape.body.y1
        item = Placed(device.name, variant, dx, dy, footprint=footprint.moved(dx, dy))
        for terminal, column, via, patch in relative:
            item.pins.append((device.nets[terminal], column + dx, via + dy, patch.moved(dx, dy)))
        placed.append(item)
        x = item.footprint.x1 + DEVICE_GAP
    return placed


class BiasLayout:
    def __init__(self, cell, dummies, folder):
        self.cell = cell
        self.dummies = dummies
        self.folder = folder
        _check_supplies(cell)
        self.chains = resistor_strings(cell)
        self.counts = {name: len(chain) for name, chain in self.chains.items()}
        self.slots = interleave(self.counts, dummies)
        self.straps = straps(self.counts, dummies)
        self.nmos = _pair_row(cell) + [device for device in cell.devices
                                       if device.kind == "nmos" and device.group not in ("M1", "M2")]
        self.pmos = [device for device in cell.devices if device.kind == "pmos"]
        self.canvas = Canvas(CELL)

    # PROBE
    def variants(self):
        found = {Variant(device.kind, device.w, device.l, "top") for device in self.nmos}
        found |= {Variant(device.kind, device.w, device.l, "bottom") for device in self.pmos}
        segment = self.chains[next(iter(self.chains))][0]
        found.add(Variant("rhigh", segment.w, segment.l))
        return found

    def head_nets(self, segment):
        """(top net, bottom net) of the strip in one slot."""
        if segment.resistor == DUMMY:
            return GROUND, GROUND
        device = self.chains[segment.resistor][segment.index]
        first, _ = segment_sides(segment.index)
        if first == "top":
            return device.nets["a"], device.nets["b"]
        return device.nets["b"], device.nets["a"]

    # FLOORPLAN
    def plan(self, shapes):
        self.shapes = shapes
        self.nrow = _place_row(self.nmos, shapes, "top", 0, 0)
        self.prow_relative = _place_row(self.pmos, shapes, "bottom", 0, 0)
        self.resistor = shapes[Variant("rhigh", *next((d.w, d.l) for c in self.chains.values() for d in c))]
        body = self.resistor.body
        self.slot_pitch = body.width + RESISTOR_SPACE
        self.slot_x = [index * self.slot_pitch + (self.resistor.pins["R2"].center[0] - body.x0)
                       for index in range(len(self.slots))]
        right = max([item.footprint.x1 for item in self.nrow + self.prow_relative] +
                    [self.slot_x[-1] + body.x1 - self.resistor.pins["R2"].center[0]])
        nwell_right = max(item.footprint.x1 for item in self.prow_relative) + NWELL_MARGIN
        self.spine_x0 = max(right, nwell_right) + SPINE_GAP

        # channels and spines
        self.upper, self.lower = Channel("upper"), Channel("lower")
        for slot, segment in enumerate(self.slots):
            top, bottom = self.head_nets(segment)
            self.upper.pins.append(Pin(top, self.slot_x[slot], 0, "low", f"slot{slot}"))
            self.lower.pins.append(Pin(bottom, self.slot_x[slot], 0, "high", f"slot{slot}"))
        for item in self.nrow:
            for net, column, via, _ in item.pins:
                self.lower.pins.append(Pin(net, column, via, "low", item.name))
        for item in self.prow_relative:
            for net, column, via, _ in item.pins:
                self.upper.pins.append(Pin(net, column, via, "high", item.name))
        both = self.upper.nets() & self.lower.nets()
        spined = sorted(both | {GROUND, SUPPLY}, key=lambda net: (net != SUPPLY, net == GROUND, net))
        self.spines = {net: self.spine_x0 + index * COLUMN for index, net in enumerate(spined)}
        self.upper.assign({net: x for net, x in self.spines.items() if net in self.upper.nets()})
        self.lower.assign({net: x for net, x in self.spines.items() if net in self.lower.nets()})
        strap_nets = {self.strap_net(strap) for strap in self.straps}
        for net in strap_nets:
            if any(pin.net == net for pin in self.lower.pins + self.upper.pins if not pin.name.startswith("slot")):
                raise RimtasError(f"{CELL}: the series node {net} is also wired to a transistor")

        # heights from the bottom up
        row_top = max(item.footprint.y1 for item in self.nrow)
        lowest_vias = max(pin.y for pin in self.lower.pins if pin.side == "low")
        self.lower.y0 = max(row_top + 300, lowest_vias + 400)
        lower_top = self.lower.y0 + (self.lower.tracks - 1) * TRACK
        self.bottom_head = lower_top + WIRE // 2 + CLEAR + PAD_DROP
        self.array_y = self.bottom_head - self.resistor.pins["R2"].center[1]
        self.top_head = self.array_y + self.resistor.pins["R1"].center[1]
        self.upper.y0 = max(self.top_head, self.array_y + body.y1) + 400
        upper_top = self.upper.y0 + (self.upper.tracks - 1) * TRACK
        reach = -min(via for item in self.prow_relative for _, _, via, _ in item.pins)
        self.prow_top = upper_top + WIRE // 2 + CLEAR + PAD_DROP + reach
        self.prow = []
        for item in self.prow_relative:
            moved = Placed(item.name, item.variant, item.x, item.y + self.prow_top,
                           footprint=item.footprint.moved(0, self.prow_top))
            moved.pins = [(net, column, via + self.prow_top, patch.moved(0, self.prow_top))
                          for net, column, via, patch in item.pins]
            self.prow.append(moved)
        for pin in self.upper.pins:
            pin.y = self.top_head if pin.side == "low" else pin.y + self.prow_top
        for pin in self.lower.pins:
            if pin.side == "high":
                pin.y = self.bottom_head

        # n-tap, n-well and guard ring
        pmos_left = min(item.footprint.x0 for item in self.prow)
        pmos_right = max(item.footprint.x1 for item in self.prow)
        self.ntap = Box(pmos_left, self.prow_top + NTAP_GAP, pmos_right, self.prow_top + NTAP_GAP + RING_DIFF)
        wells = [self.ntap.grown(NWELL_MARGIN)]
        for item in self.prow:
            nwell = self.shapes[item.variant].nwell
            if nwell:
                wells.append(nwell.moved(item.x, item.y))
        self.nwell = wells[0]
        for box in wells[1:]:
            self.nwell = self.nwell.union(box)
        left = min([self.nwell.x0] + [item.footprint.x0 for item in self.nrow + self.prow] +
                   [self.slot_x[0] + body.x0 - self.resistor.pins["R2"].center[0]])
        self.inner = Box(left - RING_GAP, min(item.footprint.y0 for item in self.nrow) - RING_GAP,
                         max(self.spines.values()) + WIRE // 2 + RING_GAP, self.nwell.y1 + RING_GAP)

    def strap_net(self, strap):
        return self.chains[strap.resistor][strap.index].nets["b"]

    # DRAWING
    def draw(self, gds_name):
        canvas = self.canvas
        paints = {layer: [] for layer in ("nwell", "psd", "nsd", "m1", "m2", "m3", "m4", "psc", "nsc", "via1", "via2", "via3")}

        def via(layer, x, y):
            paints[layer].append(Box.around(x, y, VIA_HALF, VIA_HALF))

        canvas.comment("DEVICES")
        for item in self.nrow + self.prow:
            canvas.gencell(item.variant.generator, item.name, item.x, item.y, item.variant.parameters(ports=False))
            for _, _, _, patch in item.pins:
                paints["m1"].append(patch)
        strip = self.resistor
        for slot, segment in enumerate(self.slots):
            name = f"RD_{segment.index}" if segment.resistor == DUMMY else f"{segment.resistor}_{segment.index}"
            x = self.slot_x[slot] - strip.pins["R2"].center[0]
            canvas.gencell(strip.variant.generator, name, x, self.array_y, strip.variant.parameters(ports=False))
            for head in (self.top_head, self.bottom_head):
                paints["m1"].append(Box.around(self.slot_x[slot], head, END, END))

        # stubs and pads
        for channel in (self.upper, self.lower):
            for pin in channel.pins:
                trunk = channel.trunks.get(pin.net)
                track = channel.track_y(pin.net) if trunk else None
                via("via1", pin.x, pin.y)
                if pin.side == "low":
                    paints["m2"].append(Box(pin.x - 100, pin.y - END, pin.x + 100, (track if trunk else pin.y + PAD_DROP) + END))
                    if trunk:
                        via("via2", pin.x, track)
                    continue
                paints["m2"].append(Box(pin.x - 100, pin.y - PAD_DROP, pin.x + 100, pin.y + END))
                if trunk:
                    paints["m3"].append(Box(pin.x - 100, pin.y - PAD_DROP, pin.x + 100, pin.y + END))
                    via("via2", pin.x, pin.y)
                    via("via3", pin.x, pin.y)
                    paints["m4"].append(Box(pin.x - 100, track - END, pin.x + 100, pin.y + END))
                    via("via3", pin.x, track)

        # trunks other than straps
        strap_nets = {self.strap_net(strap) for strap in self.straps}
        for channel in (self.upper, self.lower):
            for net, trunk in channel.trunks.items():
                if net not in strap_nets:
                    y = channel.track_y(net)
                    paints["m3"].append(Box(trunk.x0 - END, y - 100, trunk.x1 + END, y + 100))

        # spines
        ring_bottom = self.inner.y0 - RING_DIFF // 2
        ntap_y = self.ntap.center[1]
        for net, x in self.spines.items():
            ys = [channel.track_y(net) for channel in (self.upper, self.lower) if net in channel.trunks]
            if net == GROUND:
                ys.append(ring_bottom)
                via("via1", x, ring_bottom)
            if net == SUPPLY:
                ys.append(ntap_y)
                via("via1", x, ntap_y)
                paints["m1"].append(Box(self.ntap.x0, ntap_y - RING_METAL // 2, x + END, ntap_y + RING_METAL // 2))
            for channel in (self.upper, self.lower):
                if net in channel.trunks:
                    via("via2", x, channel.track_y(net))
            paints["m2"].append(Box(x - 100, min(ys) - END, x + 100, max(ys) + END))

        # n-tap and n-well
        paints["nwell"].append(self.nwell)
        paints["nsd"].append(self.ntap)
        paints["nsc"].append(Box(self.ntap.x0 + 100, ntap_y - CONTACT // 2, self.ntap.x1 - 100, ntap_y + CONTACT // 2))
        paints["m1"].append(Box(self.ntap.x0 + 50, ntap_y - RING_METAL // 2, self.ntap.x1 - 50, ntap_y + RING_METAL // 2))

        # guard ring
        outer = self.inner.grown(RING_DIFF)
        middle = self.inner.grown(RING_DIFF // 2)
        sides = [Box(outer.x0, outer.y0, outer.x1, self.inner.y0), Box(outer.x0, self.inner.y1, outer.x1, outer.y1),
                 Box(outer.x0, outer.y0, self.inner.x0, outer.y1), Box(self.inner.x1, outer.y0, outer.x1, outer.y1)]
        paints["psd"] += sides
        half_contact, half_metal = CONTACT // 2, RING_METAL // 2
        for x0, y0, x1, y1 in ((middle.x0, middle.y0, middle.x1, middle.y0), (middle.x0, middle.y1, middle.x1, middle.y1),
                               (middle.x0, middle.y0, middle.x0, middle.y1), (middle.x1, middle.y0, middle.x1, middle.y1)):
            paints["psc"].append(Box(x0 - half_contact, y0 - half_contact, x1 + half_contact, y1 + half_contact))
            paints["m1"].append(Box(x0 - half_metal, y0 - half_metal, x1 + half_metal, y1 + half_metal))

        canvas.comment("WIRING")
        for layer, boxes in paints.items():
            for box in boxes:
                canvas.paint(layer, box)

        canvas.comment("STRAPS")
        self.draw_straps()

        canvas.comment("PORTS")
        for index, port in enumerate(self.cell.ports, start=1):
            x, y = self.port_point(port)
            canvas.port(port, "m2", x, y, index)
        canvas.save(gds_name)
        return canvas.tcl()

    def draw_straps(self):
        for strap in self.straps:
            channel = self.lower if strap.side == "bottom" else self.upper
            net = self.strap_net(strap)
            trunk, y = channel.trunks[net], channel.track_y(net)
            self.canvas.paint("m3", Box(trunk.x0 - END, y - 100, trunk.x1 + END, y + 100))

    def port_point(self, port):
        if port in self.spines:
            x = self.spines[port]
            ys = [channel.track_y(port) for channel in (self.upper, self.lower) if port in channel.trunks]
            return x, min(ys) + TRACK // 2 if ys else self.ntap.center[1]
        for channel in (self.upper, self.lower):
            for pin in channel.pins:
                if pin.net == port:
                    return pin.x, pin.y
        raise RimtasError(f"{CELL}: port {port} reaches no device")
