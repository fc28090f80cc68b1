"""Eight SL drivers above the array, with the column decode, clamps and shifters that select them."""

from fractions import Fraction

import laygo2.object.database

from ..primitives import array, guardring, strap
from ..tech import channel, draw
from ..tech.channel import DROP_WIDTH, HALF, PAD_STRETCH, Terminal
from ..tech.grids import PLACEMENT_PITCH
from ..tech.templates import CUT_SPACE, CUTS, check_mos
from . import bitcell
from .column import GAP, GROUP_GAP, HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS, TAP, TAP_GAP, WELL_AROUND_TAP
from .column import build_tier, mos, snap, tap

COLUMNS = 8
PROGRAM_MA = bitcell.PROGRAM_MA

PORTS = ([f"SL[{column}]" for column in range(COLUMNS)]
         + ["A[0]", "A[1]", "A[2]", "PGM", "PSTB", "DIN", "ISO", "HOLD", "VPGM", "VDDG", "VDDLV", "VSS"])

# The driver: a PMOS of 48 fingers of 10 um from VPGM and a small NMOS, both on B2
DRIVER_PMOS = {"w": 480.0, "l": 0.5, "ng": 48}
DRIVER_NMOS = {"w": 4.0, "l": 0.6, "ng": 2}

# Each driver row carries its VPGM on a Metal2 bar under the lower half of its fingers and
# its SL on a Metal2 bar over the upper half, so no Metal1 carries more than one stripe's share.
BAR = strap.width("Metal2", PROGRAM_MA)
LINE = strap.width("Metal3", PROGRAM_MA)
LINE_VIAS = strap.cuts("Via2", PROGRAM_MA)
_, CUT, VIA_ENCLOSURE, _ = CUTS[("Metal2", "Metal3")]
STRIPE = CUTS[("Activ", "Metal1")][1]   # the PCell's Metal1 stripe is one contact wide
WIDE_SPACE = 240               # M2.e and M3.e beside a line wider than 0.39 um
VIA_PITCH = 1000               # Via1 along a stripe
SOURCE_VIA = 300               # the lowest source via above the row's origin
STRIP = {"l": 1.0}             # the ntap strip under each driver row, on VPGM
STRIP_BELOW = 1800             # the strip's bottom below the row
NMOS_LIFT = 5000               # the NMOS's drain track lands on the SL bar
NMOS_GAP = 1300                # NW.d1 from the PMOS's well, with room to spare
LINE_PITCH = 500               # the B2 lines and the logic's spines
RING_SPACING = 1.0
RING_GAP = 2000                # between the drivers' thick ring and the logic's ring
BAND_GAP = 2500                # NW.d1 from one band's PMOS wells to the next band's NMOS
SPINE_MARGIN = 1500
TAP_SIZE = round(TAP["w"] * 1000)
TIE_STRIDE = 5
SPAN = 3000                    # the least reach of a device's terminals
TERMINAL_ROOM = 1200           # x per drop in a tier, so that both tiers' drops fit the channel's columns
TRUNK_GAP = 1500
LEAD = 500

# The logic's supply tracks are sized by the strap primitive for 1 mA, as in the column.
RAIL_MA = 1
RAILS = {net: strap.width("Metal4", RAIL_MA) for net in ("VDDG", "VDDLV", "VSS", "VPGM")}
SPINES = ["EP", "PGMV", "ISOB", "HOLD", "C0", "T0", "C1", "T1", "C2", "T2", "VDDG", "VDDLV", "VSS"]


# Device specs in column.mos() order: name, device, w, l, fingers, drain, gate, source, units, dummies

def lv(name, device, w, drain, gate, source):
    return (name, device, w, 0.13, 1, drain, gate, source, 1, 0)


def hv(name, device, w, drain, gate, source, ng=1):
    return (name, device, w, 0.5 if device == HV_PMOS else 0.6, ng, drain, gate, source, 1, 0)


