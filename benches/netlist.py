"""SPICE netlists as the benches see them: subcircuits flattened to kit devices with their nets."""

import re
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# An extracted netlist holds R and C cards for its wiring. They are read as devices of model "r" or "c",
# which the searches for kit devices pass over.
ELEMENTS = ("r", "c")
GROUND = "0"

# A resistor to ground of at least this much is the extractor's DC path from floating metal (Rfloat), not a load.
FLOATING = 1e12


def number(text):
    """A SPICE number such as 1.5u or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass
class Device:
    path: list      # instance names from the top cell down, as written
    model: str      # the kit subcircuit, lower case; "r" or "c" for a wiring element
    nets: list      # flattened net names, top-level ports as written
    params: dict
    fingers: list = field(default_factory=list, repr=False)    # the devices that parallel() merged into this one


def same(net, other):
    """ngspice takes net names in any case, and an extractor lowers the case of the internal ones."""
    return net.lower() == other.lower()


def cards(text):
    """The netlist's lines with comments dropped and continuations joined."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line comes first: {line.strip()}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name in lower case: (ports, body cards)}. A later definition of a name is dropped, as ngspice drops it."""
    found, current, body = {}, None, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt card has no name")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            found.setdefault(current, (ports, body))
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            body.append(card)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def _instance(card):
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if not positional:
        raise NetlistError(f"an instance names no subcircuit: {card}")
    return words[0], positional[:-1], positional[-1].lower(), params


def _element(card):
    """An R or C card: two nodes and a value, with any further settings as name=value."""
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 3:
        raise NetlistError(f"an element needs two nodes and a value: {card}")
    number(positional[2])
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], positional[:2], {"value": positional[2], **params}


def flatten(text, top):
    """Every kit device and wiring element under the subcircuit top, with nets named from the top cell's view."""
    found = subcircuits(text)
    if top.lower() not in found:
        raise NetlistError(f"the netlist has no .subckt {top}")
    devices = []

    def walk(name, path, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests more than 20 deep")
        ports, body = found[name]

        def net(node):
            if node in mapping:
                return mapping[node]
            return GROUND if node.lower() in (GROUND, "gnd") else ".".join(path + [node])

        for card in body:
            if card.startswith("."):
                continue
            letter = card[0].lower()
            if letter in ELEMENTS:
                instance, nodes, params = _element(card)
                devices.append(Device(path + [instance], letter, [net(node) for node in nodes], params))
                continue
            if letter != "x":
                raise NetlistError(f"only subcircuit instances, resistors and capacitors are read, not: {card}")
            instance, nodes, model, params = _instance(card)
            nets = [net(node) for node in nodes]
            if model in found:
                inner_ports = found[model][0]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{instance} gives {len(nets)} nets to {model}, which has {len(inner_ports)} ports")
                walk(model, path + [instance], dict(zip(inner_ports, nets)), depth + 1)
            else:
                devices.append(Device(path + [instance], model, nets, params))

    ports = found[top.lower()][0]
    walk(top.lower(), [], {port: port for port in ports}, 0)
    return ports, devices


def node(instance, net, ports):
    """ngspice's name for a net of the top cell, whose ports the bench joins to nets of the same name."""
    if net in ports or net == GROUND:
        return net
    return f"{instance}.{net}".lower()


def device_name(instance, device, inner):
    """ngspice's name for the kit primitive inner inside a flattened device."""
    return ".".join([inner[0], instance, *device.path, inner]).lower()


def is_mos(device):
    return device.model.startswith("sg13_") and len(device.nets) == 4


def dummy(device):
    """A MOS with drain, gate and source on one net, which carries nothing."""
    drain, gate, source, _ = (net.lower() for net in device.nets)
    return drain == gate == source


def wiring(device):
    """A parasitic capacitor, or a resistor to ground so large that it only gives floating metal a DC path.

    Wire resistors of an RC extraction split a net into pieces, which these checks do not join again. A cell
    whose nets are split that way fails the cell check."""
    if device.model == "c":
        return True
    return (device.model == "r" and GROUND in device.nets
            and number(device.params["value"]) >= FLOATING)


def _size(device, key, default):
    return number(device.params[key]) if key in device.params else default


def parallel(devices):
    """The MOS devices, each set of fingers in parallel merged into one whose w and ng are the fingers' totals.

    Fingers are in parallel when they share the model, gate, bulk and l, and join the same two nets, in
    either order. The merged device keeps the first finger's path and nets."""
    groups = {}
    for device in filter(is_mos, devices):
        drain, gate, source, bulk = (net.lower() for net in device.nets)
        length = device.params.get("l") and number(device.params["l"])
        key = (device.model, gate, bulk, frozenset((drain, source)), length)
        groups.setdefault(key, []).append(device)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        params = {"l": first.params["l"]} if "l" in first.params else {}
        if all("w" in finger.params for finger in fingers):
            width = sum(_size(finger, "w", 0.0) * _size(finger, "m", 1.0) for finger in fingers)
            params["w"] = f"{width * 1e6:.6g}u"
        count = sum(_size(finger, "ng", 1.0) * _size(finger, "m", 1.0) for finger in fingers)
        params["ng"] = f"{count:g}"
        merged.append(Device(first.path, first.model, first.nets, params, fingers))
    return merged


def link(devices, source_line, word_line):
    """The rsil between source_line and the source of the hv PMOS that word_line drives."""
    sources = set()
    for device in devices:
        if device.model == "sg13_hv_pmos" and is_mos(device) and same(device.nets[1], word_line) and not dummy(device):
            sources |= {device.nets[0].lower(), device.nets[2].lower()}
    line = source_line.lower()
    found = []
    for device in devices:
        if device.model != "rsil" or len(device.nets) != 3:
            continue
        ends = {device.nets[0].lower(), device.nets[1].lower()}
        if line in ends and (ends - {line}) & sources:
            found.append(device)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} rsil links join {source_line} to a PMOS gated by {word_line}, not one")
    return found[0]


