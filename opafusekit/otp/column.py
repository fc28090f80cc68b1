"""One column of eight bit cells with its read periphery, and the reference generator that sets VPD."""

from dataclasses import dataclass, field

import numpy as np
import laygo2.object.database
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance

from ..export import SubcellTemplate
from ..primitives import array, diffpair, guardring, mirror, strap
from ..tech import channel, draw
from ..tech.channel import HALF, PAD_STRETCH, Terminal
from ..tech.grids import PLACEMENT_PITCH, SPACE, placement_grid
from . import array as otp_array

ROWS = 8
REPLICAS = 4
STRING = 8

PORTS = (["SL", "VPGM"] + [f"RWLB[{row}]" for row in range(ROWS)] + [f"WWLB[{row}]" for row in range(ROWS)]
         + ["PASS", "PRE_B", "SEN", "REFEN", "VERIFY", "Q", "VPD", "VDDLV", "VSS"])

# Devices of the periphery, each a row of the device array primitive:
# name, device, w, l, fingers, drain, gate, source, units and dummies per side.
HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS = "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"

PASS_DEVICE = ("MPASS", HV_NMOS, 2.0, 0.6, 1, "BLI", "PASS", "BL", 1, 1)
REPLICA_PASS = ("MRPASS", HV_NMOS, 2.0, 0.6, 1, "RBLI", "PASS", "RBL", REPLICAS, 1)
SWITCH = ("MSW", HV_PMOS, 40.0, 0.5, 8, "RA", "VERIFY", "VPGM", 1, 0)

PULLDOWN = ("MPD", LV_NMOS, 2.0, 4.0, 1, "BLI", "VPD", "VSS", 1, 1)
REPLICA_PULLDOWN = ("MRPD", LV_NMOS, 2.0, 4.0, 1, "RBLI", "VPD", "VSS", REPLICAS, 1)

