#!/usr/bin/env python3
"""Trip bench of otp_column: fixed reads, then the band around the trip of each mode, in one ngspice run."""

import math
import sys

import column
import netlist
import overstress
import search
from session import Session, SimulationError, with_nodeset

# Fixed reads (Ohm) and what they must return, which are also the first brackets.
FIXED = {
    "normal": {1e3: 1, 30e3: 0, 1e6: 0},
    "verify": {30e3: 1, 61e3: 0, 1e6: 0},
}
WINDOW = {"normal": (1e3, 30e3), "verify": (30e3, 61e3)}
STEPS = 40

# The search runs in two stages. A coarse bisection at ngspice's default tolerances brackets the trip
# within COARSE_RESOLUTION, then the band around it is searched at the fine tolerances. Near the trip
# the bit line is discharged by a small difference current, and at the default tolerances the normal
# trip at ss and -40 C moved by up to 3 % with the time step or the tolerances, against 0.6 % between
# the fine tolerances and ten times tighter ones.
COARSE_RESOLUTION = 0.02
COARSE_STEP = 0.5
FINE_BRACKET = 1.03
FINE_RESOLUTION = 0.002
FINE_STEPS = 30
TOLERANCES = {"coarse": "reltol=1e-3 vntol=1e-6 abstol=1e-12", "fine": "reltol=1e-5 vntol=1e-8 abstol=1e-14"}

# Largest time step (ns) of a read. The reads that give the peak link current resolve its spike at
# the start of evaluate, the fine search needs the bit line's level at the end of evaluate, and the
# coarse reads and the fixed reads far from the trip need only the bit.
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
# stands, and must not move after that. A read that does not is undecided, which is an error more than
# MARGIN from the trip.
DECIDED = 0.1
MARGIN = 0.001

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

        # r3_cmc's ibody is the current through the body, positive from its second terminal to its first
        self.current = f"@{self.name}[ibody]"
        self.forward = -1 if netlist.same(device.nets[0], "SL") else 1
        session.ask([f"save all {self.current}"])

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


def sense(session, link, mode, ohms, vdd, step=SEARCH_STEP, tolerance="coarse"):
    """One read from BL at 0: Q (V) when sense ends and at the end of the read, and the largest current through
    the link from SL toward the cell."""
    at = column.times(mode)
    if ohms == DRAWN:
        link.set_length(link.drawn)
    else:
        link.set_length(link.length(ohms))
    extreme = "MAX" if link.forward > 0 else "MIN"
    commands = column.stimulus(mode, vdd) + [
        f"option {TOLERANCES[tolerance]}",
        f"tran {step:g}n {at['stop']:g}n 0 {step:g}n",
        f"meas tran q_sense FIND v(q) AT={at['hold']:g}n",
        f"meas tran q_end FIND v(q) AT={at['stop']:g}n",
        f"meas tran link_extreme {extreme} {link.current}",
        "echo VALUE q_sense $&q_sense",
        "echo VALUE q_end $&q_end",
        "echo VALUE link_extreme $&link_extreme",
    ]
    found = session.ask(commands, ["q_sense", "q_end", "link_extreme"])
    return {"q_sense": found["q_sense"], "q_end": found["q_end"], "link_peak": link.forward * found["link_extreme"]}


def read(session, link, mode, ohms, vdd, step=SEARCH_STEP, tolerance="coarse"):
    """The bit at the end of sense, None if Q is between the rails then or moves after, and the peak link current."""
    found = sense(session, link, mode, ohms, vdd, step, tolerance)
    sensed, held = found["q_sense"] / vdd, found["q_end"] / vdd
    bit = int(sensed >= 1 - DECIDED)
    if DECIDED < sensed < 1 - DECIDED:
        print(f"trip: {mode} read at {ohms} Ohm left Q at {found['q_sense']:.3f} V when sense ended")
        bit = None
    elif abs(held - bit) > DECIDED:
        print(f"trip: {mode} read at {ohms} Ohm: Q moved from {found['q_sense']:.3f} V at the end of sense to "
              f"{found['q_end']:.3f} V")
        bit = None
    return bit, found["link_peak"]


def edges(session, link, mode, vdd, known, smallest, tolerance="fine"):
    """The band of the trip: (lower, upper, misreads), from a coarse bisection and a fine search around it."""
    def coarse(ohms):
        # an undecided read lies near the trip, which is all the coarse stage needs to know
        return read(session, link, mode, ohms, vdd, COARSE_STEP)[0] or 0

    def fine(ohms):
        return read(session, link, mode, ohms, vdd, tolerance=tolerance)[0]

    decided = {ohms: bit for ohms, bit in known.items() if bit is not None}
    middle, _ = search.trip(coarse, *WINDOW[mode], COARSE_RESOLUTION, STEPS, decided, smallest, OPEN_OHMS)
    if math.isinf(middle):
        return middle, middle, {}
    half = math.sqrt(FINE_BRACKET)
    lower, upper, reads = search.band(fine, middle / half, middle * half, FINE_RESOLUTION, FINE_STEPS)
    return lower, upper, search.misreads(reads, lower, upper, MARGIN)


def main():
    cells, header, folder, vdd = column.environment()
    overstress.start(header, folder)
    try:
        ports, devices = netlist.flatten(cells.read_text(), column.CELL)
        column.check(devices)
        device = netlist.link(devices, "SL", f"RWLB[{column.ROW}]")
        deck = column.deck("trip bench of otp_column", header, cells, ports, devices)
    except netlist.NetlistError as error:
        sys.exit(f"trip.py: {error}")

    errors, peak, bands = 0, 0.0, {}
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
                    bit, current = read(session, link, mode, ohms, vdd, PEAK_STEP if intact else COARSE_STEP)
                    errors += bit != expected
                    known[ohms] = bit
                    if intact:
                        peak = max(peak, current)
                    print(f"trip: {mode} read at {ohms / 1e3:g} kOhm gave {bit}, expected {expected}")

                lower, upper, wrong = edges(session, link, mode, vdd, known, link.smallest())
                bands[mode] = (lower, upper)
                errors += len(wrong)
                for ohms, bit in sorted(wrong.items()):
                    print(f"trip: {mode} read at {ohms / 1e3:.4f} kOhm gave {bit}, more than {100 * MARGIN:g} % "
                          "from the trip")
                print(f"trip: {mode} read trips between {lower / 1e3:.4f} and {upper / 1e3:.4f} kOhm")
    except (SimulationError, search.SearchError, netlist.NetlistError) as error:
        sys.exit(f"trip.py: {error}")

    # Each edge is printed under the same name, so that the row with a maximum is judged on the upper edge and
    # the row with a minimum on the lower one.
    print(f"map_error_pct = {100 * deviation:.4f}")
    for mode in ("normal", "verify"):
        for edge in bands[mode]:
            print(f"{mode}_kohm = {edge / 1e3:.4f}")
    print(f"read_errors = {errors}")
    print(f"peak_link_current_ua = {peak * 1e6:.3f}")
    overstress.report("trip", [first, session], header, folder)

if __name__ == "__main__":
    main()
