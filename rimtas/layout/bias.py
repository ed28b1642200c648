import re
from dataclasses import dataclass, field

from .. import RimtasError
from .array import DUMMY, interleave, segment_sides, straps
from .canvas import Box, Canvas
from .channel import END, TRACK, WIRE, Channel, Pin
from .netlist import Device
from .probe import Variant

CELL = "tsense_bias"
PORTS = ("VDD", "VSS", "EN", "IBIAS", "IREF", "VREF")
GROUND, SUPPLY = "VSS", "VDD"

# PLACEMENT RULES (nm)
COLUMN = 420            # stub pitch: 200 wire and 210 space
DEVICE_GAP = 220        # Activ, poly and Metal1 of neighbouring transistors
POLY_SPACE = 180
METAL1_SPACE = 180
PAD_DROP = 600          # Metal2 and Metal3 pads of a via stack reach this far towards the channel
CLEAR = 300             # a trunk to the Metal2 and Metal3 pads of a via stack above it
PASS_CLEAR = 500        # a device via to the nearest track of a channel that it does not reach
VIA_HALF = 100
SD_PATCH = 370          # Metal1 under a source or drain via, enough for the least Metal1 area
RING_GAP = 500          # inner edge of the guard ring to the nearest device
ROW_WIDENINGS = (0, 1000, 2000, 3000, 4000)  # trial row limits beyond the array width
CHANNEL_GAP = 300       # a tier's outline to the nearest trunk centre
SPINE_PITCH = 420
RING_DIFF = 360
RING_METAL = 300
CONTACT = 160
NTAP_GAP = 400          # PMOS pSD to the n-tap diffusion
NWELL_MARGIN = 300
SPINE_GAP = 600         # right edge of the tiers to the first spine


@dataclass
class Placed:
    name: str
    variant: Variant
    x: int                  # where gencell puts the device
    y: int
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
    if shape.variant.turned:
        return _turned_pins(shape, side)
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


def _turned_pins(shape, side):
    """Pins of a turned transistor, whose drain and source stripes run across and whose gate pad stands at one end.

    The source takes the column next to the gate and the drain the one beyond it. None when the stripes
    are too short for two columns.
    """
    pad, drain, source = shape.pins["G"], shape.pins["D"], shape.pins["S"]
    low = max(drain.x0, source.x0) + END
    high = min(drain.x1, source.x1) - END
    # The gate patch grows outwards only, so that it keeps the generator's own space to the stripes.
    if pad.x0 >= high:
        gate, patch_x = pad.x0 + 105, (pad.x0, pad.x0 + 210)
        near = min(high, gate - COLUMN)
        far = near - COLUMN
        fits = far >= low
    else:
        gate, patch_x = pad.x1 - 105, (pad.x1 - 210, pad.x1)
        near = max(low, gate + COLUMN)
        far = near + COLUMN
        fits = far <= high
    if not fits:
        return None
    via = pad.y1 - END if side == "top" else pad.y0 + END
    pins = [("s", near, source.center[1], Box(near - END, source.y0, near + END, source.y1)),
            ("d", far, drain.center[1], Box(far - END, drain.y0, far + END, drain.y1)),
            ("g", gate, via, Box(patch_x[0], via - END, patch_x[1], via + END))]
    return pins


def _solid(shape, pins):
    """Activ, gate poly and Metal1 of one transistor, which set its distance to the next one in the row."""
    solid = shape.activ.union(shape.poly).union(shape.pins["G"]).union(shape.pins["D"]).union(shape.pins["S"])
    for *_, patch in pins:
        solid = solid.union(patch)
    return solid


def choose_variant(device, shapes, side):
    """The plain or the turned drawing of a transistor, whichever is narrower with room for its pins."""
    plain = Variant(device.kind, device.w, device.l, side)
    turned = Variant(device.kind, device.w, device.l, side, turned=True)
    if turned not in shapes:
        return plain
    pins = _mos_pins(shapes[turned], side)
    if pins is None:
        return plain
    if _solid(shapes[turned], pins).width < _solid(shapes[plain], _mos_pins(shapes[plain], side)).width:
        return turned
    return plain


