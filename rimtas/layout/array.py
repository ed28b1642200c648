from dataclasses import dataclass

from .. import RimtasError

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
