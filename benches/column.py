"""The column's bench circuit: supplies, the read sequence and the other columns' load on VPD."""

import os
import sys
from pathlib import Path

import netlist

CELL = "otp_column"
INSTANCE = "xdut"
ROWS = 8

# The selected cell lies in the row farthest from the periphery.
ROW = 7

# Read sequence (ns). PHASE is the shortest phase that the sequencer may give at any
# corner, and a verify read evaluates for five phases (finding N1).
PHASE = 5.0
EVALUATE = {"normal": PHASE, "verify": 5 * PHASE}
EDGE = 0.1
HOLD = 2.0

# RWLb falls over ROW_EDGE at the start of evaluate, and the precharge lets go of BL only
# once it has fallen. A faster edge pushes its displacement current through the link, and a
# BL released before the cell conducts is pulled far below VM by the pull-down.
ROW_EDGE = 1.0

# The other seven columns of the block load VPD with their pull-down gates. The pull-down is found
# by its drain or source on BLI, which the extracted column names after the schematic, in lower case.
OTHER_COLUMNS = 7


def environment():
    """(netlist, header, folder, vdd) from signoff's variables; a missing one stops the bench."""
    script = Path(sys.argv[0]).name
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    if missing := [name for name in names if not os.environ.get(name)]:
        sys.exit(f"{script}: {', '.join(missing)} not set; signoff runs this bench")
    paths = [Path(os.environ[name]) for name in names]
    for path in paths[:2]:
        if not path.is_file():
            sys.exit(f"{script}: {path} does not exist")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit(f"{script}: SIGNOFF_VDD is not a number")
    return (*paths, vdd)


def check(devices):
    """Refuse a column whose cells are miswired, or in which a gate holds its own MOS off."""
    netlist.cells_wired(devices, ROWS)
    if held := netlist.held_off(devices):
        names = ", ".join(".".join(device.path) for device in held)
        raise netlist.NetlistError(f"gates on their own source or bulk hold {names} off")


def nets(ports):
    """The bench net for each port of the column."""
    joined = {}
    for port in ports:
        if port.upper().startswith("WWLB["):
            joined[port] = "VPGM"
        elif port.upper().startswith("RWLB[") and port.upper() != f"RWLB[{ROW}]":
            joined[port] = "VPGM"
        else:
            joined[port] = port
    expected = {"SL", "VPGM", f"RWLB[{ROW}]", "PASS", "PRE_B", "SEN", "REFEN", "VERIFY", "Q", "VPD", "VDDLV", "VSS"}
    if missing := expected - set(joined):
        raise netlist.NetlistError(f"{CELL} has no port {', '.join(sorted(missing))}")
    return joined


def times(mode):
    """Start of evaluate, precharge off, sense on, sense off and the end, in ns from BL at 0."""
    evaluate = PHASE
    sense = evaluate + EVALUATE[mode]
    hold = sense + PHASE
    return {"evaluate": evaluate, "released": evaluate + ROW_EDGE, "sense": sense, "hold": hold, "stop": hold + HOLD}


def pulses(mode, vdd):
    """PULSE arguments of the sources VPRE, VROW and VSEN for a read in this mode."""
    at = times(mode)
    return {
        "vpre": [vdd, 0, "0.2n", f"{EDGE}n", f"{EDGE}n", f"{at['released'] - 0.2 - EDGE:g}n", 1],
        "vrow": [vdd, 0, f"{at['evaluate']:g}n", f"{ROW_EDGE}n", f"{ROW_EDGE}n", 1, 2],
        "vsen": [0, vdd, f"{at['sense']:g}n", f"{EDGE}n", f"{EDGE}n", f"{at['hold'] - at['sense'] - EDGE:g}n", 1],
    }


def stimulus(mode, vdd):
    """alter commands that set the sequence of a read in this mode, and VERIFY."""
    commands = [f"alter @{source}[pulse] = [ {' '.join(map(str, words))} ]" for source, words in pulses(mode, vdd).items()]
    return commands + [f"alter vver dc = {vdd if mode == 'verify' else 0}"]


def loads(devices):
    """Copies of the column pull-down (the device on BLI gated by VPD) for the other columns, a line for each finger
    with its own parameters."""
    pulldowns = [device for device in netlist.gates(devices, "VPD")
                 if any(netlist.same(net, "BLI") for net in (device.nets[0], device.nets[2]))]
    if not pulldowns:
        raise netlist.NetlistError(f"{CELL} has no device gated by VPD on BLI")
    lines = []
    for column in range(1, OTHER_COLUMNS + 1):
        for index, device in enumerate(pulldowns):
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"XLOAD{column}_{index} VDDLV VPD VSS VSS {device.model} {params}")
    return lines


def deck(title, header, cells, ports, devices, mode="normal"):
    """The bench deck: the column with its supplies, the read sequence of one mode, and the VPD load."""
    joined = nets(ports)
    vdd = "{vdd}"
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{cells}"',
        "",
        f"VDD VDDLV 0 {vdd}",
        "VGND VSS 0 0",
        f"VSL SL 0 {vdd}",
        f"VPG VPGM 0 {vdd}",
        "VPASS PASS 0 {vddhv}",
        f"VEN REFEN 0 PULSE({vdd} {vdd} 0 1n 1n 1 2)",
        "VVER VERIFY 0 0",
        *(f"{source.upper()} {net} 0 PULSE({' '.join(map(str, words))})" for (source, words), net
          in zip(pulses(mode, vdd).items(), ("PRE_B", f"RWLB[{ROW}]", "SEN"))),
        "",
        f"{INSTANCE} " + " ".join(joined[port] for port in ports) + f" {CELL}",
        *loads(devices),
        ".end",
    ]
    return "\n".join(lines) + "\n"
