from dataclasses import dataclass, field

from .canvas import Box
from .probe import Variant
from .rules import COLUMN, DEVICE_GAP, END, GATE_PATCH, PATCH, SD_PATCH


@dataclass
class Placed:
    name: str
    variant: Variant = None  # a kit device made by gencell
    x: int = 0               # where gencell puts the device, or the lower-left corner of a drawn cell
    y: int = 0
    footprint: Box = None
    cell: str = ""           # a drawn cell of the project, placed by getcell
    source: str = ""         # the GDS that holds that cell


@dataclass
class Tier:
    """One row of devices, drawn from y = 0 and later moved up as a whole."""
    name: str
    items: list = field(default_factory=list)    # Placed
    down: list = field(default_factory=list)     # (net, x, via y) into the channel below
    up: list = field(default_factory=list)       # (net, x, via y) into the channel above
    wires: list = field(default_factory=list)    # (Magic layer, Box) drawn with the tier
    body: Box = None
    implant: Box = None                          # pSD that fills the gaps of a PMOS row
    well: Box = None
    metal: str = "m1"                            # layer of the pins, where the channel stubs land

    @property
    def width(self):
        return self.body.width

    def moved(self, dy):
        for item in self.items:
            item.y += dy
            item.footprint = item.footprint.moved(0, dy)
        self.down = [(net, x, via + dy) for net, x, via in self.down]
        self.up = [(net, x, via + dy) for net, x, via in self.up]
        self.wires = [(layer, box.moved(0, dy)) for layer, box in self.wires]
        self.body = self.body.moved(0, dy)
        if self.implant:
            self.implant = self.implant.moved(0, dy)
        if self.well:
            self.well = self.well.moved(0, dy)


# TRANSISTOR PINS

