"""Eight RWLb and WWLb drivers left of the array, with the row decode, clamps, shifters and the replica row."""

from dataclasses import dataclass, field

import laygo2.object.database

from ..primitives import array, guardring, strap
from ..tech import channel, draw
from ..tech.channel import HALF, PAD_STRETCH, Terminal
from ..tech.grids import SPACE
from . import array as otp_array
from . import bitcell
from .column import (GAP, GROUP_GAP, HV_NMOS, HV_PMOS, LONE_CONTACT, LV_NMOS, LV_PMOS, TAP_GAP, Part, build_tier, mos,
                     snap, tap)

ROWS = 8
PROGRAM_MA = bitcell.PROGRAM_MA

PORTS = ([f"RWLB[{row}]" for row in range(ROWS)] + [f"WWLB[{row}]" for row in range(ROWS)]
         + ["RWLR", "A[3]", "A[4]", "A[5]", "ROW[0]", "ROW[1]", "ROW[2]", "RSEL", "PGM", "ISO", "HOLD",
            "VPGM", "VDDG", "VDDLV", "VSS"])

# The WWLb driver of each row: its NMOS in halves of 32 fingers, each with a substrate tie at
# both ends for LU.b, and its PMOS beside them in the row's strip.
DRIVER_NMOS = {"w": 80.0, "l": 0.6, "ng": 32}
DRIVER_PMOS = {"w": 4.0, "l": 0.5, "ng": 2}
HALVES = 2

# channel supplies, and the lines that carry the program current
RAIL_MA = 1
RAILS = {net: strap.width("Metal4", RAIL_MA) for net in ("VDDG", "VDDLV", "VSS", "VPGM")}
VSS_STRAP = strap.width("Metal2", PROGRAM_MA)
VPGM_COLUMN = strap.width("Metal3", PROGRAM_MA)
WWLB_LINE = strap.width("Metal4", PROGRAM_MA)

# nets that every band reaches on a Metal3 line at the left
SPINE = ["VDDG", "VDDLV", "ISO", "HOLD", "ER", "EW", "C0", "T0", "C1", "T1", "C2", "T2"]

# The predecode lines. A band's later members take them from a spine of their own in the gap
# before them, so that no band carries them across its first member.
LINES = ["ER", "EW", "C0", "T0", "C1", "T1", "C2", "T2"]

# The bands, bottom up: the predecode with the replica row, then two row slices in each
BANDS = [("predecode", "replica"), (0, 1), (2, 3), (4, 5), (6, 7)]

# spacings (nm)
HV_GAP = 1000                  # NBL.b between the ties of two hv PMOS rows
BAND_GAP = 3000                # NW.d1 from one band's PMOS wells to the next band's NMOS
SPINE_MARGIN = 1500
FEED_MARGIN = 2000
VSS_LINE = 500
FEED_PITCH = 500
STRIP_GAP = 1500               # NW.d1 and NW.f1 between the PMOS's well and the NMOS's ties
HALF_GAP = 1000                # between the ties of two NMOS halves
COLUMN_TO_DRIVER = 1500
ABOVE_DRAIN = 750              # the RWLb lead crosses the NMOS this far above its drain track
SOURCE_VIA = 750               # the NMOS's source vias this far below its drain track
STRIP_LIFT = 8000              # room under the lowest strip for its ring and the VSS strap
TIE_REACH = 500                # the PMOS's source and gate Via1 this far into its left tie
COLUMN_VIAS = 5                # odd, so that the middle one falls on the channel's own Via3
TIES_EVERY = 2                 # a spread tier's parts keep LU.a and LU.b with a tie every two
PAD_MARGIN = 100
RING_SPACING = 1.0
LEAD = 500


def check_bands(bands):
    """Every row, the predecode and the replica in exactly one band."""
    members = [member for band in bands for member in band]
    wanted = sorted(map(repr, list(range(ROWS)) + ["predecode", "replica"]))
    if sorted(map(repr, members)) != wanted or any(not band for band in bands):
        raise ValueError(f"bands {bands} must hold rows 0 to {ROWS - 1}, the predecode and the replica, "
                         "each exactly once, and no band may be empty")


def check_leads(ours, theirs):
    """Each output must leave on the layer and at the y span of the array's own lead of that row."""
    wrong = [f"{port} {ours.get(port)} against {lead}" for port, lead in theirs.items() if ours.get(port) != lead]
    if wrong:
        raise ValueError("outputs off the array's leads: " + "; ".join(wrong))


def leads(design, origin_y=0):
    """Layer and y span of each RWLB and WWLB pin, from row 0's origin."""
    found = {}
    for pin in design.pins.values():
        if pin.netname.startswith(("RWLB[", "WWLB[")):
            y = sorted(int(v) for v in pin.xy[:, 1])
            found[pin.netname] = (str(pin.layer[0]), y[0] - origin_y, y[1] - origin_y)
    return found


# Device specs in column.mos() order: name, device, w, l, fingers, drain, gate, source, units, dummies

def lv(name, device, w, drain, gate, source, ng=1):
    return (name, device, w, 0.13, ng, drain, gate, source, 1, 1)


def hvp(name, w, ng, drain, gate, source="VPGM", units=1, dummies=0):
    return (name, HV_PMOS, w, 0.5, ng, drain, gate, source, units, dummies)


def hvn(name, w, ng, drain, gate, source="VSS"):
    return (name, HV_NMOS, w, 0.6, ng, drain, gate, source, 1, 0)


