"""Row of identical MOS devices with tied-off dummies at both ends."""

from dataclasses import dataclass, field

import laygo2.object.database

from ..tech import draw
from ..tech.grids import DRAWING_GRID, PLACEMENT_PITCH, routing_grid
from ..tech.templates import MOS, check_mos

PORTS = ["D", "G", "S", "B"]
DEVICE_GAP = 600

# Metal2 tracks across the active, and a 290 nm via pad must stay on the drain stripe
TRACK_PITCH = 500
VIA_PAD = 290

# source bar below the active and gate bar above the poly, both tall enough for a Via1 pad
SOURCE_BAR = (-490, -200)
GATE_BAR = (5, 295)
# poly strap joining the fingers, above the active (below it on a dummy)
POLY_STRAP = 300
# M1.d: a lone gate pad 290 nm tall needs 315 nm of length for 0.09 um2
PAD_LENGTH = 320

# bulk ties: ntap1 and ptap1 of 1 um, 0.5 um beyond the row's ends
TAP_SIZE = 1000
TAP_GAP = 500
# NW.e1 wants 0.62 um of well around an ntap inside thick oxide
WELL_AROUND_TAP = 620
# M1.e: 0.22 um between Metal1 lines wider than 0.3 um that run side by side for over 1 um
RAIL_SPACE = 220


def check(device, w, l, ng, count, dummies):
    if device not in MOS:
        raise ValueError(f"unknown MOS device {device!r}; known: {', '.join(MOS)}")
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"count = {count!r}; an array needs at least one device")
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies = {dummies!r}; must be a whole number of 0 or more per side")
    check_mos(device, w, l, ng)


@dataclass
class Row:
    """What the next level needs of a drawn row, in nm."""

    devices: list
    pitch: int
    prefix: str
    source_bar: tuple
    gate_bar: tuple = None
    gate_pads: dict = field(default_factory=dict)
    drain_tracks: dict = field(default_factory=dict)
    drain_vias: dict = field(default_factory=dict)
    outline: list = field(default_factory=list)


