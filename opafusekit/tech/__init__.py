"""SG13G2 technology for laygo2: layers, PCell templates and grids."""

from .layers import LAYERS, METALS, gds_layer
from .templates import PCellTemplate, templates, via_geometry, via_template
from .grids import grids, placement_grid, routing_grid

KIT = "ihp-sg13g2"


def load(kit=KIT):
    """Templates and grids of a kit; only IHP SG13G2 is drawn."""
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}; opafusekit draws only {KIT}")
    return templates(), grids()