def predecode():
    """PGMV, EP and the three address bits as complement and true lines, with ISOB for the clamps."""
    upper = [lv("MP1", LV_PMOS, 1.0, "PGMB", "PGM", "VDDG"), lv("MP3", LV_PMOS, 2.0, "PGMV", "PGMB", "VDDG"),
             lv("MP5", LV_PMOS, 1.0, "DINB", "DIN", "VDDG"), lv("MP7", LV_PMOS, 0.5, "EPB", "PGMV", "VDDG"),
             lv("MP8", LV_PMOS, 0.5, "EPB", "PSTB", "VDDG"), lv("MP9", LV_PMOS, 0.5, "EPB", "DINB", "VDDG"),
             lv("MP13", LV_PMOS, 2.0, "EP", "EPB", "VDDG")]
    lower = [lv("MP2", LV_NMOS, 0.5, "PGMB", "PGM", "VSS"), lv("MP4", LV_NMOS, 1.0, "PGMV", "PGMB", "VSS"),
             lv("MP6", LV_NMOS, 0.5, "DINB", "DIN", "VSS"), lv("MP10", LV_NMOS, 1.0, "EPB", "PGMV", "EN1"),
             lv("MP11", LV_NMOS, 1.0, "EN1", "PSTB", "EN2"), lv("MP12", LV_NMOS, 1.0, "EN2", "DINB", "VSS"),
             lv("MP14", LV_NMOS, 1.0, "EP", "EPB", "VSS")]
    for bit in range(3):
        c, t = f"C{bit}", f"T{bit}"
        upper += [lv(f"MA{bit}1", LV_PMOS, 1.0, c, f"A[{bit}]", "VDDG"), lv(f"MA{bit}3", LV_PMOS, 2.0, t, c, "VDDG")]
        lower += [lv(f"MA{bit}2", LV_NMOS, 0.5, c, f"A[{bit}]", "VSS"), lv(f"MA{bit}4", LV_NMOS, 1.0, t, c, "VSS")]
    groups_upper = [("ntap", "VDDG", upper), ("ntap", "VDDLV", [hv("MI1", HV_PMOS, 3.0, "ISOB", "ISO", "VDDLV")])]
    groups_lower = [("ptap", "VSS", lower), ("ptap", "VSS", [hv("MI2", HV_NMOS, 1.0, "ISOB", "ISO", "VSS")])]
    return groups_upper, groups_lower


def column_slice(column):
    """One column's NAND4 and NAND2 decode, clamp, shifter and buffers; the driver sits in its own row."""
    pa, pb, pc = (f"{'T' if column >> bit & 1 else 'C'}{bit}" for bit in range(3))
    n = f"_{column}"
    n1, s, sb, sel, so, sob, b1, b2 = (net + n for net in ("N1", "S", "SB", "SEL", "SO", "SOB", "B1", "B2"))
    dn = [f"DN{index}{n}" for index in range(1, 5)]
    decode_p = [lv(f"MD1{n}", LV_PMOS, 0.5, n1, pa, "VDDG"), lv(f"MD2{n}", LV_PMOS, 0.5, n1, pb, "VDDG"),
                lv(f"MD3{n}", LV_PMOS, 0.5, n1, pc, "VDDG"), lv(f"MD4{n}", LV_PMOS, 0.5, n1, "EP", "VDDG"),
                lv(f"MD9{n}", LV_PMOS, 1.0, s, n1, "VDDG"), lv(f"MD10{n}", LV_PMOS, 1.0, s, "PGMV", "VDDG")]
    decode_n = [lv(f"MD5{n}", LV_NMOS, 1.0, n1, pa, dn[0]), lv(f"MD6{n}", LV_NMOS, 1.0, dn[0], pb, dn[1]),
                lv(f"MD7{n}", LV_NMOS, 1.0, dn[1], pc, dn[2]), lv(f"MD8{n}", LV_NMOS, 1.0, dn[2], "EP", "VSS"),
                lv(f"MD11{n}", LV_NMOS, 1.0, s, n1, dn[3]), lv(f"MD12{n}", LV_NMOS, 1.0, dn[3], "PGMV", "VSS")]
    clamp_p = [hv(f"MC1{n}", HV_PMOS, 3.0, sb, s, "VDDLV"), hv(f"MC2{n}", HV_PMOS, 3.0, sb, "ISOB", "VDDLV"),
               hv(f"MC5{n}", HV_PMOS, 3.0, sel, sb, "VDDLV")]
    clamp_n = [hv(f"MC3{n}", HV_NMOS, 2.0, sb, s, f"CN1{n}"), hv(f"MC4{n}", HV_NMOS, 2.0, f"CN1{n}", "ISOB", "VSS"),
               hv(f"MC6{n}", HV_NMOS, 1.0, sel, sb, "VSS")]
    shift_p = [hv(f"MSP1{n}", HV_PMOS, 0.5, sob, so, "VPGM"), hv(f"MSP2{n}", HV_PMOS, 0.5, so, sob, "VPGM")]
    shift_n = [hv(f"MSN1{n}", HV_NMOS, 12.0, sob, sel, "VSS", 4), hv(f"MSN2{n}", HV_NMOS, 12.0, so, sb, "VSS", 4),
               hv(f"MSH{n}", HV_NMOS, 1.0, so, "HOLD", "VSS"), hv(f"MSHI{n}", HV_NMOS, 2.0, sel, "HOLD", "VSS")]
    buffer_p = [hv(f"MB1{n}", HV_PMOS, 2.0, b1, sob, "VPGM"), hv(f"MB3{n}", HV_PMOS, 12.0, b2, b1, "VPGM", 4)]
    buffer_n = [hv(f"MB2{n}", HV_NMOS, 1.0, b1, sob, "VSS"), hv(f"MB4{n}", HV_NMOS, 24.0, b2, b1, "VSS", 8)]
    upper = [("ntap", "VDDG", decode_p), ("ntap", "VDDLV", clamp_p), ("ntap", "VPGM", shift_p + buffer_p)]
    lower = [("ptap", "VSS", decode_n), ("ptap", "VSS", clamp_n + shift_n + buffer_n)]
    return upper, lower