SENSE_PMOS = [
    ("MSP", LV_PMOS, 2.0, 0.5, 1, "SP", "BLI", "VDDLV", 1, 1),
    ("MSC1", LV_PMOS, 2.0, 0.13, 1, "SA", "AMPB", "SP", 1, 1),
    ("MZP", LV_PMOS, 1.0, 0.13, 1, "BLI", "PRE_B", "SA", 1, 1),
    ("MRP", LV_PMOS, 0.5, 0.13, 1, "PRE", "PRE_B", "VDDLV", 1, 1),
    ("MLP", LV_PMOS, 2.0, 0.5, 1, "SB", "SA", "VDDLV", 1, 1),
    ("MKP", LV_PMOS, 1.0, 0.13, 1, "KP", "SB", "VDDLV", 1, 1),
    ("MKC1", LV_PMOS, 1.0, 0.13, 1, "SA", "AMP", "KP", 1, 1),
    ("MAP1", LV_PMOS, 1.0, 0.13, 1, "AP1", "PRE", "VDDLV", 1, 1),
    ("MAP2", LV_PMOS, 1.0, 0.13, 1, "AMPB", "AMP", "AP1", 1, 1),
    ("MBP1", LV_PMOS, 1.0, 0.13, 1, "BP1", "SEN", "VDDLV", 1, 1),
    ("MBP2", LV_PMOS, 1.0, 0.13, 1, "AMP", "AMPB", "BP1", 1, 1),
    ("MTP", LV_PMOS, 0.5, 0.13, 1, "SO", "SB", "VDDLV", 1, 1),
    ("MQP", LV_PMOS, 0.5, 0.13, 1, "Q", "SO", "VDDLV", 1, 1),
]
SENSE_NMOS = [
    ("MSN", LV_NMOS, 1.0, 0.5, 1, "SN", "BLI", "VSS", 1, 1),
    ("MSC2", LV_NMOS, 1.0, 0.13, 1, "SA", "AMP", "SN", 1, 1),
    ("MZN", LV_NMOS, 1.0, 0.13, 1, "BLI", "PRE", "SA", 1, 1),
    ("MRN", LV_NMOS, 0.5, 0.13, 1, "PRE", "PRE_B", "VSS", 1, 1),
    ("MLN", LV_NMOS, 1.0, 0.5, 1, "SB", "SA", "VSS", 1, 1),
    ("MKN", LV_NMOS, 0.5, 0.13, 1, "KN", "SB", "VSS", 1, 1),
    ("MKC2", LV_NMOS, 0.5, 0.13, 1, "SA", "AMPB", "KN", 1, 1),
    ("MAN1", LV_NMOS, 0.5, 0.13, 1, "AMPB", "PRE", "VSS", 1, 1),
    ("MAN2", LV_NMOS, 0.5, 0.13, 1, "AMPB", "AMP", "VSS", 1, 1),
    ("MBN1", LV_NMOS, 0.5, 0.13, 1, "AMP", "SEN", "VSS", 1, 1),
    ("MBN2", LV_NMOS, 0.5, 0.13, 1, "AMP", "AMPB", "VSS", 1, 1),
    ("MTN", LV_NMOS, 0.5, 0.13, 1, "SO", "SB", "VSS", 1, 1),
    ("MQN", LV_NMOS, 0.5, 0.13, 1, "Q", "SO", "VSS", 1, 1),
]
REFERENCE_PMOS = [
    ("MVP", LV_PMOS, 2.0, 0.5, 1, "VP", "VM", "VDDLV", 1, 1),
    ("MVC1", LV_PMOS, 2.0, 0.13, 1, "VM", "REFEN_B", "VP", 1, 1),
    ("MEP", LV_PMOS, 0.5, 0.13, 1, "REFEN_B", "REFEN", "VDDLV", 1, 1),
    ("MBE", LV_PMOS, 1.0, 0.13, 1, "BT", "REFEN_B", "VDDLV", 1, 1),
    ("MXU", LV_PMOS, 0.5, 0.13, 1, "X", "REFEN", "VDDLV", 1, 1),
    ("MO", LV_PMOS, 16.0, 0.5, 4, "VPD", "X", "VDDLV", 1, 1),
]
# a MOS capacitor and not a matched device, so it has no dummies
COMPENSATION = ("MCC", LV_PMOS, 18.0, 5.0, 4, "VDDLV", "XC", "VDDLV", 1, 0)
REFERENCE_NMOS = [
    ("MD", LV_NMOS, 2.0, 2.0, 1, "VPD", "VPD", "VSS", 4, 1),
    ("MB", LV_NMOS, 2.0, 2.0, 1, "NB", "NB", "VSS", 1, 1),
    ("MVN", LV_NMOS, 1.0, 0.5, 1, "VN", "VM", "VSS", 1, 1),
    ("MVC2", LV_NMOS, 1.0, 0.13, 1, "VM", "REFEN", "VN", 1, 1),
    ("MEN", LV_NMOS, 0.5, 0.13, 1, "REFEN_B", "REFEN", "VSS", 1, 1),
    ("MVD", LV_NMOS, 0.5, 0.13, 1, "VPD", "REFEN_B", "VSS", 1, 1),
]

# amplifier: NMOS pair of 2 x 2 um a side with its tail, and a 1:1 PMOS mirror of 2 x 1 um a side
PAIR = {"device": LV_NMOS, "w": 2.0, "l": 1.0, "ng": 1, "units": 2, "dummies": 1,
        "tail": {"w": 2.0, "l": 2.0, "ng": 1, "units": 1}}
PAIR_NETS = {"INP": "VM", "INN": "RBLI", "DP": "D1", "DN": "X", "VB": "NB", "VSS": "VSS"}
LOAD = {"device": LV_PMOS, "w": 1.0, "l": 1.0, "ng": 1, "ratio": (2, 2), "dummies": 1}
LOAD_NETS = {"IN": "D1", "OUT": "X", "S": "VDDLV", "B": "VDDLV"}

