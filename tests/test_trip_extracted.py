# Slow: the trip bench on the extracted column, which these tests build and extract first

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
HEADERS = ROOT / "tests" / "cases" / "benches" / "headers"
sys.path.insert(0, str(ROOT / "benches"))

import column  # noqa: E402
import netlist  # noqa: E402
import trip  # noqa: E402
from session import Session, with_nodeset  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "otp_column.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# ten times tighter than the bench's fine search
TIGHTER = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
AGREEMENT = 0.01


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture(scope="module")
def extracted():
    """The column's layout as built by make and extracted by signoff."""
    made = subprocess.run(["make", "--no-print-directory", "build/gds/otp_column.gds"], cwd=ROOT,
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    found = subprocess.run(["signoff", "extract", "signoff/otp64.toml", "otp_column"], cwd=ROOT,
                           capture_output=True, text=True)
    assert found.returncode == 0 and EXTRACTED.is_file(), found.stdout + found.stderr
    return EXTRACTED


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    place = tmp_path_factory.mktemp("extracted")
    (place / ".spiceinit").write_text((kit() / ".spiceinit").read_text())
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(place))
        patch.setenv("PDK", "ihp-sg13g2")
        yield place


def header(folder, name):
    """A header case with the kit's model folder filled in, and its supply."""
    text = (HEADERS / f"{name}.spice").read_text().replace("{models}", str(kit() / "models"))
    path = folder / f"{name}.spice"
    path.write_text(text)
    vdd = re.findall(r"^\.param vdd=(\S+)$", text, re.M)
    assert len(vdd) == 1, f"{name} sets vdd {len(vdd)} times"
    return path, float(vdd[0])


def session(folder, cells, corner, name):
    """An ngspice session on the trip bench's deck, seeded as the bench seeds it, with the link mapped."""
    path, vdd = header(folder, corner)
    ports, devices = netlist.flatten(cells.read_text(), column.CELL)
    device = netlist.link(devices, "SL", f"RWLB[{column.ROW}]")
    deck = column.deck(f"{name} of otp_column", path, cells, ports, devices)
    with Session(folder / name, deck, "settle") as first:
        deck = with_nodeset(deck, first.operating_point())
    spice = Session(folder / name, deck, name)
    spice.ask([trip.INTEGRATION])
    link = trip.Link(spice, device, ports)
    link.map()
    return spice, link, vdd, ports, devices


# Tolerances

def bands(folder, cells, corner, tolerance):
    spice, link, vdd, _, _ = session(folder, cells, corner, f"band_{corner}_{tolerance}")
    found = {}
    with spice:
        for mode in ("normal", "verify"):
            low, high = trip.WINDOW[mode]
            found[mode] = trip.edges(spice, link, mode, vdd, {low: 1, high: 0}, link.smallest(), tolerance)[:2]
    return found


@pytest.fixture(scope="module")
def compared(extracted, folder):
    # each job drives its own ngspice process, so threads run them side by side
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(trip.TOLERANCES, "tighter", TIGHTER)
        jobs = [(corner, tolerance) for tolerance in ("fine", "tighter") for corner in ("tt", "ss_cold")]
        with ThreadPoolExecutor(max_workers=4) as pool:
            return dict(zip(jobs, pool.map(lambda job: bands(folder, extracted, *job), jobs)))


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("mode", ["normal", "verify"])
def test_band_at_ten_times_tighter_tolerances(compared, corner, mode):
    ours, tighter = compared[(corner, "fine")][mode], compared[(corner, "tighter")][mode]
    for edge, other in zip(ours, tighter):
        assert edge == pytest.approx(other, rel=AGREEMENT), f"{corner} {mode}: {ours} against {tighter}"


# Held-apart samples

# Two samples at ss and -40 C on which the bench of e242992 gave no figure: in 1010022 a normal
# read at 4008.3 Ohm left Q at 0.208 V when sense ended, and in 1010013 a normal read at 3851.7 Ohm
# resolved from 0 to 1 only after sense ended.
SAMPLES = ["ss_cold_sample_1010022", "ss_cold_sample_1010013"]


@pytest.fixture(scope="module")
def samples(extracted, folder):
    runs = {}
    for name in SAMPLES:
        path, vdd = header(folder, name)
        run = folder / name
        run.mkdir()
        environment = dict(os.environ, SIGNOFF_NETLIST=str(extracted), SIGNOFF_HEADER=str(path),
                           SIGNOFF_DIR=str(run), SIGNOFF_VDD=str(vdd))
        environment.pop("SIGNOFF_SWSOA", None)
        runs[name] = subprocess.Popen([sys.executable, "benches/trip.py"], cwd=ROOT, env=environment, text=True,
                                      stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    return {name: (process.communicate(), process.returncode) for name, process in runs.items()}


@pytest.mark.parametrize("name", SAMPLES)
def test_held_apart_sample_gives_every_figure(samples, name):
    (out, err), code = samples[name]
    assert code == 0, err
    printed = {}
    for figure, value in FIGURE.findall(out):
        printed.setdefault(figure, []).append(float(value))
    for mode in ("normal", "verify"):
        lower, upper = printed[f"{mode}_kohm"]
        assert math.isfinite(lower) and lower <= upper
        # the band of a latch that can stay balanced is narrow
        assert upper / lower - 1 <= 2 * trip.MARGIN + trip.FINE_RESOLUTION, f"{mode}: {lower} to {upper}"
    assert printed["read_errors"] == [0]


# Read current at the link

def test_link_current_against_the_source_line(extracted, folder):
    # Where SL meets the link, the source VSL supplies the link's current less what SL's wiring
    # capacitors take from SL as the nets beside it move: i_link = -i(vsl) + sum of C dV/dt.
    spice, link, vdd, ports, devices = session(folder, extracted, "tt", "link_current")
    joined = column.nets(ports)
    coupled = {}
    for device in devices:
        if device.model != "c":
            continue
        ends = [net for net in device.nets if not netlist.same(net, "SL")]
        if len(ends) != 1 or ends[0] == device.nets[0] == device.nets[1]:
            continue
        other = joined.get(ends[0], ends[0]) if ends[0] in ports else ends[0]
        name = netlist.node(column.INSTANCE, other, list(joined.values()) + list(ports))
        coupled[name] = coupled.get(name, 0.0) + netlist.number(device.params["value"])
    assert coupled, "no wiring capacitor on SL"

    table = folder / "link_current" / "waves.txt"
    at = column.times("normal")
    with spice:
        link.set_length(link.drawn)
        nodes = sorted(coupled)
        spice.ask(column.stimulus("normal", vdd) + [
            f"option {trip.TOLERANCES['coarse']}",
            f"tran {trip.PEAK_STEP:g}n {at['stop']:g}n 0 {trip.PEAK_STEP:g}n",
            f"wrdata {table} i(vsl) {link.current} " + " ".join(f'v("{node}")' for node in nodes),
        ])
    columns = numpy.loadtxt(table)
    time = columns[:, 0]
    source = -columns[:, 1]
    through = link.forward * columns[:, 3]
    slopes = [numpy.gradient(columns[:, 5 + 2 * index], time) for index in range(len(nodes))]
    peak = int(numpy.argmax(through))
    hand = source[peak] + sum(coupled[node] * slope[peak] for node, slope in zip(nodes, slopes))

    assert through[peak] > 20e-6
    assert through[peak] == pytest.approx(hand, rel=0.015)
    # the link carries more than the source supplies at the peak (4 to 6 % on the first runs)
    assert through[peak] > source[peak]
