"""Safe operating area warnings of the kit's PSP models, sorted into thin- and thick-oxide devices."""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
QUANTITIES = ("Vgs", "Vgd", "Vds", "Vgb", "Vsb", "Vdb")

# The kit's model cards place their PSP instance inside a subcircuit of the same name,
# so the last part of ngspice's path tells the oxide.
KINDS = {"nsg13_lv_nmos": "lv", "nsg13_lv_pmos": "lv", "nsg13_hv_nmos": "hv", "nsg13_hv_pmos": "hv"}

# The SG13G2 process specification rates the thick oxide at 3.3 V, above the model's own limits.
HV_RATING = 3.3

# An interactive ngspice may leave its prompt in front of a line.
PROMPT = r"(?:ngspice \d+ -> )*"
WARNING = re.compile(rf"{PROMPT}OSDI\(debug\) (\S+): (\w+): ({'|'.join(QUANTITIES)})=({NUMBER}) "
                     rf"has exceeded \3_max=({NUMBER})")

# The rsil and mosvar models print their own warnings through the same channel.
OTHER = re.compile(rf"{PROMPT}OSDI\(debug\) (\S+): WARNING: .*")
LOOKS = re.compile(r"OSDI\(debug\)|PSP103|exceeded|_max\s*=", re.I)

# The library sets SWSOA to 0, so the header's own value must follow its last .lib line.
SWSOA = re.compile(rf"(?i)\bswsoa\s*=\s*({NUMBER})?")


class OverstressError(Exception):
    pass


@dataclass
class Found:
    lv: dict = field(default_factory=dict)      # device: {quantity: (value, limit)}
    hv: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)  # device: kit model

    def add(self, other):
        for kind in ("lv", "hv"):
            for device, quantities in getattr(other, kind).items():
                for quantity, (value, limit) in quantities.items():
                    note(getattr(self, kind), device, quantity, value, limit)
        self.models.update(other.models)
        return self


def note(table, device, quantity, value, limit):
    worst = table.setdefault(device, {})
    if quantity not in worst or abs(value) > abs(worst[quantity][0]):
        worst[quantity] = (value, limit)


def parse(line):
    """(device, model, quantity, value, limit) of a warning line, None for any other line."""
    text = line.rstrip("\r\n")
    match = WARNING.fullmatch(text)
    if not match:
        other = OTHER.fullmatch(text)
        if other and other[1].split(".")[-1] not in KINDS:
            return None
        if LOOKS.search(text):
            raise OverstressError(f"an unreadable SOA warning: {text.strip()}")
        return None
    path, _, quantity, value, limit = match.groups()
    value, limit = float(value), float(limit)
    parts = path.split(".")
    if parts[-1] not in KINDS or len(parts) < 3 or parts[0] != "n":
        raise OverstressError(f"an SOA warning from {path}, which is no sg13_lv or sg13_hv MOS")
    if not (math.isfinite(value) and math.isfinite(limit) and limit > 0 and abs(value) >= limit):
        raise OverstressError(f"an SOA warning with values that do not exceed their limit: {text.strip()}")
    return ".".join(parts[1:-1]), parts[-1][1:], quantity, value, limit


# The models warn at every evaluation, also at Newton iterates that are no solution. Warnings of an
# operating point that ngspice gives up on, where nodes reach megavolts, come before it starts stepping
# gmin or the sources, and are dropped with those of the stepping itself. Our benches follow every such
# operating point with a transient that passes through the same state.
#
# Within a solve, ngspice accepts a point only after two evaluations in a row agree within its
# tolerances, which with the default reltol of 1e-3 and nodes of at most 3.3 V is under 7 mV on a
# terminal pair. A warning therefore counts only when the same device and quantity warned last time
# within AGREE, and a lone iterate (3.2 V on a latch of the 1.32 V column in the loop bench) does not.
AGREE = 0.01
ANALYSIS = re.compile(r"Doing analysis at TEMP")
STEPPING = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping", re.I)
STEPPED = re.compile(r"(dynamic gmin|true gmin|spice3 gmin|source) stepping completed", re.I)


