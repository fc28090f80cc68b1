import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from opafusekit.primitives import array, diffpair, mirror  # noqa: E402
from test_layout import run_probe  # noqa: E402

TAIL = {"w": 2.0, "l": 1.0, "ng": 2, "units": 4}


def label_centroids(order):
    return {label: array.centroid([i for i, name in enumerate(order) if name == label]) for label in set(order)}


# Common-centroid order

@pytest.mark.parametrize("counts", [{"IN": 1, "OUT": 4}, {"IN": 4, "OUT": 1}, {"IN": 2, "OUT": 3},
                                    {"IN": 3, "OUT": 2}, {"A": 2, "B": 2}, {"A": 4, "B": 4}, {"A": 6, "B": 2}])
def test_order_is_common_centroid(counts):
    order = array.common_centroid(counts)
    assert {label: order.count(label) for label in counts} == counts
    centres = label_centroids(order)
    assert len(set(centres.values())) == 1, order


def test_order_spreads_the_minority():
    assert array.common_centroid({"A": 2, "B": 2}) == ["A", "B", "B", "A"]
    assert array.common_centroid({"IN": 1, "OUT": 4}) == ["OUT", "OUT", "IN", "OUT", "OUT"]


def test_two_odd_counts_fail():
    with pytest.raises(ValueError, match="1 IN and 3 OUT units have no common-centroid order"):
        array.common_centroid({"IN": 1, "OUT": 3})


# Generator parameters

@pytest.mark.parametrize("ratio", [(0, 4), (4, 0), (1,), (1.0, 4)])
def test_mirror_bad_ratio(ratio):
    with pytest.raises(ValueError, match="ratio"):
        mirror.check(ratio)


def test_mirror_width_below_kit_minimum():
    with pytest.raises(ValueError, match="below the kit minimum of 0.15 um"):
        mirror.generate(w=0.14, ng=1)


def test_pair_width_below_kit_minimum():
    with pytest.raises(ValueError, match="below the kit minimum of 0.15 um"):
        diffpair.generate(w=0.14, ng=1)


@pytest.mark.parametrize("units", [0, -2])
def test_pair_without_units(units):
    with pytest.raises(ValueError, match="at least 1 unit per side"):
        diffpair.check("sg13_lv_nmos", units, None)


def test_pair_of_odd_units():
    with pytest.raises(ValueError, match="no common-centroid order"):
        diffpair.check("sg13_lv_nmos", 3, None)


def test_pair_bad_tail():
    with pytest.raises(ValueError, match="tail needs ng, units"):
        diffpair.check("sg13_lv_nmos", 2, {"w": 2.0, "l": 1.0})
    with pytest.raises(ValueError, match="tail units = 0"):
        diffpair.check("sg13_lv_nmos", 2, dict(TAIL, units=0))
    with pytest.raises(ValueError, match="below the kit minimum"):
        diffpair.check("sg13_lv_nmos", 2, dict(TAIL, w=0.1, ng=1))


def test_two_drain_tracks_need_a_wide_finger():
    # 500 nm between the tracks plus a 290 nm via pad
    assert array.drain_rows(790, ["OUT", "IN"]) == {"OUT": 145, "IN": 645}
    with pytest.raises(ValueError, match="at least 0.79 um; these are 0.78 um"):
        array.drain_rows(780, ["OUT", "IN"])


def test_drain_order_must_name_the_nets():
    with pytest.raises(ValueError, match="does not name the drain nets"):
        array.row(None, "sg13_lv_nmos", 2.0, 1.0, 2, ["G"] * 2, ["A", "B"], 1, drain_order=["A"])


# Centroids of the drawn layouts

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return run_probe("centroids", tmp_path_factory.mktemp("centroids"))


@pytest.mark.parametrize("case, nets, counts", [
    ("mirror_1_4", ("IN", "OUT"), (1, 4)),
    ("mirror_4_1", ("IN", "OUT"), (4, 1)),
    ("mirror_2_3", ("IN", "OUT"), (2, 3)),
    ("pair_2_tail_4", ("DP", "DN"), (2, 2)),
    ("pair_4_tail_2", ("DP", "DN"), (4, 4)),
    ("pair_2_no_tail", ("DP", "DN"), (2, 2)),
])
def test_drawn_sides_share_a_centroid(drawn, case, nets, counts):
    found = drawn[case]
    assert sorted(found) == sorted(nets)
    first, second = (found[net] for net in nets)
    assert (first[2], second[2]) == counts
    assert first[0] == pytest.approx(second[0], abs=1)
    assert first[1] == pytest.approx(second[1], abs=1)


def test_a_plain_row_is_not_common_centroid(drawn):
    found = drawn["skewed"]
    assert abs(found["IN"][0] - found["OUT"][0]) > 1000