@dataclass
class Gang:
    """Devices in one row that share drain and source, each with its own gate."""

    name: str
    device: str
    w: float
    l: float
    drain: str
    gates: tuple
    source: str
    ng: int = 1


@dataclass
class Shared:
    """Devices in one row that share gate and source, each drain net on a track of its own."""

    name: str
    device: str
    w: float
    l: float
    drains: tuple
    gate: str
    source: str


@dataclass
class Untied:
    """An hv PMOS whose well is on another net than its source, tied by its neighbours in the group."""

    spec: tuple


@dataclass
class Group:
    """Parts that share one well or one thick-oxide cover; well is the NWell net of a PMOS group."""

    thick: bool
    well: str = None
    parts: list = field(default_factory=list)


def predecode():
    """PGM and RSEL enables and the three address bits, each a true and complement line.

    The line drivers are drawn in fingers of 2 um at most, so that the tiers stay as tall as the replica's.
    """
    upper = [lv("MPI1", LV_PMOS, 2.0, "PGMB", "PGM", "VDDG"), lv("MPI3", LV_PMOS, 8.0, "EW", "PGMB", "VDDG", ng=4),
             Gang("MEN12", LV_PMOS, 2.0, 0.13, "ERB", ("RSEL", "PGMB"), "VDDG"),
             lv("MEN5", LV_PMOS, 8.0, "ER", "ERB", "VDDG", ng=4)]
    lower = [lv("MPI2", LV_NMOS, 1.0, "PGMB", "PGM", "VSS"), lv("MPI4", LV_NMOS, 4.0, "EW", "PGMB", "VSS", ng=2),
             lv("MEN3", LV_NMOS, 2.0, "ERB", "RSEL", "EN1"), lv("MEN4", LV_NMOS, 2.0, "EN1", "PGMB", "VSS"),
             lv("MEN6", LV_NMOS, 4.0, "ER", "ERB", "VSS", ng=2)]
    for bit in range(3):
        address, select = f"A[{bit + 3}]", f"ROW[{bit}]"
        x, y, t, c = f"X{bit}", f"Y{bit}", f"T{bit}", f"C{bit}"
        upper += [Gang(f"MA{bit}1", LV_PMOS, 0.5, 0.13, x, (address, "EW"), "VDDG"),
                  Gang(f"MA{bit}5", LV_PMOS, 0.5, 0.13, y, (select, "PGMB"), "VDDG"),
                  Gang(f"MA{bit}9", LV_PMOS, 3.0, 0.13, t, (x, y), "VDDG", ng=2),
                  lv(f"MA{bit}13", LV_PMOS, 8.0, c, t, "VDDG", ng=4)]
        lower += [lv(f"MA{bit}3", LV_NMOS, 1.0, x, address, f"XN{bit}"),
                  lv(f"MA{bit}4", LV_NMOS, 1.0, f"XN{bit}", "EW", "VSS"),
                  lv(f"MA{bit}7", LV_NMOS, 1.0, y, select, f"YN{bit}"),
                  lv(f"MA{bit}8", LV_NMOS, 1.0, f"YN{bit}", "PGMB", "VSS"),
                  lv(f"MA{bit}11", LV_NMOS, 4.0, t, x, f"TN{bit}", ng=2),
                  lv(f"MA{bit}12", LV_NMOS, 4.0, f"TN{bit}", y, "VSS", ng=2),
                  lv(f"MA{bit}14", LV_NMOS, 4.0, c, t, "VSS", ng=2)]
    return [Group(False, "VDDG", upper)], [Group(False, None, lower)]


def clamp(kind, suffix=""):
    """The clamp of one select line on VDDLV: a NOR of ISO and the decode, then an inverter."""
    low, p, s, sn = (f"{kind}{net}{suffix}" for net in ("SB", "P", "S", "SN"))
    upper = [hvp(f"M{kind}C1{suffix}", 3.0, 2, p, "ISO", "VDDLV"), Untied(hvp(f"M{kind}C2{suffix}", 3.0, 2, s, low, p)),
             hvp(f"M{kind}C5{suffix}", 3.0, 2, sn, s, "VDDLV")]
    lower = [Gang(f"M{kind}C34{suffix}", HV_NMOS, 0.5, 0.6, s, (low, "ISO"), "VSS"),
             hvn(f"M{kind}C6{suffix}", 1.0, 2, sn, s)]
    return upper, lower


def shifter(kind, suffix=""):
    """The level shifter from a clamp's select pair to VPGM."""
    into, into_b, out, out_b = (f"{kind}{net}{suffix}" for net in ("S", "SN", "O", "OB"))
    upper = [hvp(f"M{kind}SP1{suffix}", 0.5, 1, out_b, out, dummies=1),
             hvp(f"M{kind}SP2{suffix}", 0.5, 1, out, out_b, dummies=1)]
    # Both HOLD pull-downs share a row, MHI as two units of 1 um. In this order the input pair's
    # lines end before the next shifter's begin, which keeps the channel at its height.
    lower = [hvn(f"M{kind}SN2{suffix}", 12.0, 4, out, into_b),
             Shared(f"M{kind}SH{suffix}", HV_NMOS, 1.0, 0.6, (into, into, out), "HOLD", "VSS"),
             hvn(f"M{kind}SN1{suffix}", 12.0, 4, out_b, into)]
    return upper, lower