class Tally:
    """Warnings fed line by line, in ngspice's order of stdout and stderr.

    An unreadable line is kept and raised by found(), so feeding never fails.
    """

    def __init__(self):
        self._found = Found()
        self._pending = Found()
        self._pending_count = 0
        self._seen = set()
        self._last = {}
        self.stepping = False
        self.count = 0
        self.dropped = 0
        self.unconfirmed = 0
        self.problems = []

    def take(self, line):
        """'new' for the first warning of a device and quantity, 'seen' for a later one, None for any other line."""
        try:
            parsed = parse(line)
        except OverstressError as error:
            self.problems.append(str(error))
            return None
        if parsed is None:
            self._follow(line)
            return None
        device, model, quantity, value, limit = parsed
        self.count += 1
        key = (device, quantity)
        fresh = key not in self._seen
        self._seen.add(key)
        last = self._last.get(key)
        self._last[key] = value
        if self.stepping:
            self.dropped += 1
        elif last is None or abs(value - last) > AGREE:
            self.unconfirmed += 1
        else:
            table = self._pending.lv if KINDS["n" + model] == "lv" else self._pending.hv
            note(table, device, quantity, value, limit)
            self._pending.models[device] = model
            self._pending_count += 1
        return "new" if fresh else "seen"

    def _follow(self, line):
        if ANALYSIS.search(line):
            self._commit()
            self.stepping = False
        elif STEPPING.search(line):
            self.dropped += self._pending_count
            self._pending, self._pending_count = Found(), 0
            self.stepping = True
        elif STEPPED.search(line):
            self.stepping = False
        else:
            return
        self._last = {}

    def _commit(self):
        self._found.add(self._pending)
        self._pending, self._pending_count = Found(), 0

    def found(self):
        if self.problems:
            raise OverstressError(self.problems[0])
        self._commit()
        return self._found


def scan(text):
    """Found of ngspice output text; an unreadable warning or one from another device fails."""
    tally = Tally()
    for line in text.splitlines():
        tally.take(line)
    return tally.found()


# Accepted points

# Even two agreeing evaluations can be a Newton iterate that ngspice then rejects (Q of the column at
# 2.3 V in one trip read, where the accepted waveform peaks at 1.33 V). Each warned device and
# quantity is therefore measured again on the solved plots, from its terminal nodes, and counts only
# when the accepted points exceed the limit too.
TERMINALS = {"Vgs": ("g", "s"), "Vgd": ("g", "d"), "Vds": ("d", "s"), "Vgb": ("g", "b"), "Vsb": ("s", "b"),
             "Vdb": ("d", "b")}
BATCH = 100
SOLVED = re.compile(r"(tran|op|dc)\d+")
INSTANCE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.n(sg13_(?:lv|hv)_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.M)


def terminals(listing, devices):
    """{device: {d, g, s, b: node}} of the devices, from ngspice's expanded listing."""
    found = {}
    for device, _, *nodes in INSTANCE.findall(listing):
        if device in devices:
            found[device] = dict(zip("dgsb", nodes))
    if missing := sorted(set(devices) - set(found), key=order):
        raise OverstressError(f"the expanded listing holds no terminals for {', '.join(missing[:5])}")
    return found


def voltage(node):
    return "0" if node == "0" else f'v("{node}")'


def accepted(session, found):
    """found, with each value replaced by the largest magnitude at the solved points of the session's plots, and
    every quantity that stays within its limit there left out."""
    from session import values
    pairs = [(kind, device, quantity) for kind in ("lv", "hv") for device, quantities in getattr(found, kind).items()
             for quantity in quantities]
    result = Found(models=dict(found.models))
    if not pairs:
        return result
    # the listing holds the model cards, whose vgs_max and the like are no warnings
    nodes = terminals(session.answer(["listing e"], tally=False), {device for _, device, _ in pairs})
    plots = [word for word in session.answer(["echo PLOTS $plots"]).split() if SOLVED.fullmatch(word)]
    if not plots:
        raise OverstressError("the session holds no solved plot to measure the warnings on")

    # Sent in batches: ngspice echoes every command, and a batch whose echo outgrows the pipe before
    # all of it is written would stall both ends.
    worst = {}
    for plot in plots:
        session.answer([f"setplot {plot}"])
        for start in range(0, len(pairs), BATCH):
            commands, names = [], []
            for index, (kind, device, quantity) in enumerate(pairs[start:start + BATCH], start):
                first, second = (nodes[device][terminal] for terminal in TERMINALS[quantity])
                commands += [f"let soa = vecmax(abs({voltage(first)} - {voltage(second)}))",
                             f"echo VALUE soa_{index} $&soa"]
                names.append(f"soa_{index}")
            measured = values(session.answer(commands), names)
            for name, pair in zip(names, pairs[start:start + BATCH]):
                worst[pair] = max(worst.get(pair, 0.0), measured[name])

    for kind, device, quantity in pairs:
        limit = getattr(found, kind)[device][quantity][1]
        if worst[(kind, device, quantity)] > limit:
            note(getattr(result, kind), device, quantity, worst[(kind, device, quantity)], limit)
    return result


# Bench side

def enabled():
    """Whether signoff asks for SOA checking (SIGNOFF_SWSOA of 1); a value other than 0 or 1 fails."""
    text = os.environ.get("SIGNOFF_SWSOA", "").strip()
    if not text:
        return False
    try:
        value = float(text)
    except ValueError:
        raise OverstressError(f"SIGNOFF_SWSOA is {text!r}, not 0 or 1") from None
    if value not in (0, 1):
        raise OverstressError(f"SIGNOFF_SWSOA is {text!r}, not 0 or 1")
    return value == 1


