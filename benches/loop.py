#!/usr/bin/env python3
"""Loop bench of the reference generator: phase margin with the loop broken at the replica pull-downs' gates, and VPD settling after enable."""

import cmath
import math
import sys
from pathlib import Path

import column
import netlist
import overstress
from session import Session, SimulationError

# The loop is broken at the gates of the replica pull-downs. Every loop through the amplifier's
# two inputs passes there. In the extracted column signoff names RBLI after the schematic, in lower case.
BREAK = "VPD"
BESIDE = "RBLI"
INJECTED = "VPD_LOOP"

SWEEP = "ac dec 40 1k 10g"
ENABLE = 1.0
SETTLE_STOP = 300.0
SETTLE_STEP = 0.2
SETTLE_BAND = 1e-3


def broken(text, cell=column.CELL, net=BREAK, beside=BESIDE, injected=INJECTED):
    """The netlist with the MOS gates on net whose drain or source is on beside moved to injected, a voltage source
    that joins them and a current source into net, both at AC 0."""
    def replica(drain, gate, source):
        return netlist.same(gate, net) and (netlist.same(drain, beside) or netlist.same(source, beside))

    # Only the column's own cards are edited, so a pull-down inside a subcircuit would stay on net.
    _, devices = netlist.flatten(text, cell)
    if nested := [device for device in devices if len(device.path) > 1 and netlist.is_mos(device)
                  and replica(*device.nets[:3])]:
        raise netlist.NetlistError(f"{'.'.join(nested[0].path)} has its gate on {net} inside a subcircuit, "
                                   "where the break cannot reach it")

    lines, inside, moved = [], False, 0
    for card in netlist.cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            lines.append(f"VLOOP {injected} {net} DC 0 AC 0")
            lines.append(f"IINJ 0 {net} DC 0 AC 0")
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) == 5 and positional[-1].lower().startswith("sg13_") and replica(*positional[:3]):
                words[2] = injected
                moved += 1
        lines.append(" ".join(words))
    if not moved:
        raise netlist.NetlistError(f"no MOS in {cell} has its gate on {net} and a drain or source on {beside}")
    return "\n".join(lines) + "\n"


# Middlebrook's double injection. VLOOP lies between the driving side a (net) and the loaded side b
# (injected). Take the driving side as a source e = -K v(b) behind Zs and the loaded side as Zl to
# ground. The return ratio is then T = K Zl / (Zs + Zl).
#
# With VLOOP at AC 1, v(b) - v(a) = 1 and Tv = -v(a) / v(b) = K + Zs / Zl. With VLOOP at AC 0 and IINJ
# driving 1 A into a, ngspice's i(VLOOP) flows from b to a, so the load takes il = -i(VLOOP) and the
# driving side delivers is = il - 1. Ti = -is / il = (K + 1) Zl / Zs, and (Tv Ti - 1) / (Tv + Ti + 2) = T
# exactly for any Zs and Zl. A voltage injection alone reads Tv, which lies above T wherever Zs is
# not small against Zl.
def return_ratio(driven, injected, through):
    """T at each frequency from v(a) and v(b) with the voltage injected, and i(VLOOP) with the current injected."""
    if not len(driven) == len(injected) == len(through):
        raise ValueError("the two injections hold different numbers of points")
    ratios = []
    for a, b, current in zip(driven, injected, through):
        if b == 0 or current == 0:
            raise ValueError("the loaded side of the break carries nothing")
        by_voltage, by_current = -a / b, -(current + 1) / current
        if by_voltage + by_current + 2 == 0:
            raise ValueError("the two injections cancel")
        ratios.append((by_voltage * by_current - 1) / (by_voltage + by_current + 2))
    return ratios


def phase_margin(frequencies, loop):
    """(least phase margin in degrees, its frequency) over the falling unity crossings of the return ratio loop."""
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise ValueError("the loop needs a value at each of two or more frequencies")
    if abs(loop[0]) <= 1:
        raise ValueError(f"the loop gain is {abs(loop[0]):.3g} at {frequencies[0]:g} Hz, so there is no crossover")
    if loop[0].real <= 0:
        raise ValueError(f"the loop is {loop[0]:.3g} at {frequencies[0]:g} Hz, which is not negative feedback")
    phases, last = [], 0.0
    for value in loop:
        phase = math.degrees(cmath.phase(value))
        phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    found = []
    for index in range(len(loop) - 1):
        here, there = abs(loop[index]), abs(loop[index + 1])
        if here >= 1 > there:
            share = math.log(here) / (math.log(here) - math.log(there))
            frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            found.append((180 + phase, frequency))
    if not found:
        raise ValueError("the loop gain never falls through 1 within the sweep")
    return min(found)


