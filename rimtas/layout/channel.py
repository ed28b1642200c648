from dataclasses import dataclass, field

from .rules import END, MIN_TRUNK, MN_B, QUIET_OVERLAP, QUIET_TRACKS, TRACK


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

    def assign(self, spines, quiet=(), noisy=()):
        """Left-edge track assignment: every net with two or more points gets one trunk.

        A trunk of a quiet net keeps QUIET_TRACKS tracks from every trunk of a noisy net that
        runs beside it, so that the tracks between them screen it.
        """
        points = {}
        for pin in self.pins:
            points.setdefault(pin.net, []).append(pin.x)
        for net in points:
            if net in spines:
                points[net].append(spines[net])
        wanted = sorted((min(xs), max(max(xs), min(xs) + MIN_TRUNK), net) for net, xs in points.items() if len(xs) > 1)
        lanes = []
        self.trunks = {}
        for x0, x1, net in wanted:
            kind = "quiet" if net in quiet else "noisy" if net in noisy else None
            track = 0
            while not self.fits(lanes, track, x0, x1, kind, quiet, noisy):
                track += 1
            while len(lanes) <= track:
                lanes.append([])
            lanes[track].append(Trunk(net, track, x0, x1))
            self.trunks[net] = lanes[track][-1]
        self.tracks = len(lanes)
        return self

    @staticmethod
    def fits(lanes, track, x0, x1, kind, quiet, noisy):
        if track < len(lanes) and lanes[track] and lanes[track][-1].x1 + 2 * END + MN_B > x0:
            return False
        if kind is None:
            return True
        other = noisy if kind == "quiet" else quiet
        for near in range(max(0, track - QUIET_TRACKS + 1), min(len(lanes), track + QUIET_TRACKS)):
            for trunk in lanes[near]:
                if trunk.net in other and trunk.x0 - QUIET_OVERLAP < x1 and x0 < trunk.x1 + QUIET_OVERLAP:
                    return False
        return True
