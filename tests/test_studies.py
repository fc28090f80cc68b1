import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import primitives  # noqa: E402
import vpgm_backfeed  # noqa: E402
import spice  # noqa: E402

RESISTOR = """* 1 V across 2 kOhm
V1 a 0 1
R1 a 0 2k
.control
op
print {expression}
.endc
.end
"""


@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setattr(vpgm_backfeed, "WORK", tmp_path)
    (tmp_path / ".spiceinit").write_text("")
    return tmp_path


def test_reads_one_printed_value(work):
    # 1 V across 2 kOhm draws 0.5 mA out of the source's + terminal
    assert vpgm_backfeed.run("resistor", RESISTOR.format(expression="i(V1)")) == pytest.approx(-0.5e-3)


def test_two_printed_values_fail(work):
    with pytest.raises(SystemExit):
        vpgm_backfeed.run("two", RESISTOR.format(expression="i(V1) v(a)"))


def test_a_broken_deck_fails(work):
    with pytest.raises(SystemExit):
        vpgm_backfeed.run("broken", RESISTOR.format(expression="i(Vnone)").replace("R1 a 0 2k", "R1 a 0"))


def test_missing_model_library_fails(work):
    deck = "* no such library\n.lib nosuch.lib mos_tt\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SystemExit):
        vpgm_backfeed.run("nolib", deck)


# Mirror ratio and diff pair offset

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "primitives")


@pytest.fixture
def primitives_work(tmp_path, monkeypatch):
    monkeypatch.setattr(primitives, "WORK", tmp_path)
    return tmp_path


def test_mirror_ratio_of_a_one_to_two_stand_in(primitives_work):
    ratio, gm_over_i = primitives.mirror(0, os.path.join(CASES, "mirror_1_2.spice"))
    assert ratio == pytest.approx(2, abs=0.002)
    assert 1 < gm_over_i < 40


def test_offset_of_a_stand_in_with_5_mv_on_its_inp_gate(primitives_work):
    # INP must sit 5 mV below INN to balance the drain currents
    assert primitives.offset(0, os.path.join(CASES, "diffpair_5mv.spice")) == pytest.approx(-5e-3, abs=0.2e-3)


def test_offset_of_a_missing_netlist_fails(primitives_work):
    with pytest.raises(SystemExit):
        primitives.offset(0, os.path.join(CASES, "nosuch.spice"))


def test_summary_against_a_hand_calculation():
    mean, sigma, worst = primitives.summary([1e-3, 3e-3])
    assert mean == pytest.approx(2e-3)
    assert sigma == pytest.approx(2 ** 0.5 * 1e-3)
    assert worst == pytest.approx(3e-3)


@pytest.mark.parametrize("values", [[1e-3, -3e-3, 2e-3], [-3e-3, 1e-3, 2e-3], [2e-3, 1e-3, -3e-3]])
def test_summary_keeps_the_largest_magnitude_in_any_order(values):
    assert primitives.summary(values)[2] == pytest.approx(-3e-3)


@pytest.mark.parametrize("values", [[], [1e-3], [1e-3, float("nan")], [float("inf"), 1e-3]])
def test_summary_refuses_too_few_or_garbled_values(values):
    with pytest.raises(SystemExit):
        primitives.summary(values)


# Trip under mismatch at the extreme corners

import corner_mc  # noqa: E402

VERIFY = corner_mc.WINDOW["verify"]


def sharp(*values):
    return [(value, value) for value in values]


def test_corner_summary_against_a_hand_calculation():
    row = corner_mc.summary(sharp(30.0, 40.0, 50.0), VERIFY, count=3)
    assert (row["least"], row["greatest"], row["mean"]) == (30.0, 50.0, pytest.approx(40.0))
    assert row["sigma"] == pytest.approx(10.0)
    # 30 lies on the window's edge but 3 kOhm inside the margin's
    assert (row["outside_window"], row["outside_margin"]) == (0, 1)
    assert row["sigmas_low"] == pytest.approx(1.0)
    assert row["sigmas_high"] == pytest.approx(2.1)


def test_corner_summary_of_bands_against_a_hand_calculation():
    # middles 40 and 50, from 32 x 50 and 40 x 62.5
    row = corner_mc.summary([(32.0, 50.0), (40.0, 62.5)], VERIFY, count=2)
    assert (row["least"], row["greatest"]) == (32.0, 62.5)
    assert row["mean"] == pytest.approx(45.0)
    assert row["sigma"] == pytest.approx(50 ** 0.5)
    # 32 is under the margin's low end and 62.5 over the window's high end
    assert (row["outside_window"], row["outside_margin"]) == (1, 2)


@pytest.mark.parametrize("bands", [[(41.0, 41.5), (36.0, 37.0), (51.0, 52.0)],
                                   [(51.0, 52.0), (41.0, 41.5), (36.0, 37.0)],
                                   [(36.0, 37.0), (51.0, 52.0), (41.0, 41.5)]])