def gates(devices, net):
    """The MOS devices whose gate is on net, each finger on its own."""
    return [device for device in devices if is_mos(device) and same(device.nets[1], net)]


def cells_wired(devices, rows, source_line="SL", bit_line="BL"):
    """Fail unless each row's cell runs SL, a link, an hv PMOS gated by RWLB[row] in the well WWLB[row], and BL."""
    merged = parallel(devices)
    for row in range(rows):
        word, well = f"RWLB[{row}]", f"WWLB[{row}]"
        found = [device for device in merged if device.model == "sg13_hv_pmos" and same(device.nets[1], word)
                 and not dummy(device)]
        if len(found) != 1:
            raise NetlistError(f"row {row}: {len(found)} hv PMOS gated by {word}, not one")
        pmos = found[0]
        drain, _, source, bulk = pmos.nets
        if not same(bulk, well):
            raise NetlistError(f"row {row}: the cell PMOS sits in {bulk}, not {well}")
        if not (same(drain, bit_line) or same(source, bit_line)):
            raise NetlistError(f"row {row}: the cell PMOS joins {drain} and {source}, neither of them {bit_line}")
        inner = source if same(drain, bit_line) else drain
        links = [device for device in devices if device.model == "rsil" and len(device.nets) == 3
                 and sorted(net.lower() for net in device.nets[:2]) == sorted([source_line.lower(), inner.lower()])]
        if len(links) != 1:
            raise NetlistError(f"row {row}: {len(links)} links join {source_line} to the cell PMOS's source, not one")

        # Wiring capacitance and Rfloat may touch the node, any other device may not.
        cell = {id(device) for device in (*pmos.fingers, links[0])}
        others = [device for device in devices if id(device) not in cell and not wiring(device)
                  and any(same(net, inner) for net in device.nets)]
        if others or same(inner, source_line) or same(inner, bit_line):
            names = "".join(f", {'.'.join(device.path)}" for device in others[:3])
            raise NetlistError(f"row {row}: the node between link and PMOS reaches more than the cell{names}")


def held_off(devices):
    """MOS devices whose gate sits on their own source or bulk, which holds them off, with every finger of each;
    dummies pass.

    An extractor writes drain and source in either order. A gate on one channel terminal whose other terminal
    is on the bulk is therefore a diode, whatever the order. Elsewhere the order as written decides, and fingers
    in parallel are held off if any of them has its gate on its source."""
    found = []
    for device in parallel(devices):
        drain, gate, source, bulk = (net.lower() for net in device.nets)
        if drain == gate == source:
            continue
        if gate == bulk:
            found += device.fingers
        elif gate in (drain, source):
            other = source if gate == drain else drain
            if other != bulk and any(same(finger.nets[2], gate) for finger in device.fingers):
                found += device.fingers
    return found