def row_slice(row):
    """One row's decode, clamps, shifters and buffers; the WWLb driver itself sits in the row's strip."""
    a, b, c = (f"{'T' if row >> bit & 1 else 'C'}{bit}" for bit in range(3))
    n = f"_{row}"
    upper = [Group(False, "VDDG"), Group(True, "VDDLV"), Group(True, "VPGM")]
    lower = [Group(False), Group(True)]
    for kind, enable in (("R", "ER"), ("W", "EW")):
        upper[0].parts.append(Gang(f"M{kind}D{n}", LV_PMOS, 0.5, 0.13, f"{kind}SB{n}", (a, b, c, enable), "VDDG"))
        chain = [f"{kind}SB{n}", f"{kind}N1{n}", f"{kind}N2{n}", f"{kind}N3{n}", "VSS"]
        for index, gate in enumerate((a, b, c, enable)):
            lower[0].parts.append(lv(f"M{kind}D{index + 5}{n}", LV_NMOS, 1.0, chain[index], gate, chain[index + 1]))
    for kind in "RW":
        clamp_p, clamp_n = clamp(kind, n)
        upper[1].parts += clamp_p
        lower[1].parts += clamp_n
    for kind in "RW":
        shift_p, shift_n = shifter(kind, n)
        upper[2].parts += shift_p
        lower[1].parts += shift_n
        if kind == "R":
            upper[2].parts.append(hvp(f"MRF{n}", 4.0, 2, f"ROB{n}", f"RS{n}"))

    r1, w1, w2, rwlb = f"R1{n}", f"W1{n}", f"W2{n}", f"RWLB[{row}]"
    upper[2].parts += [hvp(f"MRB1{n}", 2.0, 2, r1, f"ROB{n}"), hvp(f"MRP{n}", 4.0, 2, rwlb, r1),
                       hvp(f"MWB1{n}", 2.0, 2, w1, f"WO{n}"), hvp(f"MWB3{n}", 16.0, 4, w2, w1)]
    lower[1].parts += [hvn(f"MRB2{n}", 1.0, 2, r1, f"ROB{n}"), hvn(f"MRN{n}", 1.0, 2, rwlb, r1),
                       hvn(f"MWB2{n}", 1.0, 2, w1, f"WO{n}"), hvn(f"MWB4{n}", 8.0, 4, w2, w1)]
    return upper, lower


def replica():
    """A slice's read chain with its address inputs tied high, into twenty dummy cell gates (RWLR)."""
    upper = [Group(False, "VDDG", [Gang("MQD", LV_PMOS, 0.5, 0.13, "QSB", ("ER", "VDDG", "VDDG", "VDDG"), "VDDG")]),
             Group(True, "VDDLV"), Group(True, "VPGM")]
    chain = ["QSB", "QN1", "QN2", "QN3", "VSS"]
    lower = [Group(False, None, [lv(f"MQD{index + 5}", LV_NMOS, 1.0, chain[index], gate, chain[index + 1])
                                 for index, gate in enumerate(("ER", "VDDG", "VDDG", "VDDG"))]), Group(True)]
    clamp_p, clamp_n = clamp("Q")
    shift_p, shift_n = shifter("Q")
    upper[1].parts += clamp_p
    upper[2].parts += shift_p + [hvp("MQF", 4.0, 2, "QOB", "QS"), hvp("MQB1", 2.0, 2, "Q1", "QOB"),
                                 hvp("MQP", 4.0, 2, "RWLR", "Q1")]
    # the twenty loads in two rows, each short enough for LU.a with its ties at the ends
    upper[2].parts += [hvp(f"MQL{half}", 4.0, 2, "VPGM", "RWLR", units=10) for half in "AB"]
    lower[1].parts += clamp_n + shift_n + [hvn("MQB2", 1.0, 2, "Q1", "QOB"), hvn("MQN", 1.0, 2, "RWLR", "Q1")]
    return upper, lower


# Parts

def gang(design, spec, x, y, side):
    """One row of the device array primitive with a gate pad on each device."""
    count = len(spec.gates)
    row = array.row(design, spec.device, spec.w, spec.l, spec.ng, list(spec.gates), [spec.drain] * count, 0, x=x, y=y,
                    prefix=f"{spec.name}_")
    source = row.source_bar
    if spec.device == HV_PMOS:
        source = array.taps(design, row, True, rail=False)
    if spec.device in (HV_PMOS, HV_NMOS):
        array.wells(design, spec.device, row.outline)
    drain = row.drain_tracks[spec.drain]
    part = Part(None, boxes={"S": source, "D": drain})
    part.terminals = [Terminal(spec.source, "Metal1", source, side, -1), Terminal(spec.drain, "Metal2", drain, side, 1)]

    # each gate pad widened to its device's pitch, so that its drop can move aside
    half = (row.pitch - SPACE["Metal1"]) // 2 - PAD_MARGIN
    for net, pads in row.gate_pads.items():
        for pad in pads:
            middle = (pad[0] + pad[2]) // 2
            wide = (middle - half, pad[1], middle + half, pad[3])
            draw.rect(design, "Metal1", *wide)
            row.outline.append(wide)
            part.terminals.append(Terminal(net, "Metal1", wide, side, 1))
    part.outline = draw.union(row.outline)
    return part


