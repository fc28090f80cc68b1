#!/usr/bin/env python3
"""SL driver bench of otp_sldrv: decode, a VDDHV cycle under ISO and the SL drop in one transient, standby in DC."""

import sys
from dataclasses import dataclass

import drivers
import netlist
import overstress
from session import Session, SimulationError

CELL = "otp_sldrv"
COLUMNS = 8
SL = [f"SL[{column}]" for column in range(COLUMNS)]
ADDRESS = ["A[0]", "A[1]", "A[2]"]
INPUTS = ADDRESS + ["PGM", "PSTB", "DIN", "ISO", "HOLD"]
SUPPLIES = ["VPGM", "VDDLV"]
PORTS = SL + ADDRESS + ["PGM", "PSTB", "DIN", "ISO", "HOLD", "VPGM", "VDDG", "VDDLV", "VSS"]

# 44 fF of wiring on SL[3] in the extracted otp_array and the links, rounded up
SL_LINE = "60f"

# Walk timing (ns). Each wait is the slowest time measured on the extracted otp_sldrv (layout of c121479)
# at ss_hot and ss_cold, in a walk with every wait doubled, plus 25 % rounded up to 0.5 ns.
# At VPGM = VDDLV an SL passes 90 % 37.7 ns after ISO falls and 11.9 ns after HOLD falls, and
# 10 % 33.5 ns after HOLD rises (ss_cold). At VDDHV an SL passes 10 % 9.8 ns and 90 % 9.9 ns after
# PSTB rises, 10 % 12.8 ns after DIN rises and 27.5 ns after ISO rises, and 10 % 6.3 ns after the
# VPGM ramp ends (ss_hot). Under 10 mA it is within 1 mV of its sampled level 0.41 ns after the
# source starts to ramp (ss_hot).
# With ramps of 30 ns in the VDDHV cycle the SLs peak within 30 mV of their peak with 100 ns ramps.
CYCLE_RAMP = 30.0
SUPPLY_EDGE = 0.5
RAMP = 5.0
READ_RISE = 47.5
LOW_RISE = 15.0
LOW_FALL = 42.0
RISE = 12.5
FALL = 16.0
ISO = 34.5
SINK = 1.5
CURRENT_EDGE = 0.2
TAIL = 0.5

# A check that expects no change waits as long as a wrongly selected SL takes to pass 10 %.
WATCH = 12.5

# Largest time step (ns). On the extracted otp_sldrv at tt the drop moved 0.01 mV from 0.2 ns to 1 ns
# and to 10 ns, but the SLs' peak in the VDDHV cycle fell from 156 mV to 143 mV at 1 ns and 132 mV at 2 ns.
STEP = 1.0


@dataclass
class Walk:
    line: drivers.Timeline
    drops: dict     # column: the drop's sample time


def address(line, value, vdd):
    for index, net in enumerate(ADDRESS):
        line.set(net, vdd * (value >> index & 1))


def stimulus(vdd, vddhv, columns=range(COLUMNS)):
    """The walk: standby, a VDDHV cycle under ISO, a read with ISO and HOLD, then a program walk."""
    columns = list(columns)
    line = drivers.Timeline()
    for net in ("VSS", "VDDG", *INPUTS):
        line.voltage(net, 0)
    for net in ("VDDLV", "VPGM", "ISO"):
        line.voltage(net, vdd)
    for column in columns:
        line.current(f"isl{column}", SL[column], "VSS")

    # standby, then VPGM from VDDLV to 0, up to VDDHV and back (S1)
    line.wait(0.5)
    line.expect(SL, False, vdd, "standby")
    start = line.now
    for level in (0, vddhv, vdd):
        line.set("VPGM", level, CYCLE_RAMP)
        line.wait(CYCLE_RAMP)
    line.stay_below(SL, start, drivers.LOW * vddhv, "VDDHV cycle with ISO high")

    # a read behind ISO, the read, and HOLD over it
    line.set("VDDG", vdd, SUPPLY_EDGE)
    line.wait(READ_RISE)
    line.expect(SL, False, vdd, "ISO high in a read")
    line.set("ISO", 0)
    line.wait(READ_RISE)
    line.expect(SL, True, vdd, "read")
    line.set("HOLD", vdd)
    line.wait(LOW_FALL)
    line.expect(SL, False, vdd, "HOLD high in a read")
    line.set("HOLD", 0)
    line.wait(LOW_RISE)
    line.expect(SL, True, vdd, "read after HOLD")

    # program mode, then VPGM to VDDHV
    address(line, columns[0], vdd)
    line.set("PGM", vdd)
    line.set("VPGM", vddhv, RAMP)
    line.wait(RAMP + FALL)
    line.expect(SL, False, vddhv, "program mode entered")

    # program walk
    drops = {}
    for column in columns:
        selected, others = SL[column], [net for net in SL if net != SL[column]]
        address(line, column, vdd)
        line.wait(WATCH)
        line.expect(SL, False, vddhv, f"column {column}, DIN 0, PSTB low")
        line.set("PSTB", vdd)
        line.wait(RISE)
        line.expect([selected], True, vddhv, f"column {column}, DIN 0, PSTB high")
        line.expect(others, False, vddhv, f"column {column}, DIN 0, PSTB high")
        line.set(f"isl{column}", drivers.CURRENT, CURRENT_EDGE)
        line.wait(SINK)
        drops[column] = line.now
        line.set(f"isl{column}", 0, CURRENT_EDGE)
        line.set("DIN", vdd)
        line.wait(FALL)
        line.expect(SL, False, vddhv, f"column {column}, DIN 1, PSTB high")
        line.set("PSTB", 0)
        line.wait(WATCH)
        line.expect(SL, False, vddhv, f"column {column}, DIN 1, PSTB low")
        line.set("DIN", 0)

    # HOLD, then ISO, over the last column strobed
    last = SL[columns[-1]]
    line.set("PSTB", vdd)
    line.wait(RISE)
    line.expect([last], True, vddhv, "program before HOLD")
    line.set("HOLD", vddhv)
    line.wait(FALL)
    line.expect(SL, False, vddhv, "HOLD high in program mode")
    line.set("HOLD", 0)
    line.wait(RISE)
    line.expect([last], True, vddhv, "program after HOLD")
    line.set("ISO", vdd)
    line.wait(ISO)
    line.expect(SL, False, vddhv, "ISO high in program mode")
    line.wait(TAIL)
    return Walk(line, drops)


