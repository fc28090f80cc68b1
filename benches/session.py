"""One interactive ngspice process per run, so that a search keeps its mismatch sample."""

import itertools
import math
import os
import re
import subprocess
from pathlib import Path

import overstress

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines after which ngspice's answers mean nothing. A failed measure prints
# "Error: measure ..." and is caught here as well. "Warning: singular matrix" is left out,
# because ngspice goes on to gmin stepping and says so when that fails too.
FAULT = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to find|could not find|is not a valid|"
                   r"cannot open|too (few|many) parameters|undefined parameter|no such vector|no such variable", re.I)


class SimulationError(Exception):
    pass


def faults(text):
    return [line.strip() for line in text.splitlines() if FAULT.search(line)]


def values(text, names):
    """{name: float} from the lines 'VALUE name number' that the bench's echo commands print."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["VALUE"]:
            continue
        if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
            raise SimulationError(f"an unreadable value line: {line.strip()}")
        if words[1] in found:
            raise SimulationError(f"{words[1]} was printed twice")
        found[words[1]] = float(words[2])
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"no value for {', '.join(missing)}")
    if unasked := [name for name in found if name not in names]:
        raise SimulationError(f"values that were not asked for: {', '.join(unasked)}")
    if bad := [name for name, value in found.items() if not math.isfinite(value)]:
        raise SimulationError(f"values that are not finite: {', '.join(bad)}")
    return found


def node_voltages(text):
    """{node: V} from the lines 'node = number' of 'print allv'; a device's inner node (a # or the n. of a kit
    subcircuit) is left out, and any other line that is not a value fails."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("ngspice "):
            continue
        match = re.fullmatch(rf"\s*(\S+) = ({NUMBER})\s*", line)
        if not match:
            raise SimulationError(f"an unreadable node voltage: {line.strip()}")
        name, value = match[1], float(match[2])
        if "#" in name or name.startswith("n."):
            continue
        if name in found or not math.isfinite(value):
            raise SimulationError(f"node voltage {line.strip()} is repeated or not finite")
        found[name] = value
    if not found:
        raise SimulationError("the operating point gave no node voltages")
    return found


def with_nodeset(deck_text, voltages):
    """The deck with a .nodeset of these voltages before its .end.

    The column's reference loop and latches send every operating point into gmin stepping,
    which costs as much as a read. Seeded from the run's first operating point, the later
    ones converge in a few Newton steps to that same point.
    """
    lines = deck_text.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError("the deck does not end in .end")
    if not voltages:
        raise SimulationError("no node voltages to set")
    cards = [".nodeset"] + [f"+ v({node})={value:.9g}" for node, value in voltages.items()]
    return "\n".join(lines[:-1] + cards + [lines[-1]]) + "\n"


class Session:
    """ngspice -p on one deck; each ask() sends commands and reads up to a marker."""

    def __init__(self, folder, deck_text, name="bench"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")

        # SOA warnings, tallied as they arrive
        self.overstress = overstress.Tally()
        environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=environment)
        self.marks = itertools.count()
        self.soa_accepted = None
        try:
            self.ask(["set num_threads=1"])
        except SimulationError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def ask(self, commands, names=()):
        """Run commands; each name in names must come back from an 'echo VALUE name ...' line."""
        return values(self.answer(commands), names)

    def answer(self, commands, tally=True):
        """Run commands and return what ngspice printed, which must hold no fault."""
        mark = f"END_OF_STEP_{next(self.marks)}"
        text = "\n".join([*commands, f"echo {mark}"]) + "\n"
        self.log.write(f"### sent\n{text}### answer\n")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has stopped; see {self.log.name}") from None
        answer = []
        tallied, dropped, unconfirmed = self.overstress.count, self.overstress.dropped, self.overstress.unconfirmed
        for line in self.process.stdout:
            # With SWSOA at 1 the models repeat each warning at every evaluation, which can come to
            # millions of lines in a transient. A readable one is tallied and logged only the first time.
            if tally and (seen := self.overstress.take(line)):
                if seen == "new":
                    self.log.write(line)
                continue
            self.log.write(line)
            if line.strip() == mark:
                break
            answer.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice stopped before answering; see {self.log.name}")
        if tallied != self.overstress.count:
            self.log.write(f"### {self.overstress.count - tallied} SOA warnings tallied, "
                           f"{self.overstress.dropped - dropped} dropped with a stepped operating point, "
                           f"{self.overstress.unconfirmed - unconfirmed} unconfirmed\n")
        self.log.flush()
        answer = "".join(answer)
        if found := faults(answer):
            raise SimulationError(f"ngspice printed: {found[0]}; see {self.log.name}")
        return answer

    def operating_point(self):
        """{node: V} of the circuit's own nodes at the operating point."""
        self.answer(["op"])
        return node_voltages(self.answer(["print allv"]))

    def measure_overstress(self):
        """With SOA checking asked for, the warnings of this run measured at its accepted points; kept, with any
        failure, for overstress.report()."""
        if not overstress.requested() or self.process.poll() is not None:
            return
        try:
            self.soa_accepted = overstress.accepted(self, self.overstress.found())
        except (overstress.OverstressError, SimulationError) as error:
            self.soa_accepted = overstress.OverstressError(f"{error}")

    def close(self):
        self.measure_overstress()
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if exception[0] is not None:
            self.process.kill()
            self.process.wait()
        self.close()