def test_corner_summary_least_and_greatest_in_any_order(bands):
    row = corner_mc.summary(bands, VERIFY, count=3)
    assert (row["least"], row["greatest"]) == (36.0, 52.0)


@pytest.mark.parametrize("band, outside", [
    ((33.0, 33.0), 0), ((32.99, 33.0), 1), ((32.99, 40.0), 1), ((33.0, 54.9), 0),
    ((54.9, 54.9), 0), ((54.9, 54.91), 1), ((40.0, 54.91), 1), ((29.99, 40.0), 1), ((40.0, 61.01), 1),
    ((29.99, 61.01), 1),
])
def test_corner_summary_margin_edges(band, outside):
    row = corner_mc.summary([band, (43.0, 43.0)], VERIFY, count=2)
    assert row["outside_margin"] == outside
    assert row["outside_window"] == int(band[0] < 30.0 or band[1] > 61.0)


@pytest.mark.parametrize("band, low_end, high_end", [
    ((0.999, 5.0), True, False), ((5.0, 30.001), False, True), ((1.0, 30.0), False, False),
    ((0.999, 30.001), True, True),
])
def test_corner_summary_window_ends_bind_on_their_own_edge(band, low_end, high_end):
    row = corner_mc.summary([band, (10.0, 10.0)], corner_mc.WINDOW["normal"], count=2)
    assert row["outside_window"] == int(low_end or high_end)


@pytest.mark.parametrize("low, high, held", [(3.0, 4.0, True), (2.99, 4.0, False), (4.0, 2.99, False)])
def test_corner_holds_at_three_sigma(low, high, held):
    row = {"outside_margin": 0, "sigmas_low": low, "sigmas_high": high}
    assert corner_mc.holds(row) is held


def test_corner_holds_fails_on_one_sample_past_the_margin():
    assert not corner_mc.holds({"outside_margin": 1, "sigmas_low": 9.0, "sigmas_high": 9.0})


@pytest.mark.parametrize("bands, count", [
    (sharp(40.0, 41.0), 3), (sharp(40.0), 1), ([], 0), ([(40.0, 40.0), (float("nan"), 41.0)], 2),
    ([(40.0, 40.0), (41.0, float("inf"))], 2), ([(40.0, 40.0), (float("inf"), float("inf"))], 2),
    ([(40.0, 40.0), (42.0, 41.0)], 2), ([(40.0, 40.0), (0.0, 41.0)], 2), ([40.0, 41.0], 2),
    ([(40.0, 40.0), (40.0, 41.0, 42.0)], 2),
])
def test_corner_summary_refuses_too_few_or_garbled_values(bands, count):
    with pytest.raises(SystemExit):
        corner_mc.summary(bands, VERIFY, count=count)


FIGURES = ("trip: verify read at 61 kOhm gave 0, expected 0\nnormal_kohm = 6.7\nnormal_kohm = 6.71\n"
           "verify_kohm = 43.1\nverify_kohm = 43.1\nread_errors = 0\n")


def sample_logs(folder, texts):
    for seed, text in enumerate(texts, 1):
        run = folder / f"ss_cold_sample_{seed}"
        run.mkdir()
        if text is not None:
            (run / "command.log").write_text(text)


def test_corner_samples_reads_each_log(tmp_path):
    sample_logs(tmp_path, [FIGURES, FIGURES.replace("verify_kohm = 43.1\nverify_kohm = 43.1",
                                                    "verify_kohm = 44.5\nverify_kohm = 44.6")])
    runs = corner_mc.samples(tmp_path, "ss_cold", count=2)
    assert [found["verify_kohm"] for found in runs] == [(43.1, 43.1), (44.5, 44.6)]
    assert [found["normal_kohm"] for found in runs] == [(6.7, 6.71), (6.7, 6.71)]
    assert [found["read_errors"] for found in runs] == [0.0, 0.0]


def test_corner_samples_take_an_open_link_trip_as_inf(tmp_path):
    sample_logs(tmp_path, [FIGURES, FIGURES.replace("verify_kohm = 43.1\nverify_kohm = 43.1",
                                                    "verify_kohm = 43.1\nverify_kohm = inf")])
    assert corner_mc.samples(tmp_path, "ss_cold", count=2)[1]["verify_kohm"] == (43.1, float("inf"))