def shared(design, spec, x, y, side):
    """One row of the device array primitive with the gate bar and source bar across it and a track for each drain."""
    row = array.row(design, spec.device, spec.w, spec.l, 1, [spec.gate] * len(spec.drains), list(spec.drains), 0,
                    x=x, y=y, prefix=f"{spec.name}_")
    left, right = row.source_bar[0], row.source_bar[2]
    gate_bar = (left, row.gate_bar[1], right, row.gate_bar[3])
    draw.rect(design, "Metal1", *gate_bar)
    if spec.device in (HV_PMOS, HV_NMOS):
        array.wells(design, spec.device, row.outline)
    part = Part(draw.union(row.outline + [gate_bar]), boxes={"S": row.source_bar, "G": gate_bar})
    part.terminals = [Terminal(spec.source, "Metal1", row.source_bar, side, -1),
                      Terminal(spec.gate, "Metal1", gate_bar, side, 1)]

    # a lone drain pad grows up for M2.d and its contact sideways for M1.d, as in column.mos
    for net, track in row.drain_tracks.items():
        if len(row.drain_vias[net]) == 1:
            centre, middle = (track[0] + track[2]) // 2, (track[1] + track[3]) // 2
            track = (centre - HALF, middle - HALF, centre + HALF, middle - HALF + PAD_STRETCH)
            draw.rect(design, "Metal2", *track)
            draw.rect(design, "Metal1", centre - LONE_CONTACT // 2, middle - HALF, centre + LONE_CONTACT // 2,
                      middle + HALF)
        part.terminals.append(Terminal(net, "Metal2", track, side, 1))
    return part


def tied_pmos(design, spec, x, y, side):
    """An hv PMOS whose source reaches the channel anywhere along the line that joins its ties."""
    part = mos(design, spec, x, y, side)
    for terminal in part.terminals:
        if terminal.box == part.boxes["S"]:
            terminal.box = part.boxes["B"]
    return part


def builder(spec, side):
    if isinstance(spec, Gang):
        return lambda d, x, y: gang(d, spec, x, y, side)
    if isinstance(spec, Shared):
        return lambda d, x, y: shared(d, spec, x, y, side)
    if isinstance(spec, Untied):
        return lambda d, x, y: mos(d, spec.spec, x, y, side, taps=False)
    if spec[1] == HV_PMOS:
        return lambda d, x, y: tied_pmos(d, spec, x, y, side)
    return lambda d, x, y: mos(d, spec, x, y, side)


def tier(groups, side, start, label):
    """A tier's builders and gaps, with ties after every few parts, and the indices of each group's parts.

    hv PMOS rows carry their own ties, and any other group gets substrate or well ties on its own net.
    """
    kind = "ntap" if side == "above" else "ptap"
    builders, members, ties = [], [], 0
    for group in groups:
        indices = []
        tied = not (group.thick and side == "above")
        tie_gap = TAP_GAP if kind == "ntap" else GAP
        part_gap = HV_GAP if group.thick and side == "above" else GAP
        net = group.well or "VSS"

        def tie(gap, net=net):
            name = f"T{label}{len(builders)}"
            indices.append(len(builders))
            builders.append((lambda d, x, y: tap(d, name, kind, x, y, side, net), gap))

        for index, spec in enumerate(group.parts):
            first = GROUP_GAP if builders else start
            if index == 0 and tied:
                tie(first)
            if index == 0:
                gap = tie_gap if tied else first
            else:
                gap = tie_gap if tied and index % TIES_EVERY == 0 else part_gap
            indices.append(len(builders))
            builders.append((builder(spec, side), gap))
            if tied and (index % TIES_EVERY == TIES_EVERY - 1 or index == len(group.parts) - 1):
                tie(tie_gap)
        members.append(indices)
    return builders, members


def covers(design, groups, members, parts):
    for group, indices in zip(groups, members):
        if not indices:
            continue
        outlines = [parts[index].outline for index in indices]
        if group.well:
            draw.cover(design, "NWell", outlines)
        if group.thick:
            draw.cover(design, "ThickGateOx", [guardring.grow(box, guardring.TGO_OVER_ACTIV) for box in outlines])


# Bands: a lower tier of NMOS, a channel and an upper tier of PMOS

@dataclass
class Band:
    members: tuple
    upper_groups: list
    lower_groups: list
    upper: list = None
    lower: list = None
    upper_members: list = None
    lower_members: list = None
    nets: set = None
    lowest: int = 0
    height: int = 0
    y: int = 0
    parts: list = None
    tracks: dict = None
    highest: int = 0
    top: int = 0
    bottom: int = 0
    starts: list = field(default_factory=list)
    upper_parts: list = None
    lower_parts: list = None
    spined: set = field(default_factory=set)


def length(builders, side):
    scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
    parts = build_tier(scratch, builders, 0, side)
    return parts[-1].outline[2] - parts[0].outline[0]


