"""Placement and routing grids for SG13G2, in nanometres."""

import numpy as np

from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from .layers import METALS
from .templates import via_template

# minimum width and space of each routing layer
WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200}
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210}

# a via pad is 290 nm square, so a track pitch of 500 nm leaves the 210 nm space
TRACK_PITCH = 500
PLACEMENT_PITCH = 10

# the kit's deck checks every shape on a 5 nm drawing grid
DRAWING_GRID = 5


def placement_grid(pitch=PLACEMENT_PITCH, name="placement"):
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, pitch], elements=[0]),
    )


def routing_grid(vlayer, hlayer, vpitch=TRACK_PITCH, hpitch=TRACK_PITCH, voffset=0, hoffset=0,
                 vwidth=None, hwidth=None, name=None):
    """A grid of vertical tracks on vlayer and horizontal tracks on hlayer.

    The two layers must be neighbours; the via between them sits on every crossing.
    """
    for layer in (vlayer, hlayer):
        if layer not in METALS:
            raise ValueError(f"routing layer {layer!r} is not one of {', '.join(METALS)}")
    if abs(METALS.index(vlayer) - METALS.index(hlayer)) != 1:
        raise ValueError(f"{vlayer} and {hlayer} are not neighbouring metals")
    if not 0 <= voffset < vpitch or not 0 <= hoffset < hpitch:
        raise ValueError("track offsets must lie inside one pitch")
    lower, upper = sorted((vlayer, hlayer), key=METALS.index)
    vwidth = vwidth or max(WIDTH[vlayer], 200)
    hwidth = hwidth or max(WIDTH[hlayer], 200)
    for layer, width, pitch in ((vlayer, vwidth, vpitch), (hlayer, hwidth, hpitch)):
        if width < WIDTH[layer]:
            raise ValueError(f"{layer} width {width} nm is below the minimum of {WIDTH[layer]} nm")
        if pitch - max(width, 290) < SPACE[layer]:
            raise ValueError(f"{layer} pitch {pitch} nm leaves less than {SPACE[layer]} nm between tracks")
    via = via_template(lower, upper)
    name = name or f"routing_{vlayer}_{hlayer}"
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, vpitch], elements=[voffset]),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, hpitch], elements=[hoffset]),
        vwidth=CM([vwidth]),
        hwidth=CM([hwidth]),
        vextension=CM([145]),
        hextension=CM([145]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object),
        hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[via]], dtype=object), dtype=object),
        xcolor=CM([None], dtype=object),
        ycolor=CM([None], dtype=object),
        primary_grid="horizontal",
        vextension0=CM([145]),
        hextension0=CM([145]),
    )


def grids():
    """The kit's standard grids: placement and one routing grid per metal pair."""
    found = {"placement": placement_grid()}
    found["routing_12"] = routing_grid("Metal1", "Metal2")
    found["routing_23"] = routing_grid("Metal3", "Metal2")
    found["routing_34"] = routing_grid("Metal3", "Metal4")
    return found
