from dataclasses import dataclass, field

from .. import RimtasError
from .canvas import Box, Canvas
from .channel import Channel, Pin
from .probe import Variant
from .rows import Band, blocks, facing, mos_row, row_width, split_rows
from .rules import (CHANNEL_GAP, CLEAR, CONTACT, CONTACT_INSET, END, HALF_WIRE, LOW_CLEAR, NTAP_GAP,
                    NTAP_METAL_INSET, NWELL_MARGIN, PAD_DROP, PASS_CLEAR, RING_DIFF, RING_GAP, RING_METAL,
                    SPINE_GAP, SPINE_PITCH, TIE_REACH, TRACK, VIA_HALF, WIRE)

ROW_WIDENINGS = (0, 1000, 2000, 3000, 4000)  # trial row limits beyond the widest band
ROW_SPLITS = range(2, 9)                     # trial row limits of the summed row width over this many rows


@dataclass
class Rows(Band):
    devices: list
    keep: set = field(default_factory=set)
    name: str = ""
    flat: bool = False  # each transistor in its lower drawing rather than its narrower one

    def __post_init__(self):
        if not self.devices:
            raise RimtasError("a band of rows needs at least one transistor")
        kinds = {device.kind for device in self.devices}
        if len(kinds) > 1 or not kinds <= {"nmos", "pmos"}:
            raise RimtasError(f"a band of rows holds transistors of one kind, not {', '.join(sorted(kinds))}")
        self.kind = kinds.pop()
        self.name = self.name or self.kind
        self.keep = set(self.keep)

    def variants(self):
        side = facing(self.kind)
        return {Variant(device.kind, device.w, device.l, side, turned)
                for device in self.devices for turned in (False, True)}

    def least_width(self, shapes):
        return max(row_width(block, shapes, self.flat) for block in blocks(self.devices, self.keep))

    def total_width(self, shapes):
        return row_width(self.devices, shapes, self.flat)

    def tiers(self, shapes, limit):
        rows = split_rows(self.devices, lambda row: row_width(row, shapes, self.flat), limit, self.keep)
        return [mos_row(f"{self.name}{index}", devices, shapes, self.flat) for index, devices in enumerate(rows)]


def nearer_sides(spans, low, high):
    """Left or right for each net, whichever strip its trunks reach with less wire; spans holds (x0, x1) per channel."""
    sides = {}
    for net, pieces in spans.items():
        leftward = sum(x1 - low for _, x1 in pieces)
        rightward = sum(high - x0 for x0, _ in pieces)
        sides[net] = "left" if leftward < rightward else "right"
    return sides


def check_supplies(cell, ground, supply):
    missing = [port for port in (supply, ground) if port not in cell.ports]
    if missing:
        raise RimtasError(f"{cell.name}: the netlist lacks the ports {', '.join(missing)}")
    for device in cell.devices:
        if device.kind == "pmos" and device.nets["b"] != supply:
            raise RimtasError(f"{cell.name}: {device.name} has its bulk on {device.nets['b']}; every PMOS shares the n-well on {supply}")
        if device.kind == "nmos" and device.nets["b"] != ground:
            raise RimtasError(f"{cell.name}: {device.name} has its bulk on {device.nets['b']}; the substrate is {ground}")
        if device.kind == "rhigh" and device.nets["body"] != ground:
            raise RimtasError(f"{cell.name}: {device.name} has its body on {device.nets['body']}; the substrate is {ground}")