def read_columns(path, count):
    if not Path(path).is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}: an unreadable line: {line.strip()}") from None
        if len(numbers) != count:
            raise SimulationError(f"{path}: {len(numbers)} columns where {count} were written")
        if not all(map(math.isfinite, numbers)):
            raise SimulationError(f"{path}: a value that is not finite: {line.strip()}")
        rows.append(numbers)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds {len(rows)} rows")
    return rows


def settling(times, values, final, start, band=SETTLE_BAND):
    """ns from start until values stay within band of final; None if they never do."""
    outside = [time for time, value in zip(times, values) if abs(value - final) > band]
    if not outside:
        return 0.0
    if outside[-1] >= times[-1]:
        return None
    later = [time for time in times if time > outside[-1]]
    return max(later[0] - start, 0.0)


def measure(session, folder, mode, vdd, nodes, step=SETTLE_STEP):
    session.ask(column.stimulus(mode, vdd) + [f"alter @ven[pulse] = [ {vdd} {vdd} 0 1n 1n 1 2 ]"])

    voltage, current = folder / f"loop_{mode}_voltage.txt", folder / f"loop_{mode}_current.txt"
    session.ask([f"alter @{nodes['current']}[acmag] = 0", f"alter @{nodes['voltage']}[acmag] = 1", SWEEP,
                 f"wrdata {voltage} v({nodes['driven']}) v({nodes['injected']})"])
    session.ask([f"alter @{nodes['voltage']}[acmag] = 0", f"alter @{nodes['current']}[acmag] = 1", SWEEP,
                 f"wrdata {current} i({nodes['voltage']})"])
    by_voltage = read_columns(voltage, 6)
    by_current = read_columns(current, 3)
    frequencies = [row[0] for row in by_voltage]
    if [row[0] for row in by_current] != frequencies:
        raise SimulationError(f"{mode}: the two injections were swept at different frequencies")
    try:
        loop = return_ratio([complex(row[1], row[2]) for row in by_voltage],
                            [complex(row[4], row[5]) for row in by_voltage],
                            [complex(row[1], row[2]) for row in by_current])
        margin, crossover = phase_margin(frequencies, loop)
    except ValueError as error:
        raise SimulationError(f"{mode}: {error}") from None

    final = session.ask(["op", "let vpd_final = v(vpd)", "echo VALUE vpd_final $&vpd_final"], ["vpd_final"])["vpd_final"]
    waveform = folder / f"settle_{mode}.txt"
    session.ask([f"alter @ven[pulse] = [ 0 {vdd} {ENABLE}n 0.1n 0.1n 1 2 ]",
                 f"tran {step:g}n {SETTLE_STOP:g}n 0 {step:g}n", f"wrdata {waveform} v(vpd)"])
    rows = read_columns(waveform, 2)
    settle = settling([row[0] * 1e9 for row in rows], [row[1] for row in rows], final, ENABLE)
    if settle is None:
        raise SimulationError(f"{mode}: VPD is not within {SETTLE_BAND * 1e3:g} mV of {final:.4f} V after {SETTLE_STOP:g} ns")
    print(f"loop: {mode} read, crossover {crossover / 1e6:.3g} MHz, VPD {final:.4f} V")
    return margin, settle


def main():
    cells, header, folder, vdd = column.environment()
    overstress.start(header, folder)
    try:
        text = cells.read_text()
        ports, devices = netlist.flatten(text, column.CELL)
        column.check(devices)
        folder.mkdir(parents=True, exist_ok=True)
        opened = folder / "cells_broken.spice"
        opened.write_text(broken(text))
        deck = column.deck("loop bench of otp_column", header, opened, ports, devices)
    except netlist.NetlistError as error:
        sys.exit(f"loop.py: {error}")
    nodes = {"driven": netlist.node(column.INSTANCE, BREAK, ports),
             "injected": netlist.node(column.INSTANCE, INJECTED, ports),
             "voltage": f"v.{column.INSTANCE}.vloop", "current": f"i.{column.INSTANCE}.iinj"}

    margins, settles = {}, {}
    try:
        with Session(folder, deck, "loop") as session:
            for mode in ("normal", "verify"):
                margins[mode], settles[mode] = measure(session, folder, mode, vdd, nodes)
    except SimulationError as error:
        sys.exit(f"loop.py: {error}")

    for mode in ("normal", "verify"):
        print(f"{mode}_phase_margin_deg = {margins[mode]:.2f}")
        print(f"{mode}_settle_ns = {settles[mode]:.2f}")
    print(f"phase_margin_deg = {min(margins.values()):.2f}")
    print(f"settle_ns = {max(settles.values()):.2f}")
    overstress.report("loop", [session], header, folder)


if __name__ == "__main__":
    main()