def loads():
    return [f"CSL{column} {SL[column]} VSS {SL_LINE}" for column in range(COLUMNS)]


def bench_deck(header, cells, nets, walk, extra=()):
    return drivers.deck("SL driver bench of otp_sldrv", header, cells, CELL, nets, walk.line, loads() + list(extra))


def simulate(folder, header, cells, nets, vdd, vddhv, step=STEP, columns=range(COLUMNS), extra=(), sessions=None):
    """(walk, waveforms, standby current in A, whether the transient was repeated) of one ngspice run.

    The session is added to sessions, if given, for its SOA warnings."""
    walk = stimulus(vdd, vddhv, columns)
    with Session(folder, bench_deck(header, cells, nets, walk, extra), "sldrv") as session:
        if sessions is not None:
            sessions.append(session)
        session.ask([drivers.INTEGRATION])
        current = drivers.standby(session, SUPPLIES)
        found, repeated = drivers.transient(session, folder, SL, walk.line.stop(), step)
    return walk, found, current, repeated


def measure(walk, found, current):
    """{figure: value}, {column: drop} and the failed checks from the run."""
    times = found["time"]
    drops = {column: walk.line.level("VPGM", at) - drivers.value_at(times, found[SL[column]], at)
             for column, at in walk.drops.items()}
    failed = drivers.decode_errors(found, walk.line.checks, walk.line.peaks)
    figures = {
        "decode_errors": len(failed),
        "drop_mv": drivers.largest(drops, "SL drop")[0] * 1e3,
        "standby_na": current * 1e9,
    }
    return figures, drops, failed


DIGITS = {"decode_errors": 0, "drop_mv": 1, "standby_na": 3}


def main():
    cells, header, folder, vdd, vddhv = drivers.environment()
    overstress.start(header, folder)
    try:
        subcircuits = netlist.subcircuits(cells.read_text())
        if CELL not in subcircuits:
            raise netlist.NetlistError(f"the netlist has no .subckt {CELL}")
        nets = drivers.joined(subcircuits[CELL][0], PORTS, CELL)
    except netlist.NetlistError as error:
        sys.exit(f"sldrv.py: {error}")

    try:
        sessions = []
        walk, found, current, repeated = simulate(folder, header, cells, nets, vdd, vddhv, sessions=sessions)
        figures, drops, failed = measure(walk, found, current)
        text = drivers.lines({name: (value, DIGITS[name]) for name, value in figures.items()})
    except SimulationError as error:
        sys.exit(f"sldrv.py: {error}")

    for column, drop in drops.items():
        print(f"sldrv: column {column}, SL drop {drop * 1e3:.1f} mV")
    if repeated:
        print(f"sldrv: the transient stalled and was repeated with {drivers.RETRY}")
    for check in failed:
        print(f"sldrv: wrong level, {check.label}: {check.net}")
    print("\n".join(text))
    overstress.report("sldrv", sessions, header, folder)


if __name__ == "__main__":
    main()
