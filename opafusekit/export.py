"""Write a laygo2 design into a KLayout layout."""

import numpy as np
import pya

from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate

from .tech.layers import METALS, gds_layer
from .tech.templates import LIBRARY, new_layout

# rotation in quarter turns and mirror about the x axis, applied mirror first
ORIENTATIONS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
}
PROJECT_LIBRARY = "opafusekit"

MATRICES = {
    "R0": np.array([[1, 0], [0, 1]]),
    "R90": np.array([[0, -1], [1, 0]]),
    "R180": np.array([[-1, 0], [0, -1]]),
    "R270": np.array([[0, 1], [-1, 0]]),
    "MX": np.array([[1, 0], [0, -1]]),
    "MY": np.array([[-1, 0], [0, 1]]),
}


class SubcellTemplate(NativeInstanceTemplate):
    """A finished design that the next level places, and the exporter writes, as a named cell."""

    def __init__(self, design, size):
        self.design = design
        NativeInstanceTemplate.__init__(self, PROJECT_LIBRARY, design.name, bbox=np.array([[0, 0], list(size)]),
                                        pins=design.pins)

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        instance = NativeInstanceTemplate.generate(self, name=name, shape=shape, pitch=pitch, transform=transform,
                                                   netmap=netmap)
        instance.params = {"design": self.design}
        return instance


class Exporter:
    def __init__(self, layout, cell, labels=True, pcells=None, subcells=None):
        self.layout = layout
        self.cell = cell
        self.labels = labels
        self.pcells = {} if pcells is None else pcells
        self.subcells = {} if subcells is None else subcells

    def layer(self, name, purpose="drawing"):
        number, datatype = gds_layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, xy, extension=(0, 0)):
        xy = np.asarray(xy)
        x0, x1 = sorted((int(xy[0][0]), int(xy[1][0])))
        y0, y1 = sorted((int(xy[0][1]), int(xy[1][1])))
        return pya.Box(x0 - extension[0], y0 - extension[1], x1 + extension[0], y1 + extension[1])

    def rect(self, rect, matrix=None, offset=(0, 0)):
        xy = np.asarray(rect.xy)
        if matrix is not None:
            xy = xy @ matrix.T + np.asarray(offset)
        extension = (int(rect.hextension or 0), int(rect.vextension or 0))
        if matrix is not None and abs(matrix[0][1]) == 1:
            extension = extension[::-1]
        box = self.box(xy, extension)
        if box.width() == 0 or box.height() == 0:
            raise ValueError(f"zero-size rectangle on {rect.layer[0]} at {box}")
        self.cell.shapes(self.layer(rect.layer[0], rect.layer[1])).insert(box)

    def pin(self, pin):
        name, _ = pin.layer[0], pin.layer[1]
        if name not in METALS:
            raise ValueError(f"port {pin.netname} is on {name}; a port must be on a metal")
        box = self.box(pin.xy)
        self.cell.shapes(self.layer(name)).insert(box)
        self.cell.shapes(self.layer(name, "pin")).insert(box)
        if not self.labels:
            return
        text = pya.Text(pin.netname, pya.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(name, "label")).insert(text)

    def text(self, text):
        xy = np.asarray(text.xy).reshape(-1)[:2]
        self.cell.shapes(self.layer(text.layer[0], text.layer[1])).insert(
            pya.Text(text.text, pya.Trans(int(xy[0]), int(xy[1])))
        )

    def pcell(self, instance):
        params = instance.params["pcell"]
        key = (instance.cellname, tuple(sorted(params.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(instance.cellname, LIBRARY, params)
            if variant is None:
                raise RuntimeError(f"{LIBRARY} has no PCell {instance.cellname}")
            self.pcells[key] = variant.cell_index()
        return self.pcells[key]

    def subcell(self, instance):
        """Cell index of a project sub-cell, written once. Its ports carry no text, because
        Magic would join every copy of a sub-cell's label into one net when it flattens."""
        design = instance.params["design"]
        if id(design) not in self.subcells:
            if self.layout.cell(design.name) is not None:
                raise ValueError(f"sub-cell {design.name} clashes with a cell already in the layout")
            cell = self.layout.create_cell(design.name)
            Exporter(self.layout, cell, labels=False, pcells=self.pcells, subcells=self.subcells).design(design)
            self.subcells[id(design)] = cell.cell_index()
        return self.subcells[id(design)]

    def elements(self, instance):
        """(x, y) of every element of a possibly arrayed instance."""
        shape = instance.shape if instance.shape is not None else np.array([1, 1])
        pitch = instance.pitch if instance.pitch is not None else np.array([0, 0])
        xy = np.asarray(instance.xy).reshape(-1)[:2]
        for column in range(int(shape[0])):
            for row in range(int(shape[1])):
                yield xy + np.array([column * pitch[0], row * pitch[1]])

    def instance(self, instance):
        if instance.transform not in ORIENTATIONS:
            raise ValueError(f"instance {instance.name}: transform {instance.transform} is not supported")
        if isinstance(instance, VirtualInstance):
            matrix = MATRICES[instance.transform]
            for offset in self.elements(instance):
                for element in instance.native_elements.values():
                    if isinstance(element, VirtualInstance):
                        raise ValueError(f"instance {instance.name}: nested virtual instances are not supported")
                    self.rect(element, matrix, offset)
            return
        if instance.libname == PROJECT_LIBRARY and isinstance(instance.params, dict) and "design" in instance.params:
            index = self.subcell(instance)
        elif instance.libname != LIBRARY:
            raise ValueError(f"instance {instance.name}: library {instance.libname} is not {LIBRARY}")
        else:
            index = self.pcell(instance)
        for offset in self.elements(instance):
            rotation, mirror = ORIENTATIONS[instance.transform]
            trans = pya.Trans(rotation, mirror, int(offset[0]), int(offset[1]))
            self.cell.insert(pya.CellInstArray(index, trans))

    def design(self, design):
        for name, element in design.elements.items():
            if isinstance(element, Pin):
                self.pin(element)
            elif isinstance(element, Instance):
                self.instance(element)
            elif isinstance(element, Rect):
                self.rect(element)
            elif isinstance(element, Text):
                self.text(element)
            else:
                raise ValueError(f"element {name} of type {type(element).__name__} cannot be exported")


def export(design, layout=None, cellname=None):
    """Draw the design as a new top cell; returns (layout, cell)."""
    layout = layout or new_layout()
    cell = layout.create_cell(cellname or design.name)
    Exporter(layout, cell).design(design)
    return layout, cell


def write_gds(design, path, cellname=None):
    layout, cell = export(design, cellname=cellname)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(path, options)
    return layout, cell
