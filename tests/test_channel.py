import os
import sys

import laygo2.object.database
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from opafusekit.tech import channel  # noqa: E402
from opafusekit.tech.channel import HALF, TRACK_PITCH, RoutingError, Terminal  # noqa: E402


def flexible(net, low, high, side="above", layer="Metal1"):
    """A terminal whose via may sit anywhere from low to high."""
    return Terminal(net, layer, (low - HALF, 1000, high + HALF, 1290), side)


def fixed(net, x):
    return Terminal(net, "Metal3", (x, 5000, x, 5000), "above")


# Columns

def test_columns_keep_the_pitch():
    terminals = [flexible("A", 0, 2000), flexible("B", 0, 2000), flexible("C", 0, 2000)]
    channel.columns(terminals)
    assert sorted(t.x for t in terminals) == [0, TRACK_PITCH, 2 * TRACK_PITCH]


def test_columns_just_fit_and_just_miss():
    fits = [flexible(net, 0, 2 * TRACK_PITCH) for net in "ABC"]
    channel.columns(fits)
    misses = [flexible(net, 0, 2 * TRACK_PITCH - 5) for net in "ABC"]
    with pytest.raises(RoutingError, match="no free column"):
        channel.columns(misses)


@pytest.mark.parametrize("order", [0, 1])
def test_columns_give_the_narrow_span_first_in_either_order(order):
    wide, narrow = flexible("WIDE", 0, 3000), flexible("NARROW", 0, 100)
    terminals = [wide, narrow] if order == 0 else [narrow, wide]
    channel.columns(terminals)
    assert narrow.x == 0 and wide.x == TRACK_PITCH


def test_columns_step_round_a_fixed_column():
    column, free = fixed("F", 1000), flexible("A", 800, 3000)
    channel.columns([free, column])
    assert column.x == 1000 and free.x == 1000 + TRACK_PITCH


def test_columns_refuse_fixed_columns_too_close():
    with pytest.raises(RoutingError, match="closer than"):
        channel.columns([fixed("F", 1000), fixed("G", 1000 + TRACK_PITCH - 5)])
    channel.columns([fixed("F", 1000), fixed("G", 1000 + TRACK_PITCH)])


@pytest.mark.parametrize("terminal, message", [
    (Terminal("A", "Metal1", (0, 0, 2 * HALF - 5, 290), "above"), "narrower than a via pad"),
    (Terminal("A", "Metal4", (0, 0, 1000, 290), "above"), "cannot reach"),
    (Terminal("A", "Metal1", (0, 0, 1000, 290), "left"), "neither above nor below"),
])
def test_columns_refuse_bad_terminals(terminal, message):
    with pytest.raises(RoutingError, match=message):
        channel.columns([terminal])


# Tracks

def placed(net, x):
    terminal = flexible(net, x, x)
    terminal.x = x
    return terminal


def test_nets_a_pitch_apart_share_a_track():
    found, _ = channel.tracks([placed("A", 0), placed("A", 1000), placed("B", 1000 + TRACK_PITCH),
                               placed("B", 3000)])
    assert found == {"A": 0, "B": 0}


def test_nets_closer_than_a_pitch_take_two_tracks():
    found, _ = channel.tracks([placed("A", 0), placed("A", 1000), placed("B", 1000 + TRACK_PITCH - 5),
                               placed("B", 3000)])
    assert found == {"A": 0, "B": 1}


def test_a_net_with_one_column_gets_a_track_long_enough_for_m4d():
    _, spans = channel.tracks([placed("A", 0)])
    low, high = spans["A"]
    assert high - low + 2 * HALF >= channel.SHORTEST_TRACK
    assert 0.29 * (high - low + 2 * HALF) / 1000 >= 0.144


def test_a_reserved_column_takes_no_track():
    found, _ = channel.tracks([placed("A", 0), placed(None, 600)])
    assert found == {"A": 0}


# Drawing

def design():
    return laygo2.object.database.Design(name="test", libname="opafusekit")


def test_route_draws_a_track_per_net_and_a_drop_per_terminal():
    terminals = [flexible("A", 0, 3000, "above"), flexible("A", 0, 3000, "below", "Metal2")]
    terminals[0].box = (-HALF, 9000, 3000 + HALF, 9290)
    terminals[1].box = (-HALF, -1290, 3000 + HALF, -1000)
    found = design()
    boxes, top = channel.route(found, terminals, 0)
    assert list(boxes) == ["A"]
    assert top == 2 * channel.MARGIN + 2 * HALF
    layers = [rect.layer[0] for rect in found.rects.values()]
    assert layers.count("Metal4") == 1 and layers.count("Metal3") == 2


def test_route_refuses_a_terminal_inside_the_channel():
    terminals = [flexible("A", 0, 3000, "above"), flexible("A", 0, 3000, "below")]
    terminals[0].box = (-HALF, 100, 3000 + HALF, 390)
    terminals[1].box = (-HALF, -1290, 3000 + HALF, -1000)
    with pytest.raises(RoutingError, match="below its top"):
        channel.route(design(), terminals, 0)


def test_a_wide_track_keeps_m4e_from_its_neighbours():
    centres, top = channel.levels({"A": 0, "VDD": 1, "B": 2}, {"VDD": 500}, 0)
    assert centres[0] == channel.MARGIN + HALF
    assert (centres[1] - 250) - (centres[0] + HALF) == channel.WIDE_SPACE
    assert (centres[2] - HALF) - (centres[1] + 250) == channel.WIDE_SPACE
    assert top == centres[2] + HALF + channel.MARGIN


@pytest.mark.parametrize("width, gap", [(channel.WIDE, 210), (channel.WIDE + 10, channel.WIDE_SPACE)])
def test_the_wide_space_starts_just_past_its_width(width, gap):
    centres, _ = channel.levels({"A": 0, "B": 1}, {"A": width}, 0)
    assert (centres[1] - HALF) - (centres[0] + width // 2) == gap


def test_an_odd_width_is_rounded_up_onto_the_grid():
    assert channel.track_width("A", {"A": 505}) == 510
    assert channel.track_width("A", {"A": 100}) == channel.PAD
    assert channel.track_width("B", {"A": 505}) == channel.PAD


def test_height_is_the_routed_channel():
    terminals = [flexible("VDD", 0, 3000, "above"), flexible("VDD", 0, 3000, "below"),
                 flexible("A", 0, 3000, "above"), flexible("A", 0, 3000, "below")]
    for terminal, y in zip(terminals, (9000, -1290, 9000, -1290)):
        terminal.box = (terminal.box[0], y, terminal.box[2], y + 290)
    planned = channel.height(terminals, {"VDD": 500})
    boxes, top = channel.route(design(), terminals, 0, widths={"VDD": 500})
    assert top == planned
    assert boxes["VDD"][3] - boxes["VDD"][1] == 500