def column_pitch():
    """Pitch of the array's columns and the x span of SL within a column, from the bit cell."""
    tile = bitcell.generate()
    xy = tile.pins["SL"].xy
    return tile.size[0], (int(min(xy[0][0], xy[1][0])), int(max(xy[0][0], xy[1][0])))


def via_levels(height):
    """y of the Via1 rows on the source stripes (inside the VPGM bar) and on the drain stripes
    (inside the SL bar, the drain track's own row first), for fingers height nm tall."""
    middle = array.drain_rows(height, ["SL"])["SL"]
    source = list(range(SOURCE_VIA, middle - HALF - WIDE_SPACE - HALF + 1, VIA_PITCH))
    drain = list(range(middle, min(middle - HALF + BAR, height) - HALF + 1, VIA_PITCH))
    return source, drain


def check_driver(fingers):
    """Refuse a finger count that leaves a Metal1 stripe carrying more than its width allows."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"driver fingers = {fingers!r}; an even count puts VPGM on both outer stripes")
    w, l = DRIVER_PMOS["w"], DRIVER_PMOS["l"]
    check_mos(HV_PMOS, w, l, fingers)
    height = round(w * 1000) // fingers
    source, drain = via_levels(height)
    if not source:
        raise ValueError(f"driver fingers of {height / 1000:g} um leave no room for the VPGM bar's vias")

    # A stripe between two fingers takes both fingers' current along the part outside its vias.
    share = Fraction(PROGRAM_MA) * 2 / fingers
    for kind, levels, outside in (("source", source, height - source[-1] - HALF),
                                  ("drain", drain, drain[0] - HALF)):
        current = share * outside / height
        if strap.width("Metal1", current) > STRIPE:
            raise ValueError(f"driver fingers of {height / 1000:g} um leave {float(current):.2f} mA on a "
                             f"{kind} stripe {STRIPE} nm wide outside its vias")
        if len(levels) < strap.cuts("Via1", share):
            raise ValueError(f"{len(levels)} Via1 on a {kind} stripe for {float(share):.2f} mA")
    return height


def driver(design, column, x, y, fingers, sl_span, gate_x, trunk):
    """One column's driver at (x, y): the PMOS row with its bars, its well tie and the NMOS."""
    gate, drain = f"B2_{column}", f"SL[{column}]"
    row = array.row(design, HV_PMOS, DRIVER_PMOS["w"], DRIVER_PMOS["l"], fingers, [gate], [drain], 0, x=x, y=y,
                    prefix=f"MSL{column}_")
    _, instance = row.devices[0]
    height = draw.pin_box(instance, "S0")[3] - y
    source, drain_levels = via_levels(height)
    track = row.drain_tracks[drain]

    # SL bar from the drain track up, VPGM bar from below it down over the well tie
    strip_y = y - STRIP_BELOW
    sl_bar = (min(track[0], sl_span[0]), track[1], max(track[2], sl_span[1]), track[1] + BAR)
    vpgm_top = track[1] - WIDE_SPACE
    vpgm_bar = (row.source_bar[0], min(vpgm_top - BAR, strip_y), trunk[2], vpgm_top)
    draw.rect(design, "Metal2", *sl_bar)
    draw.rect(design, "Metal2", *vpgm_bar)
    for name in instance.pins:
        if name[0] in "SD":
            box = draw.pin_box(instance, name)
            levels = source if name[0] == "S" else drain_levels[1:]
            for level in levels:
                draw.via(design, "Metal1", "Metal2", (box[0] + box[2]) // 2, y + level)

    # An ntap strip on VPGM under the whole row, because ties at the row's ends alone would leave
    # the middle fingers more than the 20 um of LU.a from a tie.
    params = dict(STRIP, w=(row.source_bar[2] - x) / 1000)
    strip = draw.place(design, "ntap1", f"TW{column}", x, strip_y, **params)
    strip_box = draw.pin_box(strip, "TAP")
    activ = draw.template("ntap1").geometry(params)["activ"][0]
    strip_activ = (x + activ[0][0], strip_y + activ[0][1], x + activ[1][0], strip_y + activ[1][1])
    middle = (strip_box[1] + strip_box[3]) // 2
    for via_x in range(strip_box[0] + HALF, strip_box[2] - HALF, 2 * VIA_PITCH):
        draw.via(design, "Metal1", "Metal2", via_x, middle)

    # SL bar up to the column's line, VPGM bar up to the trunk
    via_array(design, sl_span[0], sl_bar[1], sl_span[1], sl_bar[3], across=True)
    via_array(design, trunk[0], vpgm_bar[1], trunk[2], vpgm_bar[3], across=False)

    # NMOS left of the well, its drain track on the SL bar
    nmos_x = snap(x - NMOS_GAP - array.unit(HV_NMOS, **DRIVER_NMOS)["width"] - WELL_AROUND_TAP)
    nmos = array.row(design, HV_NMOS, DRIVER_NMOS["w"], DRIVER_NMOS["l"], DRIVER_NMOS["ng"], [gate], [drain], 0,
                     x=nmos_x, y=y + NMOS_LIFT, prefix=f"MNL{column}_")
    ntrack = nmos.drain_tracks[drain]
    draw.rect(design, "Metal2", ntrack[0], ntrack[1], sl_bar[0] + HALF, ntrack[3])

    # gates: the PMOS's gate bar out to the B2 line, the NMOS's up to it
    bar = row.gate_bar
    gate_y = (bar[1] + bar[3]) // 2
    draw.rect(design, "Metal1", gate_x - HALF, bar[1], bar[2], bar[3])
    draw.rect(design, "Metal1", nmos.gate_bar[0], nmos.gate_bar[1], nmos.gate_bar[0] + 2 * HALF, bar[3])
    stack(design, gate_x, gate_y)

    well = row.outline + [draw.bbox(strip), guardring.grow(strip_activ, WELL_AROUND_TAP)]
    return {"outline": well + nmos.outline, "well": well, "gate_y": gate_y, "sl_bar": sl_bar,
            "vpgm_bar": vpgm_bar, "nmos_source": nmos.source_bar}


def row_pitch(fingers):
    """Driver rows apart by M2.e from one row's SL bar to the next row's VPGM bar, and by M1.e from
    one row's gate bar to the next row's well tie."""
    size = array.unit(HV_PMOS, DRIVER_PMOS["w"], DRIVER_PMOS["l"], fingers)
    middle = array.drain_rows(size["height"], ["SL"])["SL"]
    pitch = max(middle - HALF + BAR + WIDE_SPACE,
                size["poly_top"] + array.GATE_BAR[1] + array.RAIL_SPACE) + STRIP_BELOW
    return pitch + -pitch % PLACEMENT_PITCH


def stack(design, x, y):
    """Via1 and Via2 at (x, y), the Metal2 pad stretched up for M2.d."""
    draw.via(design, "Metal1", "Metal2", x, y)
    draw.rect(design, "Metal2", x - HALF, y - HALF, x + HALF, y - HALF + PAD_STRETCH)
    draw.via(design, "Metal2", "Metal3", x, y)


def via_array(design, x0, y0, x1, y1, across):
    """The largest Via2 array inside a box with at most three rows if across, else three columns (V2.b1)."""
    pitch = CUT + CUT_SPACE["Via2"]
    fit = [max(1, (side - 2 * VIA_ENCLOSURE + CUT_SPACE["Via2"]) // pitch) for side in (x1 - x0, y1 - y0)]
    count = (fit[0], min(fit[1], 3)) if across else (min(fit[0], 3), fit[1])
    if count[0] * count[1] < LINE_VIAS:
        raise ValueError(f"{count[0] * count[1]} vias between Metal2 and Metal3 for {PROGRAM_MA} mA, "
                         f"which needs {LINE_VIAS}")
    x, y = (x0 + x1) // 2, (y0 + y1) // 2
    draw.via(design, "Metal2", "Metal3", x - x % PLACEMENT_PITCH, y - y % PLACEMENT_PITCH,
             columns=count[0], rows=count[1])


def builders(groups, side, start, prefix):
    """Each group's parts left to right, with a tie after the third part and every fifth after it.

    A group spans a few tens of um, so every device stays within the 20 um of LU.a and LU.b from
    a tie in its own group. An hv PMOS group is tied by these ntaps on its well's net rather than at
    each row's ends. Returns the builders and, for each group, its first and last index, whether it
    is a PMOS group and whether it is thick.
    """
    found, spans = [], []
    for index, (kind, net, specs) in enumerate(groups):
        tie_gap = TAP_GAP if kind == "ntap" else GAP
        thick = any(spec[1] in (HV_NMOS, HV_PMOS) for spec in specs)
        first, gap = len(found), start if index == 0 else GROUP_GAP
        for count, spec in enumerate(specs):
            builder = part(spec, side)
            found.append((builder, room(builder, gap, spec)))
            gap = GAP
            if count % TIE_STRIDE == TIE_STRIDE // 2 or (len(specs) <= TIE_STRIDE // 2 and count == len(specs) - 1):
                found.append((tie(f"T{prefix}{index}_{count}", kind, side, net, thick), tie_gap))
                gap = tie_gap
        spans.append((first, len(found), kind == "ntap", thick))
    return found, spans


def part(spec, side):
    """A device row whose gate bar, source bar and drain track reach out sideways to SPAN, so that
    a narrow device still offers its three drops a span each that the channel can place them in."""
    def build(design, x, y):
        found = mos(design, spec, x, y, side, taps=False)
        narrowest = min(terminal.box[2] - terminal.box[0] for terminal in found.terminals)
        reach = max(0, snap((SPAN - narrowest) // 2 + 9))
        if reach:
            for terminal in found.terminals:
                box = terminal.box
                terminal.box = (box[0] - reach, box[1], box[2] + reach, box[3])
                draw.rect(design, terminal.layer, *terminal.box)
            found.outline = draw.union([found.outline] + [terminal.box for terminal in found.terminals])
        return found
    return build


def tie(name, kind, side, net, thick):
    """A tap part; under thick oxide its well or oxide reaches NW.e1 or TGO.a beyond the tap's active."""
    def build(design, x, y):
        part = tap(design, name, kind, x, y, side, net)
        if thick:
            around = WELL_AROUND_TAP if kind == "ntap" else guardring.TGO_OVER_ACTIV
            part.outline = draw.union([part.outline, guardring.grow((x, y, x + TAP_SIZE, y + TAP_SIZE), around)])
        return part
    return build


def room(builder, gap, spec):
    """The gap before a part, widened so that the part and its gap give each of its drops TERMINAL_ROOM."""
    key = (spec[1:5], spec[8:], gap)
    if key not in _rooms:
        scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
        trial = builder(scratch, 0, 0)
        width = trial.outline[2] - trial.outline[0]
        _rooms[key] = snap(max(gap, len(trial.terminals) * TERMINAL_ROOM - width) + 9)
    return _rooms[key]


# gaps by device size, the same in every band
_rooms = {}


def covers(design, parts, spans):
    """One NWell over each PMOS group and one thick-oxide cover over each hv group."""
    for first, last, well, thick in spans:
        boxes = [part.outline for part in parts[first:last]]
        if well:
            draw.cover(design, "NWell", boxes)
        if thick:
            draw.cover(design, "ThickGateOx", boxes)


def plan(groups, start, fixed, name):
    """A band's builders and the channel height, width and depth below the channel that a trial gives.

    fixed lists (net, x, side) of Metal3 lines that meet the channel at a given x: spines and the
    VPGM trunk from above, the B2 line from below.
    """
    upper, upper_spans = builders(groups[0], "above", start, f"N{name}")
    lower, lower_spans = builders(groups[1], "below", start, f"P{name}")
    scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
    trial = build_tier(scratch, upper, 0, "above") + build_tier(scratch, lower, 0, "below")
    passing = [Terminal(net, "Metal3", (x, 0, x, 0), side) for net, x, side in fixed]
    return {"upper": (upper, upper_spans), "lower": (lower, lower_spans), "name": name,
            "height": channel.height([t for part in trial for t in part.terminals] + passing, RAILS),
            "width": max(part.outline[2] for part in trial), "depth": -min(part.outline[1] for part in trial)}


def band(design, planned, y, fixed):
    """A tier of PMOS over a channel over a tier of NMOS, the channel's bottom at y.

    The fixed lines may only lie within those of the plan, so that the channel is no taller.
    Returns the parts, tracks and the band's extent.
    """
    (upper, upper_spans), (lower, lower_spans) = planned["upper"], planned["lower"]
    height = planned["height"]
    lower_parts = build_tier(design, lower, y, "below")
    upper_parts = build_tier(design, upper, y + height, "above")
    top = max(part.outline[3] for part in upper_parts)
    bottom = min(part.outline[1] for part in lower_parts)
    passing = [Terminal(net, "Metal3", (x, top, x, top) if side == "above" else (x, bottom, x, bottom), side)
               for net, x, side in fixed]
    terminals = [t for part in upper_parts + lower_parts for t in part.terminals] + passing
    tracks, channel_top = channel.route(design, terminals, y, widths=RAILS)
    if channel_top > y + height:
        raise RuntimeError(f"band {planned['name']}: the channel came out {channel_top - y} nm tall against "
                           f"{height} nm planned")
    covers(design, upper_parts, upper_spans)
    covers(design, lower_parts, lower_spans)
    parts = upper_parts + lower_parts
    return {"parts": parts, "tracks": tracks, "top": top, "bottom": bottom,
            "box": draw.union([part.outline for part in parts] + list(tracks.values()))}


def generate(name="otp_sldrv", fingers=DRIVER_PMOS["ng"]):
    check_driver(fingers)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    pitch, sl_span = column_pitch()

    # Floorplan: driver rows centred on the array's columns, the B2 lines and spines left of them
    width = array.unit(HV_PMOS, DRIVER_PMOS["w"], DRIVER_PMOS["l"], fingers)["width"]
    row_x = snap((COLUMNS * pitch - width) // 2)
    nmos_width = array.unit(HV_NMOS, **DRIVER_NMOS)["width"]
    gate_lines = [snap(row_x - NMOS_GAP - nmos_width - SPINE_MARGIN - (index + 1) * LINE_PITCH)
                  for index in range(COLUMNS)]
    spines = {net: gate_lines[0] + (index + 1) * LINE_PITCH for index, net in enumerate(SPINES)}
    start = snap(max(row_x, max(spines.values()) + SPINE_MARGIN))

    # Logic planned with the VPGM trunk far out, which gives no lower channel than the trunk's real place
    def lines(index, trunk_x):
        lines = [(net, x, "above") for net, x in spines.items()] + [("VPGM", trunk_x, "above")]
        if index < COLUMNS:
            lines.append((f"B2_{index}", gate_lines[index], "below"))
        return lines

    bands = [column_slice(column) for column in range(COLUMNS)] + [predecode()]
    far = 10 * COLUMNS * pitch
    plans = [plan(groups, start, lines(index, far), str(index)) for index, groups in enumerate(bands)]
    trunk_x = snap(max((COLUMNS - 1) * pitch + sl_span[1] + WIDE_SPACE,
                       max(planned["width"] for planned in plans) + TRUNK_GAP))
    trunk = (trunk_x, 0, trunk_x + LINE, 0)

    # Drivers, column 0 at the bottom
    drivers, rows = [], row_pitch(fingers)
    for column in range(COLUMNS):
        span = (column * pitch + sl_span[0], column * pitch + sl_span[1])
        drivers.append(driver(design, column, row_x, column * rows, fingers, span, gate_lines[column], trunk))
    array.wells(design, HV_PMOS, [box for found in drivers for box in found["well"]])
    region = guardring.snap_out(draw.union([box for found in drivers for box in found["outline"]]
                                           + [(gate_lines[-1] - HALF, 0, gate_lines[-1] + HALF, 1)]))
    ring = guardring.draw(design, "ptap", region, RING_SPACING, "VSS", thick=True)
    inner = guardring.grow(region, round(RING_SPACING * 1000))
    for found in drivers:
        source = found["nmos_source"]
        draw.rect(design, "Metal1", inner[0] - guardring.TAP_WIDTH // 2, source[1], source[2], source[3])

    # Logic bands, column 0's slice at the bottom and the predecode on top
    cursor = ring[3] + RING_GAP + round(RING_SPACING * 1000) + guardring.TAP_WIDTH + BAND_GAP
    placed = []
    for index, planned in enumerate(plans):
        y = snap(cursor + planned["depth"] + 10)
        placed.append(band(design, planned, y, lines(index, trunk_x + LINE // 2)))
        cursor = placed[-1]["top"] + BAND_GAP
    logic = guardring.snap_out(draw.union([found["box"] for found in placed]))
    logic_ring = guardring.draw(design, "ptap", logic, RING_SPACING, "VSS")

    # SL lines from the bottom edge up to each driver's bar
    bottom = ring[1] - LEAD
    for column, found in enumerate(drivers):
        x0, x1 = column * pitch + sl_span[0], column * pitch + sl_span[1]
        draw.rect(design, "Metal3", x0, bottom, x1, found["sl_bar"][3])
        draw.pin(design, f"SL[{column}]", "Metal3", x0, bottom, x1, bottom + LEAD)

    # VPGM trunk from the lowest bar up through the logic. The port is the trunk's stretch beside
    # the drivers, so that the program current does not run the length of the logic.
    top = logic_ring[3] + LEAD
    draw.rect(design, "Metal3", trunk[0], drivers[0]["vpgm_bar"][1], trunk[2], top)
    draw.pin(design, "VPGM", "Metal3", trunk[0], drivers[0]["vpgm_bar"][1], trunk[2], drivers[-1]["vpgm_bar"][3])

    # B2 lines from each driver's gate up to its slice's channel
    for column, found in enumerate(drivers):
        x = gate_lines[column]
        draw.rect(design, "Metal3", x - DROP_WIDTH // 2, found["gate_y"], x + DROP_WIDTH // 2, placed[column]["bottom"])

    # Spines from the lowest band to the highest; the supplies and HOLD go on up to the top edge
    lowest = placed[0]["box"][1]
    for net, x in spines.items():
        ports = net in ("HOLD", "VDDG", "VDDLV", "VSS")
        high = top if ports else placed[-1]["top"]
        draw.rect(design, "Metal3", x - DROP_WIDTH // 2, lowest, x + DROP_WIDTH // 2, high)
        if ports:
            draw.pin(design, net, "Metal3", x - DROP_WIDTH // 2, top - LEAD, x + DROP_WIDTH // 2, top,
                     element=guardring.pin_element(design, net))

    # VSS down onto both rings
    x = spines["VSS"]
    half = guardring.TAP_WIDTH // 2
    logic_inner = guardring.grow(logic, round(RING_SPACING * 1000))
    draw.rect(design, "Metal3", x - DROP_WIDTH // 2, inner[3] + half, x + DROP_WIDTH // 2, lowest)
    stack(design, x, inner[3] + half)
    stack(design, x, logic_inner[1] - half)

    # inputs on their tracks in the predecode's channel
    for port in ("A[0]", "A[1]", "A[2]", "PGM", "PSTB", "DIN", "ISO"):
        draw.pin(design, port, "Metal4", *placed[-1]["tracks"][port])

    # Column 0's left edge on the bottom edge, where the block lines up the array's column 0
    design.column_origin = (0, bottom)
    design.column_pitch = pitch
    return design
