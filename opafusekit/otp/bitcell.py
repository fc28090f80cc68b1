"""PMOS-diode eFuse bit cell: a thick-oxide PMOS in its own N-well and an rsil link on its source."""

import laygo2.object.database

from ..tech import draw
from ..tech.grids import routing_grid
from ..tech.templates import check_mos, check_resistor

PORTS = ["SL", "BL", "RWLB", "WWLB", "VSS"]


def generate(name="otp_bitcell", w=8.0, l=0.5, ng=4, link_w=0.5, link_l=1.5):
    if l < 0.5:
        raise ValueError(f"bit cell PMOS L = {l} um; the gate sees VPGM in program mode and needs at least 0.5 um")
    if ng % 2:
        raise ValueError(f"bit cell PMOS fingers = {ng}; an even count puts the source on both outer stripes")
    check_mos("sg13_hv_pmos", w, l, ng)
    check_resistor("rsil", link_w, link_l)

    design = laygo2.object.database.Design(name=name, libname="opafusekit")

    # PMOS
    pmos = draw.place(design, "sg13_hv_pmos", "MP", 0, 0, w=w, l=l, ng=ng)
    sources = [draw.pin_box(pmos, f"S{i}") for i in range(ng // 2 + 1)]
    drains = [draw.pin_box(pmos, f"D{i}") for i in range(ng // 2)]
    gates = [draw.pin_box(pmos, f"G{i}") for i in range(ng)]
    well = draw.bbox(pmos)
    top = max(g[3] for g in gates)

    # gate strap and RWLB
    strap = (gates[0][0], top, gates[-1][2], top + 300)
    draw.rect(design, "GatPoly", *strap)
    for gate in gates:
        centre = (gate[0] + gate[2]) // 2
        draw.via(design, "GatPoly", "Metal1", centre, top + 150)
    rwlb = (gates[0][0] + 120, top + 20, gates[-1][2] - 120, top + 280)
    draw.rect(design, "Metal1", *rwlb)
    draw.pin(design, "RWLB", "Metal1", *rwlb)

    # source bar below the active
    bar_top = sources[0][1] - 200
    bar = (sources[0][0], bar_top - 260, sources[-1][2], bar_top)
    draw.rect(design, "Metal1", *bar)
    for source in sources:
        draw.rect(design, "Metal1", source[0], bar[1], source[2], source[1])

    # drains to BL on Metal2, on a grid whose tracks sit on the drain stripes
    pitch = drains[1][0] - drains[0][0] if len(drains) > 1 else 880
    centres = [(d[0] + d[2]) // 2 for d in drains]
    row = (drains[0][1] + drains[0][3]) // 2
    grid = routing_grid("Metal1", "Metal2", vpitch=pitch, hpitch=500, voffset=centres[0] % pitch, hoffset=row % 500)
    m0, n = centres[0] // pitch, row // 500
    if len(drains) > 1:
        wires = design.route(grid, mn=[[m0, n], [m0 + len(drains) - 1, n]], via_tag=[True, True])
        wires = [wire for wire in wires if hasattr(wire, "layer")]
        wire = wires[0]
        x0, x1 = sorted(int(v) for v in wire.xy[:, 0])
        bl = (x0 - 145, row - 100, x1 + 145, row + 100)
    else:
        design.via(grid, mn=[m0, n])
        bl = (centres[0] - 145, row - 145, centres[0] + 145, row + 145)
    draw.pin(design, "BL", "Metal2", *bl)

    # rsil link below the N-well, its upper head on the source bar
    link_template = draw.template("rsil")
    link_box = link_template.bbox({"w": link_w, "l": link_l})
    link_y = well[1] - 300 - int(link_box[1][1])
    link_y -= link_y % 10
    link = draw.place(design, "rsil", "RL", 0, link_y, w=link_w, l=link_l)
    upper = draw.pin_box(link, "PLUS")
    lower = draw.pin_box(link, "MINUS")
    draw.rect(design, "Metal1", upper[0], upper[1], upper[2], bar[3])
    draw.pin(design, "SL", "Metal1", *lower)

    # substrate tie beside the link, for the rsil body
    link_outer = draw.bbox(link)
    tap = draw.place(design, "ptap1", "TS", link_outer[2] + 500, link_y, w=1.0, l=1.0)
    draw.pin(design, "VSS", "Metal1", *draw.pin_box(tap, "TAP"))

    # N-well tie on WWLB, right of the PMOS inside the same well
    activ_right = max(s[2] for s in sources) + 70
    ntap = draw.place(design, "ntap1", "TW", activ_right + 480, (well[1] + well[3]) // 2 - 500, w=1.0, l=1.0)
    draw.pin(design, "WWLB", "Metal1", *draw.pin_box(ntap, "TAP"))

    # One N-well drawn over both PCells. The deck sizes each cell's well on its own, and two
    # separate generated buried layers would then fail NBL.b.
    draw.cover(design, "NWell", [well, draw.bbox(ntap)])

    return design