def spread(builders, extra):
    """The builders with extra nm shared out among their gaps."""
    if len(builders) < 2 or extra <= 0:
        return builders
    step = snap(extra // (len(builders) - 1))
    return builders[:1] + [(build, gap + step) for build, gap in builders[1:]]


def contents(index, members, start):
    """A band's tiers, each member (predecode, replica or row slice) starting level in both tiers.

    The shorter tier of each member is spread to the longer one's length, so that the parts above
    and below the channel that share nets stay over each other and the channel's columns go round.
    """
    band = Band(tuple(members), [], [], [], [], [], [])
    for number, member in enumerate(members):
        band.starts.append((len(band.upper), len(band.lower)))
        if member == "predecode":
            upper_groups, lower_groups = predecode()
        elif member == "replica":
            upper_groups, lower_groups = replica()
        else:
            upper_groups, lower_groups = row_slice(member)
        first = start if number == 0 else GROUP_GAP
        upper, upper_members = tier(upper_groups, "above", first, f"{index}{number}U")
        lower, lower_members = tier(lower_groups, "below", first, f"{index}{number}L")
        upper_length, lower_length = length(upper, "above"), length(lower, "below")
        upper = spread(upper, lower_length - upper_length)
        lower = spread(lower, upper_length - lower_length)
        for builders, found, groups, members_found, new in (
                (band.upper, upper, band.upper_groups, band.upper_members, (upper_groups, upper_members)),
                (band.lower, lower, band.lower_groups, band.lower_members, (lower_groups, lower_members))):
            offset = len(builders)
            builders += found
            groups += new[0]
            members_found += [[offset + i for i in indices] for indices in new[1]]
    return band


def channel_name(band, spine, net):
    """A spine line's net in a band's channel; past the first spine, and outside the predecode's band, a name of its own."""
    if spine == 0 or "predecode" in band.members:
        return net
    return f"{net}@{spine}"


def rename(band, parts, side):
    """The predecode lines of a band's later members, renamed for the spine before each."""
    if "predecode" in band.members:
        return parts
    starts = [start[0 if side == "above" else 1] for start in band.starts] + [len(parts)]
    for number in range(1, len(band.members)):
        for part in parts[starts[number]:starts[number + 1]]:
            for terminal in part.terminals:
                if terminal.net in LINES:
                    terminal.net = channel_name(band, number, terminal.net)
    return parts


def member_end(band, number):
    """Right edge of a band's member in either tier."""
    edges = []
    for side, parts in enumerate((band.upper_parts, band.lower_parts)):
        starts = [start[side] for start in band.starts] + [len(parts)]
        edges += [part.outline[2] for part in parts[starts[number]:starts[number + 1]]]
    return max(edges)


def clear(builders, parts, low, high):
    """Move the first part that reaches past low, and the parts after it, to start at high or beyond."""
    for index, part in enumerate(parts):
        if part.outline[2] > low:
            if part.outline[0] < high:
                build, gap = builders[index]
                builders[index] = (build, gap - snap(part.outline[0] - high))
            return


def fixed(band, spines, columns, feeds, targets):
    """Terminals that hold their own x: spine lines, supply columns and feeds to the strips."""
    found = []
    for number, spine in enumerate(spines):
        for net, x in spine.items():
            name = channel_name(band, number, net)
            used = name if name in band.spined else None
            found.append(Terminal(used, "Metal3", (x, band.top, x, band.top), "above"))
    for net, x in columns.items():
        used = net if net in band.nets else None
        found.append(Terminal(used, "Metal3", (x, band.top, x, band.top), "above"))
    for net, x in feeds.items():
        if net not in band.nets:
            continue
        if targets[net] < band.y:
            found.append(Terminal(net, "Metal3", (x, band.bottom, x, band.bottom), "below"))
        else:
            found.append(Terminal(net, "Metal3", (x, band.top, x, band.top), "above"))
    return found


# Strips: one row of the array's pitch each, with the WWLb driver and the RWLb lead

def strip_plan():
    """x offsets of the PMOS and the NMOS halves from a trial strip, the PMOS's tie well at 0."""
    scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
    pmos = array.row(scratch, HV_PMOS, DRIVER_PMOS["w"], DRIVER_PMOS["l"], DRIVER_PMOS["ng"], ["G"], ["D"], 0,
                     prefix="P")
    array.taps(scratch, pmos, True, rail=False)
    pmos_box = draw.union(pmos.outline)
    nmos = array.row(scratch, HV_NMOS, DRIVER_NMOS["w"], DRIVER_NMOS["l"], DRIVER_NMOS["ng"], ["G"], ["D"], 0,
                     prefix="N")
    array.taps(scratch, nmos, False, rail=False)
    nmos_box = draw.union(nmos.outline)
    pmos_x = -pmos_box[0]
    first = snap(pmos_x + pmos_box[2] + STRIP_GAP - nmos_box[0])
    pitch = snap(nmos_box[2] - nmos_box[0] + HALF_GAP)
    return pmos_x, [first + half * pitch for half in range(HALVES)]


def strip_rows(tile):
    """y of the NMOS and PMOS rows and of the gate line, and the leads, all from a tile row's origin."""
    rwlb = tile.pins["RWLB"].xy
    rwlb_y = (int(rwlb[0][1]) + int(rwlb[1][1])) // 2
    wwlb = tile.pins["WWLB"].xy
    wwlb_span = (int(min(wwlb[0][1], wwlb[1][1])), int(max(wwlb[0][1], wwlb[1][1])))
    nmos = array.unit(HV_NMOS, DRIVER_NMOS["w"], DRIVER_NMOS["l"], DRIVER_NMOS["ng"])
    pmos = array.unit(HV_PMOS, DRIVER_PMOS["w"], DRIVER_PMOS["l"], DRIVER_PMOS["ng"])
    nmos_y = snap(rwlb_y - ABOVE_DRAIN - nmos["height"] // 2)
    pmos_y = nmos_y + nmos["poly_top"] - pmos["poly_top"]
    gate_y = nmos_y + nmos["poly_top"] + sum(array.GATE_BAR) // 2
    return {"rwlb": rwlb_y, "wwlb": wwlb_span, "nmos": nmos_y, "pmos": pmos_y, "gate": gate_y}


def strip(design, row, origin, x, rows, feeds, vpgm_x):
    """A row's WWLb driver; returns the PMOS's and the NMOS's outlines and the NMOS's source vias."""
    pmos_x, nmos_xs = x
    ox, oy = origin
    w2, wwlb = f"W2_{row}", f"WWLB[{row}]"
    outlines, sources = [], []

    # PMOS, its source on the VPGM column
    pmos = array.row(design, HV_PMOS, DRIVER_PMOS["w"], DRIVER_PMOS["l"], DRIVER_PMOS["ng"], [w2], [wwlb], 0,
                     x=ox + pmos_x, y=oy + rows["pmos"], prefix=f"MWP{row}_")
    line = array.taps(design, pmos, True, rail=False)
    array.wells(design, HV_PMOS, pmos.outline)
    # Both the source and the gate leave on Metal2 from above the left tie, inside the strips' ring
    tie_x = snap(line[0] + TIE_REACH)
    line_y = (line[1] + line[3]) // 2
    draw.via(design, "Metal1", "Metal2", tie_x, line_y)
    pad = draw.via(design, "Metal2", "Metal3", vpgm_x, line_y, columns=COLUMN_VIAS)
    reach = max(abs(int(p[0])) for shape in pad.native_elements.values() for p in shape.xy)
    draw.rect(design, "Metal2", vpgm_x - reach, line_y - HALF, tie_x + HALF, line_y + HALF)
    rows_drawn = [pmos]

    # NMOS halves
    for half, nmos_x in enumerate(nmos_xs):
        nmos = array.row(design, HV_NMOS, DRIVER_NMOS["w"], DRIVER_NMOS["l"], DRIVER_NMOS["ng"], [w2], [wwlb], 0,
                         x=ox + nmos_x, y=oy + rows["nmos"], prefix=f"MWN{row}_{half}_")
        array.taps(design, nmos, False, rail=False)
        array.wells(design, HV_NMOS, nmos.outline)
        outlines += nmos.outline
        rows_drawn.append(nmos)
        track = nmos.drain_tracks[wwlb]
        source_y = (track[1] + track[3]) // 2 - SOURCE_VIA
        for _, instance in nmos.devices:
            for index in range(DRIVER_NMOS["ng"] // 2 + 1):
                stripe = draw.pin_box(instance, f"S{index}")
                centre = (stripe[0] + stripe[2]) // 2
                draw.via(design, "Metal1", "Metal2", centre, source_y)
                draw.via(design, "Metal2", "Metal3", centre, source_y)
                draw.rect(design, "Metal2", centre - HALF, source_y + HALF - PAD_STRETCH, centre + HALF,
                          source_y + HALF)
                sources.append((centre, source_y))

    # drains up to WWLb on Metal4, one stack on each drain stripe; the PMOS's lone pad grows down for M2.d
    track = pmos.drain_tracks[wwlb]
    draw.rect(design, "Metal2", track[0], track[3] - PAD_STRETCH, track[2], track[3])
    for found in rows_drawn:
        track = found.drain_tracks[wwlb]
        track_y = (track[1] + track[3]) // 2
        for centre in found.drain_vias[wwlb]:
            draw.via(design, "Metal2", "Metal3", centre, track_y)
            draw.via(design, "Metal3", "Metal4", centre, track_y)
            draw.rect(design, "Metal3", centre - HALF, track_y - HALF, centre + HALF, track_y - HALF + PAD_STRETCH)

    # gate line across the row from its Via1 over the PMOS's tie, and W2 in from its feed
    gate_y = oy + rows["gate"]
    gate_x = tie_x
    bar = rows_drawn[-1].gate_bar
    draw.rect(design, "Metal1", gate_x - HALF, bar[1], bar[2], bar[3])
    draw.via(design, "Metal1", "Metal2", gate_x, gate_y)
    draw.rect(design, "Metal2", feeds[w2] - HALF, gate_y - HALF, gate_x + HALF, gate_y + HALF)
    draw.via(design, "Metal2", "Metal3", feeds[w2], gate_y)
    return pmos.outline, outlines, sources


def generate(name="otp_rowdrv", bands=BANDS):
    check_bands(bands)
    design = laygo2.object.database.Design(name=name, libname="opafusekit")
    tile = bitcell.generate()
    pitch = tile.size[1]
    rows = strip_rows(tile)
    if rows["wwlb"][1] - rows["wwlb"][0] < WWLB_LINE:
        raise ValueError(f"the tile's WWLb line is narrower than the {WWLB_LINE} nm that {PROGRAM_MA} mA needs")

    # Plan: every band's tiers on trial, for their extent and nets
    spines = [{net: index * channel.TRACK_PITCH for index, net in enumerate(SPINE)}]
    start = len(SPINE) * channel.TRACK_PITCH + SPINE_MARGIN
    bands = [contents(index, members, start) for index, members in enumerate(bands)]

    def trial(band):
        scratch = laygo2.object.database.Design(name="scratch", libname="opafusekit")
        band.upper_parts = rename(band, build_tier(scratch, band.upper, 0, "above"), "above")
        band.lower_parts = rename(band, build_tier(scratch, band.lower, 0, "below"), "below")
        band.parts = band.upper_parts + band.lower_parts
        band.nets = {t.net for part in band.parts for t in part.terminals}

    for band in bands:
        trial(band)

    # A spine in the gap before each later member, for the predecode lines that those members take.
    # Its columns cross the channels as well as the tiers, so the parts of both tiers move aside.
    for number in range(1, max(len(band.members) for band in bands)):
        nets = [net for net in LINES if any(channel_name(band, number, net) in band.nets for band in bands
                                             if "predecode" not in band.members)]
        if not nets:
            continue
        first = SPINE_MARGIN + max(member_end(band, number - 1) for band in bands
                                   if len(band.members) > number and "predecode" not in band.members)
        spines.append({net: first + index * channel.TRACK_PITCH for index, net in enumerate(nets)})
        low, high = first - SPINE_MARGIN, first + (len(nets) - 1) * channel.TRACK_PITCH + SPINE_MARGIN
        taking = [index for index, band in enumerate(bands)
                  if any(channel_name(band, number, net) in band.nets for net in nets)]
        for index in range(min(taking), max(taking) + 1):
            band = bands[index]
            clear(band.upper, band.upper_parts, low, high)
            clear(band.lower, band.lower_parts, low, high)
            trial(band)

    # every spine line joins the bands that take it, where there are two or more
    for number, spine in enumerate(spines):
        for net in spine:
            taking = [band for band in bands if channel_name(band, number, net) in band.nets]
            if len(taking) > 1:
                for band in taking:
                    band.spined.add(channel_name(band, number, net))

    right = 0
    for band in bands:
        band.lowest = min(part.outline[1] for part in band.lower_parts)
        band.highest = max(part.outline[3] for part in band.upper_parts)
        right = max([right] + [part.outline[2] for part in band.parts])

    # feed region: the tiers' VSS column, a feed to each strip, then the VPGM column
    vss_x = snap(right + FEED_MARGIN)
    feeds, x = {}, vss_x + VSS_LINE // 2 + channel.TRACK_PITCH
    for net in [name for row in range(ROWS) for name in (f"RWLB[{row}]", f"W2_{row}")] + ["RWLR"]:
        feeds[net] = x
        x += FEED_PITCH
    vpgm_x = snap(x + VPGM_COLUMN // 2)
    columns = {"VSS": vss_x, "VPGM": vpgm_x}
    strip_x = strip_plan()
    drivers_x = snap(vpgm_x + VPGM_COLUMN // 2 + COLUMN_TO_DRIVER)

    # channel heights, then the bands bottom up
    floor = 0
    for band in bands:
        band.top = band.bottom = band.y = 0
        terminals = [t for part in band.parts for t in part.terminals]
        terminals += fixed(band, spines, columns, feeds, dict.fromkeys(feeds, 0))
        band.height = channel.height(terminals, RAILS)
        band.y = -snap(band.lowest - floor)
        floor = band.y + band.height + band.highest + BAND_GAP

    # strips beside the bands, with room under the lowest for its ring and the VSS strap
    origin_y = -snap(-(bands[0].y + bands[0].lowest + STRIP_LIFT))
    targets = {}
    for row in range(ROWS):
        targets[f"RWLB[{row}]"] = origin_y + row * pitch + rows["rwlb"]
        targets[f"W2_{row}"] = origin_y + row * pitch + rows["gate"]
    targets["RWLR"] = origin_y + ROWS * pitch + rows["rwlb"]

    outlines = []
    for index, band in enumerate(bands):
        band.lower = rename(band, build_tier(design, band.lower, band.y, "below"), "below")
        band.upper = rename(band, build_tier(design, band.upper, band.y + band.height, "above"), "above")
        band.parts = band.upper + band.lower
        band.top = max(part.outline[3] for part in band.upper)
        band.bottom = min(part.outline[1] for part in band.lower)
        terminals = [t for part in band.parts for t in part.terminals]
        terminals += fixed(band, spines, columns, feeds, targets)
        band.tracks, top = channel.route(design, terminals, band.y, widths=RAILS)
        if top > band.y + band.height:
            raise RuntimeError(f"band {index}'s channel came out {top - band.y} nm tall against {band.height} nm")
        covers(design, band.upper_groups, band.upper_members, band.upper)
        covers(design, band.lower_groups, band.lower_members, band.lower)
        outlines += [part.outline for part in band.parts] + list(band.tracks.values())

    # spine lines, each from its lowest track to the top of the highest band that takes it
    for number, spine in enumerate(spines):
        for net, x in spine.items():
            taking = [(band, channel_name(band, number, net)) for band in bands
                      if channel_name(band, number, net) in band.spined]
            if not taking:
                continue
            ends = [band.top for band, _ in taking]
            ends += [(band.tracks[name][1] + band.tracks[name][3]) // 2 for band, name in taking]
            line = (x - channel.DROP_WIDTH // 2, min(ends), x + channel.DROP_WIDTH // 2, max(ends))
            draw.rect(design, "Metal3", *line)
            outlines.append(line)

    # feeds from the bands' tracks to the strips
    for net, x in feeds.items():
        band = next(band for band in bands if net in band.tracks)
        end = band.bottom if targets[net] < band.y else band.top
        draw.rect(design, "Metal3", x - channel.DROP_WIDTH // 2, min(end, targets[net]), x + channel.DROP_WIDTH // 2,
                  max(end, targets[net]))
        draw.via(design, "Metal2", "Metal3", x, targets[net])

    # strips
    sources, wells, drivers = [], [], []
    for row in range(ROWS):
        pmos, nmos, found = strip(design, row, (drivers_x, origin_y + row * pitch), strip_x, rows, feeds, vpgm_x)
        wells += pmos
        drivers += pmos + nmos
        sources += found
    draw.cover(design, "NWell", wells)
    drivers = draw.union(drivers)
    draw.cover(design, "ThickGateOx", [drivers])

    # RWLR runs above the strips as far as an RWLb lead does, so that the replica row's wiring
    # is not much lighter than a real row's and RWLR still falls last
    middle = targets["RWLR"]
    dummy = (feeds["RWLR"] - HALF, middle - HALF, drivers[2], middle + HALF)
    draw.rect(design, "Metal2", *dummy)
    outlines.append(dummy)

    # The strips' own thick ring, whose lower side the VSS strap covers and ties
    inner = guardring.draw(design, "ptap", guardring.snap_out(drivers), RING_SPACING, "VSS", thick=True)
    outlines.append(inner)
    band_bottom = inner[1] + guardring.TGO_OVER_ACTIV
    strap_y = band_bottom + guardring.TAP_WIDTH - VSS_STRAP // 2
    strap_x = vss_x - VSS_LINE
    found = strap.draw(design, PROGRAM_MA, ["Metal2"], snap(inner[2] - strap_x), strap_x, strap_y)
    vss_strap = found["Metal2"]
    ties = strap.cuts("Via1", PROGRAM_MA)
    draw.via(design, "Metal1", "Metal2", (drivers[0] + drivers[2]) // 2, band_bottom + guardring.TAP_WIDTH // 2,
             columns=ties)
    lines = {}
    for x, y in sources:
        lines[x] = max(lines.get(x, y), y)
    for x, y in lines.items():
        draw.rect(design, "Metal3", x - channel.DROP_WIDTH // 2, strap_y, x + channel.DROP_WIDTH // 2, y)
        draw.via(design, "Metal2", "Metal3", x, strap_y)
    outlines.append(vss_strap)

    # the VSS and VPGM columns, joined to every band's track
    vss_ends = [strap_y] + [(band.tracks["VSS"][1] + band.tracks["VSS"][3]) // 2 for band in bands]
    vpgm_ends = [(band.tracks["VPGM"][1] + band.tracks["VPGM"][3]) // 2 for band in bands]
    vpgm_ends += [origin_y + (ROWS - 1) * pitch + rows["pmos"]]
    for band in bands:
        track = band.tracks["VPGM"]
        draw.via(design, "Metal3", "Metal4", vpgm_x, (track[1] + track[3]) // 2, columns=COLUMN_VIAS)
    draw.via(design, "Metal2", "Metal3", vss_x, strap_y, columns=2, rows=2)
    vpgm_column = (vpgm_x - VPGM_COLUMN // 2, min(vpgm_ends) - VPGM_COLUMN // 2, vpgm_x + VPGM_COLUMN // 2,
                   max(vpgm_ends) + VPGM_COLUMN // 2)
    draw.rect(design, "Metal3", *vpgm_column)
    outlines.append(vpgm_column)

    # ring, with the VSS column down onto it
    ring = guardring.draw(design, "ptap", guardring.snap_out(draw.union(outlines)), RING_SPACING, "VSS")
    ring_y = ring[1] + guardring.PSD_ENCLOSURE + guardring.TAP_WIDTH // 2
    draw.via(design, "Metal1", "Metal2", vss_x, ring_y)
    draw.via(design, "Metal2", "Metal3", vss_x, ring_y)
    draw.rect(design, "Metal2", vss_x - HALF, ring_y - HALF, vss_x + HALF, ring_y - HALF + PAD_STRETCH)
    draw.rect(design, "Metal3", vss_x - VSS_LINE // 2, ring_y - HALF, vss_x + VSS_LINE // 2, max(vss_ends))

    # outputs over the ring on the array's row pitch
    edge = ring[2] + LEAD
    for row in range(ROWS):
        y = origin_y + row * pitch
        rwlb = f"RWLB[{row}]"
        middle = targets[rwlb]
        draw.rect(design, "Metal2", feeds[rwlb] - HALF, middle - HALF, edge, middle + HALF)
        draw.pin(design, rwlb, "Metal2", ring[2], middle - HALF, edge, middle + HALF)
        draw.rect(design, "Metal4", drivers_x, y + rows["wwlb"][0], edge, y + rows["wwlb"][1])
        draw.pin(design, f"WWLB[{row}]", "Metal4", ring[2], y + rows["wwlb"][0], edge, y + rows["wwlb"][1])

    # ports
    for port in ("A[3]", "A[4]", "A[5]", "ROW[0]", "ROW[1]", "ROW[2]", "RSEL", "PGM", "RWLR", "ISO", "HOLD",
                 "VDDG", "VDDLV"):
        band = next(band for band in bands if port in band.tracks)
        draw.pin(design, port, "Metal4", *band.tracks[port], element=guardring.pin_element(design, port))
    draw.pin(design, "VPGM", "Metal3", *vpgm_column, element=guardring.pin_element(design, "VPGM"))
    draw.pin(design, "VSS", "Metal2", *vss_strap, element=guardring.pin_element(design, "VSS"))

    # where the array's row 0 goes: its tiles' origin y, and the x where its leads end
    check_leads(leads(design, origin_y), leads(otp_array.generate(f"{name}_leads", rows=ROWS, columns=1)))
    design.row0 = (edge, origin_y)
    design.pitch = pitch
    design.ring = ring
    return design
