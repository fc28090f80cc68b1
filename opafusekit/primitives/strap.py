"""Wide metal run from port A to port B, with its widths and via arrays sized for a current."""

import math
from fractions import Fraction
from numbers import Integral, Real

import laygo2.object.database

from ..tech.draw import bbox, pin, pin_box, place, rect, template, via
from ..tech.grids import DRAWING_GRID, PLACEMENT_PITCH, WIDTH
from ..tech.layers import METALS
from ..tech.templates import CUT_SPACE, CUTS, nanometres, via_geometry

PORTS = ["A", "B", "VSS"]

# the test cell's load, which joins the run on Metal1
LOAD = {"w": 0.5, "l": 0.5}
TIE_GAP = 500
TIE_SIZE = 1000

# SG13G2 process specification, 2.15 Maximum Current Densities (11 years at 105 C).
# A metal carries IMAX up to the width where JMAX takes over (0.36 um on Metal1, 0.3 um above).
IMAX_MA = {"Metal1": Fraction("0.36"), "Metal2": Fraction("0.6"), "Metal3": Fraction("0.6"),
           "Metal4": Fraction("0.6")}
JMAX_MA_PER_UM = {"Metal1": 1, "Metal2": 2, "Metal3": 2, "Metal4": 2}
CUT_MAX_MA = {"Cont": Fraction("0.3"), "Via1": Fraction("0.4"), "Via2": Fraction("0.4"), "Via3": Fraction("0.4")}


def milliamps(current_ma):
    """The current as an exact fraction of the decimal that was written."""
    if isinstance(current_ma, bool) or not isinstance(current_ma, Real) or not math.isfinite(current_ma):
        raise ValueError(f"current = {current_ma!r} mA; must be a finite number")
    if current_ma <= 0:
        raise ValueError(f"current = {current_ma} mA; a strap needs a current above 0 mA")
    return Fraction(str(current_ma))


def on_grid(nm):
    return -(-nm // DRAWING_GRID) * DRAWING_GRID


def width(layer, current_ma):
    """Least width in nm of a run on layer that carries current_ma."""
    if layer not in JMAX_MA_PER_UM:
        raise ValueError(f"unknown metal {layer!r}; known: {', '.join(JMAX_MA_PER_UM)}")
    current = milliamps(current_ma)
    if current <= IMAX_MA[layer]:
        return on_grid(WIDTH[layer])
    return on_grid(max(math.ceil(current * 1000 / JMAX_MA_PER_UM[layer]), WIDTH[layer]))


def cuts(layer, current_ma):
    """Least number of contacts or vias on layer that carry current_ma."""
    if layer not in CUT_MAX_MA:
        raise ValueError(f"unknown cut layer {layer!r}; known: {', '.join(CUT_MAX_MA)}")
    return math.ceil(milliamps(current_ma) / CUT_MAX_MA[layer])


def check_layers(layers):
    if not isinstance(layers, (list, tuple)) or not layers:
        raise ValueError(f"layers = {layers!r}; a strap needs a list of one or more metals")
    for layer in layers:
        if layer not in METALS:
            raise ValueError(f"unknown metal {layer!r} in the strap; known: {', '.join(METALS)}")
    steps = [METALS.index(upper) - METALS.index(lower) for lower, upper in zip(layers, layers[1:])]
    if any(abs(step) != 1 for step in steps) or len(set(steps)) > 1:
        raise ValueError(f"layers {', '.join(layers)}: each must be the next metal up, or each the next one down")


def check_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, Integral) or value % DRAWING_GRID:
        raise ValueError(f"{what} = {value!r} nm is not on the {DRAWING_GRID} nm drawing grid")


def pad_size(lower, upper, columns, rows):
    """Width and height of the metal pads of a via array."""
    points = [point for shape in via_geometry(lower, upper, columns, rows) if shape.layer[0] in (lower, upper)
              for point in shape.xy]
    xs, ys = [int(p[0]) for p in points], [int(p[1]) for p in points]
    return max(xs) - min(xs), max(ys) - min(ys)


def lower_half(span):
    """Part of a span below its centre line, so that both edges stay on the drawing grid."""
    return span // 2 // DRAWING_GRID * DRAWING_GRID


