from dataclasses import dataclass

from .. import RimtasError
from .canvas import Box
from .netlist import SEGMENT
from .probe import Variant
from .rows import Placed, Tier
from .rules import COLUMN, END, GAT_B, M1_B

DUMMY = "dummy"


@dataclass(frozen=True)
class Segment:
    resistor: str        # R1, R2, ... or dummy
    index: int           # position in its string, or the dummy's own count


@dataclass(frozen=True)
class Strap:
    resistor: str
    index: int           # joins segment index to segment index + 1
    left: int            # slots of the two segments, left < right
    right: int
    side: str            # top or bottom of the array


def interleave(counts, dummies):
    """Slots of the resistor array from left to right.

    Each string is spread evenly over the array: segment k of a string of n sits at
    the fraction (k + 0.5) / n, and strings at the same fraction keep their order.
    """
    for name, count in counts.items():
        if count < 1:
            raise RimtasError(f"resistor {name} has {count} segments")
    if dummies < 0:
        raise RimtasError(f"the array cannot have {dummies} dummies")
    order = sorted(((index + 0.5) / count, rank, name, index)
                   for rank, (name, count) in enumerate(counts.items()) for index in range(count))
    middle = [Segment(name, index) for _, _, name, index in order]
    left = [Segment(DUMMY, index) for index in range(dummies)]
    right = [Segment(DUMMY, dummies + index) for index in range(dummies)]
    return left + middle + right


def segment_sides(index):
    """The (first, second) terminal sides of segment index in a string that starts at the top."""
    return ("top", "bottom") if index % 2 == 0 else ("bottom", "top")


def straps(counts, dummies):
    """Every metal strap that joins two segments in series, in string order."""
    slots = {segment: slot for slot, segment in enumerate(interleave(counts, dummies))}
    found = []
    for name, count in counts.items():
        for index in range(count - 1):
            here, there = slots[Segment(name, index)], slots[Segment(name, index + 1)]
            found.append(Strap(name, index, min(here, there), max(here, there), segment_sides(index)[1]))
    return found


def resistor_strings(cell):
    """Segments of each resistor in string order, checked to form one series chain."""
    strings = {}
    for device in cell.devices:
        if device.kind == "rhigh":
            name, index = SEGMENT.match(device.name).groups()
            strings.setdefault(name, {})[int(index)] = device
    chains = {}
    for name, segments in strings.items():
        if sorted(segments) != list(range(len(segments))):
            raise RimtasError(f"{cell.name}: the segments of {name} are not numbered 0 to {len(segments) - 1}")
        chain = [segments[index] for index in range(len(segments))]
        for here, there in zip(chain, chain[1:]):
            if here.nets["b"] != there.nets["a"]:
                raise RimtasError(f"{cell.name}: {here.name} and {there.name} are not in series")
        chains[name] = chain
    if not chains:
        raise RimtasError(f"{cell.name}: the netlist holds no rhigh segments")
    sizes = {(device.w, device.l) for chain in chains.values() for device in chain}
    if len(sizes) > 1:
        raise RimtasError(f"{cell.name}: the array needs equal segments, not {sorted(sizes)}")
    return chains


class ResistorArray:
    """A band of the floorplan: every rhigh string of a cell, interleaved in one row of strips."""

    def __init__(self, cell, dummies, ground="VSS"):
        self.cell = cell
        self.ground = ground
        self.chains = resistor_strings(cell)
        self.counts = {name: len(chain) for name, chain in self.chains.items()}
        self.slots = interleave(self.counts, dummies)
        self.straps = straps(self.counts, dummies)
        segment = next(iter(self.chains.values()))[0]
        self.variant = Variant("rhigh", segment.w, segment.l)

    def variants(self):
        return {self.variant}

    def head_nets(self, segment):
        """(top net, bottom net) of the strip in one slot."""
        if segment.resistor == DUMMY:
            return self.ground, self.ground
        device = self.chains[segment.resistor][segment.index]
        first, _ = segment_sides(segment.index)
        if first == "top":
            return device.nets["a"], device.nets["b"]
        return device.nets["b"], device.nets["a"]

    def tier(self, shapes):
        resistor = shapes[self.variant]
        tier = Tier("array")
        head = resistor.pins["R2"]
        body = resistor.body
        # Neighbouring strips share their SalBlock, implants and EXTBlock, so poly and the end
        # contacts' Metal1 set the pitch rather than the generator's own array spacing.
        pitch = max(self.variant.w + GAT_B, max(head.width, 2 * END) + M1_B, COLUMN)
        bottom, top = head.center[1], resistor.pins["R1"].center[1]
        for slot, segment in enumerate(self.slots):
            x = slot * pitch + head.center[0] - body.x0
            name = f"RD_{segment.index}" if segment.resistor == DUMMY else f"{segment.resistor}_{segment.index}"
            placed = Placed(name, self.variant, x - head.center[0], -bottom)
            placed.footprint = body.moved(placed.x, placed.y)
            tier.items.append(placed)
            up, down = self.head_nets(segment)
            tier.up.append((up, x, top - bottom))
            tier.down.append((down, x, 0))
            tier.wires += [("m1", Box.around(x, 0, END, END)), ("m1", Box.around(x, top - bottom, END, END))]
        tier.body = tier.items[0].footprint.union(tier.items[-1].footprint)
        return tier

    def least_width(self, shapes):
        return self.tier(shapes).width

    def tiers(self, shapes, limit):
        return [self.tier(shapes)]

    # STRAPS
    def strap_net(self, strap):
        return self.chains[strap.resistor][strap.index].nets["b"]

    def owned(self):
        return {self.strap_net(strap) for strap in self.straps}

    def check(self, floorplan):
        array = next(index for index, tier in enumerate(floorplan.tiers) if tier.name == "array")
        if array == 0 or array == len(floorplan.tiers) - 1:
            raise RimtasError(f"{self.cell.name}: the resistor array needs a row above and below it for its straps")
        owned = self.owned()
        for channel in floorplan.channels:
            stray = [pin for pin in channel.pins if pin.net in owned and pin.name != "array"]
            if stray:
                raise RimtasError(f"{self.cell.name}: the series node {stray[0].net} is also wired to a transistor")

    def strap_channel(self, floorplan, strap):
        array = next(index for index, tier in enumerate(floorplan.tiers) if tier.name == "array")
        return floorplan.channels[array - 1] if strap.side == "bottom" else floorplan.channels[array]

    def draw(self, canvas, floorplan):
        canvas.comment("STRAPS")
        for strap in self.straps:
            channel = self.strap_channel(floorplan, strap)
            canvas.paint("m3", floorplan.trunk_box(channel, self.strap_net(strap)))
