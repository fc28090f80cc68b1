# Run in klayout: klayout -zz -r checks/latchup.py -rd gds=PATH [-rd cell=otp_bitcell] [-rd count=64]
import os
import sys

import pya

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4")]
VIAS = [(19, "Via1"), (29, "Via2"), (49, "Via3")]
LABEL_DATATYPES = (25, 2, 0)
SUPPLY = "VSS"
SIDES = ("left", "bottom", "right", "top")

# Faults carry this in place of the bit cells, which are filled in once every part sharing the fault is known.
CELLS = "\0cells\0"


class Failure(Exception):
    pass


# Layout

def read_layout(path):
    if not os.path.isfile(path):
        raise Failure(f"cannot check the guard ring, {path} does not exist")
    if os.path.getsize(path) == 0:
        raise Failure(f"cannot check the guard ring, {path} is empty")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Failure(f"cannot check the guard ring, {path} is not a readable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"cannot check the guard ring, {path} has {len(tops)} top cells and needs exactly one")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def labels(layout, top, metal):
    found = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(metal, datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = pya.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.position()))
            shapes.next()
    return found


# Bit cells

def bit_cells(layout, top, name, count):
    """Box of every instance of the named cell below the top, in top coordinates."""
    cell = layout.cell(name)
    found = []
    if cell is not None and cell.cell_index() != top.cell_index():
        if cell.bbox().empty():
            raise Failure(f"cannot check the guard ring, cell {name} is empty")
        instances = pya.RecursiveInstanceIterator(layout, top)
        instances.targets = [cell.cell_index()]
        while not instances.at_end():
            if instances.inst_cell().cell_index() == cell.cell_index():
                trans = instances.trans() * instances.inst_trans()
                found.append(cell.bbox().transformed(trans))
            instances.next()
    if len(found) < count:
        raise Failure(f"{len(found)} instances of {name} under {top.name}, "
                      f"the guard ring check needs at least {count}")
    return found