@pytest.mark.parametrize("second", [
    None,
    "trip.py: verify read at 43016 Ohm left Q at 0.471 V when sense ended, neither 0 nor 1\n",
    FIGURES.replace("verify_kohm = 43.1\nverify_kohm", "verify_kohm = 43.1.2\nverify_kohm"),
    FIGURES.replace("normal_kohm = 6.71", "normal_kohm = 6.7x"),
    FIGURES.replace("normal_kohm = 6.71", "normal_kohm = nan"),
    FIGURES.replace("normal_kohm = 6.7\n", "normal_kohm = -inf\n"),
    FIGURES.replace("read_errors = 0", "read_errors = inf"),
    FIGURES + "verify_kohm = 44.0\n",
    FIGURES.replace("normal_kohm = 6.71\n", ""),
    FIGURES.replace("normal_kohm = 6.7\nnormal_kohm = 6.71", "normal_kohm = 6.71\nnormal_kohm = 6.7"),
    FIGURES.replace("verify_kohm = 43.1\nverify_kohm = 43.1", "verify_kohm = inf\nverify_kohm = 43.1"),
    FIGURES + "read_errors = 0\n",
    FIGURES.replace("read_errors = 0\n", ""),
])
def test_corner_samples_fail_on_a_run_with_no_value_or_a_garbled_log(tmp_path, second):
    sample_logs(tmp_path, [FIGURES, second])
    with pytest.raises(SystemExit):
        corner_mc.samples(tmp_path, "ss_cold", count=2)


def test_corner_table_names_the_edges_and_the_middles():
    row = corner_mc.summary([(32.0, 50.0), (40.0, 62.5)], VERIFY, count=2)
    text = corner_mc.table({("ss_cold", "verify"): (row, 0)})
    assert "geometric middle" in text
    assert "     - 32.00\n     - 62.50\n     - 45.00\n" in text


def test_corner_samples_fail_on_a_missing_sample(tmp_path):
    sample_logs(tmp_path, [FIGURES])
    with pytest.raises(SystemExit):
        corner_mc.samples(tmp_path, "ss_cold", count=2)


# Mismatch by device group

import mismatch_groups  # noqa: E402

GROUPED = """* two cells
.subckt cell A B VSS
XRL A S VSS rsil w=0.5u l=1.5u
XMP B G S B sg13_hv_pmos w=4u l=0.5u ng=2
.ends cell
.subckt top A B VSS
X0 A B VSS cell
XMPD B VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMRPD0 B VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1 mm_ok=1
.ends top
"""


def test_kept_turns_mismatch_off_outside_the_group():
    text, matched = mismatch_groups.kept(GROUPED, r"^top/XMR?PD\d?$")
    lines = text.splitlines()
    assert matched == 2
    assert "XRL A S VSS rsil w=0.5u l=1.5u mm_ok=0" in lines
    assert "XMP B G S B sg13_hv_pmos w=4u l=0.5u ng=2 mm_ok=0" in lines
    assert "XMPD B VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1" in lines
    # our own subcircuit takes no parameter
    assert "X0 A B VSS cell" in lines


def test_kept_names_a_device_by_its_own_subcircuit():
    text, matched = mismatch_groups.kept(GROUPED, r"^cell/XMP$")
    assert matched == 1
    assert "XMP B G S B sg13_hv_pmos w=4u l=0.5u ng=2" in text.splitlines()
    assert "XMPD B VPD VSS VSS sg13_lv_nmos w=2u l=4u ng=1 mm_ok=0" in text.splitlines()


def test_kept_matches_nothing_for_an_unknown_group():
    assert mismatch_groups.kept(GROUPED, r"^top/XNONE$")[1] == 0


def test_kept_refuses_a_continuation_line():
    with pytest.raises(SystemExit):
        mismatch_groups.kept(GROUPED.replace("ng=2\n", "\n+ ng=2\n"), r"^cell/XMP$")