def common_centroid(counts):
    """A palindromic order of unit labels, so every label has its centroid at the middle.

    counts maps each label to its number of units, in the order the labels are wanted.
    Each half spreads the labels evenly, and the one label with an odd count, if any,
    takes the middle.
    """
    for label, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"{label}: {count!r} units; every side needs at least one")
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{' and '.join(f'{counts[label]} {label}' for label in odd)} units have no common-centroid "
                         "order in one row, because only one label can take the middle; double the counts")
    halves = {label: count // 2 for label, count in counts.items()}
    total = sum(halves.values())
    half = []
    placed = {label: 0 for label in counts}
    for index in range(total):
        # the label furthest behind its even share goes next
        behind = {name: halves[name] * (index + 1) / total - placed[name] for name in halves
                  if placed[name] < halves[name]}
        label = max(behind, key=behind.get)
        half.append(label)
        placed[label] += 1
    return half + odd + half[::-1]


def centroid(positions):
    return sum(positions) / len(positions)


def drain_rows(height, nets):
    """y of one Metal2 track per drain net, centred on the active at the track pitch."""
    span = (len(nets) - 1) * TRACK_PITCH
    lowest = (height - span) // 2
    lowest -= lowest % DRAWING_GRID
    if lowest < VIA_PAD // 2:
        raise ValueError(f"{len(nets)} drain nets need fingers of at least {(span + VIA_PAD) / 1000:g} um; "
                         f"these are {height / 1000:g} um")
    return {net: lowest + index * TRACK_PITCH for index, net in enumerate(nets)}


def unit(device, w, l, ng):
    """Size of one device of a row, in nm.

    The device pitch is a whole number of stripe pitches, so every stripe of a row sits
    on one routing grid.
    """
    template = draw.template(device)
    geometry = template.geometry({"w": w, "l": l, "ng": ng})
    pins = template.pins({"w": w, "l": l, "ng": ng})
    width, height = geometry["activ"][0][1]
    stripe_pitch = int(pins["D0"].xy[0][0] - pins["S0"].xy[0][0])
    pitch = width + DEVICE_GAP
    pitch += -pitch % stripe_pitch
    return {"width": width, "height": height, "pitch": pitch, "stripe_pitch": stripe_pitch,
            "stripe_offset": int(pins["S0"].xy[0][0] + pins["S0"].xy[1][0]) // 2,
            "poly_top": max(box[1][1] for box in geometry["poly"])}


def row(design, device, w, l, ng, gates, drains, dummies, x=0, y=0, prefix="M", drain_order=None):
    """One row of devices, gate and drain nets given per active device.

    The sources share one Metal1 bar. One gate net gets a Metal1 bar over the row, and
    several get a Metal1 pad each that the caller routes. Each drain net gets a Metal2
    track across the active, from the bottom in drain_order or else in the order the nets
    first appear.
    """
    if len(gates) != len(drains):
        raise ValueError(f"{len(gates)} gate nets for {len(drains)} devices")
    if drain_order is not None and sorted(drain_order) != sorted(set(drains)):
        raise ValueError(f"drain order {drain_order} does not name the drain nets {sorted(set(drains))}")
    check(device, w, l, ng, len(gates), dummies)
    size = unit(device, w, l, ng)
    width, height, pitch = size["width"], size["height"], size["pitch"]
    stripe_pitch, stripe_offset = size["stripe_pitch"], size["stripe_offset"]
    tracks = drain_rows(height, list(drain_order or dict.fromkeys(drains)))

    # devices on the placement grid
    roles = [None] * dummies + list(zip(gates, drains)) + [None] * dummies
    devices = []
    for index, nets in enumerate(roles):
        name = f"{prefix}D{index}" if nets is None else f"{prefix}{index}"
        instance = draw.place(design, device, name, x + index * pitch, y, w=w, l=l, ng=ng)
        devices.append((nets, instance))
    found = Row(devices=devices, pitch=pitch, prefix=prefix,
                source_bar=(x, y + SOURCE_BAR[0], x + (len(roles) - 1) * pitch + width, y + SOURCE_BAR[1]))
    found.outline = [draw.bbox(instance) for _, instance in devices] + [found.source_bar]

    # source bar; dummies tie gate, drain and source into it
    draw.rect(design, "Metal1", *found.source_bar)
    voffset = (x + stripe_offset) % stripe_pitch
    hoffset = (y + min(tracks.values())) % TRACK_PITCH
    grid = routing_grid("Metal1", "Metal2", vpitch=stripe_pitch, hpitch=TRACK_PITCH, voffset=voffset, hoffset=hoffset)
    for nets, instance in devices:
        stripes = [p for p in instance.pins if p[0] in "SD"]
        poly = [draw.pin_box(instance, f"G{i}") for i in range(ng)]
        for pin_name in stripes:
            box = draw.pin_box(instance, pin_name)
            if pin_name.startswith("S") or nets is None:
                draw.rect(design, "Metal1", box[0], found.source_bar[1], box[2], box[1])
                continue
            centre = (box[0] + box[2]) // 2
            track = y + tracks[nets[1]]
            design.via(grid, mn=[(centre - voffset) // stripe_pitch, (track - hoffset) // TRACK_PITCH])
            found.drain_vias.setdefault(nets[1], []).append(centre)
        if nets is None:
            strap = (poly[0][0], poly[0][1] - POLY_STRAP, poly[-1][2], poly[0][1])
        else:
            strap = (poly[0][0], poly[0][3], poly[-1][2], poly[0][3] + POLY_STRAP)
            first, last = (poly[0][0] + poly[0][2]) // 2, (poly[-1][0] + poly[-1][2]) // 2
            half = max(last - first + VIA_PAD, PAD_LENGTH) // 2
            middle = (first + last) // 2
            found.gate_pads.setdefault(nets[0], []).append(
                (middle - half, poly[0][3] + GATE_BAR[0], middle + half, poly[0][3] + GATE_BAR[1]))
        draw.rect(design, "GatPoly", *strap)
        for gate in poly:
            draw.via(design, "GatPoly", "Metal1", (gate[0] + gate[2]) // 2, (strap[1] + strap[3]) // 2)

    # gate bar over the row, or a pad on each device
    if len(found.gate_pads) == 1:
        pads = next(iter(found.gate_pads.values()))
        found.gate_bar = (pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
        draw.rect(design, "Metal1", *found.gate_bar)
    else:
        for pads in found.gate_pads.values():
            for pad in pads:
                draw.rect(design, "Metal1", *pad)
    found.outline += [pad for pads in found.gate_pads.values() for pad in pads]

    # drain tracks on Metal2 across the middle of the active
    for net, centres in found.drain_vias.items():
        track = y + tracks[net]
        half = VIA_PAD // 2
        found.drain_tracks[net] = (min(centres) - half, track - half, max(centres) + half, track + half)
        draw.rect(design, "Metal2", *found.drain_tracks[net])
    return found


def taps(design, row, pmos, rail=True):
    """Bulk ties at both ends of the row, joined on Metal1; returns the joining line.

    LU.b allows at most 20 um from any N+ active to a substrate tie, so a long row needs a
    tie at each end. With rail the ties meet on a Metal1 rail under the source bar, and
    without it on the source bar itself.
    """
    _, first = row.devices[0]
    height = draw.pin_box(first, "S0")[3] - first.xy[1]
    # centred on the active so that the ties' buried layers merge cleanly
    tap_y = first.xy[1] + height // 2 - TAP_SIZE // 2
    tap_y -= tap_y % PLACEMENT_PITCH
    bar = row.source_bar
    ties = []
    for name, x in (("TBL", bar[0] - TAP_GAP - TAP_SIZE), ("TBR", bar[2] + TAP_GAP)):
        x -= x % PLACEMENT_PITCH
        placed = draw.place(design, "ntap1" if pmos else "ptap1", f"{row.prefix}{name}", x, tap_y, w=1.0, l=1.0)
        row.outline += [draw.bbox(placed),
                        (x - WELL_AROUND_TAP, tap_y - WELL_AROUND_TAP, x + TAP_SIZE + WELL_AROUND_TAP,
                         tap_y + TAP_SIZE + WELL_AROUND_TAP)]
        ties.append(draw.pin_box(placed, "TAP"))
    if rail:
        top = bar[1] - RAIL_SPACE
        line = (ties[0][0], top - VIA_PAD, ties[1][2], top)
    else:
        line = (ties[0][0], bar[1], ties[1][2], bar[3])
    draw.rect(design, "Metal1", *line)
    for tie in ties:
        draw.rect(design, "Metal1", tie[0], line[1], tie[2], tie[1])
    row.outline.append(line)
    return line


def wells(design, device, outline):
    """One well and one thick-oxide region over a whole block of rows.

    The deck sizes each PCell's own layers apart, and the gaps between devices would
    fail NBL and TGO spacing.
    """
    if "pmos" in device:
        draw.cover(design, "NWell", outline)
    if "_hv_" in device:
        draw.cover(design, "ThickGateOx", outline)


def generate(name="prim_array", device="sg13_lv_nmos", w=2.0, l=0.13, ng=2, count=4, dummies=1):
    check(device, w, l, ng, count, dummies)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    found = row(design, device, w, l, ng, ["G"] * count, ["D"] * count, dummies)
    bulk = taps(design, found, "pmos" in device)
    wells(design, device, found.outline)

    draw.pin(design, "G", "Metal1", *found.gate_bar)
    draw.pin(design, "D", "Metal2", *found.drain_tracks["D"])
    draw.pin(design, "S", "Metal1", *found.source_bar)
    draw.pin(design, "B", "Metal1", *bulk)
    return design
