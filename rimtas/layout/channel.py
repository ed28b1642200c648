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

        Quiet trunks take the tracks on the side where most of their pins come from, noisy ones
        the far side and every other net the tracks between, which then screen the quiet ones.
        A quiet trunk also keeps QUIET_TRACKS tracks from a noisy trunk that runs beside it.
        """
        points = {}
        for pin in self.pins:
            points.setdefault(pin.net, []).append(pin.x)
        for net in points:
            if net in spines:
                points[net].append(spines[net])
        lows = sum(pin.side == "low" for pin in self.pins if pin.net in quiet)
        highs = sum(pin.side == "high" for pin in self.pins if pin.net in quiet)
        rank = {"quiet": 0, None: 1, "noisy": 2} if lows >= highs else {"noisy": 0, None: 1, "quiet": 2}
        wanted = []
        for net, xs in points.items():
            if len(xs) > 1:
                kind = "quiet" if net in quiet else "noisy" if net in noisy else None
                wanted.append((rank[kind], min(xs), max(max(xs), min(xs) + MIN_TRUNK), net, kind))
        lanes = []
        self.trunks = {}
        for _, x0, x1, net, kind in sorted(wanted):
            track = 0
            while not fits(lanes, track, x0, x1, kind, quiet, noisy):
                track += 1
            while len(lanes) <= track:
                lanes.append([])
            lanes[track].append(Trunk(net, track, x0, x1))
            self.trunks[net] = lanes[track][-1]
        self.tracks = len(lanes)
        return self


def fits(lanes, track, x0, x1, kind, quiet, noisy):
    """Whether a trunk from x0 to x1 has room on a track and keeps its distance from trunks of the other kind."""
    if track < len(lanes) and any(trunk.x0 < x1 + 2 * END + MN_B and x0 < trunk.x1 + 2 * END + MN_B
                                  for trunk in lanes[track]):
        return False
    if kind is None:
        return True
    other = noisy if kind == "quiet" else quiet
    for near in range(max(0, track - QUIET_TRACKS + 1), min(len(lanes), track + QUIET_TRACKS)):
        for trunk in lanes[near]:
            if trunk.net in other and trunk.x0 - QUIET_OVERLAP < x1 and x0 < trunk.x1 + QUIET_OVERLAP:
                return False
    return True