def kit_devices(text):
    """{instance: line} of the kit devices in text."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.startswith(mismatch_groups.KIT_DEVICES):
                found.setdefault(words[0], []).append(line)
    return found


def column_netlists():
    return "".join((mismatch_groups.spice.ROOT / name).read_text() for name in mismatch_groups.NETLISTS)


@pytest.mark.parametrize("group, names", [
    ("pull-downs", {"XMPD", "XMRPD0", "XMRPD1", "XMRPD2", "XMRPD3"}),
    ("resistors", {*(f"XRR{unit}" for unit in range(8)), "XRSH", *(f"XRB{unit}" for unit in range(5)), "XMSW",
                   "XRL"}),
])
def test_groups_on_the_column(group, names):
    text, matched = mismatch_groups.kept(column_netlists(), mismatch_groups.GROUPS[group])
    unchanged = {name for name, lines in kit_devices(text).items() if not any("mm_ok" in line for line in lines)}
    assert unchanged == names


def test_groups_share_no_device_and_leave_none_out():
    column = column_netlists()
    total = sum(mismatch_groups.kept(column, group)[1] for group in mismatch_groups.GROUPS.values())
    assert total == sum(len(lines) for lines in kit_devices(column).values())


# The sense stage stepped through the trip

import sense_step  # noqa: E402


@pytest.mark.parametrize("offset, q, wrong", [
    (-0.0015, 1.08 * 0.91, False), (-0.0015, 1.08 * 0.89, True),
    (0.0015, 1.08 * 0.09, False), (0.0015, 1.08 * 0.11, True),
    (-0.0015, 0.0, True), (0.0015, 1.08, True),
    # at 0.1 % and closer the read may go either way
    (0.001, 0.54, False), (-0.0005, 0.0, False),
])
def test_undecided_edges(offset, q, wrong):
    assert sense_step.undecided([(offset, q)], 1.08) == ([(offset, q)] if wrong else [])


def test_undecided_keeps_every_bad_step_in_order():
    steps = [(-0.002, 0.5), (-0.0015, 1.08), (0.002, 0.7), (0.0025, 0.0)]
    assert sense_step.undecided(steps, 1.08) == [(-0.002, 0.5), (0.002, 0.7)]


@pytest.mark.parametrize("header, vdd", [
    ("* ss_cold\n.temp -40\n.param vdd=1.08\n.param vddhv=2.97\n", 1.08),
    ("* ff_cold\n.PARAM VDD = 1.32\n", 1.32),
])
def test_supply_from_the_header(header, vdd):
    assert sense_step.supply(header) == pytest.approx(vdd)


@pytest.mark.parametrize("header", [
    "* no supply\n.param vddhv=2.97\n",
    ".param vdd=1.08\n.param vdd=1.2\n",
    ".param vdd=1.08V\n",
    ".param vdd={x}\n",
])
def test_supply_fails_on_a_missing_doubled_or_garbled_vdd(header):
    with pytest.raises(SystemExit):
        sense_step.supply(header)


def stand_in_signoff(tmp_path, monkeypatch, printed):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{printed}\nEND\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")


def test_corner_run_reads_the_samples_of_its_project(tmp_path, monkeypatch):
    stand_in_signoff(tmp_path, monkeypatch, "trip ss_cold mismatch: normal_kohm=6..7")
    folder = tmp_path / "project" / corner_mc.RUNS.relative_to(corner_mc.spice.ROOT)
    folder.mkdir(parents=True)
    sample_logs(folder, [FIGURES, FIGURES])
    runs = corner_mc.run("ss_cold", count=2, root=tmp_path / "project")
    assert [found["verify_kohm"] for found in runs] == [(43.1, 43.1), (43.1, 43.1)]


@pytest.mark.parametrize("printed", ["trip ss_cold mismatch: 1 of 2 runs failed: the command exited with 1",
                                     "row verify_read_blown_mc, not measured: 1 of 2 runs gave no value"])
def test_corner_run_fails_when_signoff_reports_failed_runs(tmp_path, monkeypatch, printed):
    stand_in_signoff(tmp_path, monkeypatch, printed)
    folder = tmp_path / "project" / corner_mc.RUNS.relative_to(corner_mc.spice.ROOT)
    folder.mkdir(parents=True)
    sample_logs(folder, [FIGURES, FIGURES])
    with pytest.raises(SystemExit):
        corner_mc.run("ss_cold", count=2, root=tmp_path / "project")


# Trip at the crossings of the resistor and transistor corners

import math  # noqa: E402
import subprocess  # noqa: E402

import crossings  # noqa: E402

TYPICAL_FIGURES = {"normal_kohm": (6.4, 6.41), "verify_kohm": (38.0, 38.0), "peak_link_current_ua": (49.1, 49.1),
                   "read_errors": (0.0, 0.0)}

TRIP_LOG = """trip: normal read trips between 6.4026 and 6.4101 kOhm
map_error_pct = 0.0000
normal_kohm = 6.4026
normal_kohm = 6.4101
verify_kohm = 37.9714
verify_kohm = 37.9714
read_errors = 0
peak_link_current_ua = 49.143
"""


def locked_rows():
    return crossings.scratch()["spec"]


def failure_code(call, *args):
    with pytest.raises(SystemExit) as raised:
        call(*args)
    return raised.value.code


def test_crossing_rows_carry_the_locked_limits():
    limits = {(row["figure"], row.get("min"), row.get("max")) for row in locked_rows()}
    assert limits == {("trip.normal_kohm", 1, None), ("trip.normal_kohm", None, 30),
                      ("trip.verify_kohm", 30, None), ("trip.verify_kohm", None, 61),
                      ("trip.peak_link_current_ua", None, 100), ("trip.read_errors", None, 0)}


@pytest.mark.parametrize("figure, band, missed", [
    ("normal_kohm", (29.99, 29.99), []), ("normal_kohm", (30.01, 30.01), ["normal_read_blown"]),
    ("normal_kohm", (1.0, 1.0), []), ("normal_kohm", (0.99, 0.99), ["normal_read_intact"]),
    ("normal_kohm", (math.inf, math.inf), ["normal_read_blown"]),
    ("normal_kohm", (1.0, 30.0), []),
    # one edge just past its end of the window, the other inside
    ("normal_kohm", (0.999, 5.0), ["normal_read_intact"]), ("normal_kohm", (5.0, 30.001), ["normal_read_blown"]),
    ("normal_kohm", (0.999, 1.0), ["normal_read_intact"]), ("normal_kohm", (30.0, 30.001), ["normal_read_blown"]),
    ("normal_kohm", (0.999, 30.001), ["normal_read_blown", "normal_read_intact"]),
    ("normal_kohm", (5.0, math.inf), ["normal_read_blown"]),
    ("verify_kohm", (60.99, 60.99), []), ("verify_kohm", (61.01, 61.01), ["verify_read_blown"]),
    ("verify_kohm", (30.01, 30.01), []), ("verify_kohm", (29.99, 29.99), ["verify_read_intact"]),
    ("verify_kohm", (math.inf, math.inf), ["verify_read_blown"]),
    ("verify_kohm", (30.0, 61.0), []),
    ("verify_kohm", (29.999, 40.0), ["verify_read_intact"]), ("verify_kohm", (40.0, 61.001), ["verify_read_blown"]),
    ("verify_kohm", (29.999, 30.0), ["verify_read_intact"]), ("verify_kohm", (61.0, 61.001), ["verify_read_blown"]),
    ("verify_kohm", (40.0, math.inf), ["verify_read_blown"]),
    ("peak_link_current_ua", (100.0, 100.0), []), ("peak_link_current_ua", (100.01, 100.01), ["read_current"]),
    ("read_errors", (1.0, 1.0), ["read_errors"]),
])
def test_crossing_limit_edges(figure, band, missed):
    found = crossings.misses(TYPICAL_FIGURES | {figure: band}, locked_rows())
    assert sorted(row["name"] for row in found) == missed


@pytest.mark.parametrize("band, text", [
    ((0.999, 5.0), "normal_read_intact 0.999 kOhm, at least 1"),
    ((5.0, 30.001), "normal_read_blown 30.001 kOhm, at most 30"),
])
def test_crossing_miss_names_the_edge_that_missed(band, text):
    found = TYPICAL_FIGURES | {"normal_kohm": band}
    assert [crossings.miss_text(found, row) for row in crossings.misses(found, locked_rows())] == [text]


def test_crossing_figures_read_from_a_log():
    assert crossings.figures(TRIP_LOG, "tt_bcs") == {"normal_kohm": (6.4026, 6.4101), "verify_kohm": (37.9714, 37.9714),
                                                     "peak_link_current_ua": (49.143, 49.143),
                                                     "read_errors": (0.0, 0.0)}


@pytest.mark.parametrize("edges, missed", [("inf\nverify_kohm = inf", (math.inf, math.inf)),
                                           ("37.9714\nverify_kohm = inf", (37.9714, math.inf))])
def test_crossing_figures_take_an_open_link_trip_as_inf(edges, missed):
    found = crossings.figures(TRIP_LOG.replace("37.9714\nverify_kohm = 37.9714", edges), "ss_hot_bcs")
    assert found["verify_kohm"] == missed
    assert [row["name"] for row in crossings.misses(found, locked_rows())] == ["verify_read_blown"]


@pytest.mark.parametrize("text", [
    TRIP_LOG.replace("read_errors = 0\n", ""),
    TRIP_LOG.replace("normal_kohm = 6.4026", "normal_kohm = 6.40.26"),
    TRIP_LOG.replace("normal_kohm = 6.4101", "normal_kohm = 6.41O1"),
    TRIP_LOG.replace("normal_kohm = 6.4026", "normal_kohm = nan"),
    TRIP_LOG.replace("normal_kohm = 6.4026", "normal_kohm = -inf"),
    TRIP_LOG.replace("peak_link_current_ua = 49.143", "peak_link_current_ua = inf"),
    TRIP_LOG.replace("verify_kohm = 37.9714\n", "verify_kohm = 1e999\n", 1),
    # a trip printed once or three times
    TRIP_LOG.replace("normal_kohm = 6.4101\n", ""),
    TRIP_LOG.replace("verify_kohm = 37.9714\nverify_kohm = 37.9714\n", "verify_kohm = 37.9714\n"),
    TRIP_LOG + "verify_kohm = 38.0\n",
    TRIP_LOG + "read_errors = 0\n",
    # lower edge above the upper
    TRIP_LOG.replace("normal_kohm = 6.4026\nnormal_kohm = 6.4101", "normal_kohm = 6.4101\nnormal_kohm = 6.4026"),
    TRIP_LOG.replace("verify_kohm = 37.9714\nverify_kohm = 37.9714", "verify_kohm = inf\nverify_kohm = 37.9714"),
    "trip.py: verify read at 43016 Ohm left Q at 0.471 V when sense ended, neither 0 nor 1\n",
])
def test_crossing_figures_fail_on_a_missing_garbled_or_doubled_figure(text):
    assert failure_code(crossings.figures, text, "tt_bcs") == 2


@pytest.mark.parametrize("name, band, missed, text", [
    ("normal_kohm", (6.4026, 6.4101), set(), "6.403 to 6.410 (holds)"),
    ("verify_kohm", (37.9714, 37.9714), set(), "37.971 (holds)"),
    ("verify_kohm", (37.9714, math.inf), {"verify_kohm"}, "37.971 to inf (misses)"),
    ("read_errors", (0.0, 0.0), set(), "0 (holds)"),
])
def test_crossing_cell_shows_a_band_where_the_edges_differ(name, band, missed, text):
    assert crossings.cell_text(name, band, missed) == text


OTP64 = """include = "signoff/small.limits.toml"

