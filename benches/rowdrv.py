#!/usr/bin/env python3
"""Row driver bench of otp_rowdrv: decode, RWLb fall, replica lag and WWLb drop in one transient, standby in DC."""

import math
import sys
from dataclasses import dataclass

import drivers
import netlist
import overstress
from session import Session, SimulationError

CELL = "otp_rowdrv"
ROWS = 8
RWLB = [f"RWLB[{row}]" for row in range(ROWS)]
WWLB = [f"WWLB[{row}]" for row in range(ROWS)]
OUTPUTS = RWLB + WWLB + ["RWLR"]
READ_ADDRESS = ["ROW[0]", "ROW[1]", "ROW[2]"]
PROGRAM_ADDRESS = ["A[3]", "A[4]", "A[5]"]
INPUTS = READ_ADDRESS + PROGRAM_ADDRESS + ["RSEL", "PGM", "ISO", "HOLD"]
SUPPLIES = ["VPGM", "VDDLV"]
PORTS = OUTPUTS + PROGRAM_ADDRESS + READ_ADDRESS + ["RSEL", "PGM", "ISO", "HOLD", "VPGM", "VDDG", "VDDLV", "VSS"]

# Each row carries its eight cells, written out one by one because ngspice can drop m on a subcircuit.
# The extracted otp_array has 12.7 fF of wiring on RWLB[3] and 61 fF on WWLB[3].
CELLS_PER_ROW = 8
RWLB_LINE = "13f"
WWLB_LINE = "70f"

# Walk timing (ns). Each wait is the slowest time measured on the extracted otp_rowdrv (the layout committed
# with the schematic of 9a202a2) at ss_hot and ss_cold, in a walk with every wait doubled, plus 25 % rounded up to
# 0.5 ns. In a read the selected RWLb passes 10 % up to 24.3 ns after RSEL rises and RWLR 25.2 ns
# (ss_cold). After RSEL falls RWLR is back above 90 % in 26.9 ns (ss_hot) and a deselected RWLb in
# 24.1 ns (ss_cold), and HOLD lifts both within 13.7 ns (ss_hot). In program mode a WWLb passes 1 %
# 17.6 ns after its address changes and 10 % 13.0 ns after HOLD falls (ss_cold). A deselected WWLb
# is back above 90 % in 20.0 ns, HOLD lifts it within 3.4 ns and ISO within 16.5 ns (ss_hot). Under
# 10 mA it is within 1 mV of its sampled level 0.55 ns after the sink starts to ramp (ss_cold).
SUPPLY_EDGE = 0.5
SETUP = 0.5
WINDOW = 31.5
SLOT = 66.0
READ_HOLD = 17.5
RAMP = 5.0
SELECT = 22.0
SINK = 1.5
CURRENT_EDGE = 0.2
HOLD = 4.5
ISO = 21.0
TAIL = 0.5

# A line is checked high only once it has been deselected this long.
RECOVER = {"RWLB": 30.5, "WWLB": 25.0}

# Largest time step (ns). The fall and the lag hold 0.05 ns against a tenth of it; the fall is 0.13 ns
# slow at ss, -40 C with 0.5 ns.
STEP = 0.3


@dataclass
class Walk:
    line: drivers.Timeline
    reads: dict     # row: RSEL rising (ns)
    ends: dict      # row: the end of its read slot
    drops: dict     # row: the drop's sample time


def settled(line, released, selected):
    """The row lines of the selected line's kind, other than it, that were never selected or have had time to rise."""
    kind = selected.split("[")[0]
    nets = RWLB if kind == "RWLB" else WWLB
    return [net for net in nets if net != selected and line.now - released.get(net, -math.inf) >= RECOVER[kind]]


def address(line, bits, value, vdd):
    for index, net in enumerate(bits):
        line.set(net, vdd * (value >> index & 1))


