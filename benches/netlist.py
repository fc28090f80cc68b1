"""SPICE netlists as the benches see them: subcircuits flattened to kit devices with their nets."""

import re
from dataclasses import dataclass


class NetlistError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 1.5u or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass
class Device:
    path: list      # instance names from the top cell down, as written
    model: str      # the kit subcircuit, lower case
    nets: list      # flattened net names, top-level ports as written
    params: dict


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
    """{name in lower case: (ports, body cards)}."""
    found, current = {}, None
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
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(card)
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


def flatten(text, top):
    """Every kit device under the subcircuit top, with nets named from the top cell's view."""
    found = subcircuits(text)
    if top.lower() not in found:
        raise NetlistError(f"the netlist has no .subckt {top}")
    devices = []

    def walk(name, path, mapping, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests more than 20 deep")
        ports, body = found[name]
        for card in body:
            if card.startswith("."):
                continue
            if card[0].lower() != "x":
                raise NetlistError(f"only subcircuit instances are read, not: {card}")
            instance, nodes, model, params = _instance(card)
            nets = [mapping.get(node, ".".join(path + [node])) for node in nodes]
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
    return net if net in ports else f"{instance}.{net}".lower()


def device_name(instance, device, inner):
    """ngspice's name for the kit primitive inner inside a flattened device."""
    return ".".join([inner[0], instance, *device.path, inner]).lower()


def link(devices, source_line, word_line):
    """The rsil between source_line and the source of the hv PMOS that word_line drives."""
    sources = set()
    for device in devices:
        if device.model == "sg13_hv_pmos" and len(device.nets) == 4 and device.nets[1] == word_line:
            sources |= {device.nets[0], device.nets[2]}
    found = [device for device in devices if device.model == "rsil" and len(device.nets) == 3
             and {device.nets[0], device.nets[1]} & {source_line}
             and ({device.nets[0], device.nets[1]} - {source_line}) & sources]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} rsil links join {source_line} to a PMOS gated by {word_line}, not one")
    return found[0]


def gates(devices, net):
    """The MOS devices whose gate is on net."""
    return [device for device in devices if device.model.startswith("sg13_") and len(device.nets) == 4
            and device.nets[1] == net]


def cells_wired(devices, rows, source_line="SL", bit_line="BL"):
    """Fail unless each row's cell runs SL, a link, an hv PMOS gated by RWLB[row] in the well WWLB[row], and BL."""
    for row in range(rows):
        word, well = f"RWLB[{row}]", f"WWLB[{row}]"
        found = [device for device in devices if device.model == "sg13_hv_pmos" and len(device.nets) == 4
                 and device.nets[1] == word]
        if len(found) != 1:
            raise NetlistError(f"row {row}: {len(found)} hv PMOS gated by {word}, not one")
        pmos = found[0]
        drain, _, source, bulk = pmos.nets
        if bulk != well:
            raise NetlistError(f"row {row}: the cell PMOS sits in {bulk}, not {well}")
        if bit_line not in (drain, source):
            raise NetlistError(f"row {row}: the cell PMOS joins {drain} and {source}, neither of them {bit_line}")
        inner = source if drain == bit_line else drain
        links = [device for device in devices if device.model == "rsil" and len(device.nets) == 3
                 and sorted(device.nets[:2]) == sorted([source_line, inner])]
        if len(links) != 1:
            raise NetlistError(f"row {row}: {len(links)} links join {source_line} to the cell PMOS's source, not one")
        others = [device for device in devices if inner in device.nets and device not in (pmos, links[0])]
        if others or inner in (source_line, bit_line):
            raise NetlistError(f"row {row}: the node between link and PMOS reaches more than the cell")


def held_off(devices):
    """MOS devices whose gate sits on their own source or bulk, which holds them off; dummies (drain, gate and source on one net) pass."""
    found = []
    for device in devices:
        if not device.model.startswith("sg13_") or len(device.nets) != 4:
            continue
        drain, gate, source, bulk = device.nets
        if drain == gate == source:
            continue
        if gate in (source, bulk):
            found.append(device)
    return found
