# Run in klayout: klayout -zz -r tests/klayout_probe.py -rd probe=NAME -rd out=FILE.json
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pya

from opafusekit.cells import CELLS
from opafusekit.export import export
from opafusekit.tech import templates
from opafusekit.tech.layers import METALS, gds_layer

SAMPLES = [
    ("sg13_hv_pmos", {"w": 8.0, "l": 0.5, "ng": 4}),
    ("sg13_hv_nmos", {"w": 2.0, "l": 0.6, "ng": 1}),
    ("sg13_lv_nmos", {"w": 2.0, "l": 0.13, "ng": 2}),
    ("sg13_lv_pmos", {"w": 3.0, "l": 0.13, "ng": 3}),
    ("rsil", {"w": 0.5, "l": 1.5}),
    ("rppd", {"w": 0.5, "l": 4.0}),
    ("ntap1", {"w": 1.0, "l": 1.0}),
    ("ptap1", {"w": 1.0, "l": 1.0}),
]


def boxes(cell, layer, datatype):
    index = cell.layout().find_layer(layer, datatype)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return [[[b.left, b.bottom], [b.right, b.top]] for b in (p.bbox() for p in region.each())]


def pcell_view(device, params, template):
    """The PCell drawn directly, apart from the template's own reading of it."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(template.pcell, "SG13_dev", template.pcell_params(params))
    box = cell.bbox()
    return {
        "bbox": [[box.left, box.bottom], [box.right, box.top]],
        "metal1": boxes(cell, 8, 0),
        "metal1_pins": boxes(cell, 8, 2),
        "poly": boxes(cell, 5, 0),
    }


def probe_templates():
    found = templates()
    result = []
    for device, params in SAMPLES:
        template = found[device]
        pins = template.pins(params)
        result.append({
            "device": device,
            "params": params,
            "template_bbox": template.bbox(params).tolist(),
            "template_pins": {name: [pin.layer[0], pin.xy.tolist()] for name, pin in pins.items()},
            "pcell": pcell_view(device, params, template),
        })
    return result


def probe_ports():
    result = {}
    for name, build in CELLS.items():
        design = build()
        layout, cell = export(design, cellname=name)
        pins = [[pin.netname, pin.layer[0]] for pin in design.pins.values()]
        labels = []
        for metal in METALS:
            text_index = layout.find_layer(*gds_layer(metal, "label"))
            draw_index = layout.find_layer(*gds_layer(metal))
            if text_index is None:
                continue
            drawn = pya.Region(cell.shapes(draw_index)) if draw_index is not None else pya.Region()
            for shape in cell.shapes(text_index).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                on_metal = not drawn.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()
                labels.append([shape.text.string, metal, on_metal])
        result[name] = {"pins": pins, "labels": labels}
    return result


def probe_bad_exports():
    import laygo2.object.database
    from laygo2.object.physical import Instance, Pin, Rect

    def design_with(element):
        design = laygo2.object.database.Design(name="bad", libname="opafusekit")
        design.append(element)
        return design

    cases = {
        "pin_on_poly": Pin(xy=[[0, 0], [200, 200]], layer=["GatPoly", "pin"], netname="G", name="G"),
        "zero_size_rect": Rect(xy=[[0, 0], [0, 200]], layer=["Metal1", "drawing"]),
        "unknown_layer": Rect(xy=[[0, 0], [200, 200]], layer=["Metal9", "drawing"]),
        "foreign_library": Instance(xy=[0, 0], libname="otherlib", cellname="inv", name="I0"),
    }
    result = {}
    for name, element in cases.items():
        try:
            export(design_with(element), cellname=name)
            result[name] = "no error"
        except (ValueError, RuntimeError) as error:
            result[name] = str(error)
    return result


def drawn_centroids(layout, cell):
    """Centroid of the devices on each labelled Metal2 drain track, read from the layout alone.

    A device belongs to the net whose track holds the Via1 cuts inside its active.
    """
    tracks = []
    pins = pya.Region(cell.shapes(layout.find_layer(*gds_layer("Metal2", "pin"))))
    for shape in cell.shapes(layout.find_layer(*gds_layer("Metal2", "label"))).each():
        point = shape.text.trans.disp
        for box in (p.bbox() for p in pins.each()):
            if box.contains(point):
                tracks.append((shape.text.string, box))
    cuts = [p.bbox().center() for p in pya.Region(cell.shapes(layout.find_layer(*gds_layer("Via1")))).each()]
    activ = layout.find_layer(*gds_layer("Activ"))
    found = {}
    for instance in cell.each_inst():
        if instance.cell.name.startswith(("ptap1", "ntap1")):
            continue
        box = instance.cell.bbox_per_layer(activ).transformed(instance.trans)
        nets = {name for name, track in tracks for cut in cuts if box.contains(cut) and track.contains(cut)}
        if len(nets) > 1:
            raise RuntimeError(f"a device at {box} has drains on {sorted(nets)}")
        for net in nets:
            found.setdefault(net, []).append([box.center().x, box.center().y])
    return {net: [sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points), len(points)]
            for net, points in found.items()}


def probe_centroids():
    import laygo2.object.database

    from opafusekit.primitives import array, diffpair, mirror
    from opafusekit.tech import draw

    def skewed():
        # a row in plain order, which is not common centroid
        design = laygo2.object.database.Design(name="skewed", libname="opafusekit")
        row = array.row(design, "sg13_lv_nmos", 2.0, 1.0, 2, ["IN"] * 5, ["IN"] + ["OUT"] * 4, 1)
        for net, box in row.drain_tracks.items():
            draw.pin(design, net, "Metal2", *box)
        return design

    cases = {
        "mirror_1_4": lambda: mirror.generate("m14", ratio=(1, 4)),
        "mirror_4_1": lambda: mirror.generate("m41", ratio=(4, 1)),
        "mirror_2_3": lambda: mirror.generate("m23", ratio=(2, 3)),
        "pair_2_tail_4": lambda: diffpair.generate("p2", units=2, tail={"w": 2.0, "l": 1.0, "ng": 2, "units": 4}),
        "pair_4_tail_2": lambda: diffpair.generate("p4", units=4, tail={"w": 2.0, "l": 1.0, "ng": 2, "units": 2}),
        "pair_2_no_tail": lambda: diffpair.generate("p2n", units=2),
        "skewed": skewed,
    }
    result = {}
    for name, build in cases.items():
        layout, cell = export(build(), cellname=name)
        result[name] = drawn_centroids(layout, cell)
    return result


def probe_strap():
    """Across width of each metal of prim_strap at the middle of its run, and the number of cuts per via layer."""
    layout, cell = export(CELLS["prim_strap"](), cellname="prim_strap")
    widths, cuts = {}, {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        region = pya.Region(cell.begin_shapes_rec(layout.find_layer(*gds_layer(metal)))).merged()
        run = max(region.each(), key=lambda polygon: polygon.area()).bbox()
        middle = run.center().x
        across = (region & pya.Region(pya.Box(middle, run.bottom - 1, middle + 1, run.top + 1))).bbox()
        widths[metal] = across.height()
    for cut in ("Via1", "Via2"):
        cuts[cut] = pya.Region(cell.begin_shapes_rec(layout.find_layer(*gds_layer(cut)))).merged().count()
    return {"widths": widths, "cuts": cuts}


PROBES = {"templates": probe_templates, "ports": probe_ports, "bad_exports": probe_bad_exports,
          "centroids": probe_centroids, "strap": probe_strap}

try:
    data = PROBES[probe]()
    with open(out, "w") as handle:
        json.dump(data, handle)
except Exception as error:
    print(f"klayout_probe.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