# rppd: name, w, l, the net on its lower head and on its upper head
RESISTORS = [
    ("RSH", 0.5, 19.0, "RBLI", "VM"),
    ("RB0", 0.5, 20.0, "BT", "RB1"),
    ("RB1", 0.5, 20.0, "RB1", "RB2"),
    ("RB2", 0.5, 20.0, "RB2", "RB3"),
    ("RB3", 0.5, 20.0, "RB3", "RB4"),
    ("RB4", 0.5, 20.0, "RB4", "NB"),
    ("RZ", 1.0, 10.0, "X", "XC"),
]
# the reference string, eight units in series from RS to VPGM
UNIT = {"w": 4.0, "l": 20.4}

# The channel's supply tracks are sized by the strap primitive. In its operating point at ff and
# -40 C the column alone returns 0.48 mA to VSS in a normal read.
RAIL_MA = 1
RAILS = {net: strap.width("Metal4", RAIL_MA) for net in ("VDDLV", "VSS", "VPGM")}

# spacings (nm)
GAP = 800                      # between parts of one kind
GROUP_GAP = 2500               # between hv and lv parts, and around the resistors
HEAD_REACH = 700               # a narrow head's Metal1 runs out sideways so that both heads get a column
TAP = {"w": 1.0, "l": 1.0}     # NBL.a wants an ntap1 of 1 um
TAP_GAP = 1600                 # NBL.b, 1.5 um between the buried layers of two ntaps
TIE_EVERY = 3
WELL_AROUND_TAP = 620
RING_SPACING = 1.0
REGION_GAP = 3000              # between the periphery's ring and the tiles' rings
REPLICA_GAP = 3500             # tiles ring to replica ring, room for the replica's straps
STRING_GAP = 2000
STRING_SPACE = 1000
RIGHT_OF_RING = 500            # the replica's lead length
TARGET_SLACK = 100
LONE_CONTACT = 320             # M1.d, 0.09 um2 with the 290 nm pad's height


@dataclass
class Part:
    outline: tuple
    terminals: list = field(default_factory=list)
    boxes: dict = field(default_factory=dict)


def shift(box, dx, dy):
    return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy


def snap(value):
    return value - value % PLACEMENT_PITCH


# Parts

