import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))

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
