import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

import primitives  # noqa: E402
import vpgm_backfeed  # noqa: E402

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
