# Slow: runs the trip and loop benches once at tt

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))

import column  # noqa: E402
import loop  # noqa: E402
import netlist  # noqa: E402
import trip  # noqa: E402
from session import Session, with_nodeset  # noqa: E402

VDD = 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
FIXED_READ = re.compile(r"^trip: (normal|verify) read at (\S+) kOhm gave ([01]), expected ([01])$", re.M)
CROSSOVER = re.compile(r"^loop: (normal|verify) read, crossover (\S+) MHz, VPD (\S+) V$", re.M)

CORNER = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]

LINK = f"n.{column.INSTANCE}.x{column.ROW}.xrl.nr1"


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def schematic():
    return "".join((ROOT / "netlists" / name).read_text()
                   for name in ("otp_bitcell.spice", "otp_replica.spice", "otp_column.spice"))


def figures(text):
    """Each figure's value; a trip printed as a band keeps its upper edge here."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def edges(text, mode):
    """The trip band's lower and upper edges (Ohm), printed in that order."""
    found = [float(value) * 1e3 for name, value in FIGURE.findall(text) if name == f"{mode}_kohm"]
    assert len(found) == 2 and found[0] <= found[1], f"{mode}_kohm printed as {found}"
    return found


# Inputs as signoff writes them at tt

def header():
    models = kit() / "models"
    lines = ["* tt", *(f".lib {models / name} {section}" for name, section in CORNER),
             f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", ".temp 27",
             f".param vdd={VDD}", ".param vddhv=3.3"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *(f"osdi {path}" for path in sorted((kit() / "osdi").glob("*.osdi")))]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("figures")
    (folder / ".spiceinit").write_text(spiceinit())
    cells = folder / "cells.spice"
    cells.write_text(schematic())
    corner = folder / "header.spice"
    corner.write_text(header())
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        patch.setenv("PDK", "ihp-sg13g2")
        yield {"folder": folder, "cells": cells, "header": corner}


