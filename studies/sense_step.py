#!/usr/bin/env python3
"""The sense stage's decision: the link stepped through the trip in steps of 0.05 percent, Q read when sense ends."""

import re
import subprocess
import sys

import spice

sys.path.insert(0, str(spice.ROOT / "benches"))

import column  # noqa: E402
import netlist  # noqa: E402
import search  # noqa: E402
import trip  # noqa: E402
from session import Session, SimulationError  # noqa: E402

CONFIG = "signoff/otp64.toml"
RUNS = spice.ROOT / "build" / "signoff" / "otp64.sim.trip" / "spec" / "trip"
WORK = spice.ROOT / "build" / "studies" / "sense_step"

STEP = 0.0005
STEPS = 20
# Q must be decided for every link more than CLEAR from the trip
CLEAR = 0.001
RESOLUTION = 0.0001
BISECTIONS = 30


def undecided(steps, vdd, clear=CLEAR, decided=trip.DECIDED):
    """The steps (fraction from the trip, Q in volts) more than clear from the trip where Q is wrong or between the rails."""
    wrong = []
    for offset, q in steps:
        if abs(offset) <= clear + 1e-12:
            continue
        expected = 1 if offset < 0 else 0
        if abs(q / vdd - expected) > decided:
            wrong.append((offset, q))
    return wrong


def supply(header):
    """VDDLV as signoff's header for the run sets it."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        sys.exit(f"sense_step: the header sets vdd {len(found)} times")
    try:
        return netlist.number(found[0])
    except netlist.NetlistError:
        sys.exit(f"sense_step: the header sets vdd = {found[0]}")


def inputs(corner):
    """Header and netlist of signoff's own run at this corner."""
    command = ["signoff", "sim", CONFIG, "trip", "--corner", corner, "--samples", "0"]
    subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    folder = RUNS / corner
    paths = folder / "header.spice", folder / "cells.spice"
    for path in paths:
        if not path.is_file():
            sys.exit(f"sense_step: {' '.join(command)} wrote no {path}")
    return paths


def main():
    corners = sys.argv[1:] or ["ss_cold"]
    failed, lines = [], []
    for corner in corners:
        header, cells = inputs(corner)
        vdd = supply(header.read_text())
        work = spice.prepare(WORK / corner)
        try:
            ports, devices = netlist.flatten(cells.read_text(), column.CELL)
            device = netlist.link(devices, "SL", f"RWLB[{column.ROW}]")
            deck = column.deck(f"sense step of otp_column at {corner}", header, cells, ports, devices)
            with Session(work, deck, "sense_step") as session:
                session.ask([trip.INTEGRATION])
                link = trip.Link(session, device, ports)
                link.map()
                for mode in ("normal", "verify"):
                    def sensed(ohms, mode=mode):
                        return trip.sense(session, link, mode, ohms, vdd, tolerance="fine")["q_sense"]
                    low, high = trip.WINDOW[mode]
                    found, _ = search.trip(lambda ohms: int(sensed(ohms) > vdd / 2), low, high, RESOLUTION,
                                           BISECTIONS)
                    steps = [(step * STEP, sensed(found * (1 + step * STEP))) for step in range(-STEPS, STEPS + 1)]
                    lines.append(f"{corner} {mode} read, trip {found / 1e3:.4f} kOhm")
                    lines += [f"  {100 * offset:+.2f} %  Q = {q:.4f} V" for offset, q in steps]
                    if wrong := undecided(steps, vdd):
                        failed.append(f"{corner} {mode}: " + ", ".join(f"{100 * o:+.2f} % at {q:.3f} V" for o, q in wrong))
        except (SimulationError, netlist.NetlistError, search.SearchError) as error:
            sys.exit(f"sense_step: {error}")
    text = "\n".join(lines) + "\n"
    (WORK / "steps.txt").write_text(text)
    print(text)
    if failed:
        sys.exit("sense_step: Q wrong or between the rails more than 0.1 % from the trip: " + "; ".join(failed))


if __name__ == "__main__":
    main()
