"""Closed ptap or ntap guard ring with contacts and Metal1, and its test cell."""

import numbers

import laygo2.object.database
from laygo2.object.physical import Instance

from ..tech import draw as drawing
from ..tech.grids import DRAWING_GRID as GRID
from ..tech.grids import SPACE, TRACK_PITCH, WIDTH
from ..tech.templates import CUT_SPACE, CUTS, check_mos, nanometres
from . import array

PORTS = ["D", "G", "S", "VSS", "VDD"]
TAPS = ("ptap", "ntap")
DEVICES = {False: "sg13_lv_nmos", True: "sg13_hv_nmos"}

# ring cross-section, one row of contacts
_, CONT_SIZE, CONT_IN_ACTIV, _ = CUTS[("Activ", "Metal1")]   # Cnt.a, Cnt.c
CONT_PITCH = CONT_SIZE + CUT_SPACE["Cont"]                      # Cnt.a + Cnt.b
TAP_WIDTH = CONT_SIZE + 2 * CONT_IN_ACTIV                       # Activ and Metal1 ring width
PSD_ENCLOSURE = 30                                              # pSD.c1
NWELL_ENCLOSURE = 240                                           # NW.e
THICK_NWELL_ENCLOSURE = 620                                     # NW.e1
TGO_OVER_ACTIV = 270                                            # TGO.a

# rules between the ring and what it encloses
ACTIV_SPACE = 210              # Act.b
PSD_TO_NACTIV = 180            # pSD.d
NWELL_TO_PTAP = 240            # NW.f
TGO_TO_ACTIV = 270             # TGO.b
NBL_TO_PACTIV = 500            # NBL.f
NWELL_TO_NACTIV = 310          # NW.d
NWELL_TO_HV_NACTIV = 620       # NW.d1
NWELL_TO_HV_PTAP = 620         # NW.f1
NWELL_TO_NWELL = 1800          # NW.b1
NBL_TO_NWELL = 2200            # NBL.d

# The box may hold any kit device with its wells on another net, an ntap1 PCell included,
# whose drawn buried layer reaches the box edge. Each least gap is the worst of those rules.
LEAST_SPACING = {
    "ptap": max(ACTIV_SPACE, PSD_ENCLOSURE + PSD_TO_NACTIV, NWELL_TO_PTAP, TGO_TO_ACTIV, NBL_TO_PACTIV),
    "ntap": NWELL_ENCLOSURE + max(NWELL_TO_NACTIV, NWELL_TO_HV_NACTIV, NWELL_TO_HV_PTAP, NWELL_TO_NWELL,
                                  NBL_TO_NWELL),
}

# A thick ring lays one ThickGateOx rectangle over itself and the whole box, so every active inside
# turns thick and merges with the ring into one region. NW.d1 and NW.f1 then replace NW.d and NW.f,
# TGO.b has no thin active left to act on, and the ntap ring's well grows to NW.e1.
THICK_LEAST_SPACING = {
    "ptap": max(ACTIV_SPACE, PSD_ENCLOSURE + PSD_TO_NACTIV, NWELL_TO_HV_PTAP, NBL_TO_PACTIV),
    "ntap": THICK_NWELL_ENCLOSURE + max(NWELL_TO_HV_NACTIV, NWELL_TO_HV_PTAP, NWELL_TO_NWELL, NBL_TO_NWELL),
}

# The ntap ring's well is 0.78 um wide, or 1.54 um when thick. The deck derives a buried layer only
# from NWell wider than 3 um (it shrinks NWell by 1.5 um a side first), so the ring gets none and
# NBL.a cannot apply.


def check_tap(tap):
    if tap not in TAPS:
        raise ValueError(f"unknown tap {tap!r}; a guard ring is one of {', '.join(TAPS)}")


def check_thick(thick):
    if not isinstance(thick, bool):
        raise ValueError(f"thick = {thick!r} must be True or False")


