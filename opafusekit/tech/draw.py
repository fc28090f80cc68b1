"""Small drawing steps shared by the generators, all in nanometres."""

import numpy as np

from laygo2.object.physical import Pin, Rect, VirtualInstance

from .grids import PLACEMENT_PITCH, placement_grid
from .templates import PCellTemplate, via_geometry

_templates = {}
_placement = placement_grid()


def template(device):
    if device not in _templates:
        _templates[device] = PCellTemplate(device)
    return _templates[device]


def place(design, device, name, x, y, transform="R0", **params):
    """Place one PCell with its origin at (x, y) on the placement grid."""
    pitch = PLACEMENT_PITCH
    if x % pitch or y % pitch:
        raise ValueError(f"{name}: ({x}, {y}) nm is off the {pitch} nm placement grid")
    instance = template(device).generate(name=name, transform=transform, params=params)
    design.place(instance, _placement, mn=[x // pitch, y // pitch])
    return instance


def rect(design, layer, x0, y0, x1, y1, netname=None):
    shape = Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, "drawing"],
                 netname=netname)
    design.append(shape)
    return shape


def union(boxes):
    """Bounding box of (x0, y0, x1, y1) boxes."""
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


def cover(design, layer, boxes):
    """One rectangle on layer over the union bounding box of (x0, y0, x1, y1) boxes."""
    return rect(design, layer, *union(boxes))


def via(design, lower, upper, x, y, columns=1, rows=1, narrow=False):
    """A via array centred on (x, y)."""
    elements = {f"r{i}": shape for i, shape in enumerate(via_geometry(lower, upper, columns, rows, narrow))}
    instance = VirtualInstance(xy=np.array([x, y]), libname="opafusekit", cellname=f"via_{lower}_{upper}",
                               native_elements=elements, unit_size=np.array([0, 0]), pins={})
    design.append(instance)
    return instance


def pin(design, name, layer, x0, y0, x1, y1, element=None):
    """A port labelled name; element names the pin in the design when the net has more than one."""
    shape = Pin(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "pin"],
                netname=name, name=element or name)
    design.append(shape)
    return shape


def pin_box(instance, name):
    """Physical box of a pin of a placed instance, as (x0, y0, x1, y1)."""
    xy = np.asarray(instance.pins[name].xy)
    return int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())


def bbox(instance):
    """Physical bounding box of a placed PCell, including its wells."""
    box = template_of(instance).bbox(instance.params)
    return tuple(int(v) for v in (box[0][0] + instance.xy[0], box[0][1] + instance.xy[1],
                                  box[1][0] + instance.xy[0], box[1][1] + instance.xy[1]))


def template_of(instance):
    for device, found in _templates.items():
        if found.pcell == instance.cellname:
            return found
    raise ValueError(f"no template for {instance.cellname}")