def stimulus(vdd, vddhv, rows=range(ROWS)):
    """Standby, ISO over a requested read, a read of each row with HOLD over the last, then a program walk with
    HOLD and ISO over the last row."""
    rows = list(rows)
    line = drivers.Timeline()
    for net in ("VSS", "VDDG", *INPUTS):
        line.voltage(net, 0)
    for net in ("VDDLV", "VPGM", "ISO"):
        line.voltage(net, vdd)
    for row in rows:
        line.current(f"iwwlb{row}", "VPGM", WWLB[row])

    # standby
    line.wait(0.5)
    line.expect(OUTPUTS, True, vdd, "standby")

    # the first read requested while ISO is still high
    line.set("VDDG", vdd, SUPPLY_EDGE)
    line.wait(1.5)
    address(line, READ_ADDRESS, rows[0], vdd)
    line.wait(SETUP)
    line.set("RSEL", vdd)
    line.wait(WINDOW)
    line.expect(OUTPUTS, True, vdd, "ISO high in a read")
    line.set("RSEL", 0)
    line.wait(0.5)
    line.set("ISO", 0)
    line.wait(0.5)

    # read walk
    reads, ends, released = {}, {}, {}
    for row in rows:
        start = line.now
        address(line, READ_ADDRESS, row, vdd)
        line.wait(SETUP)
        reads[row] = line.now
        line.set("RSEL", vdd)
        line.wait(WINDOW)
        line.expect([RWLB[row], "RWLR"], False, vdd, f"read of row {row}")
        line.expect(settled(line, released, RWLB[row]) + WWLB, True, vdd, f"read of row {row}")
        if row != rows[-1]:
            line.set("RSEL", 0)
            released[RWLB[row]] = line.now
            line.now = start + SLOT
            ends[row] = line.now

    # HOLD over the last read
    line.set("HOLD", vdd)
    line.wait(READ_HOLD)
    ends[rows[-1]] = line.now
    line.expect(OUTPUTS, True, vdd, "HOLD high in a read")
    line.set("RSEL", 0)
    line.set("HOLD", 0)
    line.wait(1.0)

    # program walk
    line.set("VPGM", vddhv, RAMP)
    line.wait(RAMP + 1.0)
    drops = {}
    for row in rows:
        address(line, PROGRAM_ADDRESS, row, vdd)
        if row == rows[0]:
            line.wait(SETUP)
            line.set("PGM", vdd)
        line.wait(SELECT)
        line.expect([WWLB[row]], False, vddhv, f"program of row {row}")
        line.expect(settled(line, released, WWLB[row]) + RWLB + ["RWLR"], True, vddhv, f"program of row {row}")
        line.set(f"iwwlb{row}", drivers.CURRENT, CURRENT_EDGE)
        line.wait(SINK)
        drops[row] = line.now
        line.set(f"iwwlb{row}", 0, CURRENT_EDGE)
        released[WWLB[row]] = line.now

    # HOLD, then ISO, over the last program address
    line.set("HOLD", vddhv)
    line.wait(HOLD)
    line.expect(OUTPUTS, True, vddhv, "HOLD high in program mode")
    line.set("HOLD", 0)
    line.wait(SELECT)
    line.expect([WWLB[rows[-1]]], False, vddhv, "program after HOLD")
    line.set("ISO", vdd)
    line.wait(ISO)
    line.expect(OUTPUTS, True, vddhv, "ISO high in program mode")
    line.wait(TAIL)
    return Walk(line, reads, ends, drops)


def loads():
    lines = []
    for row in range(ROWS):
        lines += [f"XCELL{row}_{cell} VPGM VDDLV {RWLB[row]} VPGM VSS otp_bitcell" for cell in range(CELLS_PER_ROW)]
        lines.append(f"CRWLB{row} {RWLB[row]} VSS {RWLB_LINE}")
        lines.append(f"CWWLB{row} {WWLB[row]} VSS {WWLB_LINE}")
    return lines


def bench_deck(header, cells, nets, walk, extra=()):
    return drivers.deck("row driver bench of otp_rowdrv", header, cells, CELL, nets, walk.line, loads() + list(extra),
                        [drivers.BITCELL])