def mos_pins(shape, side):
    """Pins of one transistor: (terminal, column x, via y, Metal1 patch), relative to its placement point."""
    if shape.variant.turned:
        return turned_pins(shape, side)
    pins = []
    columns = []
    for terminal, label in (("d", "D"), ("s", "S")):
        stripe = shape.pins[label]
        x = stripe.center[0]
        half = max(PATCH // 2, stripe.width // 2)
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
        via, patch = pad.y0 + PATCH // 2, Box(min(pad.x0, x - END), pad.y0, max(pad.x1, x + END), pad.y0 + PATCH)
    else:
        via, patch = pad.y1 - PATCH // 2, Box(min(pad.x0, x - END), pad.y1 - PATCH, max(pad.x1, x + END), pad.y1)
    pins.append(("g", x, via, patch))
    return pins


def turned_pins(shape, side):
    """Pins of a turned transistor, whose drain and source stripes run across and whose gate pad stands at one end.

    The source takes the column next to the gate and the drain the one beyond it. None when the stripes
    are too short for two columns.
    """
    pad, drain, source = shape.pins["G"], shape.pins["D"], shape.pins["S"]
    low = max(drain.x0, source.x0) + END
    high = min(drain.x1, source.x1) - END
    # The gate patch grows outwards only, so that it keeps the generator's own space to the stripes.
    if pad.x0 >= high:
        gate, patch_x = pad.x0 + PATCH // 2, (pad.x0, pad.x0 + PATCH)
        near = min(high, gate - COLUMN)
        far = near - COLUMN
        fits = far >= low
    else:
        gate, patch_x = pad.x1 - PATCH // 2, (pad.x1 - PATCH, pad.x1)
        near = max(low, gate + COLUMN)
        far = near + COLUMN
        fits = far <= high
    if not fits:
        return None
    # The patch runs along the pad from its outer end, far enough for M1_D.
    if side == "top":
        via = pad.y1 - END
        patch_y = (via + END - GATE_PATCH, via + END)
    else:
        via = pad.y0 + END
        patch_y = (via - END, via - END + GATE_PATCH)
    return [("s", near, source.center[1], Box(near - END, source.y0, near + END, source.y1)),
            ("d", far, drain.center[1], Box(far - END, drain.y0, far + END, drain.y1)),
            ("g", gate, via, Box(patch_x[0], patch_y[0], patch_x[1], patch_y[1]))]


def solid(shape, pins):
    """Activ, gate poly and Metal1 of one transistor, which set its distance to the next one in the row."""
    found = shape.activ.union(shape.poly).union(shape.pins["G"]).union(shape.pins["D"]).union(shape.pins["S"])
    for *_, patch in pins:
        found = found.union(patch)
    return found


def choose_variant(device, shapes, side, flat=False):
    """The plain or the turned drawing of a transistor with room for its pins, whichever is narrower, or lower when flat."""
    plain = Variant(device.kind, device.w, device.l, side)
    turned = Variant(device.kind, device.w, device.l, side, turned=True)
    if turned not in shapes:
        return plain
    pins = mos_pins(shapes[turned], side)
    if pins is None:
        return plain
    if flat:
        return turned if shapes[turned].body.height < shapes[plain].body.height else plain
    if solid(shapes[turned], pins).width < solid(shapes[plain], mos_pins(shapes[plain], side)).width:
        return turned
    return plain


def facing(kind):
    """The side of a row that its pins face: the channel above an NMOS row and the one below a PMOS row."""
    return "top" if kind == "nmos" else "bottom"


# ROWS

def mos_row(name, devices, shapes, flat=False):
    """Transistors of one kind left to right, with their pins towards the channel they face."""
    side = facing(devices[0].kind)
    tier = Tier(name)
    previous = None
    for device in devices:
        variant = choose_variant(device, shapes, side, flat)
        shape = shapes[variant]
        relative = mos_pins(shape, side)
        outline = solid(shape, relative)
        columns = [column for _, column, _, _ in relative]
        if previous is None:
            dx = -min(outline.x0, *(column - COLUMN // 2 for column in columns))
        else:
            last_outline, last_columns = previous
            dx = max([last_outline.x1 + DEVICE_GAP - outline.x0] +
                     [last + COLUMN - column for last in last_columns for column in columns])
        dy = -shape.body.y0 if side == "top" else -shape.body.y1
        item = Placed(device.name, variant, dx, dy, footprint=shape.body.union(outline).moved(dx, dy))
        pins = [(device.nets[terminal], column + dx, via + dy) for terminal, column, via, _ in relative]
        if side == "top":
            tier.up += pins
        else:
            tier.down += pins
        tier.wires += [("m1", patch.moved(dx, dy)) for *_, patch in relative]
        tier.items.append(item)
        previous = (outline.moved(dx, dy), [column + dx for column in columns])
    tier.body = tier.items[0].footprint
    for item in tier.items[1:]:
        tier.body = tier.body.union(item.footprint)
    if devices[0].kind == "pmos":
        tier.implant = tier.body
        tier.well = tier.body
        for item in tier.items:
            tier.well = tier.well.union(shapes[item.variant].nwell.moved(item.x, item.y))
    return tier


def row_width(devices, shapes, flat=False):
    """Width of a row, with its n-well for PMOS."""
    tier = mos_row("trial", devices, shapes, flat)
    return tier.well.width if tier.well else tier.body.width


def split_rows(devices, width, limit, keep=()):
    """Rows no wider than limit as width(row) finds them, each device in the first row with room for it.

    The devices in keep are placed as one block, in their own order.
    """
    rows = []
    for block in blocks(devices, keep):
        for row in rows:
            if width(row + block) <= limit:
                row += block
                break
        else:
            rows.append(list(block))
    return rows


def blocks(devices, keep=()):
    """Devices in runs that stay together: each run of keep is one block, every other device its own."""
    found = []
    for device in devices:
        if found and device.name in keep and found[-1][-1].name in keep:
            found[-1].append(device)
        else:
            found.append([device])
    return found


class Band:
    """A band of the floorplan that adds nothing to the checks, the drawing or the owned nets."""

    def check(self, floorplan):
        pass

    def draw(self, canvas, floorplan):
        pass

    def owned(self):
        return set()