def plan(current_ma, layers, length):
    """Segments and via arrays of a strap along a run from 0 to length, centred across on 0."""
    check_layers(layers)
    check_nm(length, "strap length")
    if length <= 0:
        raise ValueError(f"strap length = {length} nm; must be above 0")
    widths = [width(layer, current_ma) for layer in layers]

    # Each junction's metals are made at least as wide as a single cut's pad, so that even
    # a small current gets an array inside the narrower metal.
    junctions = []
    for index, (first, second) in enumerate(zip(layers, layers[1:])):
        lower, upper = sorted((first, second), key=METALS.index)
        single = pad_size(lower, upper, 1, 1)[1]
        widths[index] = max(widths[index], on_grid(single))
        widths[index + 1] = max(widths[index + 1], on_grid(single))
        junctions.append((lower, upper))

    arrays = []
    for index, (lower, upper) in enumerate(junctions):
        cut, size = CUTS[(lower, upper)][:2]
        count = cuts(cut, current_ma)
        room = 2 * lower_half(min(widths[index], widths[index + 1]))
        most_rows = 1
        while most_rows < count and pad_size(lower, upper, 1, most_rows + 1)[1] <= room:
            most_rows += 1
        rows = math.ceil(count / math.ceil(count / most_rows))
        full, rest = divmod(count, rows)
        columns = full + (1 if rest else 0)
        arrays.append({
            "lower": lower, "upper": upper, "cut": cut, "count": count, "rows": rows, "full": full, "rest": rest,
            "columns": columns, "pitch": size + CUT_SPACE[cut], "pad": pad_size(lower, upper, columns, rows),
        })

    # Equal shares, each reaching over half of the array at each of its inner ends. Every
    # share is at least the length over the count rounded down to the grid, and the reach is
    # on the grid, so that the length needs only to hold the greatest reach in every share.
    shares = len(layers)
    boundaries = [index * length // shares // DRAWING_GRID * DRAWING_GRID for index in range(shares)] + [length]
    reach = [0] + [array["pad"][0] // 2 for array in arrays] + [0]
    needed = shares * max(reach[index] + reach[index + 1] for index in range(shares))
    if length < needed:
        raise ValueError(f"strap length = {length / 1000:g} um is too short for its via arrays; "
                         f"{shares} equal segments need at least {needed / 1000:g} um")

    segments = []
    for index, layer in enumerate(layers):
        start = boundaries[index] - reach[index]
        end = boundaries[index + 1] + reach[index + 1]
        below = lower_half(widths[index])
        segments.append({"layer": layer, "width": widths[index], "box": (start, -below, end, widths[index] - below)})
    for index, array in enumerate(arrays):
        array["centre"] = boundaries[index + 1]
        half_length, half_height = array["pad"][0] // 2, array["pad"][1] // 2
        array["box"] = (array["centre"] - half_length, -half_height, array["centre"] + half_length, half_height)
    return segments, arrays


def draw(design, current_ma, layers, length, x=0, y=0, vertical=False):
    """Strap of length nm from (x, y), in equal segments, one per layer, with a via array centred on each boundary.

    The run goes along x, or along y if vertical, and is centred across on the start point.
    Returns the boxes (x0, y0, x1, y1) of ports A and B, of each segment by its metal and of each array by its cut.
    """
    check_nm(x, "strap x")
    check_nm(y, "strap y")
    segments, arrays = plan(current_ma, layers, length)

    def turned(box):
        along0, across0, along1, across1 = box
        if vertical:
            return x + across0, y + along0, x + across1, y + along1
        return x + along0, y + across0, x + along1, y + across1

    def cut_array(lower, upper, along, columns, rows):
        if vertical:
            via(design, lower, upper, x, y + along, columns=rows, rows=columns)
        else:
            via(design, lower, upper, x + along, y, columns=columns, rows=rows)

    boxes = {}
    for segment in segments:
        boxes[segment["layer"]] = turned(segment["box"])
        rect(design, segment["layer"], *boxes[segment["layer"]])

    # full columns first, then one shorter column at the far end
    for found in arrays:
        first = found["centre"] - (found["columns"] - 1) * found["pitch"] // 2
        if found["full"]:
            centre = first + (found["full"] - 1) * found["pitch"] // 2
            cut_array(found["lower"], found["upper"], centre, found["full"], found["rows"])
        if found["rest"]:
            cut_array(found["lower"], found["upper"], first + found["full"] * found["pitch"], 1, found["rest"])
        boxes[found["cut"]] = turned(found["box"])

    boxes["A"] = boxes[segments[0]["layer"]]
    boxes["B"] = boxes[segments[-1]["layer"]]
    return boxes


def generate(name="prim_strap", current_ma=10, layers=("Metal1", "Metal2", "Metal3"), length=21.0):
    """A strap cell, length in um, with an rsil load between port A and the run's Metal1 start, and B on its end.

    The load's body is tied to VSS by a ptap beside it.
    """
    layers = list(layers)
    check_layers(layers)
    if layers[0] != "Metal1":
        raise ValueError(f"the test cell's load joins the run on Metal1; layers start on {layers[0]}")
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    boxes = draw(design, current_ma, layers, nanometres(length, "strap length"))

    # load below the start of the run, its upper head joined to the run
    top = int(template("rsil").bbox(LOAD)[1][1])
    load_y = (boxes["A"][1] - top) // PLACEMENT_PITCH * PLACEMENT_PITCH
    load = place(design, "rsil", "RL", boxes["A"][0], load_y, **LOAD)
    head = pin_box(load, "PLUS")
    rect(design, "Metal1", head[0], head[1], head[2], boxes["A"][1])

    # substrate tie for the load's body, below it
    outer = bbox(load)
    tie_y = (outer[1] - TIE_GAP - TIE_SIZE) // PLACEMENT_PITCH * PLACEMENT_PITCH
    tie = place(design, "ptap1", "TS", boxes["A"][0], tie_y, w=TIE_SIZE / 1000, l=TIE_SIZE / 1000)

    pin(design, "A", "Metal1", *pin_box(load, "MINUS"))
    pin(design, "B", layers[-1], *boxes["B"])
    pin(design, "VSS", "Metal1", *pin_box(tie, "TAP"))
    return design
