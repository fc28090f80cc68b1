"""The 8 x 8 array of bit-cell tiles in its ptap ring."""

import laygo2.object.database

from ..primitives import guardring
from ..tech import draw
from ..tech.grids import PLACEMENT_PITCH, placement_grid
from . import bitcell

ROWS = COLUMNS = 8
RING_SPACING = 1.0
LEAD = 500


def ports(rows=ROWS, columns=COLUMNS):
    return ([f"SL[{c}]" for c in range(columns)] + [f"BL[{c}]" for c in range(columns)]
            + [f"RWLB[{r}]" for r in range(rows)] + [f"WWLB[{r}]" for r in range(rows)] + ["VSS"])


PORTS = ports()


def check(rows, columns):
    for what, count in (("rows", rows), ("columns", columns)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"array {what} = {count!r}; must be a whole number of at least 1")


def line(pin, offset):
    """Box of a tile pin once the tile is placed at offset."""
    xy = pin.xy
    x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
    y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
    return x0 + offset[0], y0 + offset[1], x1 + offset[0], y1 + offset[1]


def generate(name="otp_array", rows=ROWS, columns=COLUMNS, ring_spacing=RING_SPACING, tile="otp_bitcell", **cell):
    check(rows, columns)
    tile = bitcell.template(name=tile, **cell)
    size = tile.design.size
    pins = tile.design.pins
    design = laygo2.object.database.Design(name=name, libname="opafusekit")

    # tiles
    grid = placement_grid()
    matrix = [[tile.generate(name=f"X{row}_{column}") for column in range(columns)] for row in range(rows)]
    design.place(grid=grid, inst=matrix, mn=[0, 0])
    for row, instances in enumerate(matrix):
        for column, instance in enumerate(instances):
            if tuple(int(v) for v in instance.bbox[0]) != (column * size[0], row * size[1]):
                raise RuntimeError(f"tile {instance.name} landed at {instance.bbox[0].tolist()}, off the pitch")
    tiles = (0, 0, columns * size[0], rows * size[1])

    # ptap ring on VSS around the tiles
    inner = guardring.grow(tiles, round(ring_spacing * 1000))
    ring = guardring.draw(design, "ptap", tiles, ring_spacing, "VSS")

    # SL leaves at the top on Metal3, BL at the bottom on Metal2
    for column in range(columns):
        offset = (column * size[0], (rows - 1) * size[1])
        sl = line(pins["SL"], offset)
        draw.rect(design, "Metal3", sl[0], sl[3], sl[2], ring[3] + LEAD)
        draw.pin(design, f"SL[{column}]", "Metal3", sl[0], ring[3], sl[2], ring[3] + LEAD)
        bl = line(pins["BL"], (column * size[0], 0))
        draw.rect(design, "Metal2", bl[0], ring[1] - LEAD, bl[2], bl[1])
        draw.pin(design, f"BL[{column}]", "Metal2", bl[0], ring[1] - LEAD, bl[2], ring[1])

    # WWLb leaves at the left on Metal4, RWLb on Metal2 from a Via1 inside the ring
    via_x = (tiles[0] + inner[0]) // 2
    via_x -= via_x % PLACEMENT_PITCH
    for row in range(rows):
        wwlb = line(pins["WWLB"], (0, row * size[1]))
        draw.rect(design, "Metal4", ring[0] - LEAD, wwlb[1], wwlb[0], wwlb[3])
        draw.pin(design, f"WWLB[{row}]", "Metal4", ring[0] - LEAD, wwlb[1], ring[0], wwlb[3])
        rwlb = line(pins["RWLB"], (0, row * size[1]))
        middle = (rwlb[1] + rwlb[3]) // 2
        draw.rect(design, "Metal1", via_x - 145, rwlb[1], rwlb[0], rwlb[3])
        draw.via(design, "Metal1", "Metal2", via_x, middle)
        draw.rect(design, "Metal2", ring[0] - LEAD, middle - 145, via_x, middle + 145)
        draw.pin(design, f"RWLB[{row}]", "Metal2", ring[0] - LEAD, middle - 145, ring[0], middle + 145)

    design.tiles = tiles
    design.ring = ring
    return design
