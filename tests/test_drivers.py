import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "drivers"
sys.path.insert(0, str(ROOT / "benches"))

import drivers  # noqa: E402
import netlist  # noqa: E402
import rowdrv  # noqa: E402
import sldrv  # noqa: E402
from session import SimulationError  # noqa: E402

VDD = 1.2
VDDHV = 3.3
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
LIMITS = {"rwlb_fall_ns": ("min", 1.0), "replica_lag_ns": ("min", 0.0), "wwlb_drop_mv": ("max", 300.0),
          "drop_mv": ("max", 300.0), "decode_errors": ("max", 0.0)}

CELLS = {
    "rowdrv": ["otp_rowdrv.spice", "otp_rowslice.spice", "otp_shifter.spice"],
    "sldrv": ["otp_sldrv.spice", "otp_slslice.spice", "otp_shifter.spice"],
}


def schematic(bench):
    return "".join((ROOT / "netlists" / name).read_text() for name in CELLS[bench])


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def printed(figures, digits):
    """The figures as the bench prints them, read back as signoff reads them."""
    text = "\n".join(drivers.lines({name: (value, digits[name]) for name, value in figures.items()}))
    return {name: float(value) for name, value in FIGURE.findall(text)}


def meets(name, value):
    kind, limit = LIMITS[name]
    return value >= limit if kind == "min" else value <= limit


# Level rule

@pytest.mark.parametrize("high, fraction, wrong", [
    (False, -0.05, False), (False, 0.0999, False), (False, 0.1, True), (False, 0.1001, True),
    (True, 1.05, False), (True, 0.9001, False), (True, 0.9, True), (True, 0.8999, True),
])
def test_level_rule(high, fraction, wrong):
    check = drivers.Check(1.0, "SL[0]", high, VDDHV, "a check")
    assert drivers.wrong(check, fraction * VDDHV) is wrong


def test_value_at_interpolates():
    times, values = [0.0, 1.0, 3.0], [0.0, 1.0, 0.0]
    assert drivers.value_at(times, values, 0.5) == pytest.approx(0.5)
    assert drivers.value_at(times, values, 1.0) == 1.0
    assert drivers.value_at(times, values, 2.5) == pytest.approx(0.25)
    assert drivers.value_at(times, values, 3.0) == 0.0


@pytest.mark.parametrize("time", [-0.01, 3.01, math.nan])
def test_value_at_fails_outside_the_run(time):
    with pytest.raises(SimulationError):
        drivers.value_at([0.0, 1.0, 3.0], [0.0, 1.0, 0.0], time)


# Decode errors

def waves(**nets):
    return {"time": [0.0, 1.0, 2.0, 3.0], **nets}


@pytest.mark.parametrize("level, errors", [(0.0999 * VDD, 0), (0.1001 * VDD, 1)])
def test_decode_errors_at_the_limit(level, errors):
    found = waves(**{"RWLB[0]": [VDD, VDD, level, level], "RWLB[1]": [VDD] * 4})
    checks = [drivers.Check(2.5, "RWLB[0]", False, VDD, "read of row 0"),
              drivers.Check(2.5, "RWLB[1]", True, VDD, "read of row 0")]
    assert len(drivers.decode_errors(found, checks)) == errors


def test_decode_errors_count_each_check_once():
    found = waves(**{"SL[0]": [0.0, 0.0, 0.0, 0.0], "SL[1]": [0.0, 2.0, 2.0, 0.0]})
    checks = [drivers.Check(time, "SL[1]", False, VDDHV, f"at {time}") for time in (1.0, 1.5, 2.0)]
    checks += [drivers.Check(1.0, "SL[0]", True, VDDHV, "selected")]
    assert [check.label for check in drivers.decode_errors(found, checks)] == ["at 1.0", "at 1.5", "at 2.0", "selected"]


@pytest.mark.parametrize("peak, errors", [(0.329, 0), (0.330, 1), (0.331, 1)])
def test_peak_at_the_limit(peak, errors):
    found = waves(**{"SL[0]": [0.0, 0.1, peak, 0.0]})
    peaks = [drivers.Peak(0.5, 3.0, "SL[0]", drivers.LOW * VDDHV, "VDDHV cycle")]
    assert len(drivers.decode_errors(found, [], peaks)) == errors