[library]
cells = ["otp_bitcell", "otp_column"]
layout = "build/gds/{{cell}}.gds"
schematic = "netlists/{{cell}}.spice"

[[cell]]
name = "otp_column"
layout = "{layout}"
schematic = ["netlists/otp_column.spice", "netlists/otp_replica.spice"]

[[bench]]
name = "trip"
command = "build/venv/bin/python benches/trip.py"
cell = "otp_column"

[[bench]]
name = "loop"
command = "build/venv/bin/python benches/loop.py"
cell = "otp_column"

[[spec]]
name = "read_errors"
figure = "trip.read_errors"
max = 0
"""

SMALL_LIMITS = """kind = "analog"

[[spec]]
name = "normal_read_blown"
figure = "trip.normal_kohm"
max = 30

[[spec]]
name = "normal_read_intact"
figure = "trip.normal_kohm"
min = 1

[[spec]]
name = "verify_read_blown"
figure = "trip.verify_kohm"
max = 61

[[spec]]
name = "verify_read_blown_mc"
figure = "trip.verify_kohm"
max = 61
samples = 40

[[spec]]
name = "read_current"
figure = "trip.peak_link_current_ua"
max = 100

[[spec]]
name = "loop_settle"
figure = "loop.settle_ns"
max = 100
"""


def small_project(tmp_path, layout, limits=SMALL_LIMITS):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "otp64.toml").write_text(OTP64.format(layout=layout))
    (tmp_path / "signoff" / "small.limits.toml").write_text(limits)
    return crossings.scratch(crossings.CONFIG, tmp_path)


@pytest.mark.parametrize("layout", ["", "build/gds/otp_column.gds"])
def test_crossing_configuration_follows_the_column_views(tmp_path, layout):
    settings = small_project(tmp_path, layout)
    column = [cell for cell in settings["cell"] if cell["name"] == "otp_column"]
    assert column == [{"name": "otp_column", "layout": layout,
                       "schematic": ["netlists/otp_column.spice", "netlists/otp_replica.spice"]}]
    assert settings["library"]["layout"] == "build/gds/{cell}.gds"
    assert [bench["name"] for bench in settings["bench"]] == ["trip"]
    assert [row["name"] for row in settings["spec"]] == ["read_errors", "normal_read_blown", "normal_read_intact",
                                                         "verify_read_blown", "read_current"]
    assert [corner["name"] for corner in settings["corner"]] == ["tt", "ss_hot_bcs", "ff_cold_wcs", "tt_wcs", "tt_bcs"]
    assert f'layout = "{layout}"' in crossings.toml_text(settings)


def test_crossing_configuration_needs_a_limit_on_each_figure(tmp_path):
    limits = SMALL_LIMITS.replace('figure = "trip.peak_link_current_ua"', 'figure = "loop.peak_ua"')
    assert failure_code(small_project, tmp_path, "", limits) == 2


def test_crossing_configuration_of_the_project_passes_signoff_validate(tmp_path):
    scratch = tmp_path / "crossings.toml"
    scratch.write_text(crossings.toml_text(crossings.scratch()))
    result = subprocess.run(["signoff", "validate", str(scratch)], cwd=crossings.spice.ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr


HEADER = """* tt_bcs
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_bcs
.lib /pdk/models/cornerCAP.lib cap_bcs
.option seed=1
.temp 27
.param vdd=1.2
.param vddhv=3.3
"""

# signoff writes a line for each different value that a run printed under the row's figure
VALUES = """row,where,value,unit,netlist
read_errors,tt_bcs,0.0,reads,schematic
normal_read_blown,tt_bcs,6.4026,kOhm,schematic
normal_read_blown,tt_bcs,6.4101,kOhm,schematic
normal_read_intact,tt_bcs,6.4026,kOhm,schematic
normal_read_intact,tt_bcs,6.4101,kOhm,schematic
verify_read_blown,tt_bcs,37.9714,kOhm,schematic
read_current,tt_bcs,49.143,uA,schematic
"""

TT_BCS = crossings.CROSSINGS[3]


def crossing_run(tmp_path, monkeypatch, printed, header=HEADER, values=VALUES, log=TRIP_LOG):
    stand_in_signoff(tmp_path, monkeypatch, printed)
    root = tmp_path / "project"
    folder = root / crossings.RUNS / "trip" / "tt_bcs"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (folder / "header.spice").write_text(header)
    (root / crossings.RUNS / "values.csv").write_text(values)
    rows = small_project(tmp_path / "project", "")["spec"]
    return crossings.run(TT_BCS, rows, root=root)


SUMMARY = ("trip tt_bcs: map_error_pct=0, normal_kohm=6.4026..6.4101, verify_kohm=37.971, read_errors=0, "
           "peak_link_current_ua=49.143")


@pytest.mark.parametrize("values", [
    VALUES,
    # only the edge that each row binds on
    VALUES.replace("normal_read_blown,tt_bcs,6.4026,kOhm,schematic\n", "")
          .replace("normal_read_intact,tt_bcs,6.4101,kOhm,schematic\n", ""),
])
def test_crossing_run_reads_its_figures(tmp_path, monkeypatch, values):
    found, netlists = crossing_run(tmp_path, monkeypatch, SUMMARY, values=values)
    assert found["verify_kohm"] == (37.9714, 37.9714)
    assert found["normal_kohm"] == (6.4026, 6.4101)
    assert netlists == {"schematic"}


def test_crossing_run_needs_no_value_for_an_open_link_trip(tmp_path, monkeypatch):
    log = TRIP_LOG.replace("verify_kohm = 37.9714\nverify_kohm = 37.9714", "verify_kohm = 37.9714\nverify_kohm = inf")
    values = VALUES.replace("verify_read_blown,tt_bcs,37.9714,kOhm,schematic\n", "")
    found, _ = crossing_run(tmp_path, monkeypatch, SUMMARY, values=values, log=log)
    assert found["verify_kohm"] == (37.9714, math.inf)


@pytest.mark.parametrize("printed, header, values", [
    ("trip tt_bcs: the command of bench trip exited with 1; see build/signoff/crossings.sim.trip/spec/trip/tt_bcs",
     HEADER, VALUES),
    ("SIGNOFF ERROR: there is no corner tt_bcs", HEADER, VALUES),
    (SUMMARY, HEADER.replace("res_bcs", "res_wcs"), VALUES),
    (SUMMARY, HEADER.replace(".temp 27", ".temp 125"), VALUES),
    (SUMMARY, HEADER.replace(".param vddhv=3.3\n", ""), VALUES),
    (SUMMARY, HEADER, VALUES.replace("37.9714", "39.0")),
    (SUMMARY, HEADER, VALUES.replace("read_current,tt_bcs,49.143,uA,schematic\n", "")),
    # a row without the edge it binds on, or with a value that is neither edge
    (SUMMARY, HEADER, VALUES.replace("normal_read_blown,tt_bcs,6.4101,kOhm,schematic\n", "")),
    (SUMMARY, HEADER, VALUES.replace("normal_read_intact,tt_bcs,6.4026,kOhm,schematic\n", "")),
    (SUMMARY, HEADER, VALUES.replace("normal_read_intact,tt_bcs,6.4101", "normal_read_intact,tt_bcs,6.4064")),
    (SUMMARY, HEADER, VALUES.replace("normal_read_blown,tt_bcs,6.4101", "normal_read_blown,tt_bcs,nan")),
    (SUMMARY, HEADER, VALUES.replace("normal_read_blown,tt_bcs,6.4101", "normal_read_blown,tt_bcs,6.41x")),
])
def test_crossing_run_fails_on_a_failed_run_or_a_wrong_corner(tmp_path, monkeypatch, printed, header, values):
    assert failure_code(crossing_run, tmp_path, monkeypatch, printed, header, values) == 2


@pytest.mark.parametrize("log", [
    TRIP_LOG.replace("normal_kohm = 6.4101\n", ""),
    TRIP_LOG.replace("normal_kohm = 6.4026\nnormal_kohm = 6.4101", "normal_kohm = 6.4101\nnormal_kohm = 6.4026"),
])
def test_crossing_run_fails_on_a_trip_printed_once_or_reversed(tmp_path, monkeypatch, log):
    assert failure_code(crossing_run, tmp_path, monkeypatch, SUMMARY, HEADER, VALUES, log) == 2


@pytest.mark.parametrize("verify, status", [((60.99, 60.99), 0), ((60.9, 61.01), 1), ((40.0, math.inf), 1),
                                            ((29.99, 40.0), 1)])
def test_crossing_study_exit_status(tmp_path, monkeypatch, capsys, verify, status):
    monkeypatch.setattr(crossings.spice, "ROOT", tmp_path)

    def run(crossing, rows):
        found = TYPICAL_FIGURES | ({"verify_kohm": verify} if crossing["name"] == "tt_wcs" else {})
        return found, {"schematic"}

    monkeypatch.setattr(crossings, "run", run)
    assert crossings.main([]) == status
    printed = capsys.readouterr().out
    row = "verify_read_intact" if verify[0] < 30 else "verify_read_blown"
    assert (f"Misses at tt_wcs: {row}" in printed) == bool(status)
    document = (tmp_path / crossings.TABLE).read_text()
    assert "schematic of otp_column" in document
    assert "6.400 to 6.410 (holds)" in document


# Bit line capacitance

import bitline  # noqa: E402

FLAT = """* otp_column, extracted
.subckt otp_column SL BL_PORT VSS
X1 bl RWLB x1_s WWLB sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u
X2 bl PASS bli VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.6u
X3 bl bl bl VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.6u
Cw0 bl VSS 2f
Cw1 SL BL 3f
Cw2 SL VSS 5f
.ends otp_column
"""


def hand(kind, part, reverse):
    zero, built_in, grading = bitline.JUNCTIONS[kind][part]
    return zero * (1 + reverse / built_in) ** -grading


def test_wire_sums_the_capacitors_on_the_bit_line_in_any_case():
    assert bitline.wire(FLAT) == pytest.approx(5e-15)


@pytest.mark.parametrize("text", [FLAT.replace("Cw0 bl VSS 2f\nCw1 SL BL 3f\n", ""),
                                  FLAT.replace("Cw0 bl VSS 2f", "Cw0 bl VSS 2x")])
def test_wire_fails_without_a_readable_capacitor(text):
    with pytest.raises((SystemExit, bitline.netlist.NetlistError)):
        bitline.wire(text)


def test_junction_at_the_built_in_potential():
    zero, built_in, grading = bitline.JUNCTIONS["sg13_hv_pmos"]["bottom"]
    assert bitline.junction((zero, built_in, grading), 0) == zero
    assert bitline.junction((zero, built_in, grading), built_in) == pytest.approx(zero * 2 ** -grading)


def test_by_hand_counts_each_terminal_on_the_bit_line():
    _, devices = bitline.netlist.flatten(FLAT, "otp_column")
    pmos = 0.38e-12 * hand("sg13_hv_pmos", "bottom", 0.6) + 2.38e-6 * hand("sg13_hv_pmos", "sti", 0.6) \
        + 2e-6 * hand("sg13_hv_pmos", "gate", 0.6)
    nmos = 0.5e-12 * hand("sg13_hv_nmos", "bottom", 0.6) + 3e-6 * hand("sg13_hv_nmos", "sti", 0.6) \
        + 2e-6 * hand("sg13_hv_nmos", "gate", 0.6)
    # the pass device has its drain on BL, and the dummy both ends
    assert bitline.by_hand(devices) == pytest.approx(pmos + 3 * nmos)


@pytest.mark.parametrize("old, new", [(" ad=0.38p", ""), ("X1 bl", "X1 bx"), ("sg13_hv_pmos", "sg13_lv_pmos")])
def test_by_hand_fails_on_a_missing_size_or_no_junction(old, new):
    text = FLAT.replace(old, new)
    text = text.replace("X2 bl", "X2 bx").replace("X3 bl bl bl", "X3 bx bx bx") if old != " ad=0.38p" else text
    _, devices = bitline.netlist.flatten(text, "otp_column")
    with pytest.raises(SystemExit):
        bitline.by_hand(devices)


def test_probe_holds_the_bit_line_inside_the_cell():
    deck = bitline.probe(FLAT.replace("BL_PORT", "PASS"))
    cell = deck[deck.index(".subckt otp_column"):deck.index(".ends otp_column")]
    assert f"VPROBE bl 0 DC {bitline.BIAS} AC 1" in cell
    assert "xdut SL PASS VSS otp_column" in deck
    assert "V_PASS PASS 0 0.0" in deck


def test_probe_fails_on_a_port_it_has_no_level_for():
    with pytest.raises(SystemExit, match="BL_PORT"):
        bitline.probe(FLAT)


# Shared reader of the bench's figures

@pytest.mark.parametrize("text, found", [
    ("normal_kohm = 4.037\nnormal_kohm = 4.0395\nread_errors = 0\n", {"normal_kohm": (4.037, 4.0395), "read_errors": (0.0, 0.0)}),
    ("normal_kohm = 4.0\nnormal_kohm = inf\nread_errors = 2\n", {"normal_kohm": (4.0, math.inf), "read_errors": (2.0, 2.0)}),
])
def test_bench_figures_reads_bands(text, found):
    assert spice.bench_figures(text, ("normal_kohm", "read_errors"), ("normal_kohm",)) == found


@pytest.mark.parametrize("text", [
    "normal_kohm = 4.0\nread_errors = 0\n",
    "normal_kohm = 4.1\nnormal_kohm = 4.0\nread_errors = 0\n",
    "normal_kohm = 4.0\nnormal_kohm = 4.1\nread_errors = inf\n",
    "normal_kohm = 4.0\nnormal_kohm = 4.x\nread_errors = 0\n",
    "normal_kohm = 4.0\nnormal_kohm = 4.1\n",
], ids=["once", "edges swapped", "inf single", "garbled", "missing"])
def test_bench_figures_fails(text):
    with pytest.raises(spice.FigureError):
        spice.bench_figures(text, ("normal_kohm", "read_errors"), ("normal_kohm",))
