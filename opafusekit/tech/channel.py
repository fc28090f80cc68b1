"""A routing channel of horizontal Metal4 tracks between two tiers of parts, reached by Metal3 drops."""

from dataclasses import dataclass

from . import draw
from .grids import DRAWING_GRID, SPACE, TRACK_PITCH
from .templates import CUTS

# A via pad is 290 nm square, so drops and tracks one TRACK_PITCH apart keep the 210 nm
# space of M2.b, M3.b and M4.b between pads.
PAD = CUTS[("Metal1", "Metal2")][1] + 2 * CUTS[("Metal1", "Metal2")][2]
HALF = PAD // 2
DROP_WIDTH = 200

# M2.d asks 0.144 um2 of a lone Metal2 pad, so the pad under a Metal1 terminal is stretched
# away from the part it sits on.
PAD_STRETCH = 500

# M4.d, 0.144 um2, for a track that serves one column
SHORTEST_TRACK = 500

# M4.e: 0.24 um beside a line wider than 0.39 um
WIDE = 390
WIDE_SPACE = 240

# space between the outermost track and a tier
MARGIN = 600


@dataclass
class Terminal:
    """Where a net meets the channel from a part.

    box is the terminal's metal (x0, y0, x1, y1). A Metal1 or Metal2 terminal gets a via
    stack at some x inside it, and a Metal3 terminal is a line that already arrives at x
    at the box's far edge from the channel. stretch is +1 or -1, the side on which a lone
    Metal2 pad grows.
    """

    net: str                # None keeps the column clear for a wire that does not use the channel
    layer: str
    box: tuple
    side: str
    stretch: int = 1
    x: int = None

    def span(self):
        """Least and greatest x of the via stack's centre."""
        if self.layer == "Metal3":
            return self.box[0], self.box[0]
        low = self.box[0] + HALF
        high = self.box[2] - HALF
        low += -low % DRAWING_GRID
        high -= high % DRAWING_GRID
        return low, high

    def y(self):
        middle = (self.box[1] + self.box[3]) // 2
        return middle - middle % DRAWING_GRID


class RoutingError(Exception):
    pass


def columns(terminals, pitch=TRACK_PITCH):
    """Give every terminal its own x, at least pitch from every other, the one whose span ends first going first."""
    for terminal in terminals:
        if terminal.side not in ("above", "below"):
            raise RoutingError(f"{terminal.net}: side {terminal.side!r} is neither above nor below the channel")
        if terminal.layer not in ("Metal1", "Metal2", "Metal3"):
            raise RoutingError(f"{terminal.net}: a terminal on {terminal.layer} cannot reach the channel")
        low, high = terminal.span()
        if high < low:
            raise RoutingError(f"{terminal.net}: the terminal at {terminal.box} is narrower than a via pad")
    # Fixed columns first, then a sweep from the left in which, at each free column, the
    # waiting terminal whose span ends first takes it.
    fixed = sorted((t for t in terminals if t.span()[0] == t.span()[1]), key=lambda t: t.span()[0])
    for first, second in zip(fixed, fixed[1:]):
        if second.span()[0] - first.span()[0] < pitch:
            raise RoutingError(f"the fixed columns of {first.net} and {second.net} are closer than {pitch} nm")
    for terminal in fixed:
        terminal.x = terminal.span()[0]
    blocked = [terminal.x for terminal in fixed]

    def free(x):
        for column in blocked:
            if column - pitch < x < column + pitch:
                x = column + pitch
        return x + -x % DRAWING_GRID

    waiting = sorted((t for t in terminals if not any(t is f for f in fixed)), key=lambda t: (t.span()[0], t.span()[1]))
    ready = []
    x = None
    while waiting or ready:
        if not ready:
            low = waiting[0].span()[0]
            x = low if x is None else max(x, low)
        x = free(x)
        while waiting and waiting[0].span()[0] <= x:
            ready.append(waiting.pop(0))
        ready.sort(key=lambda t: t.span()[1])
        terminal = ready.pop(0)
        low, high = terminal.span()
        if x > high:
            raise RoutingError(f"{terminal.net}: no free column in {low} to {high} nm; the sweep is at {x}")
        terminal.x = x
        x += pitch
    taken = sorted(terminal.x for terminal in terminals)
    if any(b - a < pitch for a, b in zip(taken, taken[1:])):
        raise RoutingError("two columns closer than the pitch")


