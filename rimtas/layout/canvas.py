from dataclasses import dataclass

from .rules import GRID


def snap(value):
    return int(round(value / GRID)) * GRID


def um(value):
    return f"{value / 1000:.3f}um"


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def around(x, y, half_width, half_height):
        return Box(x - half_width, y - half_height, x + half_width, y + half_height)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)


class Canvas:
    """Magic commands for one cell, written in nm and emitted as Tcl."""

    def __init__(self, name):
        self.name = name
        self.lines = [f"cellname rename (UNNAMED) {name}", f"load {name}", "box 0 0 0 0"]

    def comment(self, text):
        self.lines.append(f"# {text}")

    def box(self, box):
        box = Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))
        if box.x0 > box.x1 or box.y0 > box.y1:
            raise ValueError(f"inverted box {box}")
        self.lines.append(f"box {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")

    def paint(self, layer, box):
        self.box(box)
        self.lines.append(f"paint {layer}")

    def gencell(self, generator, instance, x, y, parameters, turned=False):
        self.box(Box(x, y, x, y))
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        self.lines.append(f"magic::gencell sg13g2::{generator} {instance} {words}")
        self.lines.append(f"select cell {instance}")
        if turned:
            # Magic turns the selection clockwise about its lower-left corner, which stays at the box.
            self.lines.append("rotate 90")
        self.lines.append(f'puts "PLACED {instance} [box values]"')
        self.lines.append("select clear")

    def instance(self, cell, instance, x, y):
        """Place a drawn cell, read beforehand with read_gds, with its own origin at x, y."""
        x, y = snap(x), snap(y)
        self.box(Box(x, y, x, y))
        # Without reference points getcell puts Magic's own bounding box at the box, and that
        # box is not the GDS outline.
        self.lines.append(f"getcell {cell} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {instance}")
        self.lines.append(f'puts "PLACED {instance} [box values]"')
        self.lines.append("select clear")

    def read_gds(self, path):
        """Read a cell that Rimtas wrote before; readonly keeps the implants that the GDS was mended with.

        A device cell of the same name that gencell made before is kept, so read after the devices.
        """
        self.lines += ["gds readonly true", "gds noduplicates true", f"gds read {path}", f"load {self.name}"]

    def label(self, name, layer, x, y):
        """A net name on metal that is no port."""
        self.box(Box(x, y, x, y))
        self.lines.append(f"label {name} c {layer}")

    def port(self, name, layer, x, y, index):
        self.box(Box(x, y, x, y))
        self.lines.append(f"label {name} c {layer}")
        self.lines.append("select area label")
        self.lines.append(f"port make {index}")
        self.lines.append("select clear")

    def save(self, gds):
        self.lines += ["select top cell", f"save {self.name}", f"gds write {gds}"]

    def tcl(self):
        return "\n".join(self.lines) + "\n"
