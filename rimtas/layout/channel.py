from dataclasses import dataclass, field

from .rules import END, MIN_TRUNK, MN_B, TRACK


@dataclass
class Pin:
    net: str
    x: int
    y: int                       # the via at the device
    side: str                    # low or high: the side of the channel it comes from
    name: str = ""               # the tier it comes from
    layer: str = "m1"            # Magic layer of the pin, under the via of its stub


@dataclass
class Trunk:
    net: str
    track: int
    x0: int                      # via centres at the ends
    x1: int


@dataclass
class Channel:
    name: str
    pins: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    tracks: int = 0
    y0: int = 0                  # centre of track 0

    def nets(self):
        return {pin.net for pin in self.pins}

    def track_y(self, net):
        return self.y0 + self.trunks[net].track * TRACK

    def assign(self, spines):
        """Left-edge track assignment: every net with two or more points gets one trunk."""
        points = {}
        for pin in self.pins:
            points.setdefault(pin.net, []).append(pin.x)
        for net in points:
            if net in spines:
                points[net].append(spines[net])
        wanted = sorted((min(xs), max(max(xs), min(xs) + MIN_TRUNK), net) for net, xs in points.items() if len(xs) > 1)
        ends = []
        self.trunks = {}
        for x0, x1, net in wanted:
            for track, end in enumerate(ends):
                if end + 2 * END + MN_B <= x0:
                    ends[track] = x1
                    break
            else:
                track = len(ends)
                ends.append(x1)
            self.trunks[net] = Trunk(net, track, x0, x1)
        self.tracks = len(ends)
        return self