@pytest.fixture(scope="module")
def printed(inputs):
    """What each bench prints, from one run of both side by side."""
    runs = {}
    for name in ("trip", "loop"):
        folder = inputs["folder"] / name
        folder.mkdir()
        environment = dict(os.environ, SIGNOFF_NETLIST=str(inputs["cells"]), SIGNOFF_HEADER=str(inputs["header"]),
                           SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
        runs[name] = subprocess.Popen([sys.executable, f"benches/{name}.py"], cwd=ROOT, env=environment, text=True,
                                      stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    answers = {name: process.communicate() for name, process in runs.items()}
    for name, process in runs.items():
        assert process.returncode == 0, f"{name}.py failed: {answers[name][1]}"
    return {name: out for name, (out, _) in answers.items()}


def simulation(inputs, name, cells=None, extra=()):
    """An ngspice session on the bench's own deck, with extra cards at the top level."""
    ports, devices = netlist.flatten(schematic(), column.CELL)
    deck = column.deck(f"{name} check of otp_column", inputs["header"], cells or inputs["cells"], ports, devices)
    deck = deck.removesuffix(".end\n") + "".join(f"{card}\n" for card in extra) + ".end\n"
    return Session(inputs["folder"] / name, deck, name)


# Hand resistance

# cornerRES.lib sets rsh_rppd = 260 and rsh_rsil = 7 Ohm/sq in res_typ. In resistors_mod.lib the
# rppd card hands weff = w + 0.006 um to r3_cmc, whose model line adds xw = 0.006 um once more,
# and sets rc = rzspec / w at each end with rzspec = 35e-6. The rsil card has 0.01 um for both
# and rzspec = 4.5e-6. The header runs at 27 C, the models' tnom, so tc1 and tc2 drop out.
RPPD = {"sheet": 260.0, "widening": 0.006e-6, "rzspec": 35e-6}
RSIL = {"sheet": 7.0, "widening": 0.01e-6, "rzspec": 4.5e-6}

# sizes from the design notes
UNIT = (4e-6, 20.4e-6)
UNITS = 8
REPLICAS = 4
LINK_DRAWN = (0.5e-6, 1.5e-6)


def hand_ohms(card, width, length):
    return card["sheet"] * length / (width + 2 * card["widening"]) + 2 * card["rzspec"] / width


def test_verify_trip_against_the_reference_string(printed):
    # Four replica paths share the string, so one path sees four times its resistance.
    string = UNITS * hand_ohms(RPPD, *UNIT)
    hand = REPLICAS * string + hand_ohms(RSIL, *LINK_DRAWN)
    found = figures(printed["trip"])["verify_kohm"] * 1e3

    # A column whose link matches that sits at VM. BLI starts the evaluate at the preamp's own
    # threshold, so the read trips close to the static balance; 10 % leaves room for the loop's
    # finite gain and the amplifier's offset, and still catches a string counted once.
    assert abs(found / hand - 1) <= 0.10


# Static trip

SEARCH_STEPS = 12
SEARCH_MICRONS = (1.0, 8000.0)


def static_trip(spice, mode):
    """Link resistance (Ohm) at which BLI sits at VM in DC, with row 7 selected and the precharge off."""
    spice.ask([f"alter @vpre[pulse] = [ {VDD} {VDD} 0 1n 1n 1 2 ]",
               "alter @vrow[pulse] = [ 0 0 0 1n 1n 1 2 ]",
               "alter @vsen[pulse] = [ 0 0 0 1n 1n 1 2 ]",
               f"alter @ven[pulse] = [ {VDD} {VDD} 0 1n 1n 1 2 ]",
               f"alter vver dc = {VDD if mode == 'verify' else 0}"])

    def above(microns):
        commands = [f"alter @{LINK}[l] = {microns:.9g}e-6", "op",
                    "let over = v(xdut.bli) - v(xdut.vm)", "echo VALUE over $&over"]
        return spice.ask(commands, ["over"])["over"] > 0

    low, high = SEARCH_MICRONS
    assert above(low) and not above(high), f"BLI does not cross VM between {low:g} and {high:g} um of link"
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if above(middle):
            low = middle
        else:
            high = middle

    commands = [f"alter @{LINK}[l] = {math.sqrt(low * high):.9g}e-6", "op",
                f"let link_ohms = (v(sl) - v(xdut.x{column.ROW}.s)) / (-i(vsl))", "echo VALUE link_ohms $&link_ohms"]
    return spice.ask(commands, ["link_ohms"])["link_ohms"]


@pytest.mark.parametrize("mode", ["normal", "verify"])
def test_trip_against_the_static_trip(inputs, printed, mode):
    with simulation(inputs, f"static_{mode}") as spice:
        static = static_trip(spice, mode)
    found = figures(printed["trip"])[f"{mode}_kohm"] * 1e3

    # BLI starts the evaluate at the preamp's threshold, a little below it because the preamp
    # supplies the pull-down's current while it is shorted, and moves toward its static level.
    # The short normal evaluate therefore trips a few percent below the static balance (5.1 % at
    # tt on the first run); 10 % still catches a halved or doubled trip.
    assert abs(found / static - 1) <= 0.10


# Peak link current

def test_peak_link_current_against_the_cell_on_a_held_bit_line(inputs, printed):
    # The selected intact cell with the precharge still on, which holds BLI near VM: the state in
    # which RWLb falls at the start of evaluate.
    with simulation(inputs, "held") as spice:
        commands = ["alter @vpre[pulse] = [ 0 0 0 1n 1n 1 2 ]", "alter @vrow[pulse] = [ 0 0 0 1n 1n 1 2 ]",
                    "alter @vsen[pulse] = [ 0 0 0 1n 1n 1 2 ]", f"alter @ven[pulse] = [ {VDD} {VDD} 0 1n 1n 1 2 ]",
                    "alter vver dc = 0", "op", "let held = -i(vsl)", "let bli = v(xdut.bli)",
                    "echo VALUE held $&held", "echo VALUE bli $&bli"]
        found = spice.ask(commands, ["held", "bli"])
    peak = figures(printed["trip"])["peak_link_current_ua"] * 1e-6

    # BL lies a little below the held BLI when the cell turns on, so the peak is somewhat larger
    # (1.13 times at tt on the first run); a doubled or halved peak fails.
    assert 1.0 * found["held"] <= peak <= 1.4 * found["held"]


# Time step

def test_figures_at_a_tenth_of_the_time_step(inputs, printed):
    found = figures(printed["trip"])
    ports, devices = netlist.flatten(schematic(), column.CELL)
    device = netlist.link(devices, "SL", f"RWLB[{column.ROW}]")
    with simulation(inputs, "tenth") as spice:
        spice.ask([trip.INTEGRATION])
        link = trip.Link(spice, device, ports)
        link.map()

        # the bench's band holds 1 % either side at a tenth of its search step
        for mode in ("normal", "verify"):
            lower, upper = edges(printed["trip"], mode)
            below = trip.read(spice, link, mode, lower * 0.99, VDD, trip.SEARCH_STEP / 10, "fine")[0]
            above = trip.read(spice, link, mode, upper * 1.01, VDD, trip.SEARCH_STEP / 10, "fine")[0]
            assert (below, above) == (1, 0), mode

        # and the peak current within 2 % at a tenth of its peak step
        peak = max(trip.read(spice, link, mode, trip.DRAWN, VDD, trip.PEAK_STEP / 10)[1] for mode in ("normal", "verify"))
    assert peak == pytest.approx(found["peak_link_current_ua"] * 1e-6, rel=0.02)


# Read errors

FIXED = {"normal": {1: 1, 30: 0, 1000: 0}, "verify": {30: 1, 61: 0, 1000: 0}}


def test_read_errors_against_the_trips(printed):
    found = figures(printed["trip"])
    reads = {(mode, float(kohm)): (int(bit), int(expected))
             for mode, kohm, bit, expected in FIXED_READ.findall(printed["trip"])}
    assert set(reads) == {(mode, kohm) for mode, points in FIXED.items() for kohm in points}

    drawn = hand_ohms(RSIL, *LINK_DRAWN) / 1e3
    wrong = 0
    for mode, points in FIXED.items():
        trip = found[f"{mode}_kohm"]
        for kohm, expected in {drawn: 1, **points}.items():
            wrong += int(kohm < trip) != expected
        for kohm, expected in points.items():
            assert reads[(mode, kohm)] == (int(kohm < trip), expected)
    assert wrong == found["read_errors"]


# Phase margin

def double_injection(spice, folder, driven, injected, source, injection):
    """(frequencies, Tv, T) at one break; source is the series voltage source and injection the current source."""
    voltage, current = folder / "voltage.txt", folder / "current.txt"
    spice.ask([f"alter @{injection}[acmag] = 0", f"alter @{source}[acmag] = 1", loop.SWEEP,
               f"wrdata {voltage} v({driven}) v({injected})"])
    spice.ask([f"alter @{source}[acmag] = 0", f"alter @{injection}[acmag] = 1", loop.SWEEP,
               f"wrdata {current} i({source})"])

    rows = loop.read_columns(voltage, 6)
    frequencies = [row[0] for row in rows]
    driving = [complex(row[1], row[2]) for row in rows]
    loaded = [complex(row[4], row[5]) for row in rows]
    through = [complex(row[1], row[2]) for row in loop.read_columns(current, 3)]
    by_voltage = [-a / b for a, b in zip(driving, loaded)]
    return frequencies, by_voltage, loop.return_ratio(driving, loaded, through)


def test_double_injection_on_a_known_loop(inputs):
    deck = (CASES / "two_stage_loop.spice").read_text()
    value = {card.split()[0].upper(): netlist.number(card.split()[-1])
             for card in netlist.cards(deck) if card[0].upper() in "RCGE"}
    folder = inputs["folder"] / "two_stage"
    with Session(folder, deck, "two_stage") as spice:
        frequencies, by_voltage, combined = double_injection(spice, folder, "vpd", "vpd_loop", "vloop", "iinj")

    expected = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        filtered = 1 / (1 + s * value["R2"] * value["C2"])
        gain = value["G1"] * value["R1"] / (1 + s * value["R1"] * value["C1"]) * value["E2"] * filtered
        driving = value["RS"] + value["R2"] * filtered
        loaded = value["RL"] / (1 + s * value["RL"] * value["CL"])
        expected.append(gain * loaded / (driving + loaded))

    assert max(abs(found / hand - 1) for found, hand in zip(combined, expected)) < 1e-4
    # Tv alone is far off on this loop, so the check needs both injections
    assert max(abs(found / hand - 1) for found, hand in zip(by_voltage, expected)) > 0.5


def test_phase_margin_against_a_break_at_the_amplifier_output(inputs, printed):
    # The same loop broken at X, between the amplifier and the output PMOS, where both sides are
    # high-impedance nodes. Double injection reads the return ratio at any break.
    cells = inputs["folder"] / "cells_broken_at_x.spice"
    cells.write_text(loop.broken(schematic(), net="X", beside="VPD", injected="X_LOOP"))
    folder = inputs["folder"] / "break_at_x"
    with simulation(inputs, folder.name, cells) as spice:
        spice.ask(column.stimulus("verify", VDD) + [f"alter @ven[pulse] = [ {VDD} {VDD} 0 1n 1n 1 2 ]"])
        frequencies, _, combined = double_injection(spice, folder, f"{column.INSTANCE}.x",
                                                     f"{column.INSTANCE}.x_loop", f"v.{column.INSTANCE}.vloop",
                                                     f"i.{column.INSTANCE}.iinj")
    margin, crossover = loop.phase_margin(frequencies, combined)

    found = figures(printed["loop"])["verify_phase_margin_deg"]
    crossovers = {mode: float(megahertz) * 1e6 for mode, megahertz, _ in CROSSOVER.findall(printed["loop"])}
    assert abs(margin - found) <= 2
    assert crossover == pytest.approx(crossovers["verify"], rel=0.05)


# Settling

BAND = 1e-3


def test_settling_against_a_single_pole(printed):
    lines = {mode: (float(megahertz) * 1e6, float(volts))
             for mode, megahertz, volts in CROSSOVER.findall(printed["loop"])}
    crossover, final = lines["verify"]

    # VPD starts at 0 with the reference off
    hand = math.log(final / BAND) / (2 * math.pi * crossover) * 1e9
    found = figures(printed["loop"])["verify_settle_ns"]
    assert 1 / 1.7 <= found / hand <= 1.7


def test_settling_at_a_tenth_of_the_time_step(inputs, printed):
    found = figures(printed["loop"])["verify_settle_ns"]
    ports, devices = netlist.flatten(schematic(), column.CELL)
    cells = inputs["folder"] / "cells_broken_tenth.spice"
    cells.write_text(loop.broken(schematic()))
    folder = inputs["folder"] / "settle_tenth"
    nodes = {"driven": netlist.node(column.INSTANCE, loop.BREAK, ports),
             "injected": netlist.node(column.INSTANCE, loop.INJECTED, ports),
             "voltage": f"v.{column.INSTANCE}.vloop", "current": f"i.{column.INSTANCE}.iinj"}
    with simulation(inputs, folder.name, cells) as spice:
        _, settle = loop.measure(spice, folder, "verify", VDD, nodes, loop.SETTLE_STEP / 10)
    assert abs(settle - found) <= 1.0


# Operating point seeded by a nodeset

def test_operating_point_with_the_nodeset_equals_the_one_without(inputs):
    ports, devices = netlist.flatten(schematic(), column.CELL)
    deck = column.deck("nodeset check of otp_column", inputs["header"], inputs["cells"], ports, devices)
    for mode in ("normal", "verify"):
        with Session(inputs["folder"] / f"plain_{mode}", deck, "plain") as plain:
            plain.ask(column.stimulus(mode, VDD))
            first = plain.operating_point()
        with Session(inputs["folder"] / f"seeded_{mode}", with_nodeset(deck, first), "seeded") as seeded:
            seeded.ask(column.stimulus(mode, VDD))
            second = seeded.operating_point()
        assert sorted(first) == sorted(second)
        # The reference's nodes agree to a microvolt. A node between two devices that are off
        # (KN in the latch's stack) only has to land inside the solver's tolerance.
        for node in ("vpd", f"{column.INSTANCE}.rbli", f"{column.INSTANCE}.vm", f"{column.INSTANCE}.x"):
            assert abs(first[node] - second[node]) < 1e-6, f"{mode}: {node} moved"
        worst = max(abs(first[node] - second[node]) for node in first)
        assert worst < 1e-3, f"{mode}: a node moved {worst:g} V"
        log = (inputs["folder"] / f"seeded_{mode}" / "seeded.log").read_text()
        assert "gmin stepping" not in log
