#!/usr/bin/env python3
"""Trip bench of otp_column: fixed reads, then the trip of each mode by bisection, in one ngspice run."""

import sys

import column
import netlist
import search
from session import Session, SimulationError, with_nodeset

# Fixed reads (Ohm) and what they must return, which are also the first brackets.
FIXED = {
    "normal": {1e3: 1, 30e3: 0, 1e6: 0},
    "verify": {30e3: 1, 61e3: 0, 1e6: 0},
}
WINDOW = {"normal": (1e3, 30e3), "verify": (30e3, 61e3)}
RESOLUTION = 0.01
STEPS = 40

# Largest time step (ns) of a read. The reads that give the peak link current resolve its spike at
# the start of evaluate; the search reads only need the bit line's level at the end of evaluate.
# Gear integration, because the trapezoidal rule rings on the sense latch's edges at these steps.
PEAK_STEP = 0.1
SEARCH_STEP = 0.2
INTEGRATION = "option method=gear"

# The reads with the link as drawn and at PEAK_OHMS or less give the largest current through an
# intact link.
DRAWN = "drawn"
PEAK_OHMS = 1e3

# Link lengths (um) that give about 3 and 55 kOhm at tt; the mapping is measured at each run's own corner.
GAUGE_LENGTHS = (200.0, 4000.0)

CHECK_OHMS = 30e3
CHECK_TOLERANCE = 0.01
SHORTEST_LINK = 0.5

# Q must lie this close to a rail when the sense phase ends, because the latch bank takes it as it
# stands, and must not move after that.
DECIDED = 0.1

# A link of 1 TOhm passes about 1 pA, less than the cell's own leakage, so it stands for an open link.
# A read that still returns 1 there has no trip at any link resistance, and the trip prints as inf.
OPEN_OHMS = 1e12


class Link:
    """The selected link: its resistance set through the length of its rsil instance."""

    def __init__(self, session, device, ports):
        self.session = session
        self.name = netlist.device_name(column.INSTANCE, device, "nr1")
        if "l" not in device.params:
            raise netlist.NetlistError(f"the link {self.name} has no l")
        self.drawn = netlist.number(device.params["l"]) * 1e6
        lower = device.nets[1] if netlist.same(device.nets[0], "SL") else device.nets[0]
        self.nodes = [netlist.node(column.INSTANCE, net, ports) for net in ("SL", lower)]
        self.offset = self.slope = None

    def set_length(self, microns):
        self.session.ask([f"alter @{self.name}[l] = {microns:.9g}e-6"])

    def measure(self, microns):
        """Resistance by DC with the cell selected: the link's voltage over the current from SL."""
        self.set_length(microns)
        commands = [
            "alter @vrow[pulse] = [ 0 0 0 1n 1n 1 2 ]",
            "op",
            f"let link_ohms = (v({self.nodes[0]}) - v({self.nodes[1]})) / (-i(vsl))",
            "echo VALUE link_ohms $&link_ohms",
        ]
        return self.session.ask(commands, ["link_ohms"])["link_ohms"]

    def map(self):
        """R = offset + slope * l, from two DC points at this run's corner and temperature."""
        short, long = GAUGE_LENGTHS
        low, high = self.measure(short), self.measure(long)
        self.slope = (high - low) / (long - short)
        self.offset = low - self.slope * short
        if self.slope <= 0:
            raise SimulationError(f"the link measured {low:g} Ohm at {short} um and {high:g} Ohm at {long} um")

    def length(self, ohms):
        return (ohms - self.offset) / self.slope

    def smallest(self):
        return self.offset + self.slope * SHORTEST_LINK

    def check(self):
        """The mapping against a DC measurement of the altered link at CHECK_OHMS."""
        measured = self.measure(self.length(CHECK_OHMS))
        return measured / CHECK_OHMS - 1


