"""PMOS-diode eFuse bit cell, drawn as the array's tile."""

import laygo2.object.database

from ..export import SubcellTemplate
from ..primitives import strap
from ..tech import draw
from ..tech.grids import PLACEMENT_PITCH
from ..tech.templates import CUT_SPACE, CUTS, check_mos, check_resistor

PORTS = ["SL", "BL", "RWLB", "WWLB", "VSS"]

# SL and WWLb carry the program current of the selected cell
PROGRAM_MA = 10
SL_LAYER, WWLB_LAYER, BL_LAYER, RWLB_LAYER = "Metal3", "Metal4", "Metal2", "Metal1"

# line spacings
WIDE_SPACE = 240               # Mn.e, a line wider than 0.39 um over a run above 1 um
METAL_SPACE = 210              # Mn.b
PASS_WIDTH = 200               # Mn.a
PASS_RUN = 740                 # two cuts and Mn.d; a run of at most 1 um beside SL keeps Mn.b
PASS_PADS = 3                  # each pad is its own short run
BL_WIDTH = 200

# The WWLb drop passes SL's layer in short pads at the tile's right edge. Mirrored
# neighbours would save one gap, but their drop vias would then sit 10 nm apart.

# wells
ROW_GAP = 1800                 # NW.b1, PWell between the wells of two rows
WELL_AROUND_HV = 620           # NW.c1 and NW.e1, inside ThickGateOx
PSD_AROUND_PACTIV = 180        # pSD.c
PSD_TO_NTAP = 30               # pSD.d1
NTAP_WIDTH = 1500              # at least 1 um for the buried layer (NBL.a)
NBL_AROUND_NTAP = 240
NBL_ROW_GAP = 3200             # NBL.c

# PMOS wiring
SOURCE_BAR_GAP = 200
SOURCE_BAR = 260
SOURCE_STRIP = 300
GATE_END = 180                 # Gat.c
GATE_STRAP = 300
RWLB_WIDTH = 260               # a contact and its Metal1 endcaps (M1.c1)
PMOS_X = 700

# link heads: the PCell's own contact bar, then a 2 x 2 array beyond it
RES_TO_CONT = 120              # Rsil.b
CONTBAR_TO_CONT = 220          # CntB.b2
_, CONT, CONT_IN_POLY, _ = CUTS[("GatPoly", "Metal1")]
_, VIA, VIA_IN_METAL, _ = CUTS[("Metal1", "Metal2")]
CONT_PITCH = CONT + CUT_SPACE["Cont"]
HEAD_CUTS = 2
HEAD_LENGTH = RES_TO_CONT + CONT + CONTBAR_TO_CONT + HEAD_CUTS * CONT_PITCH - CUT_SPACE["Cont"] + CONT_IN_POLY
HEAD_WIDTH = HEAD_CUTS * CONT + (HEAD_CUTS - 1) * CUT_SPACE["Cont"] + 2 * CONT_IN_POLY
EXTBLOCK_AROUND_POLY = 180     # Rsil.e
SL_VIAS = 3
LINK_X = 2200

# substrate tie left of the link
PTAP = {"w": 0.3, "l": 1.0}
PTAP_X = 300


def check(w, l, ng, link_w, link_l):
    if l < 0.5:
        raise ValueError(f"bit cell PMOS L = {l} um; the gate sees VPGM in program mode and needs at least 0.5 um")
    if ng % 2:
        raise ValueError(f"bit cell PMOS fingers = {ng}; an even count puts the source on both outer stripes")
    check_mos("sg13_hv_pmos", w, l, ng)
    check_resistor("rsil", link_w, link_l)