class Floorplan:
    """Rows of devices with Metal3 channels between them, Metal4 spines, a ptap ring and Metal2 ports.

    A cell's layout module says which bands sit in which order from the bottom up, and the
    floorplan does the rest. A cell of MOS devices needs only its rows:

        cell = read_cell(netlist, "tsense_comparator")
        nmos = [device for device in cell.devices if device.kind == "nmos"]
        pmos = [device for device in cell.devices if device.kind == "pmos"]
        draw_layout(Floorplan(cell, [Rows(nmos), Rows(pmos)]), build)    # from rimtas.layout

    Bands:
    - Rows(devices, keep=()) holds transistors of one kind, split into rows no wider than the
      row limit. The devices named in keep stay together in their own order (a common-centroid
      pair with its dummies). NMOS rows face the channel above and PMOS rows the one below.
      A MOS capacitor is a transistor like any other.
    - ResistorArray(cell, dummies) (array.py) holds interleaved rhigh strings and draws their straps.
    - Instance(read_drawn(gds, name), instance, nets=device.nets) (instance.py) holds a drawn cell
      of the project, read with read_cell(..., drawn=(name,)), with a Metal2 lead from each pin.
      With climb=True a pin that Metal2 cannot lead out is led over the cell on Metal5.
    - Beside(parts) (core.py) holds drawn cells and a Capacitor side by side in one tier.

    PMOS rows come last, so that one n-well and the n-tap on the supply cover them at the top.
    The floorplan tries a few row limits and keeps the smallest ring. Every port of the cell is
    labelled on Metal2 at a stub of its net, so every port must reach a device or a pin.
    """

    def __init__(self, cell, bands, ground="VSS", supply="VDD", pinned=(), quiet=(), noisy=()):
        if not bands:
            raise RimtasError(f"{cell.name}: the floorplan has no bands")
        check_supplies(cell, ground, supply)
        self.cell = cell
        self.name = cell.name
        self.bands = list(bands)
        self.ground, self.supply = ground, supply
        self.pinned = set(pinned)  # nets whose spine stays on the strip with less wire, nearest the rows
        self.quiet = set(quiet)    # high-impedance nets, kept off the tracks beside noisy ones
        self.noisy = set(noisy)
        self.canvas = Canvas(cell.name)

    def variants(self):
        found = set()
        for band in self.bands:
            found |= band.variants()
        return found

    # FLOORPLAN
    def limits(self, shapes):
        """Row limits to try: a little over the widest band, and the rows' summed width split evenly."""
        base = max(band.least_width(shapes) for band in self.bands)
        found = {base + widening for widening in ROW_WIDENINGS}
        total = sum(band.total_width(shapes) for band in self.bands if isinstance(band, Rows))
        found |= {total // count for count in ROW_SPLITS if total // count > base}
        return sorted(found)

    def plan(self, shapes):
        # A row a little wider than the array can save a whole row and its channel, so the
        # floorplan is tried at a few row limits and the smallest ring is kept. Where one long
        # device sets the width, the other rows can lie flat at no cost in width, so each limit
        # is also tried with the transistors in their lower drawings.
        # A trial whose lowest PMOS row lies too far below the n-tap breaks LU.a and is dropped.
        areas, reaches = {}, []
        for flat in (False, True):
            self.flatten(flat)
            for limit in self.limits(shapes):
                self.plan_rows(shapes, limit)
                reaches.append(self.tie_reach())
                if reaches[-1] <= TIE_REACH:
                    areas[flat, limit] = self.inner.width * self.inner.height
        if not areas:
            raise RimtasError(f"{self.name}: at every row limit a PMOS row lies {min(reaches) / 1000:g} um or more "
                              f"below the n-tap, beyond {TIE_REACH / 1000:g} um (LU.a)")
        flat, limit = min(areas, key=lambda trial: (areas[trial], trial))
        self.flatten(flat)
        self.plan_rows(shapes, limit)

    def flatten(self, flat):
        for band in self.bands:
            if isinstance(band, Rows):
                band.flat = flat

    def plan_rows(self, shapes, limit):
        self.tiers = []
        for band in self.bands:
            self.tiers += band.tiers(shapes, limit)
        wells = [index for index, tier in enumerate(self.tiers) if tier.well]
        if wells and wells != list(range(len(self.tiers) - len(wells), len(self.tiers))):
            raise RimtasError(f"{self.name}: the PMOS rows must be the top bands, under one n-well")
        self.channels = [Channel(f"channel{index}") for index in range(len(self.tiers) - 1)]
        for index, tier in enumerate(self.tiers):
            if index > 0:
                self.channels[index - 1].pins += [Pin(net, x, y, "high", tier.name, tier.metal) for net, x, y in tier.down]
            if index < len(self.channels):
                self.channels[index].pins += [Pin(net, x, y, "low", tier.name, tier.metal) for net, x, y in tier.up]
        if self.tiers[0].down or self.tiers[-1].up:
            raise RimtasError(f"{self.name}: the {'bottom' if self.tiers[0].down else 'top'} row has pins "
                              "towards a side with no channel")
        for band in self.bands:
            band.check(self)

        # spines and the sides of the guard ring
        crossed = (min(tier.body.x0 for tier in self.tiers[1:] or self.tiers),
                   max(tier.body.x1 for tier in self.tiers[1:] or self.tiers))
        spans = {}
        for channel in self.channels:
            for net in channel.nets():
                xs = [pin.x for pin in channel.pins if pin.net == net]
                spans.setdefault(net, []).append((min(xs), max(xs)))
        # The n-tap spans every PMOS row, so that no P+ Activ ends up far from it (LU.a).
        well_tiers = [tier for tier in self.tiers if tier.well]
        self.ntap_span = None
        if well_tiers:
            self.ntap_span = (min(tier.body.x0 for tier in well_tiers), max(tier.body.x1 for tier in well_tiers))
        spined = sorted((net for net, pieces in spans.items()
                         if (len(pieces) > 1 or (net == self.supply and self.ntap_span)) and net != self.ground),
                        key=lambda net: (net != self.supply, net not in self.pinned, net not in self.quiet,
                                         net in self.noisy, net))
        # Quiet spines run nearest the rows and noisy ones farthest, so that no quiet spine lies
        # between two noisy ones. Trunks of one channel all overlap where they meet their strip,
        # so the spines are shared between a strip on each side to keep the channels shallow.
        sides = nearer_sides(spans, *crossed)
        wells = [tier.well for tier in well_tiers]
        best = self.route(sides, spined, crossed, wells)
        # One net at a time moves to the other strip while that makes the channels shallower.
        improved = True
        while improved:
            improved = False
            for net in [*spined, self.ground]:
                if net not in sides or net in self.pinned:
                    continue
                trial = dict(sides, **{net: "left" if sides[net] == "right" else "right"})
                tracks = self.route(trial, spined, crossed, wells)
                if tracks < best:
                    sides, best, improved = trial, tracks, True
        self.route(sides, spined, crossed, wells)
        self.stack()

        # n-tap, n-well and guard ring
        top = self.tiers[-1].body.y1
        self.ntap = self.nwell = None
        if well_tiers:
            top_row = self.tiers[-1]
            self.ntap = Box(self.ntap_span[0], top_row.implant.y1 + NTAP_GAP, self.ntap_span[1],
                            top_row.implant.y1 + NTAP_GAP + RING_DIFF)
            self.nwell = self.ntap.grown(NWELL_MARGIN)
            for tier in well_tiers:
                self.nwell = self.nwell.union(tier.well)
            top = self.nwell.y1
        self.inner = Box(self.ring_x[0] + RING_DIFF // 2, self.tiers[0].body.y0 - RING_GAP,
                         self.ring_x[1] - RING_DIFF // 2, top + RING_GAP)

    def tie_reach(self):
        """Distance from the n-tap down to the foot of the lowest PMOS row, 0 without PMOS."""
        if not self.ntap:
            return 0
        return max(self.ntap.y0 - tier.implant.y0 for tier in self.tiers if tier.well)

    def stack(self):
        """Heights from the bottom up: each tier is lifted clear of the channel below it."""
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
            channel.y0 = max([below.body.y1 + CHANNEL_GAP] + [y + LOW_CLEAR for y in lows] +
                             [y + PASS_CLEAR for _, _, y in below.down])
            top = channel.y0 + (max(channel.tracks, 1) - 1) * TRACK
            lift = top + CHANNEL_GAP - above.body.y0
            if above.down:
                lift = max(lift, top + HALF_WIRE + CLEAR + PAD_DROP - min(y for _, _, y in above.down))
            if above.up:
                lift = max(lift, top + PASS_CLEAR - min(y for _, _, y in above.up))
            above.moved(lift)
            ys = iter(y for _, _, y in above.down)
            for pin in channel.pins:
                if pin.side == "high":
                    pin.y = next(ys)

    def route(self, sides, spined, crossed, wells):
        """Spines and ring sides for one choice of strips; returns the channel tracks and the ring width."""
        self.spines = {}
        for side, start, step in (("left", crossed[0] - SPINE_GAP, -SPINE_PITCH), ("right", crossed[1] + SPINE_GAP, SPINE_PITCH)):
            nets = [net for net in spined if sides[net] == side]
            self.spines.update({net: start + index * step for index, net in enumerate(nets)})
        self.ground_side = sides.get(self.ground, "right")
        reach = [x - HALF_WIRE for x in self.spines.values()] + [well.x0 for well in wells]
        far = [x + HALF_WIRE for x in self.spines.values()] + [well.x1 for well in wells]
        if self.ntap_span:
            reach.append(self.ntap_span[0] - NWELL_MARGIN)
            far.append(self.ntap_span[1] + NWELL_MARGIN)
        left = min([tier.body.x0 for tier in self.tiers] + reach)
        right = max([tier.body.x1 for tier in self.tiers] + far)
        self.ring_x = (left - RING_GAP - RING_DIFF // 2, right + RING_GAP + RING_DIFF // 2)
        for channel in self.channels:
            ends = {net: x for net, x in self.spines.items() if net in channel.nets()}
            if self.ground in channel.nets():
                # Every ground trunk runs on to one side of the ring, so the ground needs no spine.
                ends[self.ground] = self.ground_x()
            channel.assign(ends, self.quiet, self.noisy)
        return sum(max(channel.tracks, 1) for channel in self.channels), self.ring_x[1] - self.ring_x[0]

    def ground_x(self):
        return self.ring_x[0] if self.ground_side == "left" else self.ring_x[1]

    # DRAWING
    def draw(self, gds_name):
        canvas = self.canvas
        paints = {layer: [] for layer in ("nwell", "psd", "nsd", "m1", "m2", "m3", "m4", "m5", "psc", "nsc",
                                           "via1", "via2", "via3", "via4")}

        def via(layer, x, y):
            paints[layer].append(Box.around(x, y, VIA_HALF, VIA_HALF))

        def strip(x, y0, y1):
            return Box(x - HALF_WIRE, y0, x + HALF_WIRE, y1)

        canvas.comment("DEVICES")
        # gencell reuses a device cell of the same name that a drawn cell's GDS brought in, and
        # places it by its box, which there includes the implants, so the devices come first.
        items = [item for tier in self.tiers for item in tier.items]
        for item in items:
            if not item.cell:
                canvas.gencell(item.variant.generator, item.name, item.x, item.y,
                               item.variant.parameters(ports=False), turned=item.variant.turned)
        for source in sorted({item.source for item in items if item.cell}):
            canvas.read_gds(source)
        for item in items:
            if item.cell:
                canvas.instance(item.cell, item.name, item.x, item.y)
        for tier in self.tiers:
            for layer, box in tier.wires:
                paints[layer].append(box)

        # stubs and pads
        for channel in self.channels:
            for pin in channel.pins:
                trunk = channel.trunks.get(pin.net)
                track = channel.track_y(pin.net) if trunk else None
                if pin.layer == "m1":
                    via("via1", pin.x, pin.y)
                if pin.side == "low":
                    top = (track if trunk else pin.y + PAD_DROP) + END
                    # A short stub reaches down over its own device to keep the least Metal2 area.
                    paints["m2"].append(strip(pin.x, min(pin.y - END, top - PAD_DROP - END), top))
                    if trunk:
                        via("via2", pin.x, track)
                    continue
                paints["m2"].append(strip(pin.x, pin.y - PAD_DROP, pin.y + END))
                if trunk:
                    paints["m3"].append(strip(pin.x, pin.y - PAD_DROP, pin.y + END))
                    via("via2", pin.x, pin.y)
                    via("via3", pin.x, pin.y)
                    paints["m4"].append(strip(pin.x, track - END, pin.y + END))
                    via("via3", pin.x, track)

        # trunks that no band draws itself
        owned = set().union(*(band.owned() for band in self.bands))
        for channel in self.channels:
            for net, trunk in channel.trunks.items():
                if net not in owned:
                    paints["m3"].append(self.trunk_box(channel, net))

        # spines on Metal4, and the ground trunks down onto the ring
        ntap_y = self.ntap.center[1] if self.ntap else None
        for net, x in self.spines.items():
            ys = [channel.track_y(net) for channel in self.channels if net in channel.trunks]
            if net == self.supply and self.ntap:
                ys.append(ntap_y)
                for layer in ("via1", "via2", "via3"):
                    via(layer, x, ntap_y)
                inward = 1 if x < self.ntap.x0 else -1
                for layer in ("m2", "m3"):
                    paints[layer].append(Box(min(x - inward * END, x + inward * PAD_DROP), ntap_y - HALF_WIRE,
                                             max(x - inward * END, x + inward * PAD_DROP), ntap_y + HALF_WIRE))
                paints["m1"].append(Box(min(self.ntap.x0, x - END), ntap_y - RING_METAL // 2,
                                        max(self.ntap.x1, x + END), ntap_y + RING_METAL // 2))
            for y in ys:
                if y != ntap_y:
                    via("via3", x, y)
            paints["m4"].append(strip(x, min(ys) - END, max(ys) + END))
        ring_side = self.ground_x()
        for channel in self.channels:
            if self.ground in channel.trunks:
                y = channel.track_y(self.ground)
                via("via2", ring_side, y)
                via("via1", ring_side, y)
                paints["m2"].append(strip(ring_side, y - END, y + PAD_DROP))

        # n-tap and n-well
        if self.ntap:
            paints["nwell"].append(self.nwell)
            paints["nsd"].append(self.ntap)
            paints["nsc"].append(Box(self.ntap.x0 + CONTACT_INSET, ntap_y - CONTACT // 2,
                                     self.ntap.x1 - CONTACT_INSET, ntap_y + CONTACT // 2))
            paints["m1"].append(Box(self.ntap.x0 + NTAP_METAL_INSET, ntap_y - RING_METAL // 2,
                                    self.ntap.x1 - NTAP_METAL_INSET, ntap_y + RING_METAL // 2))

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

        for band in self.bands:
            band.draw(canvas, self)

        canvas.comment("PORTS")
        for index, port in enumerate(self.cell.ports, start=1):
            x, y = self.port_point(port)
            canvas.port(port, "m2", x, y, index)
        canvas.save(gds_name)
        return canvas.tcl()

    def trunk_box(self, channel, net):
        trunk, y = channel.trunks[net], channel.track_y(net)
        return Box(trunk.x0 - END, y - HALF_WIRE, trunk.x1 + END, y + HALF_WIRE)

    def implants(self):
        """pSD boxes (nm) that the GDS needs over each PMOS row."""
        return [tier.implant for tier in self.tiers if tier.implant]

    def port_point(self, port):
        """A stub of the port's net, where possible one with nothing on Metal2 between it and the cell's edge.

        Those are the pins of the bottom row into the channel above it and of the top row into the
        channel below, so that a cell that places this one can lead its pins out on Metal2.
        """
        pins = [pin for channel in self.channels for pin in channel.pins if pin.net == port]
        if not pins:
            raise RimtasError(f"{self.name}: port {port} reaches no device")
        edge = [pin for pin in pins if (pin.name, pin.side) in
                ((self.tiers[0].name, "low"), (self.tiers[-1].name, "high"))]
        pin = (edge or pins)[0]
        return pin.x, pin.y