def tracks(terminals, pitch=TRACK_PITCH):
    """Track index of each net: nets whose columns do not overlap share a track, leftmost first."""
    spans = {}
    for terminal in terminals:
        if terminal.net is None:
            continue
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net, (low, high) in spans.items():
        spans[net] = (low, max(high, low + SHORTEST_TRACK - PAD))
    ends = []
    found = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if low - end >= pitch:
                ends[index] = high
                found[net] = index
                break
        else:
            found[net] = len(ends)
            ends.append(high)
    return found, spans


def track_width(net, widths):
    """A track at least a via pad wide, rounded up so that its edges stay on the drawing grid about its centre."""
    width = max(widths.get(net, PAD), PAD)
    return -(-width // (2 * DRAWING_GRID)) * 2 * DRAWING_GRID if width > PAD else width


def levels(index, widths, bottom):
    """y of each track's centre, and the channel's top, with wider tracks kept further apart (M4.b, M4.e)."""
    count = max(index.values()) + 1 if index else 0
    width = [PAD] * count
    for net, track in index.items():
        width[track] = max(width[track], track_width(net, widths))
    centres, edge = [], bottom + MARGIN
    for track in range(count):
        if track:
            wide = max(width[track - 1], width[track]) > WIDE
            edge += WIDE_SPACE if wide else SPACE["Metal4"]
        centre = edge + width[track] // 2
        centre += -centre % DRAWING_GRID
        centres.append(centre)
        edge = centre + width[track] - width[track] // 2
    return centres, edge + MARGIN


def height(terminals, widths=None, pitch=TRACK_PITCH):
    """The height the channel will take for these terminals."""
    columns(terminals, pitch)
    index, _ = tracks(terminals, pitch)
    return levels(index, widths or {}, 0)[1]


def route(design, terminals, bottom, pitch=TRACK_PITCH, widths=None):
    """Draw the channel with its lowest track MARGIN above bottom; returns {net: track box} and the channel's top.

    widths gives a net a track wider than a via pad, for a supply.
    """
    widths = widths or {}
    columns(terminals, pitch)
    index, spans = tracks(terminals, pitch)
    centres, top = levels(index, widths, bottom)
    boxes = {}
    for net, track in index.items():
        y = centres[track]
        low, high = spans[net]
        width = track_width(net, widths)
        boxes[net] = (low - HALF, y - width // 2, high + HALF, y - width // 2 + width)
        draw.rect(design, "Metal4", *boxes[net])

    for terminal in terminals:
        if terminal.net is None:
            continue
        track_y = (boxes[terminal.net][1] + boxes[terminal.net][3]) // 2
        if terminal.side == "above":
            y = terminal.box[1] if terminal.layer == "Metal3" else terminal.y()
            if y < top:
                raise RoutingError(f"{terminal.net}: a terminal above the channel sits at {y}, below its top {top}")
        else:
            y = terminal.box[3] if terminal.layer == "Metal3" else terminal.y()
            if y > bottom:
                raise RoutingError(f"{terminal.net}: a terminal below the channel sits at {y}, above its bottom")
        x = terminal.x
        if terminal.layer == "Metal1":
            draw.via(design, "Metal1", "Metal2", x, y)
            reach = y + terminal.stretch * (PAD_STRETCH - HALF)
            draw.rect(design, "Metal2", x - HALF, min(y - HALF, reach), x + HALF, max(y + HALF, reach))
        if terminal.layer in ("Metal1", "Metal2"):
            draw.via(design, "Metal2", "Metal3", x, y)
        draw.rect(design, "Metal3", x - DROP_WIDTH // 2, min(y, track_y), x + DROP_WIDTH // 2, max(y, track_y))
        draw.via(design, "Metal3", "Metal4", x, track_y)
    return boxes, top


__all__ = ["Terminal", "RoutingError", "columns", "tracks", "levels", "height", "route", "PAD", "MARGIN", "SPACE"]
