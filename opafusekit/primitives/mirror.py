"""Ratioed current mirror in one common-centroid row with dummies at the ends."""

import laygo2.object.database

from ..tech import draw
from ..tech.grids import WIDTH
from . import array

PORTS = ["IN", "OUT", "S", "B"]


def check(ratio):
    if len(ratio) != 2 or any(not isinstance(units, int) or units < 1 for units in ratio):
        raise ValueError(f"ratio = {ratio!r}; a mirror needs a whole number of at least 1 unit on each side")
    return array.common_centroid({"IN": ratio[0], "OUT": ratio[1]})


def generate(name="prim_mirror", device="sg13_lv_nmos", w=2.0, l=1.0, ng=2, ratio=(1, 4), dummies=1):
    order = check(ratio)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")

    # the IN track lies above OUT, so the diode straps reach the gate bar without crossing OUT
    found = array.row(design, device, w, l, ng, ["IN"] * len(order), order, dummies, drain_order=["OUT", "IN"])
    gate_y = (found.gate_bar[1] + found.gate_bar[3]) // 2
    track_y = (found.drain_tracks["IN"][1] + found.drain_tracks["IN"][3]) // 2

    # diode straps on every input drain; with one finger an outer drain lies beyond the gate bar,
    # which then runs on to it
    for x in found.drain_vias["IN"]:
        draw.rect(design, "Metal2", x - WIDTH["Metal2"] // 2, track_y, x + WIDTH["Metal2"] // 2, gate_y)
        draw.via(design, "Metal1", "Metal2", x, gate_y)
    half = array.VIA_PAD // 2
    reach = (min(found.gate_bar[0], min(found.drain_vias["IN"]) - half), found.gate_bar[1],
             max(found.gate_bar[2], max(found.drain_vias["IN"]) + half), found.gate_bar[3])
    if reach != found.gate_bar:
        found.gate_bar = reach
        draw.rect(design, "Metal1", *reach)

    bulk = array.taps(design, found, "pmos" in device)
    array.wells(design, device, found.outline)
    draw.pin(design, "IN", "Metal2", *found.drain_tracks["IN"])
    draw.pin(design, "OUT", "Metal2", *found.drain_tracks["OUT"])
    draw.pin(design, "S", "Metal1", *found.source_bar)
    draw.pin(design, "B", "Metal1", *bulk)
    return design