def check_header(path):
    """Refuse a header that does not set swsoa to 1 after its last .lib line."""
    path = Path(path)
    if not path.is_file():
        raise OverstressError(f"SOA checking was asked for, and there is no header {path}")
    lines = path.read_text().splitlines()
    libraries = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".lib")]
    if not libraries:
        raise OverstressError(f"{path} loads no model library, so SWSOA has nothing to act on")
    setting = None
    for index, line in enumerate(lines):
        if not line.strip().lower().startswith(".param"):
            continue
        for match in SWSOA.finditer(line):
            if match[1] is None:
                raise OverstressError(f"{path} sets swsoa to something other than a number: {line.strip()}")
            setting = (index, float(match[1]))
    if setting is None:
        raise OverstressError(f"SOA checking was asked for, and {path} has no .param swsoa=1")
    if setting[1] != 1:
        raise OverstressError(f"SOA checking was asked for, and {path} sets swsoa to {setting[1]:g}")
    if setting[0] < libraries[-1]:
        raise OverstressError(f"{path} sets swsoa before its last .lib line, whose library sets it back to 0")


PROBE = """* SOA probe: one sg13_lv_nmos at 1.7 V
.include "{header}"
vprobe d 0 DC 1.7
xprobe d d 0 0 sg13_lv_nmos w=1u l=0.13u
.end
"""


def probe(header, folder):
    """Refuse a header under which a thin-oxide NMOS at 1.7 V raises no warning."""
    # imported here because session.py imports this module
    from session import Session, SimulationError
    try:
        with Session(folder, PROBE.format(header=Path(header).resolve()), "soa_probe") as session:
            session.answer(["op"])
        found = session.overstress.found()
    except SimulationError as error:
        raise OverstressError(f"the SOA probe did not run: {error}") from None
    if list(found.lv) != ["xprobe"] or "Vds" not in found.lv["xprobe"]:
        raise OverstressError(f"an sg13_lv_nmos at 1.7 V raised no SOA warning under {header}; see {folder}")


_confirmed = set()


def confirm(header, folder):
    """Check the header and run the probe, once per header; a failure stops the bench."""
    key = str(Path(header).resolve())
    if key in _confirmed:
        return
    try:
        check_header(header)
        probe(header, Path(folder) / "soa_probe")
    except OverstressError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
    _confirmed.add(key)


def requested():
    """enabled(), with a bad SIGNOFF_SWSOA stopping the bench."""
    try:
        return enabled()
    except OverstressError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")


def start(header, folder):
    """Whether SOA checking is asked for, confirmed before the bench spends its time on a run."""
    if not requested():
        return False
    confirm(header, folder)
    return True


def order(device):
    return [int(word) if word.isdigit() else word for word in re.split(r"(\d+)", device)]


def describe(device, model, quantities, rating=None):
    words = []
    for quantity in QUANTITIES:
        if quantity in quantities:
            value, limit = quantities[quantity]
            over = " above the rating" if rating is not None and abs(value) > rating else ""
            words.append(f"{quantity} {value:.4g} V over {limit:.4g} V{over}")
    return f"{device} ({model}): " + ", ".join(words)


def report(bench, sessions, header=None, folder=None):
    """Print bench's lv_overstress and its lists for the sessions, when SIGNOFF_SWSOA is 1; else do nothing.

    The lv devices go to stdout with the figure, the hv list to stderr. header and folder default to
    $SIGNOFF_HEADER and $SIGNOFF_DIR. A header that does not set swsoa, or an unreadable warning, stops the bench.
    """
    script = Path(sys.argv[0]).name
    if not requested():
        return None
    header = header or os.environ.get("SIGNOFF_HEADER", "")
    folder = folder or os.environ.get("SIGNOFF_DIR", "")
    if not header or not folder:
        sys.exit(f"{script}: SIGNOFF_HEADER and SIGNOFF_DIR must be set for SOA checking")
    confirm(header, folder)

    sessions = [sessions] if hasattr(sessions, "overstress") else list(sessions)
    if not sessions:
        sys.exit(f"{script}: no session to collect SOA warnings from")
    found = Found()
    for session in sessions:
        measured = getattr(session, "soa_accepted", None)
        if isinstance(measured, OverstressError):
            sys.exit(f"{script}: {measured}")
        if measured is None:
            sys.exit(f"{script}: a session closed before its SOA warnings were measured at its accepted points")
        found.add(measured)

    for device in sorted(found.lv, key=order):
        print(f"{bench}: lv {describe(device, found.models[device], found.lv[device])}")
    for device in sorted(found.hv, key=order):
        print(f"{bench}: hv {describe(device, found.models[device], found.hv[device], HV_RATING)}", file=sys.stderr)
    print(f"{bench}: {len(found.hv)} hv devices over their model limits, listed on stderr", file=sys.stderr)
    print(f"lv_overstress = {len(found.lv)}")
    return found