def snap(value, step=PLACEMENT_PITCH):
    return -(-value // step) * step


def generate(name="otp_bitcell", w=4.0, l=0.5, ng=2, link_w=0.5, link_l=1.5):
    check(w, l, ng, link_w, link_l)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    pmos_params = {"w": w, "l": l, "ng": ng}
    activ = draw.template("sg13_hv_pmos").geometry(pmos_params)["activ"][0]
    activ_w, activ_h = activ[1][0] - activ[0][0], activ[1][1] - activ[0][1]

    # tile size: the SL and WWLb lines, the devices and the row gap, whichever is larger
    line = strap.width(SL_LAYER, PROGRAM_MA)
    well_h = activ_h + 2 * WELL_AROUND_HV
    ntap_x = snap(PMOS_X + activ_w + PSD_AROUND_PACTIV + PSD_TO_NTAP)
    width = snap(max(line + 2 * METAL_SPACE + PASS_WIDTH, ntap_x + NTAP_WIDTH + WELL_AROUND_HV))
    height = snap(max(line + WIDE_SPACE, well_h + ROW_GAP))
    well_top = height - snap((height - well_h - ROW_GAP) // 2)
    well = (0, well_top - well_h, width, well_top)
    activ_y = well[1] + WELL_AROUND_HV

    # the tie's buried layer keeps NBL.c to the next row's
    ntap_h = min(activ_h, height - NBL_ROW_GAP - 2 * NBL_AROUND_NTAP)
    ntap_h -= ntap_h % PLACEMENT_PITCH
    ntap_params = {"w": NTAP_WIDTH / 1000, "l": ntap_h / 1000}

    # PMOS and the N-well tie of the row
    pmos = draw.place(design, "sg13_hv_pmos", "MP", PMOS_X, activ_y, **pmos_params)
    sources = [draw.pin_box(pmos, f"S{i}") for i in range(ng // 2 + 1)]
    drains = [draw.pin_box(pmos, f"D{i}") for i in range(ng // 2)]
    gates = [draw.pin_box(pmos, f"G{i}") for i in range(ng)]
    ntap = draw.place(design, "ntap1", "TW", ntap_x, activ_y + snap((activ_h - ntap_h) // 2), **ntap_params)
    draw.rect(design, "NWell", *well)
    draw.rect(design, "ThickGateOx", *well)

    # RWLb: gate strap under a Metal1 line across the tile
    strap_y = activ_y + activ_h + GATE_END
    draw.rect(design, "GatPoly", gates[0][0], strap_y, gates[-1][2], strap_y + GATE_STRAP)
    rwlb = (0, strap_y + (GATE_STRAP - RWLB_WIDTH) // 2, width, strap_y + (GATE_STRAP + RWLB_WIDTH) // 2)
    for gate in gates:
        draw.via(design, "GatPoly", "Metal1", (gate[0] + gate[2]) // 2, strap_y + GATE_STRAP // 2)
    draw.pin(design, "RWLB", RWLB_LAYER, *rwlb)

    # source bar below the active
    bar = (sources[0][0], activ_y - SOURCE_BAR_GAP - SOURCE_BAR, sources[-1][2], activ_y - SOURCE_BAR_GAP)
    draw.rect(design, "Metal1", *bar)
    for source in sources:
        draw.rect(design, "Metal1", source[0], bar[3], source[2], source[1])

    # BL on the drain stripes
    bl_x = (drains[0][0] + drains[-1][2]) // 2
    for drain in drains:
        draw.via(design, "Metal1", "Metal2", (drain[0] + drain[2]) // 2, (drain[1] + drain[3]) // 2)
    if len(drains) > 1:
        middle = (drains[0][1] + drains[0][3]) // 2
        pad = VIA // 2 + VIA_IN_METAL
        draw.rect(design, "Metal2", drains[0][0], middle - pad, drains[-1][2], middle + pad)
    bl = (bl_x - BL_WIDTH // 2, 0, bl_x + BL_WIDTH // 2, height)
    draw.pin(design, "BL", BL_LAYER, *bl)

    # link in the row gap, its body horizontal
    link_y = snap(well[1] // 2)
    body_w, body_l = round(link_w * 1000), round(link_l * 1000)
    draw.place(design, "rsil", "RL", LINK_X, link_y + body_w // 2, transform="R270", w=link_w, l=link_l)
    heads = []
    for inner, outer in ((LINK_X, LINK_X - HEAD_LENGTH), (LINK_X + body_l, LINK_X + body_l + HEAD_LENGTH)):
        x0, x1 = sorted((inner, outer))
        draw.rect(design, "GatPoly", x0, link_y - HEAD_WIDTH // 2, x1, link_y + HEAD_WIDTH // 2)
        step = 1 if outer > inner else -1
        first = inner + step * (RES_TO_CONT + CONT + CONTBAR_TO_CONT + CONT // 2)
        centre = first + step * CONT_PITCH // 2
        draw.via(design, "GatPoly", "Metal1", centre, link_y, columns=HEAD_CUTS, rows=HEAD_CUTS)
        metal = (x0, link_y - HEAD_WIDTH // 2, x1, link_y + HEAD_WIDTH // 2)
        draw.rect(design, "Metal1", *metal)
        heads.append((centre, metal))
    draw.rect(design, "EXTBlock", LINK_X - HEAD_LENGTH - EXTBLOCK_AROUND_POLY,
              link_y - HEAD_WIDTH // 2 - EXTBLOCK_AROUND_POLY,
              LINK_X + body_l + HEAD_LENGTH + EXTBLOCK_AROUND_POLY, link_y + HEAD_WIDTH // 2 + EXTBLOCK_AROUND_POLY)

    # substrate tie, which carries the port VSS of the link's substrate terminal
    ptap = draw.place(design, "ptap1", "TS", PTAP_X, link_y - round(PTAP["l"] * 500), **PTAP)
    draw.pin(design, "VSS", "Metal1", *draw.pin_box(ptap, "TAP"))

    # source head up to the source bar
    source_head = heads[0][1]
    draw.rect(design, "Metal1", source_head[2] - SOURCE_STRIP, source_head[3], source_head[2], bar[1])

    # SL head up to SL on Metal3
    centre = heads[1][0]
    draw.via(design, "Metal1", "Metal2", centre, link_y, columns=SL_VIAS, rows=SL_VIAS)
    draw.via(design, "Metal2", "Metal3", centre, link_y, columns=SL_VIAS, rows=SL_VIAS)
    sl = (METAL_SPACE // 2, 0, METAL_SPACE // 2 + line, height)
    draw.pin(design, "SL", SL_LAYER, *sl)

    # N-well tie up to WWLb on Metal4, through a short pad beside SL
    tap = draw.pin_box(ntap, "TAP")
    middle = (tap[1] + tap[3]) // 2
    columns, rows = ((side - 2 * VIA_IN_METAL + CUT_SPACE["Via1"]) // (VIA + CUT_SPACE["Via1"])
                     for side in (tap[2] - tap[0], tap[3] - tap[1]))
    draw.via(design, "Metal1", "Metal2", (tap[0] + tap[2]) // 2, middle, columns=columns, rows=rows)
    pass_x = width - METAL_SPACE // 2 - PASS_WIDTH // 2
    pitch = PASS_RUN + WIDE_SPACE
    pads = [middle + (2 * index - PASS_PADS + 1) * pitch // 2 for index in range(PASS_PADS)]
    draw.rect(design, "Metal2", (tap[0] + tap[2]) // 2, pads[0] - PASS_RUN // 2, pass_x + PASS_WIDTH // 2,
              pads[-1] + PASS_RUN // 2)
    for y in pads:
        draw.via(design, "Metal2", "Metal3", pass_x, y, rows=2, narrow=True)
        draw.via(design, "Metal3", "Metal4", pass_x, y, rows=2, narrow=True)
        draw.rect(design, "Metal3", pass_x - PASS_WIDTH // 2, y - PASS_RUN // 2, pass_x + PASS_WIDTH // 2,
                  y + PASS_RUN // 2)
    wwlb = (0, WIDE_SPACE // 2, width, WIDE_SPACE // 2 + line)
    draw.pin(design, "WWLB", WWLB_LAYER, *wwlb)

    design.size = (width, height)
    return design


def template(**params):
    """The tile as a sub-cell that the array places on its pitch."""
    design = generate(**params)
    return SubcellTemplate(design, design.size)
