"""What the row and SL driver benches share: the stimulus as PWL sources, the level checks and the edge measurements."""

import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import column
import loop
import netlist
from session import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BITCELL = ROOT / "netlists" / "otp_bitcell.spice"
INSTANCE = "xdut"

# Gear integration, as in the trip bench
INTEGRATION = "option method=gear"

# KLU in place of Sparse 1.3 took 19 % less time on the extracted otp_sldrv at tt, with the same time points
# and figures within their printed digits.
SOLVER = ".option klu"

# The kit's PSP models can stall ngspice on a driver's fast edge (Timestep too small), depending on
# where the time steps fall. The transient is then repeated once with a tighter charge tolerance,
# which costs about half as much again.
RETRY = "option chgtol=1e-15"

# logic input edges (ns)
EDGE = 0.1

# An output that should be low must lie below LOW of its reference level, one that should be high above HIGH.
LOW = 0.1
HIGH = 0.9

# program current (A)
CURRENT = 10e-3


def environment():
    """(netlist, header, folder, vdd, vddhv) from signoff's variables; a missing one stops the bench."""
    cells, header, folder, vdd = column.environment()
    script = Path(sys.argv[0]).name
    try:
        vddhv = float(os.environ["SIGNOFF_VDDHV"])
    except (KeyError, ValueError):
        sys.exit(f"{script}: SIGNOFF_VDDHV is not a number")
    if not (math.isfinite(vdd) and math.isfinite(vddhv) and 0 < vdd < vddhv):
        sys.exit(f"{script}: SIGNOFF_VDD {vdd} and SIGNOFF_VDDHV {vddhv} must be finite with 0 < VDD < VDDHV")
    return cells, header, folder, vdd, vddhv


def joined(ports, expected, cell):
    """The bench net of each port, named as the port; a port missing or one the bench has no net for fails."""
    if missing := [port for port in expected if not any(netlist.same(port, other) for other in ports)]:
        raise netlist.NetlistError(f"{cell} has no port {', '.join(missing)}")
    if unknown := [port for port in ports if not any(netlist.same(port, other) for other in expected)]:
        raise netlist.NetlistError(f"{cell} has ports the bench does not drive: {', '.join(unknown)}")
    return {port: next(other for other in expected if netlist.same(port, other)) for port in ports}


# Stimulus

@dataclass(frozen=True)
class Check:
    time: float     # ns
    net: str
    high: bool
    top: float      # V, the level that LOW and HIGH are fractions of
    label: str


@dataclass(frozen=True)
class Peak:
    start: float    # ns
    stop: float
    net: str
    limit: float    # V, which the net must stay below
    label: str


def source_name(prefix, net):
    return prefix + re.sub(r"\W", "", net).lower()


class Timeline:
    """Piecewise-linear sources, set step by step at a running time, and the checks made along them."""

    def __init__(self):
        self.now = 0.0
        self.sources = {}   # name: (plus, minus, points)
        self.checks = []
        self.peaks = []

    def voltage(self, net, value):
        self.sources[source_name("v", net)] = (net, "0", [(0.0, float(value))])

    def current(self, name, plus, minus):
        """A current source from plus through itself to minus, off at first."""
        self.sources[name] = (plus, minus, [(0.0, 0.0)])

    def set(self, name, value, edge=EDGE):
        """Ramp a source (by net for a voltage source) to value over edge, starting now."""
        points = self.sources[name if name in self.sources else source_name("v", name)][2]
        last_time, last_value = points[-1]
        if self.now < last_time:
            raise ValueError(f"{name} is set at {self.now:g} ns, before its last point at {last_time:g} ns")
        if value == last_value:
            return
        if self.now > last_time:
            points.append((self.now, last_value))
        points.append((self.now + edge, float(value)))

    def level(self, name, time):
        """A source's value at time (ns)."""
        points = self.sources[name if name in self.sources else source_name("v", name)][2]
        return value_at([point[0] for point in points] + [math.inf], [point[1] for point in points] + [points[-1][1]],
                        time)

    def wait(self, ns):
        self.now += ns

    def expect(self, nets, high, top, label):
        self.checks += [Check(self.now, net, high, top, label) for net in nets]

    def stay_below(self, nets, start, limit, label):
        self.peaks += [Peak(start, self.now, net, limit, label) for net in nets]

    def stop(self):
        return max([self.now] + [points[-1][0] for *_, points in self.sources.values()])

    def cards(self):
        lines = []
        for name, (plus, minus, points) in self.sources.items():
            if len(points) == 1:
                lines.append(f"{name} {plus} {minus} DC {points[0][1]:.6g}")
            else:
                pairs = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
                lines.append(f"{name} {plus} {minus} PWL({pairs})")
        return lines