def test_peak_includes_the_ends_of_its_window():
    found = waves(**{"SL[0]": [0.0, 0.0, 2.0, 2.0]})
    inside = drivers.Peak(0.0, 1.6, "SL[0]", 0.33, "cycle")
    before = drivers.Peak(0.0, 1.1, "SL[0]", 0.33, "cycle")
    assert drivers.decode_errors(found, [], [inside]) == [inside]
    assert drivers.decode_errors(found, [], [before]) == []


# Edges

def ramp(start, length, top=VDD, step=0.01, stop=20.0):
    """A linear fall from top to 0 over length (ns) from start, sampled every step."""
    times = [round(index * step, 9) for index in range(int(stop / step) + 1)]
    values = [top if time <= start else max(0.0, top * (1 - (time - start) / length)) for time in times]
    return times, values


@pytest.mark.parametrize("length, fall", [(1.25, 1.0), (1.2375, 0.99), (5.8, 4.64)])
def test_fall_of_a_linear_ramp(length, fall):
    times, values = ramp(5.0, length)
    upper, lower = drivers.fall(times, values, VDD, 4.0)
    assert upper == pytest.approx(5.0 + 0.1 * length)
    assert lower - upper == pytest.approx(fall)


def test_fall_ignores_an_edge_before_after():
    times, values = ramp(5.0, 1.0)
    with pytest.raises(SimulationError):
        drivers.fall(times, values, VDD, 5.2)


def test_fall_fails_from_below_90_percent():
    times, values = ramp(5.0, 2.0, top=0.85 * VDD)
    with pytest.raises(SimulationError):
        drivers.fall(times, values, VDD, 0.0)


def test_fall_fails_when_it_ends_after_before():
    times, values = ramp(5.0, 4.0)
    assert drivers.fall(times, values, VDD, 0.0, 9.0)[1] == pytest.approx(8.6)
    with pytest.raises(SimulationError):
        drivers.fall(times, values, VDD, 0.0, 8.5)


def test_crossing_rising():
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert drivers.crossing(times, values, 0.5, 0.0, falling=False) == pytest.approx(0.5)
    assert drivers.crossing(times, values, 0.5, 0.0) == pytest.approx(1.5)


# Worst over rows and columns, given in both orders

@pytest.mark.parametrize("values", [{0: 1.31, 5: 1.04, 7: 1.2}, {7: 1.2, 5: 1.04, 0: 1.31}])
def test_least_takes_the_fastest_fall(values):
    assert drivers.least(values, "RWLb fall") == (1.04, 5)


@pytest.mark.parametrize("values", [{2: 0.205, 3: 0.211}, {3: 0.211, 2: 0.205}])
def test_largest_takes_the_largest_drop(values):
    assert drivers.largest(values, "drop") == (0.211, 3)


@pytest.mark.parametrize("crossings", [{0: (10.0, 10.4), 1: (40.3, 40.5)}, {1: (40.3, 40.5), 0: (10.0, 10.4)}])
def test_lag_is_against_the_latest_row(crossings):
    assert drivers.least(drivers.lags(crossings), "lag") == (pytest.approx(0.2), 1)


@pytest.mark.parametrize("pick", [drivers.least, drivers.largest])
def test_nothing_measured_fails(pick):
    with pytest.raises(SimulationError):
        pick({}, "drop")


# Printed figures at their limits

@pytest.mark.parametrize("name, value, passes", [
    ("rwlb_fall_ns", 1.0, True), ("rwlb_fall_ns", 0.999, False),
    ("replica_lag_ns", 0.0, True), ("replica_lag_ns", -0.001, False),
    ("wwlb_drop_mv", 300.0, True), ("wwlb_drop_mv", 300.1, False),
    ("decode_errors", 0, True), ("decode_errors", 1, False),
])
def test_row_figures_at_their_limits(name, value, passes):
    found = printed({name: value}, rowdrv.DIGITS)
    assert found[name] == pytest.approx(value)
    assert meets(name, found[name]) is passes


@pytest.mark.parametrize("name, value, passes", [("drop_mv", 300.0, True), ("drop_mv", 300.1, False),
                                                 ("decode_errors", 0, True), ("decode_errors", 1, False)])
def test_sl_figures_at_their_limits(name, value, passes):
    found = printed({name: value}, sldrv.DIGITS)
    assert meets(name, found[name]) is passes


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None])
def test_lines_fail_on_a_figure_that_is_not_finite(value):
    with pytest.raises(SimulationError):
        drivers.lines({"drop_mv": (value, 1)})


# Waveform files

