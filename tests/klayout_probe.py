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


def metal_labels(cell, metal):
    """(text, x, y, on drawn metal) of every label on a metal of the top cell."""
    layout = cell.layout()
    text_index = layout.find_layer(*gds_layer(metal, "label"))
    if text_index is None:
        return []
    draw_index = layout.find_layer(*gds_layer(metal))
    drawn = pya.Region(cell.shapes(draw_index)) if draw_index is not None else pya.Region()
    found = []
    for shape in cell.shapes(text_index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.append([shape.text.string, point.x, point.y, not drawn.interacting(probe).is_empty()])
    return found


def probe_ports():
    result = {}
    for name, build in CELLS.items():
        design = build()
        layout, cell = export(design, cellname=name)
        pins = [[pin.netname, pin.layer[0]] for pin in design.pins.values()]
        labels = [[text, metal, on_metal] for metal in METALS for text, _, _, on_metal in metal_labels(cell, metal)]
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


def shapes_view(cell):
    """Merged drawn polygons of the ring layers with their holes, the contacts, and the Metal1 labels and pins."""
    layout = cell.layout()

    def region(name, purpose="drawing"):
        index = layout.find_layer(*gds_layer(name, purpose))
        return pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()

    def box(b):
        return [b.left, b.bottom, b.right, b.top]

    view = {"layers": {}}
    for name in ("Activ", "Metal1", "pSD", "NWell", "ThickGateOx"):
        view["layers"][name] = [
            {"bbox": box(polygon.bbox()), "points": polygon.num_points_hull(),
             "holes": [{"bbox": box(pya.Polygon(list(polygon.each_point_hole(h))).bbox()),
                        "points": polygon.num_points_hole(h)} for h in range(polygon.holes())]}
            for polygon in region(name).merged().each()
        ]
    view["instances"] = [box(instance.bbox()) for instance in cell.each_inst()]
    view["contacts"] = [box(polygon.bbox()) for polygon in region("Cont").merged().each()]
    view["pins"] = [box(polygon.bbox()) for polygon in region("Metal1", "pin").each()]
    view["labels"] = metal_labels(cell, "Metal1")
    return view


def probe_rings():
    import laygo2.object.database
    from laygo2.object.physical import Rect, VirtualInstance

    from opafusekit.primitives import guardring
    from opafusekit.tech import draw

    def new(name):
        return laygo2.object.database.Design(name=name, libname="opafusekit")

    def result(design, case):
        layout, cell = export(design, cellname=design.name)
        case.update(shapes_view(cell))
        return case

    found = {}
    for name, tap, box, spacing, net in (("ptap_wide", "ptap", (0, 0, 3000, 1000), 0.75, "VSS"),
                                         ("ntap_tall", "ntap", (0, 0, 1000, 3000), 2.5, "VDD")):
        design = new(name)
        outer = guardring.draw(design, tap, box, spacing, net)
        found[name] = result(design, {"tap": tap, "box": list(box), "spacing": spacing, "net": net,
                                      "outer": list(outer)})

    # the same ptap ring drawn without its right side
    design = new("ptap_open")
    box, spacing = (0, 0, 3000, 1000), 0.75
    outer = guardring.draw(design, "ptap", box, spacing, "VSS")
    right = box[2] + round(spacing * 1000) - guardring.PSD_ENCLOSURE
    for key, element in list(design.elements.items()):
        if isinstance(element, VirtualInstance):
            left_edge = element.xy[0]
        elif isinstance(element, Rect):
            left_edge = min(element.xy[0][0], element.xy[1][0])
        else:
            continue
        if left_edge >= right:
            del design.elements[key]
            for group in (design.rects, design.virtual_instances):
                group.pop(key, None)
    found["ptap_open"] = result(design, {"tap": "ptap", "box": list(box), "spacing": spacing, "net": "VSS",
                                         "outer": list(outer)})

    # around a placed PCell, whose box is read back from the layout
    design = new("ptap_around_nmos")
    nmos = draw.place(design, "sg13_lv_nmos", "M0", 0, 0, w=2.0, l=0.13, ng=2)
    outer = guardring.draw(design, "ptap", nmos, 0.5, "VSS")
    case = result(design, {"tap": "ptap", "spacing": 0.5, "net": "VSS", "outer": list(outer)})
    case["box"] = case["instances"][0]
    found["ptap_around_nmos"] = case

    # two rings on one net in one design
    design = new("two_vss_rings")
    first = guardring.draw(design, "ptap", (0, 0, 1000, 1000), 0.5, "VSS")
    outer = guardring.draw(design, "ptap", first, 0.5, "VSS")
    found["two_vss_rings"] = result(design, {"first": list(first), "outer": list(outer),
                                             "pin_names": sorted(design.pins)})

    # thick rings at their least spacings, around boxes and around an hv device with its own oxide
    for name, tap, box, net in (("ptap_thick", "ptap", (0, 0, 3000, 1000), "VSS"),
                                ("ntap_thick", "ntap", (0, 0, 1000, 3000), "VDD")):
        design = new(name)
        spacing = guardring.THICK_LEAST_SPACING[tap] / 1000
        outer = guardring.draw(design, tap, box, spacing, net, thick=True)
        found[name] = result(design, {"tap": tap, "box": list(box), "spacing": spacing, "net": net, "thick": True,
                                      "outer": list(outer)})
    design = new("ptap_thick_around_hv")
    nmos = draw.place(design, "sg13_hv_nmos", "M0", 0, 0, w=2.0, l=0.6, ng=2)
    outer = guardring.draw(design, "ptap", nmos, 0.62, "VSS", thick=True)
    case = result(design, {"tap": "ptap", "spacing": 0.62, "net": "VSS", "thick": True, "outer": list(outer)})
    case["box"] = case["instances"][0]
    found["ptap_thick_around_hv"] = case

    # the thick test cell as the cell list draws it
    layout, cell = export(CELLS["prim_guardring_hv"](), cellname="prim_guardring_hv")
    found["prim_guardring_hv"] = shapes_view(cell)

    # the test cell's narrowest fingers
    found["fingers"] = {}
    for w in (0.66, 0.68):
        try:
            guardring.generate("fingers", w=w, l=0.13, ng=2)
            found["fingers"][str(w)] = "drawn"
        except ValueError as error:
            found["fingers"][str(w)] = str(error)
    return found


def probe_hierarchy():
    """otp_array as exported: its bit-cell instances, their places and the sub-cell's own labels."""
    from opafusekit.otp import array as otp_array
    from opafusekit.otp import bitcell

    layout, top = export(CELLS["otp_array"](), cellname="otp_array")
    found = {"cells": sorted(cell.name for cell in layout.each_cell() if not cell.is_library_cell()
                             and not cell.is_pcell_variant())}
    tile = layout.cell("otp_bitcell")
    found["tile_bbox"] = [tile.bbox().left, tile.bbox().bottom, tile.bbox().right, tile.bbox().top]
    found["tile_labels"] = sum(1 for metal in METALS for _ in metal_labels(tile, metal))
    found["places"] = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().name == "otp_bitcell":
            disp = (iterator.trans() * iterator.inst_trans()).disp
            found["places"].append([disp.x, disp.y])
        iterator.next()

    # the column keeps its eight tiles and four replicas as sub-cells
    layout, top = export(CELLS["otp_column"](), cellname="otp_column")
    found["column"] = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        name = iterator.inst_cell().name
        if name in ("otp_bitcell", "otp_replica"):
            found["column"][name] = found["column"].get(name, 0) + 1
        iterator.next()

    # two different designs under one cell name must not both become otp_bitcell
    design = otp_array.generate("clash", rows=1, columns=1)
    other = bitcell.template(w=6.0)
    design.append(other.generate(name="X9"))
    try:
        export(design, cellname="clash")
        found["clash"] = "no error"
    except ValueError as error:
        found["clash"] = str(error)
    return found


def probe_sldrv():
    """The SL drivers' outputs and column 0's origin, against the array's own SL leads."""
    from opafusekit.otp import array as otp_array
    from opafusekit.otp import sldrv

    def leads(design):
        found = {}
        for pin in design.pins.values():
            if pin.netname.startswith("SL["):
                xy = pin.xy.tolist()
                found[pin.netname] = [min(xy[0][0], xy[1][0]), min(xy[0][1], xy[1][1]),
                                      max(xy[0][0], xy[1][0]), max(xy[0][1], xy[1][1])]
        return found

    drivers = sldrv.generate("otp_sldrv")
    _, cell = export(drivers, cellname="otp_sldrv")
    tiles = otp_array.generate("otp_array")
    return {"sl": leads(drivers), "origin": list(drivers.column_origin), "bottom": cell.bbox().bottom,
            "array_sl": leads(tiles), "tiles": list(tiles.tiles)}


PROBES = {"templates": probe_templates, "ports": probe_ports, "bad_exports": probe_bad_exports,
          "centroids": probe_centroids, "strap": probe_strap, "rings": probe_rings, "hierarchy": probe_hierarchy,
          "sldrv": probe_sldrv}

try:
    data = PROBES[probe]()
    with open(out, "w") as handle:
        json.dump(data, handle)
except Exception as error:
    print(f"klayout_probe.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
