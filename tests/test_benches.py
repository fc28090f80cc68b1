import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))

import column  # noqa: E402
import loop  # noqa: E402
import netlist  # noqa: E402
import search  # noqa: E402
import trip  # noqa: E402
from session import Session, SimulationError, faults, node_voltages, values, with_nodeset  # noqa: E402

FIGURE = re.compile(r"^\w+ = \S+$", re.M)


def schematic():
    return "".join((ROOT / "netlists" / name).read_text()
                   for name in ("otp_bitcell.spice", "otp_replica.spice", "otp_column.spice"))


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# Value lines

def test_values_reads_each_name():
    text = "ngspice 12 -> echo VALUE q_end $&q_end\nVALUE q_end 1.19\nVALUE sl_least -6.1e-05\n"
    assert values(text, ["q_end", "sl_least"]) == {"q_end": 1.19, "sl_least": -6.1e-05}


@pytest.mark.parametrize("text", [
    "VALUE q_end 1.19\n",
    "VALUE q_end 1.19\nVALUE sl_least\n",
    "VALUE q_end 1.19\nVALUE sl_least $&sl_least\n",
    "VALUE q_end 1.19\nVALUE sl_least 1.5x\n",
    "VALUE q_end 1.19\nVALUE sl_least 1 2\n",
    "VALUE q_end 1.19\nVALUE sl_least -6e-5\nVALUE q_end 1.19\n",
    "VALUE q_end 1.19\nVALUE sl_least -6e-5\nVALUE q_end 0.02\n",
    "VALUE q_end 1e999\nVALUE sl_least -6e-5\n",
    "VALUE q_end nan\nVALUE sl_least -6e-5\n",
    "VALUE q_end 1.19\nVALUE sl_least -6e-5\nVALUE extra 1\n",
], ids=["missing", "no number", "unexpanded", "garbled", "two numbers", "twice", "twice unequal",
        "overflow", "nan", "unasked"])
def test_values_fail(text):
    with pytest.raises(SimulationError):
        values(text, ["q_end", "sl_least"])


def test_faults_finds_a_failed_measure():
    # as ngspice -p prints a measure whose WHEN never comes
    text = ("ngspice 2584 -> meas tran q WHEN v(a)=5\n\n"
            "Error: measure  q  WHEN(WHEN) : out of interval\n"
            " meas tran q WHEN v(a)=5 failed!\n\n"
            "ngspice 2585 -> echo VALUE q $&q\n"
            "Error: &q: no such variable.\nVALUE q\n")
    found = faults(text)
    assert found[0] == "Error: measure  q  WHEN(WHEN) : out of interval"
    assert "Error: &q: no such variable." in found


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5e-09, timestep = 1.25e-22: trouble with node \"q\"",
    "Error: Could not find include file /nowhere/cornerRES.lib",
    "ERROR: fatal error in ngspice, exit(1)",
    "tran simulation(s) aborted",
])
def test_faults_finds(line):
    assert faults(f"No. of Data Rows : 1\n{line}\n") == [line]


def test_faults_passes_a_singular_matrix_that_gmin_stepping_mends():
    # as a mismatch sample printed it, before the transient went on
    text = ("ngspice 10294 -> tran 0.05n 37n\n"
            "Warning: singular matrix:  check node n.xdut.xrr3.nr1#i2\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
            "Initial Transient Solution\n")
    assert faults(text) == []


def test_faults_passes_a_clean_answer():
    text = ("ngspice 1271 -> op\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
            "No. of Data Rows : 1\nngspice 1273 -> echo VALUE link_ohms $&link_ohms\nVALUE link_ohms 2710.32\n")
    assert faults(text) == []


# Column files

def write(path, text):
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = write(tmp_path / "wave.txt", " 0.0e+00  1.2e+00\n\n 1.0e-09  1.1e+00\n")
    assert loop.read_columns(path, 2) == [[0.0, 1.2], [1e-9, 1.1]]


@pytest.mark.parametrize("text", [
    "",
    "0 1.2\n",
    "0 1.2\n1e-9 1.1 7\n",
    "0 1.2\n1e-9\n",
    "0 1.2\n1e-9 1.1x\n",
], ids=["empty", "one row", "extra column", "short row", "garbled"])
def test_read_columns_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        loop.read_columns(write(tmp_path / "wave.txt", text), 2)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_read_columns_fails_on_non_finite(tmp_path, word):
    with pytest.raises(SimulationError):
        loop.read_columns(write(tmp_path / "wave.txt", f"0 1.2\n1e-9 {word}\n2e-9 1.1\n"), 2)


def test_read_columns_fails_without_a_file(tmp_path):
    with pytest.raises(SimulationError):
        loop.read_columns(tmp_path / "absent.txt", 2)


# Numbers

@pytest.mark.parametrize("text, expected", [
    ("1.5u", 1.5e-6), ("1.5U", 1.5e-6), ("2meg", 2e6), ("10m", 1e-2), ("-4.7k", -4.7e3),
    (".5n", 0.5e-9), ("3", 3.0), ("1e-3", 1e-3), ("2.5E+2p", 250e-12), ("20.8u", 20.8e-6),
])
def test_number(text, expected):
    assert netlist.number(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5x", "", "u", "1.5 u", "1..5", "1e", "meg", "1.5uu", "0x10"])
def test_number_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text)


# Failed runs