def test_waves_read_a_single_scale(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0e+00  1.2e+00  0.0e+00\n 1.0e-09  1.1e+00  2.0e-02\n")
    found = drivers.waves(path, ["RWLB[0]", "RWLR"])
    assert found["time"] == [0.0, 1.0]
    assert found["RWLR"] == [0.0, 0.02]


@pytest.mark.parametrize("text", [
    "",
    " 0.0e+00  1.2e+00  0.0e+00\n",
    " 0.0e+00  1.2e+00  0.0e+00\n 1.0e-09  1.1e+00\n",
    " 0.0e+00  1.2e+00  0.0e+00\n 1.0e-09  1.1e+00  2.0e-02  3.0\n",
    " 0.0e+00  1.2e+00  0.0e+00\n 1.0e-09  1.1x  2.0e-02\n",
    " 0.0e+00  1.2e+00  0.0e+00\n 1.0e-09  nan  2.0e-02\n",
    " 2.0e-09  1.2e+00  0.0e+00\n 1.0e-09  1.1e+00  2.0e-02\n",
], ids=["empty", "one row", "short row", "extra column", "garbled", "nan", "backwards"])
def test_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        drivers.waves(path, ["RWLB[0]", "RWLR"])


def test_waves_fail_without_a_file(tmp_path):
    with pytest.raises(SimulationError):
        drivers.waves(tmp_path / "absent.txt", ["RWLB[0]"])


def test_waves_read_what_ngspice_writes():
    found = drivers.waves(CASES / "waves.txt", ["RWLB[0]", "RWLR"])
    assert len(found["time"]) == len(found["RWLR"]) > 2
    assert found["time"][-1] == pytest.approx(2.0)


class Stalled:
    """A session whose first transient stalls as ngspice does on a fast edge."""

    def __init__(self, folder, fault="doAnalyses: TRAN:  Timestep too small; time = 2.98e-07"):
        self.folder, self.fault, self.sent = folder, fault, []

    def ask(self, commands, names=()):
        self.sent.append(commands)
        if len(self.sent) == 1:
            raise SimulationError(f"ngspice printed: {self.fault}")
        (self.folder / "waves.txt").write_text("0 1.2\n1e-09 1.2\n")
        return {}


def test_a_stalled_transient_is_repeated_once(tmp_path):
    session = Stalled(tmp_path)
    found, repeated = drivers.transient(session, tmp_path, ["SL[0]"], 1.0, 0.1)
    assert repeated and found["SL[0]"] == [1.2, 1.2]
    assert session.sent[1][0] == drivers.RETRY and session.sent[1][1:] == session.sent[0]


def test_another_fault_is_not_repeated(tmp_path):
    session = Stalled(tmp_path, "Error: measure  x  WHEN(WHEN) : out of interval")
    with pytest.raises(SimulationError):
        drivers.transient(session, tmp_path, ["SL[0]"], 1.0, 0.1)
    assert len(session.sent) == 1


# Stimulus

def test_timeline_ramps_and_holds():
    line = drivers.Timeline()
    line.voltage("RSEL", 0)
    line.wait(2.0)
    line.set("RSEL", 1.2)
    line.wait(3.0)
    line.set("RSEL", 0, 0.5)
    assert line.sources["vrsel"][2] == [(0.0, 0.0), (2.0, 0.0), (2.1, 1.2), (5.0, 1.2), (5.5, 0.0)]
    assert line.level("RSEL", 2.05) == pytest.approx(0.6)
    assert line.level("RSEL", 100.0) == 0.0
    assert line.cards() == ["vrsel RSEL 0 PWL(0n 0 2n 0 2.1n 1.2 5n 1.2 5.5n 0)"]


def test_timeline_refuses_to_go_back():
    line = drivers.Timeline()
    line.voltage("RSEL", 0)
    line.set("RSEL", 1.2, 1.0)
    line.wait(0.5)
    with pytest.raises(ValueError):
        line.set("RSEL", 0)


@pytest.fixture(scope="module")
def row_walk():
    return rowdrv.stimulus(VDD, VDDHV)


def on(line, name):
    """(start, end) of the span over which a current source is not zero."""
    points = line.sources[name][2]
    inside = [index for index, (_, value) in enumerate(points) if value != 0]
    return points[inside[0] - 1][0], points[inside[-1] + 1][0]


def test_row_walk_checks_every_row(row_walk):
    line = row_walk.line
    for row in range(rowdrv.ROWS):
        read = [check for check in line.checks if check.label == f"read of row {row}"]
        program = [check for check in line.checks if check.label == f"program of row {row}"]
        assert {check.net for check in read if not check.high} == {rowdrv.RWLB[row], "RWLR"}
        assert {check.net for check in program if not check.high} == {rowdrv.WWLB[row]}
        assert all(check.top == VDD for check in read) and all(check.top == VDDHV for check in program)
    for label in ("standby", "ISO high in a read", "HOLD high in a read", "HOLD high in program mode",
                  "ISO high in program mode"):
        found = [check for check in line.checks if check.label == label]
        assert {check.net for check in found} == set(rowdrv.OUTPUTS) and all(check.high for check in found)
    assert all(0 < check.time < line.stop() for check in line.checks)


def test_row_walk_checks_a_row_high_only_after_it_had_time_to_rise(row_walk):
    line = row_walk.line
    for row in range(1, rowdrv.ROWS):
        check = next(check for check in line.checks
                     if check.label == f"read of row {row}" and check.net == rowdrv.RWLB[row - 1])
        assert check.time - (row_walk.reads[row - 1] + rowdrv.WINDOW) >= rowdrv.RECOVER["RWLB"]


def test_row_walk_sinks_current_only_after_the_decode_check(row_walk):
    line = row_walk.line
    for row in range(rowdrv.ROWS):
        check = max(check.time for check in line.checks if check.label == f"program of row {row}")
        first, last = on(line, f"iwwlb{row}")
        assert check <= first < row_walk.drops[row] < last
        others = [other for other in range(rowdrv.ROWS) if other != row]
        assert all(not first <= on(line, f"iwwlb{other}")[0] <= last for other in others)
        assert line.level("VPGM", check) == VDDHV
        assert line.level("PGM", check) == VDD


def test_row_walk_reads_with_vpgm_at_vddlv(row_walk):
    for row, start in row_walk.reads.items():
        assert row_walk.line.level("VPGM", start + rowdrv.WINDOW) == VDD
        assert row_walk.line.level("RSEL", start + rowdrv.WINDOW) == VDD


@pytest.fixture(scope="module")
def sl_walk():
    return sldrv.stimulus(VDD, VDDHV)


def test_sl_walk_checks_every_column_in_four_states(sl_walk):
    line = sl_walk.line
    for column in range(sldrv.COLUMNS):
        for din in (0, 1):
            for pstb in ("low", "high"):
                label = f"column {column}, DIN {din}, PSTB {pstb}"
                found = [check for check in line.checks if check.label == label]
                assert {check.net for check in found} == set(sldrv.SL)
                high = {check.net for check in found if check.high}
                assert high == ({sldrv.SL[column]} if (din, pstb) == (0, "high") else set())
                assert line.level("DIN", found[0].time) == VDD * din
                assert line.level("PSTB", found[0].time) == (VDD if pstb == "high" else 0)
                assert line.level("VPGM", found[0].time) == VDDHV


def test_sl_walk_cycles_vddhv_under_iso(sl_walk):
    line = sl_walk.line
    assert {peak.net for peak in line.peaks} == set(sldrv.SL)
    peak = line.peaks[0]
    assert all(peak.limit == pytest.approx(0.1 * VDDHV) for peak in line.peaks)
    levels = [line.level("VPGM", peak.start + share * (peak.stop - peak.start)) for share in (0, 1 / 3, 2 / 3, 1)]
    assert levels == pytest.approx([VDD, 0, VDDHV, VDD])
    assert line.level("ISO", peak.start) == line.level("ISO", peak.stop) == VDD
    assert line.level("VDDG", peak.stop) == 0


def test_sl_walk_sources_current_only_while_strobed(sl_walk):
    line = sl_walk.line
    for column in range(sldrv.COLUMNS):
        check = next(check.time for check in line.checks if check.label == f"column {column}, DIN 0, PSTB high")
        first, last = on(line, f"isl{column}")
        assert check <= first < sl_walk.drops[column] < last
        assert line.level("PSTB", last) == VDD and line.level("DIN", first) == 0


# Figures of made-up runs

def ideal_rows(walk, falls, lags, drops, step=0.05):
    """Outputs at the level of every check, each row's RWLb falling linearly (10 to 90 % over falls[row]) with RWLR
    lags[row] later, and each WWLb at drops[row] while it sinks."""
    anchors = {net: [] for net in rowdrv.OUTPUTS}
    for check in walk.line.checks:
        level = check.top if check.high else 0.0
        anchors[check.net] += [(check.time - 0.2, level), (check.time, level)]
    for row, start in walk.reads.items():
        length = falls[row] / 0.8
        begin = start + 2.0
        for net, shift in ((rowdrv.RWLB[row], 0.0), ("RWLR", lags[row])):
            anchors[net] += [(begin + shift, VDD), (begin + shift + length, 0.0), (start + rowdrv.WINDOW + 0.5, 0.0),
                             (start + rowdrv.WINDOW + 1.0, VDD)]
    for row, at in walk.drops.items():
        anchors[rowdrv.WWLB[row]] += [(at - rowdrv.SINK + 0.3, drops[row]), (at, drops[row])]
    times = [index * step for index in range(int(walk.line.stop() / step) + 1)]
    found = {"time": times}
    for net, points in anchors.items():
        points = sorted(points)
        found[net] = [drivers.value_at([point[0] for point in points], [point[1] for point in points],
                                       min(max(time, points[0][0]), points[-1][0])) for time in times]
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_row_figures_take_the_worst_row(row_walk, order):
    rows = list(range(rowdrv.ROWS))[::order]
    falls = {row: 2.0 + 0.1 * index for index, row in enumerate(rows)}
    lags = {row: 0.9 - 0.1 * index for index, row in enumerate(rows)}
    drops = {row: 0.1 + 0.01 * index for index, row in enumerate(rows)}
    found = ideal_rows(row_walk, falls, lags, drops)
    figures, per_row, failed = rowdrv.measure(row_walk, found, VDD, 1.5e-9)
    assert failed == []
    assert figures["rwlb_fall_ns"] == pytest.approx(2.0, abs=1e-3)
    assert figures["replica_lag_ns"] == pytest.approx(0.2, abs=1e-3)
    assert figures["wwlb_drop_mv"] == pytest.approx(170.0, abs=1e-3)
    assert figures["standby_na"] == pytest.approx(1.5)
    assert per_row[rows[-1]][2] == pytest.approx(0.17)


def test_row_figures_count_a_wrong_level(row_walk):
    rows = range(rowdrv.ROWS)
    found = ideal_rows(row_walk, dict.fromkeys(rows, 2.0), dict.fromkeys(rows, 0.5), dict.fromkeys(rows, 0.1))
    check = next(check for check in row_walk.line.checks if check.label == "program of row 3" and check.net == "RWLR")
    index = found["time"].index(min(found["time"], key=lambda time: abs(time - check.time)))
    found["RWLR"][index - 2:index + 3] = [0.5 * VDDHV] * 5
    figures, _, failed = rowdrv.measure(row_walk, found, VDD, 0.0)
    assert failed == [check] and figures["decode_errors"] == 1


def test_row_figures_count_a_read_without_a_full_fall(row_walk):
    rows = range(rowdrv.ROWS)
    lags = {row: 0.5 - 0.05 * row for row in rows}
    found = ideal_rows(row_walk, dict.fromkeys(rows, 2.0), lags, dict.fromkeys(rows, 0.1))
    start = row_walk.reads[7]
    found["RWLR"] = [min(value, 0.8 * VDD) if start - 5.0 < time < start + 4.0 else value
                     for time, value in zip(found["time"], found["RWLR"])]
    figures, per_row, failed = rowdrv.measure(row_walk, found, VDD, 0.0)
    assert [check.label for check in failed] == ["full fall in the read of row 7"]
    assert figures["decode_errors"] == 1
    assert figures["replica_lag_ns"] == pytest.approx(lags[6], abs=1e-3)
    assert per_row[7][0] == pytest.approx(2.0, abs=1e-3) and per_row[7][1] is None


def test_row_figures_fail_without_a_fall(row_walk):
    rows = range(rowdrv.ROWS)
    found = ideal_rows(row_walk, dict.fromkeys(rows, 2.0), dict.fromkeys(rows, 0.5), dict.fromkeys(rows, 0.1))
    found["RWLR"] = [VDD] * len(found["time"])
    with pytest.raises(SimulationError):
        rowdrv.measure(row_walk, found, VDD, 0.0)


def ideal_columns(walk, drops, step=0.1):
    anchors = {net: [] for net in sldrv.SL}
    for check in walk.line.checks:
        level = check.top if check.high else 0.0
        anchors[check.net] += [(check.time - 0.2, level), (check.time, level)]
    for column, at in walk.drops.items():
        anchors[sldrv.SL[column]] += [(at - sldrv.SINK + 0.3, VDDHV - drops[column]), (at, VDDHV - drops[column])]
    times = [index * step for index in range(int(walk.line.stop() / step) + 1)]
    found = {"time": times}
    for net, points in anchors.items():
        points = sorted(points)
        found[net] = [drivers.value_at([point[0] for point in points], [point[1] for point in points],
                                       min(max(time, points[0][0]), points[-1][0])) for time in times]
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_sl_figures_take_the_largest_drop(sl_walk, order):
    columns = list(range(sldrv.COLUMNS))[::order]
    drops = {column: 0.2 + 0.01 * index for index, column in enumerate(columns)}
    figures, found_drops, failed = sldrv.measure(sl_walk, ideal_columns(sl_walk, drops), 0.4e-9)
    assert failed == []
    assert figures["drop_mv"] == pytest.approx(270.0, abs=1e-3)
    assert found_drops[columns[-1]] == pytest.approx(0.27)
    assert figures["standby_na"] == pytest.approx(0.4)


def test_sl_figures_count_a_peak_in_the_cycle(sl_walk):
    found = ideal_columns(sl_walk, dict.fromkeys(range(sldrv.COLUMNS), 0.2))
    peak = sl_walk.line.peaks[4]
    index = found["time"].index(min(found["time"], key=lambda time: abs(time - (peak.start + 40.0))))
    found[peak.net][index] = 0.11 * VDDHV
    figures, _, failed = sldrv.measure(sl_walk, found, 0.0)
    assert failed == [peak] and figures["decode_errors"] == 1


# Ports

def test_ports_join_nets_of_the_same_name():
    ports = netlist.subcircuits(schematic("rowdrv"))["otp_rowdrv"][0]
    nets = drivers.joined(ports, rowdrv.PORTS, "otp_rowdrv")
    assert list(nets) == ports and all(port == net for port, net in nets.items())
    ports = netlist.subcircuits(schematic("sldrv"))["otp_sldrv"][0]
    assert list(drivers.joined(ports, sldrv.PORTS, "otp_sldrv")) == ports


def test_ports_join_in_any_case():
    ports = [port.lower() for port in sldrv.PORTS][::-1]
    nets = drivers.joined(ports, sldrv.PORTS, "otp_sldrv")
    assert nets["sl[3]"] == "SL[3]" and list(nets) == ports


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_ports_fail(change):
    ports = list(sldrv.PORTS)
    if change == "missing":
        ports.remove("HOLD")
    else:
        ports.append("VNW")
    with pytest.raises(netlist.NetlistError):
        drivers.joined(ports, sldrv.PORTS, "otp_sldrv")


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


@pytest.mark.parametrize("name", ["rowdrv", "sldrv"])
@pytest.mark.parametrize("case, reason", [
    ("no netlist", "SIGNOFF_NETLIST not set"),
    ("no header file", "does not exist"),
    ("no cell", "no .subckt otp_"),
    ("a port too many", "ports the bench does not drive"),
    ("no vddhv", "SIGNOFF_VDDHV is not a number"),
    ("garbled vddhv", "SIGNOFF_VDDHV is not a number"),
    ("vddhv below vdd", "0 < VDD < VDDHV"),
    ("missing models", "ngspice"),
])
def test_bench_fails(spiceinit, tmp_path, name, case, reason):
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic(name))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vddhv=3.3\n")
    run = tmp_path / "run"
    run.mkdir()
    settings = {"SIGNOFF_NETLIST": cells, "SIGNOFF_HEADER": header, "SIGNOFF_DIR": run, "SIGNOFF_VDD": "1.2",
                "SIGNOFF_VDDHV": "3.3"}
    if case == "no netlist":
        settings["SIGNOFF_NETLIST"] = None
    elif case == "no header file":
        settings["SIGNOFF_HEADER"] = tmp_path / "absent.spice"
    elif case == "no cell":
        cells.write_text(schematic("sldrv" if name == "rowdrv" else "rowdrv"))
    elif case == "a port too many":
        cells.write_text(re.sub(r"(\.subckt otp_\w+drv .*?)\n\n", r"\1 VNW\n\n", schematic(name), count=1, flags=re.S))
    elif case == "no vddhv":
        settings["SIGNOFF_VDDHV"] = None
    elif case == "garbled vddhv":
        settings["SIGNOFF_VDDHV"] = "3.3V"
    elif case == "vddhv below vdd":
        settings["SIGNOFF_VDDHV"] = "1.0"
    else:
        header.write_text(f"* tt\n.lib {tmp_path / 'no_models' / 'cornerMOSlv.lib'} mos_tt\n.param vdd=1.2\n"
                          ".param vddhv=3.3\n")

    result = bench(name, **settings)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert result.stderr.startswith(f"{name}.py: ")
    assert reason in result.stderr