def simulate(folder, header, cells, nets, vdd, vddhv, step=STEP, rows=range(ROWS), extra=(), sessions=None):
    """(walk, waveforms, standby current in A, whether the transient was repeated) of one ngspice run.

    The session is added to sessions, if given, for its SOA warnings."""
    walk = stimulus(vdd, vddhv, rows)
    with Session(folder, bench_deck(header, cells, nets, walk, extra), "rowdrv") as session:
        if sessions is not None:
            sessions.append(session)
        session.ask([drivers.INTEGRATION])
        current = drivers.standby(session, SUPPLIES)
        found, repeated = drivers.transient(session, folder, OUTPUTS, walk.line.stop(), step)
    return walk, found, current, repeated


def measure(walk, found, vdd, current):
    """{figure: value}, {row: (fall, lag, drop)} and the failed checks of the run.

    A read in which the row's RWLb or RWLR does not fall from above 90 % to below 10 % counts as a
    decode error, and the fall and the lag are taken over the other reads."""
    times = found["time"]
    falls, crossings, missed = {}, {}, []
    for row, start in walk.reads.items():
        try:
            upper, lower = drivers.fall(times, found[RWLB[row]], vdd, start, walk.ends[row])
            falls[row] = lower - upper
            crossings[row] = (lower, drivers.fall(times, found["RWLR"], vdd, start, walk.ends[row])[1])
        except SimulationError:
            net = "RWLR" if row in falls else RWLB[row]
            missed.append(drivers.Check(start, net, True, vdd, f"full fall in the read of row {row}"))
    drops = {row: drivers.value_at(times, found[WWLB[row]], at) for row, at in walk.drops.items()}
    lags = drivers.lags(crossings)
    failed = drivers.decode_errors(found, walk.line.checks, walk.line.peaks) + missed
    figures = {
        "decode_errors": len(failed),
        "wwlb_drop_mv": drivers.largest(drops, "WWLb drop")[0] * 1e3,
        "rwlb_fall_ns": drivers.least(falls, "RWLb fall")[0],
        "replica_lag_ns": drivers.least(lags, "replica lag")[0],
        "standby_na": current * 1e9,
    }
    rows = {row: (falls.get(row), lags.get(row), drops.get(row)) for row in walk.reads}
    return figures, rows, failed


DIGITS = {"decode_errors": 0, "wwlb_drop_mv": 1, "rwlb_fall_ns": 3, "replica_lag_ns": 3, "standby_na": 3}


def main():
    cells, header, folder, vdd, vddhv = drivers.environment()
    overstress.start(header, folder)
    try:
        subcircuits = netlist.subcircuits(cells.read_text())
        if CELL not in subcircuits:
            raise netlist.NetlistError(f"the netlist has no .subckt {CELL}")
        nets = drivers.joined(subcircuits[CELL][0], PORTS, CELL)
    except netlist.NetlistError as error:
        sys.exit(f"rowdrv.py: {error}")

    try:
        sessions = []
        walk, found, current, repeated = simulate(folder, header, cells, nets, vdd, vddhv, sessions=sessions)
        figures, rows, failed = measure(walk, found, vdd, current)
        text = drivers.lines({name: (value, DIGITS[name]) for name, value in figures.items()})
    except SimulationError as error:
        sys.exit(f"rowdrv.py: {error}")

    for row, values in rows.items():
        fall, lag, drop = (math.nan if value is None else value for value in values)
        print(f"rowdrv: row {row}, RWLB fall {fall:.3f} ns, RWLR lag {lag:.3f} ns, WWLB drop {drop * 1e3:.1f} mV")
    if repeated:
        print(f"rowdrv: the transient stalled and was repeated with {drivers.RETRY}")
    for check in failed:
        print(f"rowdrv: wrong level, {check.label}: {check.net} at {check.time:g} ns")
    print("\n".join(text))
    overstress.report("rowdrv", sessions, header, folder)


if __name__ == "__main__":
    main()