def check_spacing(tap, spacing, thick=False):
    ring = f"thick {tap}" if thick else tap
    least = (THICK_LEAST_SPACING if thick else LEAST_SPACING)[tap]
    if isinstance(spacing, bool) or not isinstance(spacing, numbers.Real):
        raise ValueError(f"{ring} ring spacing {spacing!r} is not a number of um")
    if spacing < 0:
        raise ValueError(f"{ring} ring spacing = {spacing} um is negative")
    gap = nanometres(spacing, f"{ring} ring spacing")
    if gap % GRID:
        raise ValueError(f"{ring} ring spacing = {spacing} um is off the {GRID} nm grid")
    if gap < least:
        raise ValueError(f"{ring} ring spacing = {spacing} um is below the {least / 1000:g} um that the deck needs")
    return gap


def check_region(around):
    """(x0, y0, x1, y1) in nm of a box, or of a placed instance with its wells."""
    if isinstance(around, Instance):
        around = drawing.bbox(around)
    if isinstance(around, (str, bytes)) or not hasattr(around, "__len__") or len(around) != 4:
        raise ValueError(f"region {around!r} is neither a placed instance nor a box (x0, y0, x1, y1) in nm")
    for value in around:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"region {tuple(around)}: {value!r} is not a coordinate in nm")
        if value % GRID:
            raise ValueError(f"region {tuple(around)}: {value} nm is off the {GRID} nm grid")
    x0, y0, x1, y1 = (int(value) for value in around)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"region ({x0}, {y0}, {x1}, {y1}) is empty or inverted, so the ring would not close")
    return x0, y0, x1, y1


def check_net(net):
    if not isinstance(net, str) or not net or any(c.isspace() for c in net):
        raise ValueError(f"ring net {net!r} must be a name without spaces")


def grow(box, by):
    return box[0] - by, box[1] - by, box[2] + by, box[3] + by


def band(design, layer, inner, outer):
    """Four rectangles between two boxes; the left and right ones run the full height."""
    drawing.rect(design, layer, outer[0], outer[1], outer[2], inner[1])
    drawing.rect(design, layer, outer[0], inner[3], outer[2], outer[3])
    drawing.rect(design, layer, outer[0], outer[1], inner[0], outer[3])
    drawing.rect(design, layer, inner[2], outer[1], outer[2], outer[3])


def contact_row(start, end):
    """Contact centres between two corner contacts, at least a pitch apart and centred."""
    span = end - start
    count = span // CONT_PITCH - 1
    first = start + (span - (count - 1) * CONT_PITCH) // 2
    first -= (first - start) % GRID
    return [first + index * CONT_PITCH for index in range(count)]


def pin_element(design, net):
    """A free element name for the ring's pin; a second ring on the same net gets NET_1."""
    name, index = net, 0
    while name in design.elements:
        index += 1
        name = f"{net}_{index}"
    return name


def draw(design, tap, around, spacing, net, thick=False):
    """Draw a closed tap ring at spacing um around a box or a placed instance; returns its outer box in nm.

    A thick ring, for sg13_hv devices, lies under ThickGateOx that also covers the whole box.
    """
    check_tap(tap)
    check_thick(thick)
    gap = check_spacing(tap, spacing, thick)
    box = check_region(around)
    check_net(net)

    # tap diffusion and Metal1
    inner = grow(box, gap)
    outer = grow(inner, TAP_WIDTH)
    band(design, "Activ", inner, outer)
    band(design, "Metal1", inner, outer)

    # contacts in the corners and along every side
    half = TAP_WIDTH // 2
    left, bottom, right, top = inner[0] - half, inner[1] - half, inner[2] + half, inner[3] + half
    centres = [(left, bottom), (right, bottom), (left, top), (right, top)]
    centres += [(x, y) for x in contact_row(left, right) for y in (bottom, top)]
    centres += [(x, y) for y in contact_row(bottom, top) for x in (left, right)]
    for x, y in centres:
        drawing.via(design, "Activ", "Metal1", x, y)

    # implant or well
    if tap == "ptap":
        layer, enclosure = "pSD", PSD_ENCLOSURE
    else:
        layer, enclosure = "NWell", THICK_NWELL_ENCLOSURE if thick else NWELL_ENCLOSURE
    band(design, layer, grow(inner, -enclosure), grow(outer, enclosure))

    # The oxide covers the ring and everything inside it out to the returned box, so rings whose
    # boxes abut merge their oxide. A gap of under 0.86 um between two covers would fail TGO.e.
    if thick:
        enclosure = max(enclosure, TGO_OVER_ACTIV)
        drawing.rect(design, "ThickGateOx", *grow(outer, enclosure))

    drawing.pin(design, net, "Metal1", outer[0], outer[1], inner[0], outer[3], element=pin_element(design, net))
    return grow(outer, enclosure)