def sense(session, link, mode, ohms, vdd, step=SEARCH_STEP):
    """One read from BL at 0: Q (V) when sense ends and at the end of the read, and the least current from SL."""
    at = column.times(mode)
    if ohms == DRAWN:
        link.set_length(link.drawn)
    else:
        link.set_length(link.length(ohms))
    commands = column.stimulus(mode, vdd) + [
        f"tran {step:g}n {at['stop']:g}n 0 {step:g}n",
        f"meas tran q_sense FIND v(q) AT={at['hold']:g}n",
        f"meas tran q_end FIND v(q) AT={at['stop']:g}n",
        "meas tran sl_least MIN i(vsl)",
        "echo VALUE q_sense $&q_sense",
        "echo VALUE q_end $&q_end",
        "echo VALUE sl_least $&sl_least",
    ]
    return session.ask(commands, ["q_sense", "q_end", "sl_least"])


def read(session, link, mode, ohms, vdd, step=SEARCH_STEP):
    """The bit at the end of sense and the largest current drawn from SL; Q between the rails fails."""
    found = sense(session, link, mode, ohms, vdd, step)
    sensed, held = found["q_sense"] / vdd, found["q_end"] / vdd
    if DECIDED < sensed < 1 - DECIDED:
        raise SimulationError(f"{mode} read at {ohms} Ohm left Q at {found['q_sense']:.3f} V when sense ended, "
                              "neither 0 nor 1")
    bit = int(sensed >= 1 - DECIDED)
    if abs(held - bit) > DECIDED:
        raise SimulationError(f"{mode} read at {ohms} Ohm: Q moved from {found['q_sense']:.3f} V at the end of sense "
                              f"to {found['q_end']:.3f} V")
    return bit, -found["sl_least"]


def main():
    cells, header, folder, vdd = column.environment()
    try:
        ports, devices = netlist.flatten(cells.read_text(), column.CELL)
        column.check(devices)
        device = netlist.link(devices, "SL", f"RWLB[{column.ROW}]")
        deck = column.deck("trip bench of otp_column", header, cells, ports, devices)
    except netlist.NetlistError as error:
        sys.exit(f"trip.py: {error}")

    errors, peak, trips = 0, 0.0, {}
    try:
        with Session(folder, deck, "settle") as first:
            deck = with_nodeset(deck, first.operating_point())
        with Session(folder, deck, "trip") as session:
            session.ask([INTEGRATION])
            link = Link(session, device, ports)
            link.map()
            deviation = link.check()
            if abs(deviation) > CHECK_TOLERANCE:
                raise SimulationError(f"the link set to {CHECK_OHMS:g} Ohm measured {100 * deviation:+.2f} % off")

            for mode in ("normal", "verify"):
                bit, current = read(session, link, mode, DRAWN, vdd, PEAK_STEP)
                errors += bit != 1
                peak = max(peak, current)
                known = {}
                for ohms, expected in FIXED[mode].items():
                    intact = ohms <= PEAK_OHMS
                    bit, current = read(session, link, mode, ohms, vdd, PEAK_STEP if intact else SEARCH_STEP)
                    errors += bit != expected
                    known[ohms] = bit
                    if intact:
                        peak = max(peak, current)
                    print(f"trip: {mode} read at {ohms / 1e3:g} kOhm gave {bit}, expected {expected}")

                def bit_at(ohms, mode=mode):
                    return read(session, link, mode, ohms, vdd)[0]

                trips[mode], reads = search.trip(bit_at, *WINDOW[mode], RESOLUTION, STEPS, known, link.smallest(),
                                                OPEN_OHMS)
                print(f"trip: {mode} read trips at {trips[mode] / 1e3:.3f} kOhm after {len(reads)} reads")
    except (SimulationError, search.SearchError, netlist.NetlistError) as error:
        sys.exit(f"trip.py: {error}")

    print(f"map_error_pct = {100 * deviation:.4f}")
    print(f"normal_kohm = {trips['normal'] / 1e3:.4f}")
    print(f"verify_kohm = {trips['verify'] / 1e3:.4f}")
    print(f"read_errors = {errors}")
    print(f"peak_link_current_ua = {peak * 1e6:.3f}")


if __name__ == "__main__":
    main()