def groups(boxes):
    """Connected parts of the bit cells' union, each with the numbers of its cells."""
    union = pya.Region()
    for box in boxes:
        union.insert(box)
    parts = sorted(union.merged().each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    members = [[] for _ in parts]
    for box in sorted(boxes, key=lambda b: (b.bottom, b.left)):
        inside = [i for i, part in enumerate(parts) if part.inside(box.center())]
        members[inside[0] if inside else 0].append(box)

    # number the cells part by part, so a part's cells form one range
    result = []
    number = 0
    for part, cells in zip(parts, members):
        result.append((part, list(range(number, number + len(cells)))))
        number += len(cells)
    return result


def describe(numbers, area, dbu):
    """Bit cell numbers as ranges, or their count and extent when the ranges run long."""
    spans = []
    for n in sorted(numbers):
        if spans and n == spans[-1][1] + 1:
            spans[-1][1] = n
        else:
            spans.append([n, n])
    if len(spans) > 3:
        return (f"{len(numbers)} bit cells in x {area.left * dbu:g}..{area.right * dbu:g} um, "
                f"y {area.bottom * dbu:g}..{area.top * dbu:g} um")
    text = ", ".join(f"{a}" if a == b else f"{a}..{b}" for a, b in spans)
    return ("bit cell " if len(numbers) == 1 else "bit cells ") + text


# Enclosure

def hull(polygon):
    return pya.Polygon(list(polygon.each_point_hull()))


def enclosing(region, part):
    """Polygons of region with the part inside one of their holes, each with that hole."""
    result = []
    outline = pya.Region(hull(part))
    for polygon in region.each():
        if not part.bbox().inside(polygon.bbox()):
            continue
        if outline.inside(pya.Region(hull(polygon))).is_empty():
            continue
        if not outline.overlapping(pya.Region(polygon)).is_empty():
            continue
        for n in range(polygon.holes()):
            hole = pya.Polygon(list(polygon.each_point_hole(n)))
            if not outline.inside(pya.Region(hole)).is_empty():
                result.append((polygon, hole))
                break
    return sorted(result, key=lambda found: hull(found[0]).area())


def side_strips(polygon, hole):
    outer, inner = polygon.bbox(), hole.bbox()
    return {
        "left": pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": pya.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": pya.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": pya.Box(inner.left, inner.top, inner.right, outer.top),
    }


class Check:
    def __init__(self, layout, top, cells):
        self.layout, self.top = layout, top
        activ = flat(layout, top, ACTIV)
        self.ptap = (activ & flat(layout, top, PSD)) - flat(layout, top, NWELL)
        self.contacts = flat(layout, top, CONT)
        self.metals = [flat(layout, top, (number, 0)) for number, _ in METALS]
        self.vias = [flat(layout, top, (number, 0)) for number, _ in VIAS]

        # The bit cells' own taps and straps are cut out, so a cell tie that touches the ring
        # or a Metal1 strap from the ring into the array does not count as a break in the ring.
        self.activ_around = (activ - cells).merged()
        self.ptap_around = (self.ptap - cells).merged()
        self.metal1_around = (self.metals[0] - cells).merged()

        self.l2n = self.connect()
        self.label_points = [(text, point, index) for index, (number, _) in enumerate(METALS)
                             for text, point in labels(layout, top, number)]

    def connect(self):
        l2n = pya.LayoutToNetlist(self.top.name, self.layout.dbu)
        l2n.register(self.ptap, "ptap")
        l2n.register(self.contacts, "Cont")
        for region, (_, name) in zip(self.metals, METALS):
            l2n.register(region, name)
        for region, (_, name) in zip(self.vias, VIAS):
            l2n.register(region, name)
        conductors = [self.ptap, self.contacts, self.metals[0]]
        for via, metal in zip(self.vias, self.metals[1:]):
            conductors += [via, metal]
        for region in conductors:
            l2n.connect(region)
        for lower, upper in zip(conductors, conductors[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()
        return l2n

    def net_names(self, point):
        net = self.l2n.probe_net(self.ptap, point)
        if net is None:
            return set()
        names = set()
        for text, where, index in self.label_points:
            other = self.l2n.probe_net(self.metals[index], where)
            if other is not None and other.cluster_id == net.cluster_id:
                names.add(text)
        return names

    def judge_ring(self, ring, hole, part):
        """How far the ring gets through the tests (5 is all of them) and what stops it."""
        ring_region = pya.Region(ring)
        contacts = self.contacts.inside(ring_region)
        if contacts.is_empty():
            return 1, f"the ptap guard ring around {CELLS} has no contacts"

        metal = enclosing(self.metal1_around.interacting(contacts), part)
        if not metal:
            return 2, f"the Metal1 on the ptap guard ring around {CELLS} is not closed"

        # One contact on each of the four sides at least, so that no side of the ring
        # reaches its Metal1 only through the diffusion.
        tied = contacts.inside(pya.Region(metal[0][0]))
        strips = side_strips(ring, hole)
        bare = [side for side in SIDES if (tied & pya.Region(strips[side])).is_empty()]
        if bare:
            sides = ", ".join(bare)
            return 3, f"the ptap guard ring around {CELLS} has no contact to its Metal1 on the {sides} side"

        names = self.net_names(next(tied.each()).bbox().center())
        if SUPPLY not in names:
            found = f"is labelled {', '.join(sorted(names))}" if names else "has no label"
            return 4, f"the ptap guard ring around {CELLS} is not on {SUPPLY} (its net {found})"
        return 5, ""

    def judge_part(self, part):
        """Empty when some ring encloses the part and is good, else what is missing."""
        rings = enclosing(self.ptap_around, part)
        if not rings:
            fault = f"no closed ptap guard ring around {CELLS}"
            if enclosing(self.activ_around, part):
                fault += " (the Activ ring there is not p+ outside the N-well)"
            return fault
        verdicts = [self.judge_ring(ring, hole, part) for ring, hole in rings]
        return max(verdicts, key=lambda verdict: verdict[0])[1]


def main():
    path = globals().get("gds")
    if not path:
        raise Failure("cannot check the guard ring without -rd gds=PATH")
    name = globals().get("cell") or "otp_bitcell"
    count = int(globals().get("count") or 64)
    if count < 1:
        raise Failure(f"count={count}, the guard ring check needs at least one bit cell")

    layout, top = read_layout(path)
    boxes = bit_cells(layout, top, name, count)
    cells = pya.Region()
    for box in boxes:
        cells.insert(box)
    check = Check(layout, top, cells.merged())

    # every part is judged, and parts with the same fault share one line
    faults = {}
    parts = groups(boxes)
    for part, numbers in parts:
        fault = check.judge_part(part)
        if fault:
            found = faults.setdefault(fault, [[], part.bbox()])
            found[0].extend(numbers)
            found[1] += part.bbox()
    if faults:
        raise Failure("\n".join(fault.replace(CELLS, describe(numbers, area, layout.dbu))
                                for fault, (numbers, area) in faults.items()))

    plural = "" if len(parts) == 1 else "s"
    print(f"latchup: PASS: {len(boxes)} {name} cells (at least {count}) in {len(parts)} group{plural}, "
          f"every group inside a closed ptap ring on {SUPPLY} with contacts and Metal1")


# KLayout exits 0 on a SystemExit that carries a message, so every failure leaves through sys.exit(1).
try:
    main()
except Failure as failure:
    for line in str(failure).splitlines():
        print(f"latchup: FAIL: {line}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)
except Exception as error:
    print(f"latchup: FAIL: guard ring check stopped on {type(error).__name__}: {error}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)