@dataclass
class Tier:
    """One row of transistors or the resistor array, drawn from y = 0 and later moved up as a whole."""
    name: str
    items: list = field(default_factory=list)    # Placed
    down: list = field(default_factory=list)     # (net, x, via y) into the channel below
    up: list = field(default_factory=list)       # (net, x, via y) into the channel above
    patches: list = field(default_factory=list)  # Metal1
    body: Box = None
    implant: Box = None                          # pSD that fills the gaps of a PMOS row
    well: Box = None

    def moved(self, dy):
        for item in self.items:
            item.y += dy
            item.footprint = item.footprint.moved(0, dy)
        self.down = [(net, x, via + dy) for net, x, via in self.down]
        self.up = [(net, x, via + dy) for net, x, via in self.up]
        self.patches = [patch.moved(0, dy) for patch in self.patches]
        self.body = self.body.moved(0, dy)
        if self.implant:
            self.implant = self.implant.moved(0, dy)
            self.well = self.well.moved(0, dy)


def _row(name, devices, shapes, side):
    """Transistors left to right, gate contacts towards the channel they face (side top or bottom)."""
    tier = Tier(name)
    previous = None
    for device in devices:
        variant = choose_variant(device, shapes, side)
        shape = shapes[variant]
        relative = _mos_pins(shape, side)
        solid = _solid(shape, relative)
        columns = [column for _, column, _, _ in relative]
        if previous is None:
            dx = -min(solid.x0, *(column - COLUMN // 2 for column in columns))
        else:
            last_solid, last_columns = previous
            dx = max([last_solid.x1 + DEVICE_GAP - solid.x0] +
                     [last + COLUMN - column for last in last_columns for column in columns])
        dy = -shape.body.y0 if side == "top" else -shape.body.y1
        item = Placed(device.name, variant, dx, dy, footprint=shape.body.union(solid).moved(dx, dy))
        pins = [(device.nets[terminal], column + dx, via + dy) for terminal, column, via, _ in relative]
        if side == "top":
            tier.up += pins
        else:
            tier.down += pins
        tier.patches += [patch.moved(dx, dy) for *_, patch in relative]
        tier.items.append(item)
        previous = (solid.moved(dx, dy), [column + dx for column in columns])
    tier.body = tier.items[0].footprint
    for item in tier.items[1:]:
        tier.body = tier.body.union(item.footprint)
    if devices[0].kind == "pmos":
        tier.implant = tier.body
        tier.well = tier.body
        for item in tier.items:
            tier.well = tier.well.union(shapes[item.variant].nwell.moved(item.x, item.y))
    return tier


def split_rows(devices, width, limit, keep=()):
    """Rows no wider than limit as width(row) finds them, each device in the first row with room for it.

    The devices in keep are placed as one block, in their own order.
    """
    blocks = []
    for device in devices:
        if blocks and device.name in keep and blocks[-1][-1].name in keep:
            blocks[-1].append(device)
        else:
            blocks.append([device])
    rows = []
    for block in blocks:
        for row in rows:
            if width(row + block) <= limit:
                row += block
                break
        else:
            rows.append(list(block))
    return rows


def nearer_sides(spans, low, high):
    """Left or right for each net, whichever strip its trunks reach with less wire; spans holds (x0, x1) per channel."""
    sides = {}
    for net, pieces in spans.items():
        leftward = sum(x1 - low for _, x1 in pieces)
        rightward = sum(high - x0 for x0, _ in pieces)
        sides[net] = "left" if leftward < rightward else "right"
    return sides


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
        self.pair = _pair_row(cell)
        self.nmos = self.pair + [device for device in cell.devices
                                 if device.kind == "nmos" and device.group not in ("M1", "M2")]
        self.pmos = [device for device in cell.devices if device.kind == "pmos"]
        self.canvas = Canvas(CELL)

    # PROBE
    def variants(self):
        found = set()
        for devices, side in ((self.nmos, "top"), (self.pmos, "bottom")):
            for device in devices:
                found |= {Variant(device.kind, device.w, device.l, side, turned) for turned in (False, True)}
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

    def array_tier(self):
        tier = Tier("array")
        head = self.resistor.pins["R2"]
        body = self.resistor.body
        # Neighbouring strips share their SalBlock, implants and EXTBlock, so poly and the end
        # contacts' Metal1 set the pitch rather than the generator's own array spacing.
        self.slot_pitch = max(self.resistor.variant.w + POLY_SPACE, max(head.width, 2 * END) + METAL1_SPACE, COLUMN)
        bottom, top = head.center[1], self.resistor.pins["R1"].center[1]
        for slot, segment in enumerate(self.slots):
            x = slot * self.slot_pitch + head.center[0] - body.x0
            name = f"RD_{segment.index}" if segment.resistor == DUMMY else f"{segment.resistor}_{segment.index}"
            placed = Placed(name, self.resistor.variant, x - head.center[0], -bottom)
            placed.footprint = body.moved(placed.x, placed.y)
            tier.items.append(placed)
            up, down = self.head_nets(segment)
            tier.up.append((up, x, top - bottom))
            tier.down.append((down, x, 0))
            tier.patches += [Box.around(x, 0, END, END), Box.around(x, top - bottom, END, END)]
        tier.body = tier.items[0].footprint.union(tier.items[-1].footprint)
        return tier

    # FLOORPLAN
    def plan(self, shapes):
        # A row a little wider than the array can save a whole row and its channel, so the
        # floorplan is tried at a few row limits and the smallest ring is kept.
        areas = {}
        for widening in ROW_WIDENINGS:
            self.plan_rows(shapes, widening)
            areas[widening] = self.inner.width * self.inner.height
        self.plan_rows(shapes, min(areas, key=lambda widening: (areas[widening], widening)))

    def plan_rows(self, shapes, widening):
        self.shapes = shapes
        self.resistor = shapes[Variant("rhigh", *next((d.w, d.l) for c in self.chains.values() for d in c))]
        array = self.array_tier()
        pair = _row("pair", self.pair, shapes, "top")
        limit = max(array.body.width, pair.body.width) + widening
        keep = {device.name for device in self.pair}
        nrows = split_rows(self.nmos, lambda row: _row("trial", row, shapes, "top").body.width, limit, keep)
        prows = split_rows(self.pmos, lambda row: _row("trial", row, shapes, "bottom").well.width, limit)
        # The pair row, the widest, sits at the bottom, where no spine has to pass it.
        self.tiers = [_row(f"nmos{index}", devices, shapes, "top") for index, devices in enumerate(nrows)]
        self.tiers.append(array)
        self.tiers += [_row(f"pmos{index}", devices, shapes, "bottom") for index, devices in enumerate(prows)]
        self.channels = [Channel(f"channel{index}") for index in range(len(self.tiers) - 1)]
        for index, tier in enumerate(self.tiers):
            if index > 0:
                self.channels[index - 1].pins += [Pin(net, x, y, "high", tier.name) for net, x, y in tier.down]
            if index < len(self.channels):
                self.channels[index].pins += [Pin(net, x, y, "low", tier.name) for net, x, y in tier.up]
        for channel in self.channels:
            stray = [pin for pin in channel.pins if pin.net in self.strap_nets() and pin.name != "array"]
            if stray:
                raise RimtasError(f"{CELL}: the series node {stray[0].net} is also wired to a transistor")

        # spines and the sides of the guard ring
        if not self.tiers[-1].well:
            raise RimtasError(f"{CELL}: the netlist holds no PMOS, so the n-tap row has no place")
        crossed = (min(tier.body.x0 for tier in self.tiers[1:]), max(tier.body.x1 for tier in self.tiers[1:]))
        spans = {}
        for channel in self.channels:
            for net in channel.nets():
                xs = [pin.x for pin in channel.pins if pin.net == net]
                spans.setdefault(net, []).append((min(xs), max(xs)))
        spined = sorted((net for net, pieces in spans.items() if (len(pieces) > 1 or net == SUPPLY) and net != GROUND),
                        key=lambda net: (net != SUPPLY, net))
        # Trunks of one channel all overlap where they meet their strip, so the spines are shared
        # between a strip on each side to keep the channels shallow.
        sides = nearer_sides(spans, *crossed)
        wells = [tier.well for tier in self.tiers if tier.well]
        # The n-tap spans every PMOS row, so that no P+ Activ ends up far from it (LU.a).
        self.ntap_span = (min(tier.body.x0 for tier in self.tiers if tier.well),
                          max(tier.body.x1 for tier in self.tiers if tier.well))
        best = self.route(sides, spined, crossed, wells)
        # One net at a time moves to the other strip while that makes the channels shallower.
        improved = True
        while improved:
            improved = False
            for net in [*spined, GROUND]:
                if net not in sides:
                    continue
                trial = dict(sides, **{net: "left" if sides[net] == "right" else "right"})
                tracks = self.route(trial, spined, crossed, wells)
                if tracks < best:
                    sides, best, improved = trial, tracks, True
        self.route(sides, spined, crossed, wells)

        # heights from the bottom up
        self.tiers[0].moved(-self.tiers[0].body.y0)
        for index, channel in enumerate(self.channels):
            below, above = self.tiers[index], self.tiers[index + 1]
            ys = iter(y for _, _, y in below.up)
            for pin in channel.pins:
                if pin.side == "low":
                    pin.y = next(ys)
            lows = [pin.y for pin in channel.pins if pin.side == "low"]
            # A turned device has vias near both edges of its row, so vias that lead away from
            # this channel still keep their stacks clear of its tracks.
            channel.y0 = max([below.body.y1 + CHANNEL_GAP] + [y + 400 for y in lows] +
                             [y + PASS_CLEAR for _, _, y in below.down])
            top = channel.y0 + (max(channel.tracks, 1) - 1) * TRACK
            lift = top + CHANNEL_GAP - above.body.y0
            if above.down:
                lift = max(lift, top + WIRE // 2 + CLEAR + PAD_DROP - min(y for _, _, y in above.down))
            if above.up:
                lift = max(lift, top + PASS_CLEAR - min(y for _, _, y in above.up))
            above.moved(lift)
            ys = iter(y for _, _, y in above.down)
            for pin in channel.pins:
                if pin.side == "high":
                    pin.y = next(ys)

        # n-tap, n-well and guard ring
        prows = [tier for tier in self.tiers if tier.implant]
        top_row = self.tiers[-1]
        self.ntap = Box(self.ntap_span[0], top_row.implant.y1 + NTAP_GAP, self.ntap_span[1],
                        top_row.implant.y1 + NTAP_GAP + RING_DIFF)
        self.nwell = self.ntap.grown(NWELL_MARGIN)
        for tier in prows:
            self.nwell = self.nwell.union(tier.well)
        self.inner = Box(self.ring_x[0] + RING_DIFF // 2, self.tiers[0].body.y0 - RING_GAP,
                         self.ring_x[1] - RING_DIFF // 2, self.nwell.y1 + RING_GAP)

    def route(self, sides, spined, crossed, wells):
        """Spines and ring sides for one choice of strips; returns the channel tracks and the ring width."""
        self.spines = {}
        for side, start, step in (("left", crossed[0] - SPINE_GAP, -SPINE_PITCH), ("right", crossed[1] + SPINE_GAP, SPINE_PITCH)):
            nets = [net for net in spined if sides[net] == side]
            self.spines.update({net: start + index * step for index, net in enumerate(nets)})
        self.ground_side = sides.get(GROUND, "right")
        left = min([tier.body.x0 for tier in self.tiers] + [well.x0 for well in wells] +
                   [self.ntap_span[0] - NWELL_MARGIN] + [x - WIRE // 2 for x in self.spines.values()])
        right = max([tier.body.x1 for tier in self.tiers] + [well.x1 for well in wells] +
                    [self.ntap_span[1] + NWELL_MARGIN] + [x + WIRE // 2 for x in self.spines.values()])
        self.ring_x = (left - RING_GAP - RING_DIFF // 2, right + RING_GAP + RING_DIFF // 2)
        for channel in self.channels:
            ends = {net: x for net, x in self.spines.items() if net in channel.nets()}
            if GROUND in channel.nets():
                # Every ground trunk runs on to one side of the ring, so the ground needs no spine.
                ends[GROUND] = self.ground_x()
            channel.assign(ends)
        return sum(max(channel.tracks, 1) for channel in self.channels), self.ring_x[1] - self.ring_x[0]

    def ground_x(self):
        return self.ring_x[0] if self.ground_side == "left" else self.ring_x[1]

    def strap_nets(self):
        return {self.strap_net(strap) for strap in self.straps}

    def strap_channel(self, strap):
        array = next(index for index, tier in enumerate(self.tiers) if tier.name == "array")
        return self.channels[array - 1] if strap.side == "bottom" else self.channels[array]

    def strap_net(self, strap):
        return self.chains[strap.resistor][strap.index].nets["b"]

    # DRAWING
    def draw(self, gds_name):
        canvas = self.canvas
        paints = {layer: [] for layer in ("nwell", "psd", "nsd", "m1", "m2", "m3", "m4", "psc", "nsc", "via1", "via2", "via3")}

        def via(layer, x, y):
            paints[layer].append(Box.around(x, y, VIA_HALF, VIA_HALF))

        canvas.comment("DEVICES")
        for tier in self.tiers:
            for item in tier.items:
                canvas.gencell(item.variant.generator, item.name, item.x, item.y, item.variant.parameters(ports=False),
                               turned=item.variant.turned)
            paints["m1"] += tier.patches

        # stubs and pads
        for channel in self.channels:
            for pin in channel.pins:
                trunk = channel.trunks.get(pin.net)
                track = channel.track_y(pin.net) if trunk else None
                via("via1", pin.x, pin.y)
                if pin.side == "low":
                    top = (track if trunk else pin.y + PAD_DROP) + END
                    # A short stub reaches down over its own device to keep the least Metal2 area.
                    paints["m2"].append(Box(pin.x - 100, min(pin.y - END, top - PAD_DROP - END), pin.x + 100, top))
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
        strap_nets = self.strap_nets()
        for channel in self.channels:
            for net, trunk in channel.trunks.items():
                if net not in strap_nets:
                    y = channel.track_y(net)
                    paints["m3"].append(Box(trunk.x0 - END, y - 100, trunk.x1 + END, y + 100))

        # spines on Metal4, and the ground trunks down onto the ring
        ntap_y = self.ntap.center[1]
        for net, x in self.spines.items():
            ys = [channel.track_y(net) for channel in self.channels if net in channel.trunks]
            if net == SUPPLY:
                ys.append(ntap_y)
                for layer in ("via1", "via2", "via3"):
                    via(layer, x, ntap_y)
                inward = 1 if x < self.ntap.x0 else -1
                for layer in ("m2", "m3"):
                    paints[layer].append(Box(min(x - inward * END, x + inward * PAD_DROP), ntap_y - 100,
                                             max(x - inward * END, x + inward * PAD_DROP), ntap_y + 100))
                paints["m1"].append(Box(min(self.ntap.x0, x - END), ntap_y - RING_METAL // 2,
                                        max(self.ntap.x1, x + END), ntap_y + RING_METAL // 2))
            for y in ys:
                if y != ntap_y:
                    via("via3", x, y)
            paints["m4"].append(Box(x - 100, min(ys) - END, x + 100, max(ys) + END))
        ring_side = self.ground_x()
        for channel in self.channels:
            if GROUND in channel.trunks:
                y = channel.track_y(GROUND)
                via("via2", ring_side, y)
                via("via1", ring_side, y)
                paints["m2"].append(Box(ring_side - 100, y - END, ring_side + 100, y + PAD_DROP))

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

    def implants(self):
        """pSD boxes (nm) that the GDS needs over each PMOS row."""
        return [tier.implant for tier in self.tiers if tier.implant]

    def draw_straps(self):
        for strap in self.straps:
            channel = self.strap_channel(strap)
            net = self.strap_net(strap)
            trunk, y = channel.trunks[net], channel.track_y(net)
            self.canvas.paint("m3", Box(trunk.x0 - END, y - 100, trunk.x1 + END, y + 100))

    def port_point(self, port):
        for channel in self.channels:
            for pin in channel.pins:
                if pin.net == port:
                    return pin.x, pin.y
        raise RimtasError(f"{CELL}: port {port} reaches no device")
