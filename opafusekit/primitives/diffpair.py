"""Common-centroid differential pair, with an optional tail row below it."""

import laygo2.object.database

from ..tech import draw
from ..tech.grids import PLACEMENT_PITCH, WIDTH
from ..tech.templates import check_mos
from . import array

# DP is the drain of the units whose gate is INP
PORTS = ["INP", "INN", "DP", "DN", "S", "B"]
TAIL_PORTS = ["INP", "INN", "DP", "DN", "TAIL", "VB", "VSS"]

# Metal1 space between the tail's gate bar and the pair's source bar
BAR_SPACE = 300


def check(device, units, tail):
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"units = {units!r}; a pair needs a whole number of at least 1 unit per side")
    order = array.common_centroid({"A": units, "B": units})
    if tail is not None:
        missing = {"w", "l", "ng", "units"} - set(tail)
        if missing:
            raise ValueError(f"tail needs {', '.join(sorted(missing))}")
        if not isinstance(tail["units"], int) or tail["units"] < 1:
            raise ValueError(f"tail units = {tail['units']!r}; a tail needs at least one unit")
        check_mos(device, tail["w"], tail["l"], tail["ng"])
    return order


def generate(name="prim_diffpair", device="sg13_lv_nmos", w=2.0, l=0.5, ng=2, units=2, dummies=1, tail=None):
    """The pair; tail is None or a dict of w, l, ng and units for a tail row of the same device."""
    order = check(device, units, tail)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")

    # pair row
    gates = ["INP" if side == "A" else "INN" for side in order]
    drains = ["DP" if side == "A" else "DN" for side in order]
    pair = array.row(design, device, w, l, ng, gates, drains, dummies, drain_order=["DP", "DN"])

    # both drain tracks span the same columns, so each net sees the same wire
    left = min(box[0] for box in pair.drain_tracks.values())
    right = max(box[2] for box in pair.drain_tracks.values())
    for net, box in pair.drain_tracks.items():
        pair.drain_tracks[net] = (left, box[1], right, box[3])
        draw.rect(design, "Metal2", *pair.drain_tracks[net])

    # gate tracks on Metal2 above the pads, one track pitch apart
    pad_y = (pair.gate_pads["INP"][0][1] + pair.gate_pads["INP"][0][3]) // 2
    centres = [(pad[0] + pad[2]) // 2 for pads in pair.gate_pads.values() for pad in pads]
    gate_tracks = {}
    half = array.VIA_PAD // 2
    for index, net in enumerate(["INP", "INN"]):
        track_y = pad_y + (index + 1) * array.TRACK_PITCH
        for pad in pair.gate_pads[net]:
            centre = (pad[0] + pad[2]) // 2
            draw.rect(design, "Metal1", centre - half, pad_y, centre + half, track_y + half)
            draw.via(design, "Metal1", "Metal2", centre, track_y)
        gate_tracks[net] = (min(centres) - half, track_y - half, max(centres) + half, track_y + half)
        draw.rect(design, "Metal2", *gate_tracks[net])
    pair.outline += list(gate_tracks.values())

    for net in ("INP", "INN"):
        draw.pin(design, net, "Metal2", *gate_tracks[net])
    for net in ("DP", "DN"):
        draw.pin(design, net, "Metal2", *pair.drain_tracks[net])
    if tail is None:
        bulk = array.taps(design, pair, "pmos" in device)
        array.wells(design, device, pair.outline)
        draw.pin(design, "S", "Metal1", *pair.source_bar)
        draw.pin(design, "B", "Metal1", *bulk)
        return design

    # tail row below, centred under the pair, its gate bar under the pair's source bar
    size = array.unit(device, tail["w"], tail["l"], tail["ng"])
    span = (tail["units"] + 2 * dummies - 1) * size["pitch"] + size["width"]
    x = (pair.source_bar[0] + pair.source_bar[2] - span) // 2
    y = pair.source_bar[1] - BAR_SPACE - (size["poly_top"] + array.GATE_BAR[1])
    x -= x % PLACEMENT_PITCH
    y -= y % PLACEMENT_PITCH
    below = array.row(design, device, tail["w"], tail["l"], tail["ng"], ["VB"] * tail["units"],
                      ["TAIL"] * tail["units"], dummies, x=x, y=y, prefix="MT")

    # tail drains up to the pair's source bar, which grows to cover them
    source_y = (pair.source_bar[1] + pair.source_bar[3]) // 2
    track_y = (below.drain_tracks["TAIL"][1] + below.drain_tracks["TAIL"][3]) // 2
    reach = (min(pair.source_bar[0], below.drain_tracks["TAIL"][0]), pair.source_bar[1],
             max(pair.source_bar[2], below.drain_tracks["TAIL"][2]), pair.source_bar[3])
    draw.rect(design, "Metal1", *reach)
    for centre in below.drain_vias["TAIL"]:
        draw.rect(design, "Metal2", centre - WIDTH["Metal2"] // 2, track_y, centre + WIDTH["Metal2"] // 2, source_y)
        draw.via(design, "Metal1", "Metal2", centre, source_y)

    # substrate or well ties on the tail's source bar
    bulk = array.taps(design, below, "pmos" in device, rail=False)
    array.wells(design, device, pair.outline + below.outline)

    draw.pin(design, "TAIL", "Metal1", *reach)
    draw.pin(design, "VB", "Metal1", *below.gate_bar)
    draw.pin(design, "VSS", "Metal1", *bulk)
    return design
