# Slow: runs the rowdrv and sldrv benches at tt, and checks each kind of figure against a hand value

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drivers  # noqa: E402
import netlist  # noqa: E402
import rowdrv  # noqa: E402
import sldrv  # noqa: E402
from session import Session  # noqa: E402

VDD = 1.2
VDDHV = 3.3
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

CORNER = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]

CELLS = {
    "rowdrv": ["otp_rowdrv.spice", "otp_rowslice.spice", "otp_shifter.spice"],
    "sldrv": ["otp_sldrv.spice", "otp_slslice.spice", "otp_shifter.spice"],
}
BENCHES = {"rowdrv": rowdrv, "sldrv": sldrv}

# What the tenth-step runs must agree to. The SLs' peak in the VDDHV cycle is no figure, but it decides
# a decode error, and it moves by tens of mV with the step on the extracted otp_sldrv.
RESOLUTION = {"fall": 0.05, "lag": 0.05, "drop": 1e-3, "peak": 0.02}


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def schematic(bench):
    return "".join((ROOT / "netlists" / name).read_text() for name in CELLS[bench])


def header():
    models = kit() / "models"
    lines = ["* tt", *(f".lib {models / name} {section}" for name, section in CORNER),
             f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", ".temp 27",
             f".param vdd={VDD}", f".param vddhv={VDDHV}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *(f"osdi {path}" for path in sorted((kit() / "osdi").glob("*.osdi")))]
    return "\n".join(lines) + "\n"


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drivers")
    (folder / ".spiceinit").write_text(spiceinit())
    corner = folder / "header.spice"
    corner.write_text(header())
    cells = {}
    for name in CELLS:
        cells[name] = folder / f"{name}_cells.spice"
        cells[name].write_text(schematic(name))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        patch.setenv("PDK", "ihp-sg13g2")
        yield {"folder": folder, "cells": cells, "header": corner}


@pytest.fixture(scope="module")
def runs(inputs):
    """What each bench prints and the folder it ran in, from one run of both side by side."""
    processes, folders = {}, {}
    for name in BENCHES:
        folders[name] = inputs["folder"] / name
        folders[name].mkdir()
        environment = dict(os.environ, SIGNOFF_NETLIST=str(inputs["cells"][name]),
                           SIGNOFF_HEADER=str(inputs["header"]), SIGNOFF_DIR=str(folders[name]),
                           SIGNOFF_VDD=str(VDD), SIGNOFF_VDDHV=str(VDDHV))
        processes[name] = subprocess.Popen([sys.executable, f"benches/{name}.py"], cwd=ROOT, env=environment,
                                           text=True, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                           stderr=subprocess.PIPE)
    answers = {name: process.communicate() for name, process in processes.items()}
    for name, process in processes.items():
        assert process.returncode == 0, f"{name}.py failed: {answers[name][1]}"
    return {name: {"out": answers[name][0], "folder": folders[name]} for name in BENCHES}


def nets(bench):
    module = BENCHES[bench]
    ports = netlist.subcircuits(schematic(bench))[module.CELL][0]
    return drivers.joined(ports, module.PORTS, module.CELL)


def driver(bench, net, model):
    """The device of model with a channel terminal on net, its fingers merged."""
    _, devices = netlist.flatten(schematic(bench), BENCHES[bench].CELL)
    found = [device for device in netlist.parallel(devices) if device.model == model
             and any(netlist.same(terminal, net) for terminal in (device.nets[0], device.nets[2]))]
    assert len(found) == 1, f"{len(found)} {model} on {net}"
    return found[0]


def bitcell_pmos():
    _, devices = netlist.flatten((ROOT / "netlists" / "otp_bitcell.spice").read_text(), "otp_bitcell")
    return next(filter(netlist.is_mos, devices))


def sizes(device):
    return " ".join(f"{key}={value}" for key, value in device.params.items())


def single(inputs, name, cards, commands, names):
    deck = "\n".join([f"* {name}", f'.include "{inputs["header"]}"', *cards, ".end"]) + "\n"
    with Session(inputs["folder"] / name, deck, name) as session:
        return session.ask(commands, names)


# Drops

def test_wwlb_drop_against_the_driver_nmos(inputs, runs):
    device = driver("rowdrv", "WWLB[0]", "sg13_hv_nmos")
    # The last buffer holds the driver's gate at VPGM while the row is selected.
    cards = [f"VG g 0 {VDDHV}", "IS 0 d 10m", f"XMN d g 0 0 sg13_hv_nmos {sizes(device)}"]
    hand = single(inputs, "wwlb_nmos", cards, ["op", "let drop = v(d)", "echo VALUE drop $&drop"], ["drop"])["drop"]
    found = figures(runs["rowdrv"]["out"])["wwlb_drop_mv"] * 1e-3
    assert found == pytest.approx(hand, abs=1e-3)


def test_sl_drop_against_the_driver_pmos(inputs, runs):
    device = driver("sldrv", "SL[0]", "sg13_hv_pmos")
    cards = [f"VP vpgm 0 {VDDHV}", "IS d 0 10m", f"XMP d 0 vpgm vpgm sg13_hv_pmos {sizes(device)}"]
    hand = single(inputs, "sl_pmos", cards, ["op", "let drop = v(vpgm) - v(d)", "echo VALUE drop $&drop"],
                  ["drop"])["drop"]
    found = figures(runs["sldrv"]["out"])["drop_mv"] * 1e-3
    assert found == pytest.approx(hand, abs=1e-3)


# RWLb fall

# SG13G2's thick gate oxide, 7.43 nm (toxo of the hv PSP cards), gives 4.65 fF/um2.
HV_OXIDE = 3.9 * 8.854e-12 / 7.43e-9


def test_rwlb_fall_against_a_hand_rc(inputs, runs):
    device = driver("rowdrv", "RWLB[0]", "sg13_hv_nmos")
    cell = bitcell_pmos()
    gates = rowdrv.CELLS_PER_ROW * netlist.number(cell.params["w"]) * netlist.number(cell.params["l"])
    load = netlist.number(rowdrv.RWLB_LINE) + gates * HV_OXIDE

    # The driver NMOS with its gate at VPGM discharges the line and the eight cells' gates at full oxide
    # capacitance: t = C times the integral of dV / I from 90 to 10 %. The cells' channels form only
    # in the lower part of the swing and the driver's gate rises over the edge, pulling the two the other
    # way; 0.80 of the estimate at tt on the first run. The bounds still catch a factor of 2.
    path = inputs["folder"] / "rwlb_nmos.txt"
    cards = [f"VD d 0 {VDD}", f"VG g 0 {VDD}", f"XMN d g 0 0 sg13_hv_nmos {sizes(device)}"]
    deck = "\n".join(["* RWLb driver NMOS", f'.include "{inputs["header"]}"', *cards, ".end"]) + "\n"
    with Session(inputs["folder"] / "rwlb_nmos", deck, "rwlb_nmos") as session:
        session.ask(["set wr_singlescale", f"dc vd {0.1 * VDD:g} {0.9 * VDD:g} {0.004 * VDD:g}",
                     f"wrdata {path} vd#branch"])
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    steps = zip(rows, rows[1:])
    hand = load * sum((after[0] - before[0]) * (1 / -before[1] + 1 / -after[1]) / 2 for before, after in steps)

    found = figures(runs["rowdrv"]["out"])["rwlb_fall_ns"] * 1e-9
    assert 0.6 <= found / hand <= 1.25


# Standby

def terminal_currents(session, names):
    """Sum of the named @device[current] terms at the last operating point."""
    session.ask(["let standby_sum = 0"])
    for start in range(0, len(names), 40):
        terms = " + ".join(f"({name})" for name in names[start:start + 40])
        session.ask([f"let standby_sum = standby_sum + {terms}"])
    return session.ask(["echo VALUE standby_sum $&standby_sum"], ["standby_sum"])["standby_sum"]


CURRENTS = ("ide", "ige", "ise", "ibe")


def term(name, model, current):
    """The current into a terminal; the PSP cards give a PMOS's terminal currents with the NMOS's sign."""
    return f"{'-' if 'pmos' in model else ''}@{name}[{current}]"


def supply_terms(instance, devices, supplies):
    terms = []
    for device in filter(netlist.is_mos, devices):
        name = netlist.device_name(instance, device, f"n{device.model}")
        terms += [term(name, device.model, current) for current, net in zip(CURRENTS, device.nets) if net in supplies]
    return terms


@pytest.mark.parametrize("bench", ["rowdrv", "sldrv"])
def test_standby_against_the_devices_on_the_supplies(inputs, runs, bench):
    module = BENCHES[bench]
    _, devices = netlist.flatten(schematic(bench), module.CELL)
    terms = supply_terms(drivers.INSTANCE, devices, module.SUPPLIES)
    if bench == "rowdrv":
        # The bench's cells: BL and the well on the supplies, the source through the link from VPGM
        cell = bitcell_pmos()
        inner = f"n{cell.model}"
        terms += [term(f"{inner[0]}.xcell{row}_{index}.{cell.path[-1].lower()}.{inner}", cell.model, current)
                  for row in range(rowdrv.ROWS) for index in range(rowdrv.CELLS_PER_ROW)
                  for current in ("ide", "ise", "ibe")]

    walk = module.stimulus(VDD, VDDHV)
    deck = module.bench_deck(inputs["header"], inputs["cells"][bench], nets(bench), walk)
    with Session(inputs["folder"] / f"{bench}_standby", deck, "standby") as session:
        session.ask([drivers.INTEGRATION])
        found = drivers.standby(session, module.SUPPLIES)
        hand = terminal_currents(session, terms)

    # In standby every device on VPGM or VDDLV is either off or on with no voltage across it, so the sum is
    # the off devices' leakage.
    assert found == pytest.approx(hand, rel=0.02, abs=1e-13)
    assert figures(runs[bench]["out"])["standby_na"] == pytest.approx(found * 1e9, abs=1e-3)


# Decode errors

def test_decode_errors_count_the_swapped_levels(runs):
    walk = rowdrv.stimulus(VDD, VDDHV)
    found = drivers.waves(runs["rowdrv"]["folder"] / "waves.txt", rowdrv.OUTPUTS)
    failed = drivers.decode_errors(found, walk.line.checks)
    assert len(failed) == figures(runs["rowdrv"]["out"])["decode_errors"]

    # Expect the other level at three checks that the run meets.
    chosen = [next(check for check in walk.line.checks if check.label == label and check.net == net
                   and check not in failed)
              for label, net in (("standby", "WWLB[4]"), ("read of row 2", "RWLB[2]"), ("program of row 6", "WWLB[6]"))]
    swapped = [drivers.Check(check.time, check.net, not check.high, check.top, check.label) if check in chosen
               else check for check in walk.line.checks]
    assert len(drivers.decode_errors(found, swapped)) == len(failed) + 3


def test_decode_errors_count_a_forced_level(inputs, runs):
    walk = sldrv.stimulus(VDD, VDDHV)
    check = next(check for check in walk.line.checks
                 if check.label == "column 2, DIN 1, PSTB low" and check.net == "SL[5]")

    # 10 mA from VPGM into SL[5] from 1 ns before that check to 0.5 ns after, which the SL driver's
    # NMOS can't hold at 0. The next check comes 12 ns later, when the NMOS has pulled SL[5] back.
    times = (check.time - 1.0, check.time - 0.9, check.time + 0.4, check.time + 0.5)
    pairs = " ".join(f"{time:g}n {value}" for time, value in zip(times, (0, "10m", "10m", 0)))
    force = f"IFORCE VPGM SL[5] PWL({pairs})"
    folder = inputs["folder"] / "sldrv_forced"
    walk, found, _, _ = sldrv.simulate(folder, inputs["header"], inputs["cells"]["sldrv"], nets("sldrv"), VDD, VDDHV,
                                       extra=[force])
    failed = drivers.decode_errors(found, walk.line.checks, walk.line.peaks)
    assert check in failed
    assert len(failed) == figures(runs["sldrv"]["out"])["decode_errors"] + 1


# Time step

def tenth(inputs, bench, step, part):
    """(decode errors, {row: (fall, lag, drop)} or {column: drop}, the SLs' highest level in the VDDHV cycle) of
    a walk over part at step."""
    folder = inputs["folder"] / f"{bench}_{step:g}"
    if bench == "rowdrv":
        walk, found, current, _ = rowdrv.simulate(folder, inputs["header"], inputs["cells"][bench], nets(bench), VDD,
                                                  VDDHV, step, rows=part)
        figures, per_row, _ = rowdrv.measure(walk, found, VDD, current)
        return figures["decode_errors"], per_row, None
    walk, found, current, _ = sldrv.simulate(folder, inputs["header"], inputs["cells"][bench], nets(bench), VDD,
                                             VDDHV, step, columns=part)
    figures, drops, _ = sldrv.measure(walk, found, current)
    peak = max(drivers.highest(found["time"], found[peak.net], peak.start, peak.stop) for peak in walk.line.peaks)
    return figures["decode_errors"], drops, peak


def test_figures_at_a_tenth_of_the_time_step(inputs):
    # Two rows and two columns each, at the bench's step and at a tenth of it, side by side
    jobs = [(bench, step) for bench, module in BENCHES.items() for step in (module.STEP, module.STEP / 10)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = dict(zip(jobs, pool.map(lambda job: tenth(inputs, *job, [0, 5]), jobs)))

    errors, rows, _ = found[("rowdrv", rowdrv.STEP)]
    fine_errors, fine_rows, _ = found[("rowdrv", rowdrv.STEP / 10)]
    assert errors == fine_errors
    for row in (0, 5):
        (fall, lag, drop), (fine_fall, fine_lag, fine_drop) = rows[row], fine_rows[row]
        assert abs(fall - fine_fall) <= RESOLUTION["fall"], row
        assert abs(lag - fine_lag) <= RESOLUTION["lag"], row
        assert abs(drop - fine_drop) <= RESOLUTION["drop"], row

    errors, drops, peak = found[("sldrv", sldrv.STEP)]
    fine_errors, fine_drops, fine_peak = found[("sldrv", sldrv.STEP / 10)]
    assert errors == fine_errors
    assert all(abs(drops[column] - fine_drops[column]) <= RESOLUTION["drop"] for column in (0, 5))
    assert abs(peak - fine_peak) <= RESOLUTION["peak"]
    assert all(math.isfinite(value) for value in drops.values())