def mos(design, spec, x, y, side, skip=(), taps=True):
    """One row of the device array primitive, with its gate bar and drain track run across the whole row.

    An hv PMOS gets well ties on its source at both ends, unless taps is False and its well is tied elsewhere.
    """
    name, device, w, l, ng, drain, gate, source, units, dummies = spec
    row = array.row(design, device, w, l, ng, [gate] * units, [drain] * units, dummies, x=x, y=y, prefix=f"{name}_")
    left, right = row.source_bar[0], row.source_bar[2]
    gate_bar = (left, row.gate_bar[1], right, row.gate_bar[3])
    draw.rect(design, "Metal1", *gate_bar)

    # The drain track runs across the row only where the gate's and source's Metal2 pads,
    # which may then sit above and below it, keep M2.b from it.
    drain_track = row.drain_tracks[drain]
    if min(gate_bar[1] - drain_track[3], drain_track[1] - row.source_bar[3]) >= SPACE["Metal2"]:
        drain_track = (left, drain_track[1], right, drain_track[3])
        draw.rect(design, "Metal2", *drain_track)
    elif units == 1 and ng == 1:
        # A lone drain pad grows up for M2.d and its contact's Metal1 sideways for M1.d. Every
        # other column keeps a pitch from it, so neither comes near the gate's or source's pads.
        x, y = (drain_track[0] + drain_track[2]) // 2, (drain_track[1] + drain_track[3]) // 2
        drain_track = (x - HALF, y - HALF, x + HALF, y - HALF + PAD_STRETCH)
        draw.rect(design, "Metal2", *drain_track)
        draw.rect(design, "Metal1", x - LONE_CONTACT // 2, y - HALF, x + LONE_CONTACT // 2, y + HALF)
    boxes = {"S": row.source_bar, "G": gate_bar, "D": drain_track}
    if device == HV_PMOS and taps:
        boxes["B"] = array.taps(design, row, True, rail=False)
    outline = draw.union(row.outline)
    if device in (HV_PMOS, HV_NMOS):
        array.wells(design, device, row.outline)
    part = Part(outline, boxes=boxes)
    for terminal, net, layer, box, stretch in (("S", source, "Metal1", row.source_bar, -1),
                                               ("G", gate, "Metal1", gate_bar, 1),
                                               ("D", drain, "Metal2", drain_track, 1)):
        if terminal not in skip:
            part.terminals.append(Terminal(net, layer, box, side, stretch))
    return part


def tap(design, name, kind, x, y, side, net=None):
    """A substrate or well tie, on VSS or VDDLV unless net names another supply."""
    placed = draw.place(design, f"{kind}1", name, x, y, **TAP)
    box = draw.pin_box(placed, "TAP")
    outline = draw.bbox(placed)
    if kind == "ntap":
        outline = draw.union([outline, guardring.grow(box, WELL_AROUND_TAP)])
    net = net or ("VDDLV" if kind == "ntap" else "VSS")
    return Part(outline, [Terminal(net, "Metal1", box, side)])


def resistor(design, spec, x, y, side):
    """An upright rppd; a narrow one gets its heads run out sideways, the lower to the left and the upper to the right."""
    name, w, l, lower, upper = spec
    placed = draw.place(design, "rppd", name, x, y, w=w, l=l)
    heads = [draw.pin_box(placed, "MINUS"), draw.pin_box(placed, "PLUS")]
    outline = draw.bbox(placed)
    if heads[0][2] - heads[0][0] < 2 * HALF + channel.TRACK_PITCH:
        heads[0] = (heads[0][0] - HEAD_REACH, heads[0][1], heads[0][2], heads[0][3])
        heads[1] = (heads[1][0], heads[1][1], heads[1][2] + HEAD_REACH, heads[1][3])
        for head in heads:
            draw.rect(design, "Metal1", *head)
        outline = draw.union([outline] + heads)
    return Part(outline, [Terminal(lower, "Metal1", heads[0], side, -1), Terminal(upper, "Metal1", heads[1], side, 1)])


def extent(design, offset=(0, 0)):
    """Bounding box of everything in a design, sub-cells and PCells included."""
    boxes = []
    for element in design.elements.values():
        if isinstance(element, (Rect, Pin)):
            xy = np.asarray(element.xy)
            boxes.append((int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())))
        elif isinstance(element, VirtualInstance):
            x, y = (int(v) for v in np.asarray(element.xy).reshape(-1)[:2])
            for shape in element.native_elements.values():
                xy = np.asarray(shape.xy)
                boxes.append((x + int(xy[:, 0].min()), y + int(xy[:, 1].min()),
                              x + int(xy[:, 0].max()), y + int(xy[:, 1].max())))
        elif isinstance(element, Instance) and isinstance(element.params, dict) and "design" in element.params:
            boxes.append(extent(element.params["design"], tuple(int(v) for v in element.xy)))
        elif isinstance(element, Instance):
            boxes.append(draw.bbox(element))
    return shift(draw.union(boxes), *offset)