@pytest.fixture
def spiceinit(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    shutil.copy(kit() / ".spiceinit", folder / ".spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return folder


def bench(name, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({key: str(value) for key, value in settings.items() if value is not None})
    return subprocess.run([sys.executable, f"benches/{name}.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture
def inputs(tmp_path):
    cells = write(tmp_path / "cells.spice", schematic())
    header = write(tmp_path / "header.spice", "* tt\n.temp 27\n.param vdd=1.2\n.param vddhv=3.3\n")
    missing = tmp_path / "no_models" / "cornerMOSlv.lib"
    broken = write(tmp_path / "broken_header.spice", f"* tt\n.lib {missing} mos_tt\n.param vdd=1.2\n.param vddhv=3.3\n")
    run = tmp_path / "run"
    run.mkdir()
    return {"cells": cells, "header": header, "broken": broken, "dir": run,
            "bitcell": ROOT / "netlists" / "otp_bitcell.spice"}


@pytest.mark.parametrize("name", ["trip", "loop"])
@pytest.mark.parametrize("case, reason", [
    ("no netlist", "SIGNOFF_NETLIST not set"),
    ("no header file", "does not exist"),
    ("no column", "no .subckt otp_column"),
    ("no vdd", "SIGNOFF_VDD is not a number"),
    ("garbled vdd", "SIGNOFF_VDD is not a number"),
    ("missing models", "ngspice"),
])
def test_bench_fails(spiceinit, tmp_path, inputs, name, case, reason):
    settings = {"SIGNOFF_NETLIST": inputs["cells"], "SIGNOFF_HEADER": inputs["header"],
                "SIGNOFF_DIR": inputs["dir"], "SIGNOFF_VDD": "1.2"}
    if case == "no netlist":
        settings["SIGNOFF_NETLIST"] = None
    elif case == "no header file":
        settings["SIGNOFF_HEADER"] = tmp_path / "absent.spice"
    elif case == "no column":
        settings["SIGNOFF_NETLIST"] = inputs["bitcell"]
    elif case == "no vdd":
        settings["SIGNOFF_VDD"] = None
    elif case == "garbled vdd":
        settings["SIGNOFF_VDD"] = "1.2V"
    else:
        settings["SIGNOFF_HEADER"] = inputs["broken"]

    result = bench(name, **settings)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.startswith(f"{name}.py: ")
    assert reason in result.stderr


# Sessions

RESISTOR = "* 1 V across 2 kOhm\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a 0 2k\n.end\n"


def test_session_reads_values(tmp_path):
    with Session(tmp_path, RESISTOR, "resistor") as session:
        found = session.ask(["tran 0.1n 10n", "meas tran least MIN i(v1)", "echo VALUE least $&least"], ["least"])
    assert found["least"] == pytest.approx(-0.5e-3, rel=1e-6)


def test_session_fails_on_a_failed_measure(tmp_path):
    with Session(tmp_path, RESISTOR, "resistor") as session:
        with pytest.raises(SimulationError, match="out of interval"):
            session.ask(["tran 0.1n 10n", "meas tran q WHEN v(a)=5", "echo VALUE q $&q"], ["q"])


def test_session_fails_on_a_missing_model(tmp_path):
    deck = f"* no models\n.lib {tmp_path / 'absent.lib'} res_typ\n" + RESISTOR
    with pytest.raises(SimulationError):
        Session(tmp_path, deck, "absent").close()


# Trip search

def latch(true_trip, calls=None):
    def read(ohms):
        if calls is not None:
            calls.append(ohms)
        return 1 if ohms < true_trip else 0
    return read


@pytest.mark.parametrize("true_trip", [1.02e3, 8.4e3, 29.5e3])
@pytest.mark.parametrize("resolution", [0.01, 0.001])
def test_trip_inside_the_window(true_trip, resolution):
    found, _ = search.trip(latch(true_trip), 1e3, 30e3, resolution)
    assert abs(found / true_trip - 1) <= resolution


@pytest.mark.parametrize("true_trip", [100e3, 30.5e3, 980.0, 200.0])
def test_trip_outside_the_window_is_not_clamped(true_trip):
    found, reads = search.trip(latch(true_trip), 1e3, 30e3, 0.01)
    assert abs(found / true_trip - 1) <= 0.01
    assert not 1e3 <= found <= 30e3


@pytest.mark.parametrize("answer", [0.5, 2, -1, None, "1", math.nan])
def test_trip_fails_on_a_read_that_is_not_a_bit(answer):
    with pytest.raises(search.SearchError):
        search.trip(lambda ohms: answer, 1e3, 30e3)


def test_trip_fails_on_a_known_read_that_is_not_a_bit():
    with pytest.raises(search.SearchError):
        search.trip(latch(8.4e3), 1e3, 30e3, known={1e3: 2, 30e3: 0})


@pytest.mark.parametrize("low, high, resolution", [
    (30e3, 1e3, 0.01), (1e3, 1e3, 0.01), (0, 30e3, 0.01), (-1e3, 30e3, 0.01), (1e3, 30e3, 0), (1e3, 30e3, -0.01),
])
def test_trip_fails_on_a_bad_window(low, high, resolution):
    with pytest.raises(search.SearchError):
        search.trip(latch(8.4e3), low, high, resolution)


@pytest.mark.parametrize("bit", [0, 1])
def test_trip_stops_after_its_steps(bit):
    calls = []

    def read(ohms):
        calls.append(ohms)
        return bit

    with pytest.raises(search.SearchError):
        search.trip(read, 1e3, 30e3, 0.01, steps=40)
    assert len(calls) == 40


def test_trip_step_limit_is_exact():
    calls = []
    search.trip(latch(8.4e3, calls), 1e3, 30e3, 0.01, steps=1000)
    needed = len(calls)

    found, _ = search.trip(latch(8.4e3), 1e3, 30e3, 0.01, steps=needed)
    assert abs(found / 8.4e3 - 1) <= 0.01
    with pytest.raises(search.SearchError):
        search.trip(latch(8.4e3), 1e3, 30e3, 0.01, steps=needed - 1)


def test_trip_reuses_known_reads():
    plain = []
    search.trip(latch(8.4e3, plain), 1e3, 30e3, 0.01)

    calls = []
    known = {1e3: 1, 30e3: 0, 1e6: 0}
    found, reads = search.trip(latch(8.4e3, calls), 1e3, 30e3, 0.01, steps=len(plain) - 2, known=known)
    assert abs(found / 8.4e3 - 1) <= 0.01
    assert not set(calls) & set(known)
    assert len(calls) == len(set(calls)) == len(plain) - 2
    assert known.items() <= reads.items()


def test_smallest_stops_a_downward_search():
    calls = []
    with pytest.raises(search.SearchError):
        search.trip(latch(0.0, calls), 1e3, 30e3, 0.01, smallest=100.0)
    assert min(calls) >= 100.0


@pytest.mark.parametrize("smallest", [750.0, 701.0])
def test_smallest_above_the_trip_fails(smallest):
    with pytest.raises(search.SearchError):
        search.trip(latch(700.0), 1e3, 30e3, 0.01, smallest=smallest)


def test_smallest_below_the_next_halving():
    found, _ = search.trip(latch(700.0), 1e3, 30e3, 0.01, smallest=400.0)
    assert abs(found / 700 - 1) <= 0.01


@pytest.mark.parametrize("smallest", [699.0, 600.0])
def test_smallest_just_below_the_trip(smallest):
    calls = []
    found, _ = search.trip(latch(700.0, calls), 1e3, 30e3, 0.01, smallest=smallest)
    assert abs(found / 700 - 1) <= 0.01
    assert min(calls) >= smallest


def test_read_of_1_at_an_open_link_is_an_infinite_trip():
    calls = []
    found, _ = search.trip(latch(math.inf, calls), 1e3, 30e3, 0.01, largest=1e12)
    assert found == math.inf
    assert max(calls) == 1e12


@pytest.mark.parametrize("true_trip", [0.99e12, 0.5e12])
def test_trip_just_below_the_open_link_is_finite(true_trip):
    found, _ = search.trip(latch(true_trip), 1e3, 30e3, 0.01, steps=60, largest=1e12)
    assert abs(found / true_trip - 1) <= 0.01


# Band of the trip

def banded(lower, upper, calls=None, pockets=()):
    """1 below lower, undecided up to upper, 0 above; a read inside a pocket (a pair of Ohms) gives 0."""
    def read(ohms):
        if calls is not None:
            calls.append(ohms)
        if any(low <= ohms <= high for low, high in pockets):
            return 0
        return 1 if ohms < lower else None if ohms <= upper else 0
    return read


@pytest.mark.parametrize("trip_ohms", [3.80e3, 3.83e3, 3.86e3])
def test_band_of_a_sharp_trip(trip_ohms):
    lower, upper, reads = search.band(banded(trip_ohms, trip_ohms), 3.77e3, 3.89e3, 0.002)
    assert lower == pytest.approx(trip_ohms, rel=0.002)
    assert upper == pytest.approx(trip_ohms, rel=0.002)
    assert search.misreads(reads, lower, upper) == {}


def test_band_edges_of_undecided_reads():
    lower, upper, reads = search.band(banded(4.0e3, 4.1e3), 3.9e3, 4.2e3, 0.002)
    assert lower == pytest.approx(4.0e3, rel=0.002)
    assert upper == pytest.approx(4.1e3, rel=0.002)
    assert any(value is None for value in search.misreads(reads, lower, upper).values())


@pytest.mark.parametrize("trip_ohms", [3.60e3, 3.70e3, 4.05e3, 4.30e3])
def test_band_leaves_a_bracket_that_misses_the_trip(trip_ohms):
    lower, upper, _ = search.band(banded(trip_ohms, trip_ohms), 3.78e3, 3.89e3, 0.002)
    assert lower == pytest.approx(trip_ohms, rel=0.002) and upper == pytest.approx(trip_ohms, rel=0.002)


def test_band_reads_the_bracket_ends_only_when_a_search_ends_there():
    calls = []
    search.band(banded(3.83e3, 3.83e3, calls), 3.77e3, 3.89e3, 0.002)
    assert 3.77e3 not in calls and 3.89e3 not in calls
    halvings = math.ceil(math.log2(math.log(3.89 / 3.77) / math.log(1.002)))
    assert len(calls) == len(set(calls)) == halvings == 4


@pytest.mark.xfail(strict=True, reason="listed miss: a bisection that reads a 0 moves below it for good, so a "
                                       "pocket of zeros under the trip either becomes the edge or is never read")
@pytest.mark.parametrize("pocket", [(3.82e3, 3.825e3), (3.80e3, 3.81e3)], ids=["read", "between reads"])
def test_band_sees_a_pocket_of_zeros_below_the_trip(pocket):
    lower, upper, reads = search.band(banded(3.83e3, 3.83e3, pockets=[pocket]), 3.70e3, 3.95e3, 0.002)
    assert upper == pytest.approx(3.83e3, rel=0.002)
    assert search.misreads(reads, lower, upper)


@pytest.mark.parametrize("answer", [0.5, 2, -1, "1", math.nan])
def test_band_fails_on_a_read_that_is_not_a_bit(answer):
    with pytest.raises(search.SearchError):
        search.band(lambda ohms: answer, 3.77e3, 3.89e3)


@pytest.mark.parametrize("low, high, resolution", [
    (3.89e3, 3.77e3, 0.002), (3.8e3, 3.8e3, 0.002), (0, 3.8e3, 0.002), (3.77e3, 3.89e3, 0),
])
def test_band_fails_on_a_bad_bracket(low, high, resolution):
    with pytest.raises(search.SearchError):
        search.band(banded(3.83e3, 3.83e3), low, high, resolution)


def test_band_fails_on_a_bad_known_read():
    with pytest.raises(search.SearchError):
        search.band(banded(3.83e3, 3.83e3), 3.77e3, 3.89e3, known={3.8e3: 2})


@pytest.mark.parametrize("value", [None, 0, 1])
def test_band_stops_after_its_steps(value):
    calls = []

    def read(ohms):
        calls.append(ohms)
        return value

    with pytest.raises(search.SearchError):
        search.band(read, 3.77e3, 3.89e3, 0.002, steps=12)
    assert len(calls) == 12


@pytest.mark.parametrize("offset, value, wrong", [
    (0.0009, None, False), (-0.0009, None, False), (0.0011, None, True), (-0.0011, None, True),
    (0.0011, 1, True), (-0.0011, 0, True), (0.0011, 0, False), (-0.0011, 1, False),
    (0.0009, 1, False), (-0.0009, 0, False),
])
def test_misreads_just_inside_and_past_the_margin(offset, value, wrong):
    middle = 4.0e3
    reads = {middle * (1 + offset): value}
    assert bool(search.misreads(reads, middle, middle, 0.001)) == wrong


@pytest.mark.parametrize("first", [0, 1])
def test_misreads_lists_every_wrong_read_in_either_order(first):
    reads = [(3.9e3, 0), (4.1e3, 1)]
    if first:
        reads.reverse()
    assert search.misreads(dict(reads), 4.0e3, 4.0e3) == {3.9e3: 0, 4.1e3: 1}


@pytest.mark.parametrize("lower, upper, margin", [(4.1e3, 4.0e3, 0.001), (0, 4.0e3, 0.001), (4e3, 4e3, -0.1)])
def test_misreads_fails_on_a_bad_band(lower, upper, margin):
    with pytest.raises(search.SearchError):
        search.misreads({4.0e3: 1}, lower, upper, margin)


# Link mapping

RSIL = """* rsil link
.lib {models}/cornerRES.lib res_typ
.temp 27
.subckt cell SL S
XRL SL S 0 rsil w=0.5u l=1.5u
.ends cell
VSL SL 0 1.2
VS S 0 0
VROW row 0 PULSE(1.2 0 1n 0.1n 0.1n 1 2)
RROW row 0 1k
{instance} SL S cell
.end
"""


def test_link_length_against_the_sheet_resistance(spiceinit, tmp_path):
    deck = RSIL.format(models=kit() / "models", instance=column.INSTANCE)
    ports, devices = netlist.flatten(deck, "cell")
    with Session(tmp_path / "run", deck, "link") as session:
        link = trip.Link(session, devices[0], ports)
        link.map()
        microns = link.length(30e3)
        deviation = link.check()

    # rsh_rsil is 7 Ohm/sq at res_typ (cornerRES.lib) and the rsil card sets weff = w + 0.01 um
    # (resistors_mod.lib). The card's r3_cmc model adds xw = 0.01 um and an end resistance that
    # this hand value leaves out, which puts the mapped length about 2 % longer.
    hand = 30e3 * (0.5 + 0.01) / 7
    assert microns == pytest.approx(hand, rel=0.03)
    assert abs(deviation) < trip.CHECK_TOLERANCE
    assert link.name == "n.xdut.xrl.nr1"
    assert link.drawn == pytest.approx(1.5)


class Resistor:
    """Answers a Link as ngspice would for a link of offset + slope * l Ohm, and a read with Q at q."""

    def __init__(self, offset, slope, q=0.0, extreme=-60e-6, held=None):
        self.offset, self.slope, self.q, self.extreme = offset, slope, q, extreme
        self.held = q if held is None else held
        self.microns = None
        self.sent = []

    def ask(self, commands, names=()):
        self.sent += commands
        for command in commands:
            if match := re.fullmatch(r"alter @(\S+)\[l\] = (\S+)", command):
                self.microns = float(match[2]) * 1e6
        answers = {"q_sense": self.q, "q_end": self.held, "link_extreme": self.extreme}
        if self.microns is not None:
            answers["link_ohms"] = self.offset + self.slope * self.microns
        return {name: answers[name] for name in names}


def bitcell_link():
    ports, devices = netlist.flatten(schematic(), column.CELL)
    return ports, netlist.link(devices, "SL", f"RWLB[{column.ROW}]")


def test_link_maps_a_straight_line():
    ports, device = bitcell_link()
    session = Resistor(18.0, 13.46)
    link = trip.Link(session, device, ports)
    link.map()
    assert link.length(30e3) == pytest.approx((30e3 - 18.0) / 13.46)
    assert link.check() == pytest.approx(0.0, abs=1e-6)
    assert link.smallest() == pytest.approx(18.0 + 13.46 * trip.SHORTEST_LINK)
    assert "alter @n.xdut.x7.xrl.nr1[l] = 200e-6" in session.sent
    assert link.nodes == ["SL", "xdut.x7.s"]


@pytest.mark.parametrize("slope", [0.0, -13.46])
def test_link_fails_without_a_rising_line(slope):
    ports, device = bitcell_link()
    with pytest.raises(SimulationError):
        trip.Link(Resistor(2000.0, slope), device, ports).map()


def test_link_fails_without_a_length():
    ports, device = bitcell_link()
    device.params.pop("l")
    with pytest.raises(netlist.NetlistError):
        trip.Link(Resistor(18.0, 13.46), device, ports)


@pytest.mark.parametrize("fraction, bit", [(0.0, 0), (0.09, 0), (0.91, 1), (1.0, 1)])
def test_read_bit(fraction, bit):
    ports, device = bitcell_link()
    session = Resistor(18.0, 13.46, q=1.2 * fraction)
    link = trip.Link(session, device, ports)
    link.map()
    assert trip.read(session, link, "normal", 30e3, 1.2) == (bit, pytest.approx(60e-6))
    assert session.microns == pytest.approx(link.length(30e3))


@pytest.mark.parametrize("fraction", [0.11, 0.5, 0.89])
def test_read_between_the_rails_is_undecided(fraction, capsys):
    ports, device = bitcell_link()
    session = Resistor(18.0, 13.46, q=1.2 * fraction)
    link = trip.Link(session, device, ports)
    link.map()
    assert trip.read(session, link, "verify", 30e3, 1.2) == (None, pytest.approx(60e-6))
    assert "when sense ended" in capsys.readouterr().out


@pytest.mark.parametrize("sensed, held", [(0.0, 0.11), (0.0, 1.0), (1.0, 0.89), (1.0, 0.0)])
def test_read_that_moves_after_sense_is_undecided(sensed, held, capsys):
    ports, device = bitcell_link()
    session = Resistor(18.0, 13.46, q=1.2 * sensed, held=1.2 * held)
    link = trip.Link(session, device, ports)
    link.map()
    assert trip.read(session, link, "normal", 30e3, 1.2)[0] is None
    assert "moved" in capsys.readouterr().out


@pytest.mark.parametrize("first, forward", [("SL", 1), ("S", -1)])
def test_read_current_takes_the_link_direction(first, forward):
    # r3_cmc counts ibody from its second terminal to its first, so a link written SL first
    # carries current toward the cell as a negative ibody
    ports, device = bitcell_link()
    if first == "S":
        device.nets[:2] = device.nets[1::-1]
    session = Resistor(18.0, 13.46, extreme=-forward * 75e-6)
    link = trip.Link(session, device, ports)
    link.map()
    assert link.forward == (-1 if first == "SL" else 1)
    assert trip.read(session, link, "normal", 30e3, 1.2)[1] == pytest.approx(-forward * link.forward * 75e-6)
    extreme = "MIN" if link.forward < 0 else "MAX"
    assert any(f"link_extreme {extreme} @n.xdut.x7.xrl.nr1[ibody]" in command for command in session.sent)


@pytest.mark.parametrize("sensed, held", [(0.0, 0.09), (1.0, 0.91)])
def test_read_passes_a_small_move_after_sense(sensed, held):
    ports, device = bitcell_link()
    session = Resistor(18.0, 13.46, q=1.2 * sensed, held=1.2 * held)
    link = trip.Link(session, device, ports)
    link.map()
    assert trip.read(session, link, "normal", 30e3, 1.2)[0] == round(sensed)


# Phase margin

SWEEP = [1e3 * 10 ** (step / 40) for step in range(281)]


def response(gain, poles, frequencies=SWEEP):
    values = []
    for frequency in frequencies:
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        values.append(value)
    return values


def hand_margin(gain, poles):
    """Crossover and margin of gain / prod(1 + jf / p) from |T|^2 = 1 as a polynomial in f^2."""
    polynomial = numpy.array([1.0])
    for pole in poles:
        polynomial = numpy.polymul(polynomial, [1 / pole ** 2, 1.0])
    polynomial[-1] -= gain ** 2
    roots = [root.real for root in numpy.roots(polynomial) if abs(root.imag) < 1e-6 * abs(root) and root.real > 0]
    assert len(roots) == 1
    crossover = math.sqrt(roots[0])
    return 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles), crossover


def test_two_pole_margin_in_closed_form():
    # with A0 = 1000, p1 = 10 kHz and p2 = 20 MHz the crossover is at the positive root of
    # x^2 / (p1 p2)^2 + x (1 / p1^2 + 1 / p2^2) + 1 - A0^2 = 0 with x = f^2
    gain, p1, p2 = 1000.0, 10e3, 20e6
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    assert (margin, crossover) == pytest.approx(hand_margin(gain, [p1, p2]))

    found, frequency = loop.phase_margin(SWEEP, response(gain, [p1, p2]))
    assert found == pytest.approx(margin, abs=1.0)
    assert frequency == pytest.approx(crossover, rel=0.01)


@pytest.mark.parametrize("gain, poles", [
    (1.05, [10e3, 20e6]),
    (300.0, [10e3, 2e6, 2e6]),
    (1000.0, [10e3, 1e6, 1e6]),
], ids=["barely above one", "three poles", "unstable"])
def test_margin_against_the_hand_value(gain, poles):
    margin, crossover = hand_margin(gain, poles)
    found, frequency = loop.phase_margin(SWEEP, response(gain, poles))
    assert found == pytest.approx(margin, abs=1.0)
    assert frequency == pytest.approx(crossover, rel=0.01)


def test_unstable_loop_reads_negative():
    found, _ = loop.phase_margin(SWEEP, response(1000.0, [10e3, 1e6, 1e6]))
    assert found < -10


@pytest.mark.parametrize("gain", [1.0, 0.999, 0.5])
def test_margin_fails_without_gain(gain):
    with pytest.raises(ValueError):
        loop.phase_margin(SWEEP, response(gain, [10e3, 20e6]))


def test_margin_fails_when_the_gain_stays_above_one():
    with pytest.raises(ValueError):
        loop.phase_margin(SWEEP, response(1e12, [10e3, 20e6]))


def test_margin_fails_on_positive_feedback():
    with pytest.raises(ValueError):
        loop.phase_margin(SWEEP, [-value for value in response(1000.0, [10e3, 20e6])])


@pytest.mark.parametrize("frequencies, values", [
    (SWEEP[:-1], response(1000.0, [10e3, 20e6])),
    (SWEEP[:1], response(1000.0, [10e3, 20e6], SWEEP[:1])),
    ([], []),
], ids=["lengths differ", "one point", "empty"])
def test_margin_fails_on_a_short_sweep(frequencies, values):
    with pytest.raises(ValueError):
        loop.phase_margin(frequencies, values)


def test_margin_fails_on_nan():
    values = response(1000.0, [10e3, 20e6])
    values[5] = complex(math.nan, math.nan)
    with pytest.raises(ValueError):
        loop.phase_margin(SWEEP, values)


def polar(gains, degrees):
    return [cmath.rect(gain, math.radians(angle)) for gain, angle in zip(gains, degrees)]


# Return ratio from two injections

def injections(gain, source, load):
    """v(a), v(b) and i(VLOOP) at a break where the driving side is e = -K v(b) behind Zs into Zl."""
    # voltage injection: v(b) - v(a) = 1, v(a) = e + Zs i, i = -v(b) / Zl into the load
    b = 1 / (1 + gain + source / load) * (1 + 0j)
    a = b - 1
    # current injection of 1 A into a, with VLOOP at 0 so v(a) = v(b)
    node = 1 / (1 / load + (1 + gain) / source)
    through = -node / load
    return a, b, through


@pytest.mark.parametrize("gain, source, load", [(50.0, 100.0, 1e6), (50.0, 5e3, 10e3), (3.0, 10e3, 1e3),
                                                (-0.5, 1e3, 1e3)])
def test_return_ratio_against_the_hand_value(gain, source, load):
    a, b, through = injections(gain, source, load)
    ratio = loop.return_ratio([a], [b], [through])[0]
    assert ratio == pytest.approx(gain * load / (source + load), rel=1e-9)


def test_return_ratio_differs_from_the_voltage_ratio_at_a_loaded_break():
    a, b, through = injections(50.0, 5e3, 10e3)
    assert abs(-a / b) > 1.4 * abs(loop.return_ratio([a], [b], [through])[0])


@pytest.mark.parametrize("driven, injected, through", [
    ([1j], [1j, 2j], [1j]), ([1j], [1j], []), ([1j], [0j], [1j]), ([1j], [1j], [0j]),
])
def test_return_ratio_fails(driven, injected, through):
    with pytest.raises(ValueError):
        loop.return_ratio(driven, injected, through)


@pytest.mark.parametrize("degrees, margin, crossover", [
    ([-10, -40, -40, -40, -140, -140], 40.0, math.sqrt(1e4 * 1e5)),
    ([-10, -140, -140, -40, -40, -40], 40.0, math.sqrt(10 * 100)),
], ids=["second least", "first least"])
def test_margin_of_two_crossings_is_the_least(degrees, margin, crossover):
    frequencies = [1, 10, 100, 1e3, 1e4, 1e5]
    found, frequency = loop.phase_margin(frequencies, polar([10, 10, 0.1, 10, 10, 0.1], degrees))
    assert found == pytest.approx(margin)
    assert frequency == pytest.approx(crossover)


# Settling

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_settling_counts_from_the_last_excursion():
    # rings back out of the band at 3 ns before it stays
    assert loop.settling(TIMES, [0.0, 0.6, 0.5, 0.52, 0.5, 0.5], 0.5, 1.0, 1e-3) == pytest.approx(3.0)


@pytest.mark.parametrize("last, settle", [(0.5 + 0.99e-3, 2.0), (0.5 + 1.01e-3, None)])
def test_settling_band_edge(last, settle):
    assert loop.settling(TIMES, [0.0, 0.3, 0.6, 0.5, 0.5, last], 0.5, 1.0, 1e-3) == settle


def test_settling_inside_from_the_start():
    assert loop.settling(TIMES, [0.5] * 6, 0.5, 1.0, 1e-3) == 0.0


# Loop break

def test_broken_moves_only_the_replica_pulldown():
    text = schematic()
    before = netlist.subcircuits(text)
    after = netlist.subcircuits(loop.broken(text))

    assert after["otp_bitcell"] == before["otp_bitcell"]
    assert after["otp_replica"] == before["otp_replica"]
    ports, body = after["otp_column"]
    assert ports == before["otp_column"][0]
    assert [card for card in body if card.startswith(("VLOOP", "IINJ"))] == ["VLOOP VPD_LOOP VPD DC 0 AC 0",
                                                                               "IINJ 0 VPD DC 0 AC 0"]
    changed = [card for card in body if card not in before["otp_column"][1] and not card.startswith(("VLOOP", "IINJ"))]
    assert changed == [f"XMRPD{unit} RBLI VPD_LOOP VSS VSS sg13_lv_nmos w=2u l=4u ng=1" for unit in range(4)]
    assert len(body) == len(before["otp_column"][1]) + 2
    assert "XMPD BLI VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1" in body


def test_broken_moves_a_pulldown_with_source_and_drain_swapped():
    text = schematic().replace("XMRPD2 RBLI VPD VSS VSS", "XMRPD2 VSS VPD RBLI VSS")
    body = netlist.subcircuits(loop.broken(text))["otp_column"][1]
    assert "XMRPD2 VSS VPD_LOOP RBLI VSS sg13_lv_nmos w=2u l=4u ng=1" in body


def pulldowns_changed(old, new):
    text = schematic()
    for unit in range(4):
        card = f"XMRPD{unit} RBLI VPD VSS VSS"
        assert card in text
        text = text.replace(card, card.replace(old, new))
    return text


@pytest.mark.parametrize("old, new", [
    ("RBLI VPD VSS VSS", "RBLX VPD VSS VSS"),
    ("RBLI VPD VSS VSS", "RBLI VPB VSS VSS"),
    ("RBLI VPD VSS VSS", "VSS VPD VSS RBLI"),
], ids=["off RBLI", "other gate", "RBLI as bulk"])
def test_broken_fails_without_the_pulldown(old, new):
    with pytest.raises(netlist.NetlistError):
        loop.broken(pulldowns_changed(old, new))


def test_broken_fails_with_the_pulldowns_removed():
    text = "".join(line + "\n" for line in schematic().splitlines() if not line.startswith("XMRPD"))
    with pytest.raises(netlist.NetlistError):
        loop.broken(text)


def test_broken_fails_without_the_column():
    with pytest.raises(netlist.NetlistError):
        loop.broken((ROOT / "netlists" / "otp_bitcell.spice").read_text())


# Netlists and the selected link

def test_link_in_the_schematic():
    ports, devices = netlist.flatten(schematic(), column.CELL)
    device = netlist.link(devices, "SL", "RWLB[7]")
    assert device.path == ["X7", "XRL"]
    assert device.nets == ["SL", "X7.S", "VSS"]
    assert netlist.device_name(column.INSTANCE, device, "nr1") == "n.xdut.x7.xrl.nr1"
    assert netlist.node(column.INSTANCE, device.nets[1], ports) == "xdut.x7.s"
    assert netlist.node(column.INSTANCE, "SL", ports) == "SL"


@pytest.mark.parametrize("old, new", [
    ("XRL SL S VSS rsil w=0.5u l=1.5u\nXMP", "XRL SL S VSS rsil w=0.5u l=1.5u\nXRL2 SL S VSS rsil w=0.5u l=1.5u\nXMP"),
    ("XRL SL S VSS rsil w=0.5u l=1.5u\nXMP", "XRL BL S VSS rsil w=0.5u l=1.5u\nXMP"),
    ("XRL SL S VSS rsil w=0.5u l=1.5u\nXMP", "XRL SL S VSS rppd w=0.5u l=1.5u\nXMP"),
    ("XMP BL RWLB S WWLB sg13_hv_pmos", "XMP BL RWLB S WWLB sg13_lv_pmos"),
], ids=["two", "off SL", "not rsil", "not hv"])
def test_link_in_the_schematic_fails(old, new):
    cells = (ROOT / "netlists" / "otp_bitcell.spice").read_text()
    assert old in cells
    text = schematic().replace(cells, cells.replace(old, new))
    ports, devices = netlist.flatten(text, column.CELL)
    with pytest.raises(netlist.NetlistError):
        netlist.link(devices, "SL", "RWLB[7]")


@pytest.mark.parametrize("name", ["flat_column.spice", "flat_swapped.spice"])
def test_link_in_a_flat_netlist(name):
    ports, devices = netlist.flatten((CASES / name).read_text(), column.CELL)
    device = netlist.link(devices, "SL", "RWLB[7]")
    assert device.path == ["XR1"]
    assert set(device.nets[:2]) == {"SL", "x7_S"}
    assert netlist.device_name(column.INSTANCE, device, "nr1") == "n.xdut.xr1.nr1"


@pytest.mark.parametrize("name", ["flat_column.spice", "flat_swapped.spice"])
def test_link_in_a_flat_netlist_fails(name):
    text = (CASES / name).read_text()
    row = next(line for line in text.splitlines() if line.startswith("XR1 "))
    two = text.replace(row, f"{row}\n{row.replace('XR1', 'XR9')}")
    none = text.replace(row + "\n", "")
    for changed in (two, none):
        ports, devices = netlist.flatten(changed, column.CELL)
        with pytest.raises(netlist.NetlistError):
            netlist.link(devices, "SL", "RWLB[7]")


@pytest.mark.parametrize("text", [
    "* no column\n.subckt otp_bitcell SL BL RWLB WWLB VSS\nXRL SL S VSS rsil w=0.5u l=1.5u\n.ends\n",
    "* nested\n.subckt otp_column SL\n.subckt inner A\n.ends\n.ends\n",
    "* no ends\n.subckt otp_column SL\nXRL SL S VSS rsil w=0.5u l=1.5u\n",
    "* stray ends\n.ends\n.subckt otp_column SL\n.ends\n",
    "+ SL\n.subckt otp_column SL\n.ends\n",
    "* an inductor\n.subckt otp_column SL\nL1 SL S 1n\n.ends\n",
    "* ports\n.subckt cell A B\nXRL A B 0 rsil\n.ends\n.subckt otp_column SL\nX1 SL cell\n.ends\n",
    "* self\n.subckt otp_column SL\nX1 SL otp_column\n.ends\n",
], ids=["no column", "nested", "no ends", "stray ends", "continuation first", "inductor",
        "port count", "recursion"])
def test_flatten_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(text, column.CELL)


# Figures

class Quiet:
    def __init__(self, *arguments):
        self.sent = []

    def ask(self, commands, names=()):
        self.sent += commands
        return {}

    def operating_point(self):
        return {"vpd": 0.5}

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


@pytest.fixture
def signoff(tmp_path, monkeypatch, inputs):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(inputs["cells"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(inputs["header"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(inputs["dir"]))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return inputs


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if FIGURE.match(line))


@pytest.mark.parametrize("margins, settles", [
    ({"normal": 62.0, "verify": 48.0}, {"normal": 31.0, "verify": 84.0}),
    ({"normal": 48.0, "verify": 62.0}, {"normal": 84.0, "verify": 31.0}),
])
def test_loop_figures_are_the_worst_mode(signoff, monkeypatch, capsys, margins, settles):
    monkeypatch.setattr(loop, "Session", Quiet)
    monkeypatch.setattr(loop, "measure", lambda session, folder, mode, vdd, nodes: (margins[mode], settles[mode]))
    loop.main()
    found = figures(capsys.readouterr().out)
    assert found["phase_margin_deg"] == "48.00"
    assert found["settle_ns"] == "84.00"


class Gauge:
    def __init__(self, *arguments):
        pass

    def map(self):
        pass

    def check(self):
        return 0.002

    def smallest(self):
        return 25.0


def printed(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)]


def fake_read(trips, currents, steps=None, band=None):
    """A read with a sharp trip per mode, or reads left undecided inside band[mode] (a pair of Ohms)."""
    def read(session, link, mode, ohms, vdd, step=trip.SEARCH_STEP, tolerance="coarse"):
        if steps is not None:
            steps[ohms] = (step, tolerance)
        if ohms == trip.DRAWN:
            return 1, currents[mode]
        if band and tolerance == "fine" and band[mode][0] <= ohms <= band[mode][1]:
            return None, currents[mode] * 1e3 / (1e3 + ohms)
        return int(ohms < trips[mode]), currents[mode] * 1e3 / (1e3 + ohms)
    return read


@pytest.mark.parametrize("currents", [{"normal": 92e-6, "verify": 71e-6}, {"normal": 71e-6, "verify": 92e-6}])
def test_trip_figures_are_the_worst_mode(signoff, monkeypatch, capsys, currents):
    trips = {"normal": 8.4e3, "verify": 47.1e3}
    steps = {}
    monkeypatch.setattr(trip, "Session", Quiet)
    monkeypatch.setattr(trip, "Link", Gauge)
    monkeypatch.setattr(trip, "read", fake_read(trips, currents, steps))
    trip.main()
    text = capsys.readouterr().out
    found = figures(text)
    assert found["peak_link_current_ua"] == "92.000"
    assert found["read_errors"] == "0"
    assert found["map_error_pct"] == "0.2000"
    for mode, ohms in trips.items():
        edges = printed(text, f"{mode}_kohm")
        assert len(edges) == 2 and edges[0] <= edges[1]
        assert all(edge == pytest.approx(ohms / 1e3, rel=trip.FINE_RESOLUTION) for edge in edges)
    # the reads that give the peak take the finest step, the fine search the search step, the rest the coarse one
    assert {ohms for ohms, (step, _) in steps.items() if step == trip.PEAK_STEP} == {trip.DRAWN, 1e3}
    assert {(step, tolerance) for ohms, (step, tolerance) in steps.items() if ohms not in (trip.DRAWN, 1e3)} == {
        (trip.COARSE_STEP, "coarse"), (trip.SEARCH_STEP, "fine")}


@pytest.mark.parametrize("width, errors", [(0.0005, 0), (0.003, 1)])
def test_trip_band_edges_and_misreads(signoff, monkeypatch, capsys, width, errors):
    # reads left undecided over a band about the trip: within 0.1 % of it they pass, beyond it they count
    trips = {"normal": 8.4e3, "verify": 47.1e3}
    band = {mode: (ohms * (1 - width), ohms * (1 + width)) for mode, ohms in trips.items()}
    monkeypatch.setattr(trip, "Session", Quiet)
    monkeypatch.setattr(trip, "Link", Gauge)
    monkeypatch.setattr(trip, "read", fake_read(trips, {"normal": 50e-6, "verify": 50e-6}, band=band))
    trip.main()
    text = capsys.readouterr().out
    for mode, (low, high) in band.items():
        lower, upper = printed(text, f"{mode}_kohm")
        assert lower * 1e3 == pytest.approx(low, rel=2 * trip.FINE_RESOLUTION)
        assert upper * 1e3 == pytest.approx(high, rel=2 * trip.FINE_RESOLUTION)
    found = int(figures(text)["read_errors"])
    assert (found == 0) if errors == 0 else (found >= 2)


# Cell wiring and gates that hold their MOS off

FAULTS = ROOT / "tests" / "faults"


def patched(tmp_path, name):
    """The column's schematic with a fault patch applied to a copy."""
    copy = tmp_path / "copy"
    (copy / "netlists").mkdir(parents=True)
    for cell in ("otp_bitcell", "otp_replica", "otp_column"):
        shutil.copy(ROOT / "netlists" / f"{cell}.spice", copy / "netlists")
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return "".join((copy / "netlists" / f"{cell}.spice").read_text()
                   for cell in ("otp_bitcell", "otp_replica", "otp_column"))


def column_devices(text):
    return netlist.flatten(text, column.CELL)[1]


def test_column_check_passes_the_schematic():
    column.check(column_devices(schematic()))


@pytest.mark.parametrize("name, reason", [
    ("row5_sl_rwlb", "row 5: 0 hv PMOS gated by RWLB[5]"),
    ("row0_sl_bl", "row 0: the cell PMOS joins SL and X0.S, neither of them BL"),
    ("hold_clock", "hold XMKC1 off"),
])
def test_column_check_catches_the_fault(tmp_path, name, reason):
    with pytest.raises(netlist.NetlistError, match=re.escape(reason)):
        column.check(column_devices(patched(tmp_path, name)))


@pytest.mark.parametrize("name", ["row5_sl_rwlb", "hold_clock"])
def test_trip_bench_refuses_a_faulty_column(spiceinit, tmp_path, inputs, name):
    cells = write(tmp_path / "faulty.spice", patched(tmp_path, name))
    result = bench("trip", SIGNOFF_NETLIST=cells, SIGNOFF_HEADER=inputs["header"], SIGNOFF_DIR=inputs["dir"],
                   SIGNOFF_VDD="1.2")
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert not (inputs["dir"] / "trip.sp").exists()


CELL_ROWS = ["X0 SL BL RWLB[0] WWLB[0] VSS otp_bitcell", "X1 SL BL RWLB[1] WWLB[1] VSS otp_bitcell"]


def two_rows(*rows, extra=()):
    body = "\n".join([*rows, *extra])
    return (ROOT / "netlists" / "otp_bitcell.spice").read_text() + \
        f".subckt otp_column SL BL RWLB[0] RWLB[1] WWLB[0] WWLB[1] VSS\n{body}\n.ends otp_column\n"


def test_cells_wired_passes_two_rows_and_a_swapped_pmos():
    netlist.cells_wired(column_devices(two_rows(*CELL_ROWS)), 2)
    swapped = two_rows(*CELL_ROWS).replace("XMP BL RWLB S WWLB", "XMP S RWLB BL WWLB")
    netlist.cells_wired(column_devices(swapped), 2)


@pytest.mark.parametrize("rows, extra, reason", [
    (CELL_ROWS[:1], (), "row 1: 0 hv PMOS"),
    ([CELL_ROWS[0], "X1 SL BL RWLB[1] WWLB[0] VSS otp_bitcell"], (), "sits in WWLB[0], not WWLB[1]"),
    ([CELL_ROWS[0], "X1 SL BL RWLB[0] WWLB[1] VSS otp_bitcell"], (), "row 0: 2 hv PMOS"),
    (CELL_ROWS, ("XEXTRA X1.S VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",), "reaches more than the cell"),
    ([CELL_ROWS[0], "X1 SL SL RWLB[1] WWLB[1] VSS otp_bitcell"], (), "row 1"),
    ([CELL_ROWS[0], "X1 VSS BL RWLB[1] WWLB[1] VSS otp_bitcell"], (), "row 1: 0 links join SL"),
    (CELL_ROWS[:1], ("XRL1 SL BL VSS rsil w=0.5u l=1.5u", "XMP1 BL RWLB[1] S1 WWLB[1] sg13_hv_pmos w=4u l=0.5u ng=2"),
     "row 1: 0 links join SL"),
])
def test_cells_wired_fails(rows, extra, reason):
    with pytest.raises(netlist.NetlistError, match=re.escape(reason)):
        netlist.cells_wired(column_devices(two_rows(*rows, extra=extra)), 2)


def mos(name, nets, model="sg13_lv_nmos"):
    return netlist.Device([name], model, nets, {})


@pytest.mark.parametrize("device, off", [
    (mos("on_source", ["D", "S", "S", "VSS"]), True),
    (mos("on_bulk", ["D", "VSS", "S", "VSS"]), True),
    (mos("pmos_on_well", ["D", "VDDLV", "S", "VDDLV"], "sg13_lv_pmos"), True),
    (mos("hv_on_source", ["D", "S", "S", "VPGM"], "sg13_hv_pmos"), True),
    (mos("dummy", ["S", "S", "S", "VSS"]), False),
    (mos("diode", ["D", "D", "S", "VSS"]), False),
    (mos("switch", ["D", "G", "S", "VSS"]), False),
    (mos("cap", ["VDDLV", "XC", "VDDLV", "VDDLV"], "sg13_lv_pmos"), False),
    (netlist.Device(["link"], "rsil", ["A", "A", "VSS"], {}), False),
])
def test_held_off(device, off):
    assert netlist.held_off([mos("switch", ["D", "G", "S", "VSS"]), device]) == ([device] if off else [])


@pytest.mark.parametrize("nets", [["VPD", "VPD", "VSS", "VSS"], ["VSS", "VPD", "VPD", "VSS"]])
def test_held_off_takes_a_diode_in_either_order(nets):
    assert netlist.held_off([mos("diode", nets)]) == []


@pytest.mark.parametrize("order", [0, 1])
def test_held_off_names_every_finger(order):
    fingers = [mos("finger0", ["D", "S", "S", "VSS"]), mos("finger1", ["S", "S", "D", "VSS"])]
    fingers = fingers[order:] + fingers[:order]
    assert netlist.held_off(fingers) == fingers


# Extracted columns

EXTRACTED = CASES / "extracted_column.spice"


def swapped(text):
    """Every MOS card with its drain and source exchanged, which Magic may write either way."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5].startswith("sg13_"):
            words[1], words[3] = words[3], words[1]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


ORDERS = {"as written": lambda text: text, "swapped": swapped}


@pytest.fixture(params=list(ORDERS))
def order(request):
    return ORDERS[request.param]


def edited(old, new):
    text = EXTRACTED.read_text()
    assert old in text
    return text.replace(old, new)


def test_extracted_column_passes_the_check(order):
    column.check(column_devices(order(EXTRACTED.read_text())))


def test_extracted_fingers_merge(order):
    merged = netlist.parallel(column_devices(order(EXTRACTED.read_text())))
    cell = [device for device in merged if device.nets[1] == "RWLB[7]"]
    assert len(cell) == 1
    assert [finger.path for finger in cell[0].fingers] == [["X0"], ["X1"]]
    assert (cell[0].params["w"], cell[0].params["ng"]) == ("4u", "2")
    replica = [device for device in merged if "rbli" in device.nets]
    assert len(replica) == 1
    assert (replica[0].params["w"], replica[0].params["l"]) == ("8u", "4u")


def test_extracted_wiring_is_read():
    ports, devices = netlist.flatten(EXTRACTED.read_text(), column.CELL)
    wires = [device for device in devices if device.model in ("r", "c")]
    assert len(wires) == 13
    assert wires[-1] == netlist.Device(["Rfloat0"], "r", ["net_2_2_0_7", "0"], {"value": "1e15"})
    assert netlist.node(column.INSTANCE, "0", ports) == "0"


def test_ground_inside_a_subcircuit():
    text = ".subckt cell A\nRfloat0 A 0 1e15\nC1 A gnd 1f\n.ends\n.subckt otp_column A\nX1 A cell\n.ends\n"
    devices = netlist.flatten(text, column.CELL)[1]
    assert [device.nets for device in devices] == [["A", "0"], ["A", "0"]]


def test_link_in_the_extracted_column(order):
    ports, devices = netlist.flatten(order(EXTRACTED.read_text()), column.CELL)
    device = netlist.link(devices, "SL", "RWLB[7]")
    assert device.path == ["X2"]
    session = Resistor(18.0, 13.46)
    link = trip.Link(session, device, ports)
    assert link.name == "n.xdut.x2.nr1"
    assert link.nodes == ["SL", "xdut.x7_s"]
    assert link.drawn == pytest.approx(1.5)
    link.map()
    assert "alter @n.xdut.x2.nr1[l] = 200e-6" in session.sent


@pytest.mark.parametrize("old, new, reason", [
    ("X35 ", "X36 x7_s VPD VSS VSS sg13_lv_nmos w=1u l=0.13u\nX35 ", "row 7: the node between link and PMOS reaches more "
     "than the cell, X36"),
    ("X35 ", "X36 x7_s bl VSS rsil l=1.5u w=0.5u\nX35 ", "row 7: the node between link and PMOS reaches"),
    ("Rfloat0 ", "Rw0 x7_s bl 12.5\nRfloat0 ", "row 7: the node between link and PMOS reaches"),
    ("Rfloat0 ", "Rfloat1 x7_s 0 0.99e12\nRfloat0 ", "row 7: the node between link and PMOS reaches"),
    ("X14 x3_s SL VSS rsil l=1.5u w=0.5u\n", "", "row 3: 0 links join SL"),
    ("X14 x3_s SL VSS rsil", "X14 x3_s VSS VSS rsil", "row 3: 0 links join SL"),
    ("X14 x3_s SL VSS rsil l=1.5u w=0.5u\n", "X14 x3_s SL VSS rsil l=1.5u w=0.5u\nX36 SL x3_s VSS rsil l=2u w=0.5u\n",
     "row 3: 2 links join SL"),
    ("WWLB[3] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u",
     "WWLB[3] sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.6u", "row 3: 2 hv PMOS"),
    ("X13 bl RWLB[3] x3_s WWLB[3]", "X13 bl RWLB[3] x3_s WWLB[4]", "row 3: 2 hv PMOS"),
    ("X13 bl RWLB[3] x3_s", "X13 bl RWLB[3] x4_s", "row 3: 2 hv PMOS"),
    ("X13 bl RWLB[3] x3_s", "X13 bl RWLB[4] x3_s", "row 3: the node between link and PMOS reaches"),
    ("X28 rbli VPD VSS VSS", "X28 rbli VSS VSS VSS", "hold X28 off"),
], ids=["second MOS", "second rsil", "wire resistor", "resistor to ground", "no rsil", "rsil off SL", "two rsil",
        "finger of another length", "finger in another well", "finger on another source", "finger in another row",
        "gate on bulk"])
def test_extracted_column_fails(order, old, new, reason):
    with pytest.raises(netlist.NetlistError, match=re.escape(reason)):
        column.check(column_devices(order(edited(old, new))))


@pytest.mark.parametrize("new", [
    "Rfloat1 x7_s 0 1e12",
    "Cw12 x7_s RWLB[6] 1e-15",
    "X36 x7_s RWLB[7] bl WWLB[7] sg13_hv_pmos w=2u l=0.5u pre_layout=0",
    "X36 RWLB[7] RWLB[7] RWLB[7] WWLB[7] sg13_hv_pmos w=2u l=0.5u pre_layout=0",
], ids=["resistor to ground", "capacitor", "third finger", "dummy"])
def test_extracted_column_passes_at_the_limit(order, new):
    column.check(column_devices(order(edited("Rfloat0 ", f"{new}\nRfloat0 "))))


@pytest.mark.parametrize("card", [
    "Q1 VSS bl VSS npn13G2",
    "D1 VSS bl dantenna",
    "M1 bl VPD VSS VSS nmos",
    "Cw12 bl",
    "Cw12 bl VSS",
    "Cw12 bl VSS 1.7x",
    "Rfloat1 net_2_2_0_7 0 1e15 2",
    "Rw0 bl VSS rmodel",
], ids=["bipolar", "diode", "bare MOS", "one node", "no value", "garbled value", "two values", "model"])
def test_extracted_column_fails_on_a_card(card):
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(edited("Rfloat0 ", f"{card}\nRfloat0 "), column.CELL)


def test_first_definition_is_read():
    # ngspice warns about a redefined .subckt and keeps the first, so the check must read that one too
    text = EXTRACTED.read_text() + schematic()
    ports, devices = netlist.flatten(text, column.CELL)
    assert netlist.link(devices, "SL", "RWLB[7]").path == ["X2"]
    column.check(devices)


def test_column_with_an_extracted_bitcell():
    # ngspice keeps the first definition, so signoff puts an extracted cell ahead of the schematics
    text = (CASES / "extracted_bitcell.spice").read_text() + schematic()
    ports, devices = netlist.flatten(text, column.CELL)
    column.check(devices)
    device = netlist.link(devices, "SL", "RWLB[7]")
    assert device.path == ["X7", "X2"]
    link = trip.Link(Resistor(18.0, 13.46), device, ports)
    assert link.name == "n.xdut.x7.x2.nr1"
    assert link.nodes == ["SL", "xdut.x7.s"]


def test_loads_copy_each_extracted_finger(order):
    ports, devices = netlist.flatten(order(EXTRACTED.read_text()), column.CELL)
    lines = column.loads(devices)
    assert len(lines) == column.OTHER_COLUMNS
    assert lines[0] == ("XLOAD1_0 VDDLV VPD VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u "
                        "pre_layout=0")


def test_loads_split_into_fingers():
    text = edited("X25 VSS VPD bli VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0",
                  "X25 VSS VPD bli VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0\n"
                  "X36 bli VPD VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0")
    lines = column.loads(column_devices(text))
    assert len(lines) == 2 * column.OTHER_COLUMNS
    assert lines[1] == "XLOAD1_1 VDDLV VPD VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0"


LOADS = """* extracted pull-down copies
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
VDD VDDLV 0 1.2
VGND VSS 0 0
VG VPD 0 0.6
{loads}
.end
"""


def test_ngspice_takes_the_extracted_loads(spiceinit, tmp_path):
    lines = column.loads(column_devices(EXTRACTED.read_text()))
    deck = LOADS.format(models=kit() / "models", loads="\n".join(lines))
    with Session(tmp_path / "run", deck, "loads") as session:
        found = session.ask(["op", "let drawn = -i(vdd)", "echo VALUE drawn $&drawn"], ["drawn"])
    # seven NMOS of 2/4 um at VGS = 0.6 V, about 13 uA each at tt
    assert 30e-6 < found["drawn"] < 300e-6


def test_broken_moves_the_extracted_replica_pulldowns(order):
    text = order(EXTRACTED.read_text())
    before = netlist.subcircuits(text)["otp_column"][1]
    after = netlist.subcircuits(loop.broken(text))["otp_column"][1]
    changed = [card.split()[0] for card in after if card not in before]
    assert changed == ["X26", "X27", "X28", "X29", "VLOOP", "IINJ"]
    assert all(card.split()[2] == "VPD_LOOP" for card in after if card.split()[0] in changed[:4])


def test_broken_fails_on_a_pulldown_inside_a_subcircuit():
    text = edited("X29 VSS VPD rbli VSS sg13_lv_nmos", "X29 VSS VPD rbli VSS pulldown")
    text += ".subckt pulldown D G S B\nX0 D G S B sg13_lv_nmos w=2u l=4u\n.ends pulldown\n"
    with pytest.raises(netlist.NetlistError, match="X29.X0 has its gate on VPD inside a subcircuit"):
        loop.broken(text)


def test_benches_read_the_extracted_column(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    monkeypatch.setattr(trip, "Session", Quiet)
    monkeypatch.setattr(trip, "Link", Gauge)
    trips = {"normal": 8.4e3, "verify": 47.1e3}
    monkeypatch.setattr(trip, "read", lambda session, link, mode, ohms, vdd, step=0, tolerance="coarse":
                        (int(ohms == trip.DRAWN or ohms < trips[mode]), 50e-6))
    trip.main()
    monkeypatch.setattr(loop, "Session", Quiet)
    monkeypatch.setattr(loop, "measure", lambda session, folder, mode, vdd, nodes: (60.0, 30.0))
    loop.main()
    found = figures(capsys.readouterr().out)
    assert found["read_errors"] == "0"
    assert found["phase_margin_deg"] == "60.00"
    assert "X26 rbli VPD_LOOP VSS VSS" in (signoff["dir"] / "cells_broken.spice").read_text()


LINK = """* Magic's rsil in a flat cell
.lib {models}/cornerRES.lib res_typ
.temp 27
.subckt cell SL VSS
X2 s SL VSS rsil l=1.5u w=0.5u
Rw0 s VSS 1
Cw0 SL s 1.5773e-16
Cw1 net_2_2_0_7 s 2.31e-17
Rfloat0 net_2_2_0_7 0 1e15
.ends cell
VSL SL 0 1.2
VGND VSS 0 0
VROW row 0 PULSE(1.2 0 1n 0.1n 0.1n 1 2)
RROW row 0 1k
{instance} SL VSS cell
.end
"""


def test_link_length_in_a_flat_cell(spiceinit, tmp_path):
    deck = LINK.format(models=kit() / "models", instance=column.INSTANCE)
    ports, devices = netlist.flatten(deck, "cell")
    with Session(tmp_path / "run", deck, "link") as session:
        link = trip.Link(session, devices[0], ports)
        link.map()
        deviation = link.check()
    assert link.name == "n.xdut.x2.nr1"
    assert link.nodes == ["SL", "xdut.s"]
    assert abs(deviation) < trip.CHECK_TOLERANCE
    assert link.length(30e3) == pytest.approx(30e3 * (0.5 + 0.01) / 7, rel=0.03)


# Operating point and nodeset

def test_node_voltages_keep_the_circuit_nodes():
    text = ("ngspice 12 -> print allv\nn.xdut.x0.nsg13_lv_pmos#gp = 1.200000e+00\nxdut.bli = 5.1e-01\n"
            "vpd = 4.000000e-01\n\n")
    assert node_voltages(text) == {"xdut.bli": 0.51, "vpd": 0.4}


@pytest.mark.parametrize("text", [
    "xdut.bli = 5.1e-01\nDoing analysis at TEMP = 27\n",
    "xdut.bli = 5.1e-01\nxdut.bli = 5.2e-01\n",
    "xdut.bli = nan\n",
    "xdut.bli = 5.1x\n",
    "n.xdut.x0.nsg13_lv_pmos#gp = 1.2\n",
    "",
], ids=["stray line", "twice", "nan", "garbled", "inner nodes only", "empty"])
def test_node_voltages_fail(text):
    with pytest.raises(SimulationError):
        node_voltages(text)


def test_nodeset_goes_before_the_end():
    deck = with_nodeset("* title\nV1 a 0 1\n.end\n", {"a": 1.0, "xdut.b": 0.25})
    assert deck.splitlines()[-4:] == [".nodeset", "+ v(a)=1", "+ v(xdut.b)=0.25", ".end"]


@pytest.mark.parametrize("deck, voltages", [("* title\nV1 a 0 1\n", {"a": 1.0}), ("* title\n.end\n", {})])
def test_nodeset_fails(deck, voltages):
    with pytest.raises(SimulationError):
        with_nodeset(deck, voltages)
