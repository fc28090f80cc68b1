"""The trip of a read: the link resistance at which the latched output turns from 1 (intact) to 0."""

import math


class SearchError(Exception):
    pass


class Reads(dict):
    """Reads by resistance, each made once, with at most steps new reads and only the allowed answers."""

    def __init__(self, read, known, steps, allowed, spent):
        super().__init__(known or {})
        if bad := {resistance: value for resistance, value in self.items() if value not in allowed}:
            raise SearchError(f"known reads that are not one of {allowed}: {bad}")
        self.read, self.steps, self.allowed, self.spent = read, steps, allowed, spent
        self.count = 0

    def at(self, resistance):
        if resistance not in self:
            if self.count >= self.steps:
                raise SearchError(self.spent())
            self.count += 1
            value = self.read(resistance)
            if value not in self.allowed:
                raise SearchError(f"a read at {resistance:g} Ohm gave {value!r}, not one of {self.allowed}")
            self[resistance] = value
        return self[resistance]


def trip(read, low, high, resolution=0.01, steps=40, known=None, smallest=None, largest=None):
    """Bisect in log(R) from the window edges low and high, searching outward first when the trip lies outside.

    read(R) is 1 below the trip and 0 above it. known holds reads already made ({R: bit}).
    Returns (trip, reads) with the trip as the geometric mean of a bracket no wider than 1 + resolution,
    or infinity when the read is still 1 at largest, which stands for an open link.
    """
    if not 0 < low < high or resolution <= 0:
        raise SearchError(f"a window from {low} to {high} at a resolution of {resolution} can't be searched")
    reads = Reads(read, known, steps, (0, 1), lambda: f"no trip within {steps} reads; the last bracket was {bracket}")
    bit = reads.at

    bracket = (low, high)
    # outward, never clamped to the window
    while bit(high) == 1:
        if largest is not None and high >= largest:
            return math.inf, dict(reads)
        low, high = high, high * 2 if largest is None else min(high * 2, largest)
        bracket = (low, high)
    while bit(low) == 0:
        if smallest is not None and low <= smallest:
            raise SearchError(f"the read is 0 down to {low:g} Ohm, and no smaller link can be set")
        low, high = max(low / 2, smallest or 0), low
        bracket = (low, high)

    while high / low > 1 + resolution:
        middle = math.sqrt(low * high)
        if bit(middle):
            low = middle
        else:
            high = middle
        bracket = (low, high)
    return math.sqrt(low * high), dict(reads)


def band(read, low, high, resolution=0.001, steps=30, known=None):
    """Both edges of the band in which a read can go either way, searched from a bracket that should hold the trip.

    read(R) is 1, 0 or None (undecided). One bisection finds the edge of the decided 1s and another the edge of
    the decided 0s, sharing every read. The bracket's ends are read only when a bisection ends against one, and
    a bisection that finds its end on the wrong side moves on by the bracket's ratio. Returns (lower, upper,
    reads) with each edge the geometric mean of a bracket no wider than 1 + resolution.
    """
    if not 0 < low < high or resolution <= 0:
        raise SearchError(f"a bracket from {low} to {high} at a resolution of {resolution} can't be searched")
    reads = Reads(read, known, steps, (0, 1, None),
                  lambda: f"no band within {steps} reads, from a bracket of {low:g} to {high:g} Ohm")
    value = reads.at
    ratio = high / low

    def edge(below):
        """The edge between reads for which below() holds and, above it, reads for which it does not."""
        bottom, top = low, high
        while True:
            while top / bottom > 1 + resolution:
                middle = math.sqrt(bottom * top)
                if below(value(middle)):
                    bottom = middle
                else:
                    top = middle
            if not below(value(bottom)):
                bottom, top = bottom / ratio, bottom
            elif below(value(top)):
                bottom, top = top, top * ratio
            else:
                return math.sqrt(bottom * top)

    ones = edge(lambda found: found == 1)
    zeros = edge(lambda found: found != 0)
    return min(ones, zeros), max(ones, zeros), dict(reads)


def misreads(reads, lower, upper, margin=0.001):
    """The reads, as {R: value}, that are undecided or on the wrong side more than margin from the trip, which is
    the geometric mean of the band's edges."""
    if not 0 < lower <= upper or margin < 0:
        raise SearchError(f"a band from {lower} to {upper} with a margin of {margin} can't be judged")
    middle = math.sqrt(lower * upper)
    found = {}
    for resistance, value in reads.items():
        if abs(math.log(resistance / middle)) <= math.log1p(margin):
            continue
        expected = int(resistance < middle)
        if value != expected:
            found[resistance] = value
    return found