def snap_out(box):
    """The box grown outward onto the grid."""
    return (box[0] - box[0] % GRID, box[1] - box[1] % GRID, box[2] + -box[2] % GRID, box[3] + -box[3] % GRID)


def via_pad(x, y):
    """Metal1 and Metal2 box of one Via1 centred on (x, y)."""
    _, size, lower, _ = CUTS[("Metal1", "Metal2")]
    half = size // 2 + lower
    return x - half, y - half, x + half, y + half


def check(w, l, ng, ptap_spacing, ntap_spacing, thick=False):
    check_thick(thick)
    check_mos(DEVICES[thick], w, l, ng)
    check_spacing("ptap", ptap_spacing, thick)
    check_spacing("ntap", ntap_spacing, thick)


def generate(name="prim_guardring", w=2.0, l=0.13, ng=2, ptap_spacing=None, ntap_spacing=None, thick=False):
    """One sg13_lv_nmos in a ptap ring on VSS inside an ntap ring on VDD; D, G and S leave on Metal2.

    With thick, one sg13_hv_nmos in thick rings. A spacing left out is the least for the rings.
    """
    check_thick(thick)
    least = THICK_LEAST_SPACING if thick else LEAST_SPACING
    ptap_spacing = least["ptap"] / 1000 if ptap_spacing is None else ptap_spacing
    ntap_spacing = least["ntap"] / 1000 if ntap_spacing is None else ntap_spacing
    check(w, l, ng, ptap_spacing, ntap_spacing, thick)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    row = array.row(design, DEVICES[thick], w, l, ng, ["G"], ["D"], 0)

    # gate and source bars up to Metal2 in the middle of the gate bar
    centre = (row.gate_bar[0] + row.gate_bar[2]) // 2
    centre -= centre % GRID
    gate_row = (row.gate_bar[1] + row.gate_bar[3]) // 2
    source_row = (row.source_bar[1] + row.source_bar[3]) // 2
    drain = row.drain_tracks["D"]
    gap = via_pad(centre, gate_row)[1] - drain[3]
    if gap < SPACE["Metal2"]:
        raise ValueError(f"fingers of {w / ng:g} um leave {gap} nm of Metal2 between the drain track and the "
                         f"gate's Via1 pad, below the {SPACE['Metal2']} nm of M2.b")
    drawing.via(design, "Metal1", "Metal2", centre, gate_row)
    drawing.via(design, "Metal1", "Metal2", centre, source_row)

    # double ring: ptap on VSS inside, ntap on VDD outside
    content = snap_out(drawing.union(row.outline + [via_pad(centre, gate_row), via_pad(centre, source_row)]))
    ptap = draw(design, "ptap", content, ptap_spacing, "VSS", thick)
    outer = draw(design, "ntap", ptap, ntap_spacing, "VDD", thick)

    # D, G and S cross both rings on Metal2 and are labelled outside them
    half = WIDTH["Metal2"] // 2
    lead = TRACK_PITCH
    drawing.rect(design, "Metal2", centre - half, gate_row, centre + half, outer[3] + lead)
    drawing.pin(design, "G", "Metal2", centre - half, outer[3], centre + half, outer[3] + lead)
    drawing.rect(design, "Metal2", centre - half, outer[1] - lead, centre + half, source_row)
    drawing.pin(design, "S", "Metal2", centre - half, outer[1] - lead, centre + half, outer[1])
    drain_row = (drain[1] + drain[3]) // 2
    drawing.rect(design, "Metal2", drain[0], drain_row - half, outer[2] + lead, drain_row + half)
    drawing.pin(design, "D", "Metal2", outer[2], drain_row - half, outer[2] + lead, drain_row + half)
    return design
