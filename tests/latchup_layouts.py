# Run in klayout: klayout -zz -r tests/latchup_layouts.py -rd out=DIR [-rd case=NAME]
import os
import sys

import pya

CELL_WIDTH = 6000
CELL_HEIGHT = 5000
ORIGIN = (20000, 20000)
SPACING = 2000
RING_WIDTH = 1000
CONTACT = 160
CONTACT_PITCH = 1000


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


def shapes(cell, layer, datatype=0):
    return cell.shapes(cell.layout().layer(layer, datatype))


def bitcell(layout):
    cell = layout.create_cell("otp_bitcell")
    shapes(cell, 31).insert(pya.Box(0, 0, CELL_WIDTH, 3500))
    shapes(cell, 8).insert(pya.Box(500, 4000, 5500, CELL_HEIGHT))
    return cell


def grow(box, by):
    return pya.Box(box.left - by, box.bottom - by, box.right + by, box.top + by)


def cut(box, side, width=600):
    """A box across the named side of a ring drawn around box."""
    middle_x, middle_y = box.center().x, box.center().y
    reach = SPACING + RING_WIDTH + 500
    return {
        "left": pya.Box(box.left - reach, middle_y - width // 2, box.left, middle_y + width // 2),
        "right": pya.Box(box.right, middle_y - width // 2, box.right + reach, middle_y + width // 2),
        "bottom": pya.Box(middle_x - width // 2, box.bottom - reach, middle_x + width // 2, box.bottom),
        "top": pya.Box(middle_x - width // 2, box.top, middle_x + width // 2, box.top + reach),
    }[side]


def ring(cell, around, kind="ptap", label="VSS", activ_gap=None, metal_gap=None, bare_side=None,
         metal2_label=False, via=True):
    """A tap ring around a box, with faults drawn in on request."""
    hole = grow(around, SPACING)
    outer = grow(hole, RING_WIDTH)
    band = pya.Region(outer) - pya.Region(hole)

    # diffusion and implant
    activ = band - pya.Region(cut(around, activ_gap)) if activ_gap else band
    for polygon in activ.each():
        shapes(cell, 1).insert(polygon)
    implant = pya.Region(grow(outer, 300)) - pya.Region(grow(hole, -300))
    for polygon in implant.each():
        shapes(cell, 14 if kind == "ptap" else 7).insert(polygon)
        if kind == "ntap":
            shapes(cell, 31).insert(polygon)

    # contacts on the centre line
    contacts = pya.Region()
    middle = grow(hole, RING_WIDTH // 2)
    for x in range(middle.left, middle.right + 1, CONTACT_PITCH):
        for y in (middle.bottom, middle.top):
            contacts.insert(pya.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    for y in range(middle.bottom, middle.top + 1, CONTACT_PITCH):
        for x in (middle.left, middle.right):
            contacts.insert(pya.Box(x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2))
    contacts = contacts.inside(activ)
    if bare_side:
        strip = {"left": pya.Box(outer.left, hole.bottom, hole.left, hole.top),
                 "right": pya.Box(hole.right, hole.bottom, outer.right, hole.top),
                 "bottom": pya.Box(hole.left, outer.bottom, hole.right, hole.bottom),
                 "top": pya.Box(hole.left, hole.top, hole.right, outer.top)}[bare_side]
        contacts = contacts.outside(pya.Region(strip))
    for polygon in contacts.each():
        shapes(cell, 6).insert(polygon)

    # Metal1 over the ring
    metal = band - pya.Region(cut(around, metal_gap)) if metal_gap else band
    for polygon in metal.each():
        shapes(cell, 8).insert(polygon)

    # supply label on Metal1, or on a Metal2 stub through Via1
    spot = pya.Point(outer.left + RING_WIDTH // 2, outer.center().y)
    if metal2_label:
        shapes(cell, 10).insert(pya.Box(spot.x - 400, spot.y - 400, spot.x - 400 - 6000, spot.y + 400))
        shapes(cell, 10).insert(pya.Box(spot.x - 400, spot.y - 400, spot.x + 400, spot.y + 400))
        if via:
            shapes(cell, 19).insert(pya.Box(spot.x - 95, spot.y - 95, spot.x + 95, spot.y + 95))
        shapes(cell, 10, 25).insert(pya.Text(label, pya.Trans(spot.x - 5000, spot.y)))
    elif label:
        shapes(cell, 8, 25).insert(pya.Text(label, pya.Trans(spot)))


def place(cell, bit, columns, rows, origin=ORIGIN, skip=0, arrayed=False, gap=0):
    """Bit cells on a grid with gap between them; the last skip places are left empty."""
    pitch_x, pitch_y = CELL_WIDTH + gap, CELL_HEIGHT + gap
    if arrayed:
        cell.insert(pya.CellInstArray(bit.cell_index(), pya.Trans(*origin), pya.Vector(pitch_x, 0),
                                      pya.Vector(0, pitch_y), columns, rows))
    else:
        places = [(c, r) for r in range(rows) for c in range(columns)]
        for c, r in places[:len(places) - skip]:
            trans = pya.Trans(origin[0] + c * pitch_x, origin[1] + r * pitch_y)
            cell.insert(pya.CellInstArray(bit.cell_index(), trans))
    return pya.Box(origin[0], origin[1], origin[0] + columns * pitch_x - gap, origin[1] + rows * pitch_y - gap)


def array(layout, columns=8, rows=8, skip=0, arrayed=False, gap=0, **faults):
    top = layout.create_cell("otp_array")
    bit = bitcell(layout)
    area = place(top, bit, columns, rows, skip=skip, arrayed=arrayed, gap=gap)
    ring(top, area, **faults)
    return top


def one_array(**options):
    layout = new_layout()
    array(layout, **options)
    return layout


def nested():
    layout = new_layout()
    block = layout.create_cell("otp64")
    inner = array(layout)
    block.insert(pya.CellInstArray(inner.cell_index(), pya.Trans(1, False, 200000, 30000)))
    return layout


def cell_outside():
    layout = new_layout()
    top = layout.create_cell("otp_array")
    bit = bitcell(layout)
    area = place(top, bit, 8, 8, skip=1)
    ring(top, area)
    top.insert(pya.CellInstArray(bit.cell_index(), pya.Trans(area.right + 10000, area.bottom)))
    return layout


def sixty_five():
    layout = new_layout()
    top = layout.create_cell("otp_array")
    bit = bitcell(layout)
    area = place(top, bit, 9, 8, skip=7)
    ring(top, area)
    return layout


def two_groups(bad=None, gap=0):
    layout = new_layout()
    top = layout.create_cell("otp_array")
    bit = bitcell(layout)
    for index in range(2):
        origin = (ORIGIN[0] + index * (4 * (CELL_WIDTH + gap) + 20000), ORIGIN[1])
        area = place(top, bit, 4, 8, origin=origin, gap=gap)
        ring(top, area, activ_gap="bottom" if bad == index else None)
    return layout


def block_ring_only():
    """otp64 with no ring in its array, and one ring around the array and other block content."""
    layout = new_layout()
    block = layout.create_cell("otp64")
    inner = layout.create_cell("otp_array")
    bit = bitcell(layout)
    area = place(inner, bit, 8, 8)
    block.insert(pya.CellInstArray(inner.cell_index(), pya.Trans()))
    shapes(block, 8).insert(pya.Box(area.right + 10000, area.bottom, area.right + 30000, area.top))
    ring(block, pya.Box(area.left, area.bottom, area.right + 30000, area.top))
    return layout


def two_tops():
    layout = one_array()
    layout.create_cell("spare")
    return layout


CASES = {
    "good": lambda: one_array(),
    "arrayed": lambda: one_array(arrayed=True),
    "arrayed_spaced": lambda: one_array(arrayed=True, gap=500),
    "spaced_activ_gap": lambda: one_array(arrayed=True, gap=500, activ_gap="left"),
    "nested": nested,
    "activ_gap": lambda: one_array(activ_gap="right"),
    "metal_gap": lambda: one_array(metal_gap="top"),
    "ntap": lambda: one_array(kind="ntap"),
    "no_label": lambda: one_array(label=None),
    "vdd_label": lambda: one_array(label="VDD"),
    "bare_side": lambda: one_array(bare_side="top"),
    "metal2_label": lambda: one_array(metal2_label=True),
    "metal2_no_via": lambda: one_array(metal2_label=True, via=False),
    "cell_outside": cell_outside,
    "count_63": lambda: one_array(skip=1),
    "count_65": sixty_five,
    "groups_good": lambda: two_groups(),
    "groups_bad_first": lambda: two_groups(bad=0),
    "groups_bad_last": lambda: two_groups(bad=1),
    "spaced_groups_bad_last": lambda: two_groups(bad=1, gap=500),
    "block_ring_only": block_ring_only,
    "two_tops": two_tops,
}


def main():
    folder = globals().get("out")
    if not folder:
        raise ValueError("latchup_layouts.py needs -rd out=DIR")
    names = [globals()["case"]] if globals().get("case") else list(CASES)
    os.makedirs(folder, exist_ok=True)
    for name in names:
        CASES[name]().write(os.path.join(folder, f"{name}.gds"))
    print(f"wrote {len(names)} layouts to {folder}")


try:
    main()
except Exception as error:
    print(f"latchup_layouts.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)