def subcell(design, inner, x, y, name):
    """Place a finished design as a named sub-cell with its origin at (x, y)."""
    box = extent(inner)
    template = SubcellTemplate(inner, (box[2] - box[0], box[3] - box[1]))
    instance = template.generate(name=name)
    design.place(inst=instance, grid=placement_grid(), mn=[x // PLACEMENT_PITCH, y // PLACEMENT_PITCH])
    return instance


def pin_of(inner, name, offset):
    xy = np.asarray(inner.pins[name].xy)
    box = int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())
    return shift(box, *offset)


def primitive(design, inner, nets, x, y, side, name):
    """A primitive's own cell; each of its ports that nets names becomes a terminal."""
    subcell(design, inner, x, y, name)
    part = Part(extent(inner, (x, y)))
    for port, net in nets.items():
        box = pin_of(inner, port, (x, y))
        layer = inner.pins[port].layer[0]
        part.terminals.append(Terminal(net, layer, box, side, -1 if port in ("VSS", "S", "B", "VB") else 1))
    return part


# Tiers

def build_tier(design, builders, y, side, targets=None):
    """Draw a tier's parts left to right; above the channel they sit on y, below it they hang from y.

    targets maps a part's index to an x that its anchor box (a name in Part.boxes) must cover.
    """
    scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
    parts, cursor = [], 0
    for index, (builder, gap) in enumerate(builders):
        trial = builder(scratch, 0, 0)
        x = cursor + gap - trial.outline[0]
        if targets and index in targets:
            where, anchor = targets[index]
            box = trial.boxes[anchor]
            wanted = where - (box[0] + box[2]) // 2
            if wanted < x - TARGET_SLACK:
                raise ValueError(f"part {index} must sit at {wanted} nm to meet {anchor} at {where}, "
                                 f"but the tier is already at {x}")
            x = max(x, wanted)
        x = snap(x)
        top = y - trial.outline[3] if side == "below" else y - trial.outline[1]
        base = snap(top) if side == "below" else -snap(-top)
        part = builder(design, x, base)
        parts.append(part)
        cursor = part.outline[2]
    return parts


def generate(name="otp_column", pulldown=PULLDOWN, replica_pulldown=REPLICA_PULLDOWN):
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    tiles = otp_array.generate("otp_column_tiles", rows=ROWS, columns=1)
    replicas = otp_array.generate("otp_replica_stack", rows=REPLICAS, columns=1, tile="otp_replica")
    load = mirror.generate("otp_column_load", **LOAD)
    pair = diffpair.generate("otp_column_pair", **PAIR)

    def row_of(spec, skip=()):
        return lambda d, x, y: mos(d, spec, x, y, "above", skip)

    def row_below(spec):
        return lambda d, x, y: mos(d, spec, x, y, "below")

    def tie(kind, index, side):
        return lambda d, x, y: tap(d, f"T{kind[0].upper()}{index}", kind, x, y, side)

    def tied(builders, kind, side, first):
        """The builders with a tie after every few, because LU.a and LU.b allow 20 um to the nearest tie."""
        found, count = [], first
        gap = TAP_GAP if kind == "ntap" else GAP
        for index, builder in enumerate(builders):
            found.append((builder, gap if index % TIE_EVERY == 0 else GAP))
            if index % TIE_EVERY == TIE_EVERY - 1 or index == len(builders) - 1:
                found.append((tie(kind, count, side), gap))
                count += 1
        return found, count

    # Upper tier: sense PMOS, the two pass devices under BL and RBL, then the reference's PMOS and
    # its hv switch. The sense devices on BLI end next to the pass device.
    upper, ties = tied([row_of(spec) for spec in reversed(SENSE_PMOS)], "ntap", "above", 0)
    upper.insert(0, (tie("ntap", ties, "above"), 0))
    passes = len(upper)
    upper += [(row_of(PASS_DEVICE, skip=("S",)), GROUP_GAP), (row_of(REPLICA_PASS, skip=("S",)), GAP)]
    reference = [row_of(REFERENCE_PMOS[-1]), lambda d, x, y: primitive(d, load, LOAD_NETS, x, y, "above", "XLOAD"),
                 row_of(REFERENCE_PMOS[4]), row_of(COMPENSATION)] + [row_of(spec) for spec in REFERENCE_PMOS[:4]]
    more, _ = tied(reference, "ntap", "above", ties + 1)
    upper += [(tie("ntap", ties + 20, "above"), GROUP_GAP)] + more + [(row_of(SWITCH), GROUP_GAP)]

    # Lower tier: sense NMOS, the pull-down under the pass device, then the reference's NMOS and resistors
    lower, ties = tied([row_below(spec) for spec in reversed(SENSE_NMOS)], "ptap", "below", 0)
    lower.insert(0, (tie("ptap", ties, "below"), 0))
    lower.append((row_below(pulldown), GAP))
    reference = [row_below(replica_pulldown), row_below(REFERENCE_NMOS[0]),
                 lambda d, x, y: resistor(d, RESISTORS[0], x, y, "below"),
                 lambda d, x, y: primitive(d, pair, PAIR_NETS, x, y, "below", "XPAIR"),
                 lambda d, x, y: resistor(d, RESISTORS[-1], x, y, "below")]
    reference += [row_below(spec) for spec in REFERENCE_NMOS[1:]]
    reference += [lambda d, x, y, spec=spec: resistor(d, spec, x, y, "below") for spec in RESISTORS[1:-1]]
    more, _ = tied(reference, "ptap", "below", ties + 1)
    lower += [(tie("ptap", ties + 20, "below"), GAP)] + more

    # The tiles go where the pass device falls in the tier, and the replicas and string beside them.
    scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
    trial = build_tier(scratch, upper, 0, "above")
    drain = trial[passes].boxes["S"]
    tiles_box = extent(tiles)
    replicas_box = extent(replicas)
    bl_offset = sum(pin_of(tiles, "BL[0]", (0, 0))[0::2]) // 2
    tiles_x = snap((drain[0] + drain[2]) // 2 - bl_offset)
    replicas_x = snap(tiles_x + tiles_box[2] + REPLICA_GAP - replicas_box[0])
    bl_x = sum(pin_of(tiles, "BL[0]", (tiles_x, 0))[0::2]) // 2
    rbl_x = sum(pin_of(replicas, "BL[0]", (replicas_x, 0))[0::2]) // 2
    targets = {passes: (bl_x, "S"), passes + 1: (rbl_x, "S")}

    unit = draw.template("rppd").geometry(UNIT)["bbox"]
    unit_width = unit[1][0] - unit[0][0]
    string_x = snap(replicas_x + replicas_box[2] + STRING_GAP - unit[0][0])
    string_pitch = snap(unit_width + STRING_SPACE)

    # columns that come down from the tiles, replicas and string
    replica_ring = shift(replicas.ring, replicas_x, 0)
    tiles_ring = shift(tiles.ring, tiles_x, 0)
    wwlb_strap_x = replica_ring[0] - RIGHT_OF_RING + HALF
    heads = draw.template("rppd").pins(UNIT)
    head_width = int(heads["MINUS"].xy[1][0] - heads["MINUS"].xy[0][0])
    head_left = int(heads["MINUS"].xy[0][0])
    ra_x = snap(string_x + head_left + head_width + (string_pitch - head_width) // 2)
    vpgm_x = snap(string_x + (STRING - 1) * string_pitch + head_left + head_width - HALF - 200)
    drops = {
        "tiles_vss": snap(tiles_ring[0] + 1500),
        "replica_vss": snap(replica_ring[2] - 1500),
        "replica_vpgm": snap(wwlb_strap_x),
        "ra": ra_x,
        "string_vpgm": vpgm_x,
    }
    drop_nets = {"tiles_vss": "VSS", "replica_vss": "VSS", "replica_vpgm": "VPGM", "ra": "RA", "string_vpgm": "VPGM"}

    # Plan: the channel's height from a trial of both tiers, then the real tiers around it
    scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
    trial_upper = build_tier(scratch, upper, 0, "above", targets)
    trial_lower = build_tier(scratch, lower, 0, "below")
    reserved = [Terminal(None, "Metal3", (x, 0, x, 0), "above") for x in (bl_x, rbl_x)]
    passing = [Terminal(drop_nets[key], "Metal3", (x, 0, x, 0), "above") for key, x in drops.items()]
    trial = [t for part in trial_upper + trial_lower for t in part.terminals] + passing + reserved
    height = channel.height(trial, RAILS)

    lower_parts = build_tier(design, lower, 0, "below")
    upper_parts = build_tier(design, upper, height, "above", targets)
    pass_parts = upper_parts[passes:passes + 2]
    upper_top = max(part.outline[3] for part in upper_parts)
    reserved = [Terminal(None, "Metal3", (x, upper_top, x, upper_top), "above") for x in (bl_x, rbl_x)]
    passing = [Terminal(drop_nets[key], "Metal3", (x, upper_top, x, upper_top), "above")
               for key, x in drops.items()]
    terminals = [t for part in upper_parts + lower_parts for t in part.terminals] + passing + reserved
    tracks, top = channel.route(design, terminals, 0, widths=RAILS)
    if top > height:
        raise RuntimeError(f"the channel came out {top} nm tall against the {height} nm planned")

    # Wells of the upper tier's lv PMOS, and thick oxide over the pass devices
    draw.cover(design, "NWell", [part.outline for part in upper_parts[:passes]])
    draw.cover(design, "NWell", [part.outline for part in upper_parts[passes + 2:-1]])
    draw.cover(design, "ThickGateOx", [part.outline for part in pass_parts])

    # Periphery ring
    region = draw.union([part.outline for part in upper_parts + lower_parts] + list(tracks.values()))
    ring = guardring.draw(design, "ptap", guardring.snap_out(region), RING_SPACING, "VSS")

    # Tiles, replicas and string above the ring
    base = snap(ring[3] + REGION_GAP - min(tiles_box[1], replicas_box[1]))
    subcell(design, tiles, tiles_x, base, "XTILES")
    subcell(design, replicas, replicas_x, base, "XREPLICAS")
    tiles_ring = shift(tiles.ring, tiles_x, base)
    replica_ring = shift(replicas.ring, replicas_x, base)
    ring_band = guardring.PSD_ENCLOSURE + guardring.TAP_WIDTH // 2

    # BL and RBL down to their pass devices' sources, on Metal3 over the devices because each
    # drain track on Metal2 lies across the way
    for inner, x0, pass_part in ((tiles, tiles_x, pass_parts[0]), (replicas, replicas_x, pass_parts[1])):
        lead = pin_of(inner, "BL[0]", (x0, base))
        x = (lead[0] + lead[2]) // 2
        source = pass_part.boxes["S"]
        y = snap((source[1] + source[3]) // 2)
        turn = snap(upper_top + PAD_STRETCH)
        draw.rect(design, "Metal2", lead[0], turn - HALF, lead[2], lead[1])
        draw.via(design, "Metal2", "Metal3", x, turn)
        draw.rect(design, "Metal3", x - channel.DROP_WIDTH // 2, y, x + channel.DROP_WIDTH // 2, turn)
        stack(design, x, y, -1)

    # replica gates on the replica ring, replica wells on a Metal4 strap
    leads = [pin_of(replicas, f"RWLB[{row}]", (replicas_x, base)) for row in range(REPLICAS)]
    strap_x = replica_ring[0] + ring_band
    draw.rect(design, "Metal2", strap_x - HALF, leads[0][1], strap_x + HALF, leads[-1][3])
    for row in range(REPLICAS - 1):
        middle = snap((leads[row][3] + leads[row + 1][1]) // 2)
        draw.via(design, "Metal1", "Metal2", strap_x, middle)
    wells = [pin_of(replicas, f"WWLB[{row}]", (replicas_x, base)) for row in range(REPLICAS)]
    vpgm_drop = drops["replica_vpgm"]
    strap_bottom = snap(replica_ring[1] - 1000)
    draw.rect(design, "Metal4", wells[0][0], strap_bottom - HALF, wells[0][0] + 2 * HALF, wells[-1][3])
    draw.via(design, "Metal3", "Metal4", vpgm_drop, strap_bottom)
    draw.rect(design, "Metal3", vpgm_drop - channel.DROP_WIDTH // 2, upper_top, vpgm_drop + channel.DROP_WIDTH // 2,
              strap_bottom)

    # the rings' VSS drops, with a via onto the periphery ring where they cross it
    for key, ring_box in (("tiles_vss", tiles_ring), ("replica_vss", replica_ring)):
        x = drops[key]
        y = snap(ring_box[1] + ring_band)
        stack(design, x, y, -1)
        draw.rect(design, "Metal3", x - channel.DROP_WIDTH // 2, upper_top, x + channel.DROP_WIDTH // 2, y)
        stack(design, x, snap(ring[3] - ring_band), 1)

    # reference string: eight units in series from RS (unit 0's upper head) to VPGM (unit 7's upper head)
    string_y = snap(replica_ring[1] - unit[0][1])
    units = []
    for index in range(STRING):
        units.append(draw.place(design, "rppd", f"RR{index}", string_x + index * string_pitch, string_y, **UNIT))
    for index in range(STRING - 1):
        head = "MINUS" if index % 2 == 0 else "PLUS"
        left, right = draw.pin_box(units[index], head), draw.pin_box(units[index + 1], head)
        draw.rect(design, "Metal1", left[0], left[1], right[2], left[3])
    ra_head = draw.pin_box(units[0], "MINUS")
    ra_y = snap((ra_head[1] + ra_head[3]) // 2)
    stack(design, drops["ra"], ra_y, -1)
    draw.rect(design, "Metal3", drops["ra"] - channel.DROP_WIDTH // 2, upper_top, drops["ra"] + channel.DROP_WIDTH // 2,
              ra_y)
    top_head = draw.pin_box(units[-1], "PLUS")
    vpgm_y = snap((top_head[1] + top_head[3]) // 2)
    stack(design, drops["string_vpgm"], vpgm_y, 1)
    draw.rect(design, "Metal3", drops["string_vpgm"] - channel.DROP_WIDTH // 2, upper_top,
              drops["string_vpgm"] + channel.DROP_WIDTH // 2, vpgm_y)

    # RS: the replicas' SL over to unit 0's upper head
    sl = pin_of(replicas, "SL[0]", (replicas_x, base))
    rs_head = draw.pin_box(units[0], "PLUS")
    rs_x = snap((rs_head[0] + rs_head[2]) // 2)
    rs_y = snap((rs_head[1] + rs_head[3]) // 2)
    bridge = snap(max(sl[3], rs_head[3]) + 1000)
    draw.rect(design, "Metal3", sl[0], sl[1], sl[2], bridge + HALF)
    draw.rect(design, "Metal3", sl[0], bridge - HALF, rs_x + HALF, bridge + HALF)
    draw.rect(design, "Metal3", rs_x - HALF, rs_y, rs_x + HALF, bridge + HALF)
    stack(design, rs_x, rs_y, 1)

    # Ports
    for port in ["SL"]:
        draw.pin(design, port, "Metal3", *pin_of(tiles, "SL[0]", (tiles_x, base)))
    for row in range(ROWS):
        draw.pin(design, f"RWLB[{row}]", "Metal2", *pin_of(tiles, f"RWLB[{row}]", (tiles_x, base)))
        draw.pin(design, f"WWLB[{row}]", "Metal4", *pin_of(tiles, f"WWLB[{row}]", (tiles_x, base)))
    for port in ("VPGM", "PASS", "PRE_B", "SEN", "REFEN", "VERIFY", "Q", "VPD", "VDDLV", "VSS"):
        draw.pin(design, port, "Metal4", *tracks[port], element=guardring.pin_element(design, port))
    return design


def stack(design, x, y, stretch):
    """Via1 and Via2 on a Metal1 shape at (x, y), with the lone Metal2 pad stretched for M2.d."""
    draw.via(design, "Metal1", "Metal2", x, y)
    reach = y + stretch * (PAD_STRETCH - HALF)
    draw.rect(design, "Metal2", x - HALF, min(y - HALF, reach), x + HALF, max(y + HALF, reach))
    draw.via(design, "Metal2", "Metal3", x, y)