def deck(title, header, cells, cell, joined_nets, timeline, loads=(), includes=()):
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{cells}"',
        *(f'.include "{path}"' for path in includes),
        SOLVER,
        "",
        *timeline.cards(),
        "",
        f"{INSTANCE} " + " ".join(joined_nets.values()) + f" {cell}",
        *loads,
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Simulation

def standby(session, supplies):
    """Current (A) that the supplies deliver at the operating point of the timeline's first instant."""
    terms = " + ".join(f"i({source_name('v', net)})" for net in supplies)
    found = session.ask(["op", f"let standby = -({terms})", "echo VALUE standby $&standby"], ["standby"])
    return found["standby"]


def transient(session, folder, nets, stop, step):
    """({'time': ns, net: V}, whether it was repeated) over one transient from the operating point to stop (ns)."""
    path = Path(folder) / "waves.txt"
    path.unlink(missing_ok=True)
    vectors = " ".join(f'v("{net}")' for net in nets)
    commands = ["set wr_singlescale", f"tran {step:g}n {stop:g}n 0 {step:g}n", f"wrdata {path} {vectors}"]
    repeated = False
    try:
        session.ask(commands)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        session.ask([RETRY] + commands)
        repeated = True
    return waves(path, nets), repeated


def waves(path, nets):
    """The columns that wrdata wrote with a single time scale, time in ns."""
    rows = loop.read_columns(path, len(nets) + 1)
    times = [row[0] * 1e9 for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError(f"{path}: time runs backwards")
    found = {"time": times}
    for index, net in enumerate(nets, 1):
        found[net] = [row[index] for row in rows]
    return found


# Measurements

def value_at(times, values, time):
    """values linearly interpolated at time; a time outside the run fails."""
    if not times or not times[0] <= time <= times[-1]:
        raise SimulationError(f"{time:g} ns lies outside the run")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    before, after = index - 1, index
    share = (time - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])


def highest(times, values, start, stop):
    """The largest value from start to stop, the interpolated ends included."""
    inside = [value for time, value in zip(times, values) if start < time < stop]
    return max([value_at(times, values, start), value_at(times, values, stop)] + inside)


def wrong(check, value):
    if check.high:
        return not value > HIGH * check.top
    return not value < LOW * check.top


def decode_errors(found, checks, peaks=()):
    """The checks and peaks that the waveforms fail, each once."""
    times = found["time"]
    failed = [check for check in checks if wrong(check, value_at(times, found[check.net], check.time))]
    failed += [peak for peak in peaks if not highest(times, found[peak.net], peak.start, peak.stop) < peak.limit]
    return failed


def crossing(times, values, level, after, before=math.inf, falling=True):
    """The first time between after and before (ns) at which values pass level in that direction, linearly
    interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if times[index - 1] >= before:
            break
        first, second = values[index - 1], values[index]
        if (first > level >= second) if falling else (first < level <= second):
            time = times[index - 1] + (level - first) / (second - first) * (times[index] - times[index - 1])
            if after < time <= before:
                return time
    direction = "falling" if falling else "rising"
    raise SimulationError(f"no {direction} crossing of {level:.4g} V from {after:g} to {before:g} ns")


def fall(times, values, top, after, before=math.inf):
    """(90 %, 10 %) crossing times of the first fall from above 90 % of top to below 10 % between after and before."""
    upper = crossing(times, values, HIGH * top, after, before)
    return upper, crossing(times, values, LOW * top, upper, before)


def least(values, what):
    """The smallest of {key: value} with its key; an empty set fails."""
    if not values:
        raise SimulationError(f"no {what} was measured")
    key = min(values, key=values.get)
    return values[key], key


def largest(values, what):
    if not values:
        raise SimulationError(f"no {what} was measured")
    key = max(values, key=values.get)
    return values[key], key


def lags(crossings):
    """{read: replica minus row} from {read: (the row's 10 % crossing, the replica's)}."""
    return {read: replica - row for read, (row, replica) in crossings.items()}


def lines(figures):
    """'name = value' lines from {name: (value, digits)}; a value that is not finite fails."""
    if bad := [name for name, (value, _) in figures.items()
               if not isinstance(value, (int, float)) or not math.isfinite(value)]:
        raise SimulationError(f"figures that are not finite: {', '.join(bad)}")
    return [f"{name} = {value:.{digits}f}" for name, (value, digits) in figures.items()]
