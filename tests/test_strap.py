import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import laygo2.object.database  # noqa: E402
from laygo2.object.physical import VirtualInstance  # noqa: E402

from opafusekit.primitives import strap  # noqa: E402
from test_layout import run_probe  # noqa: E402

RUN = ["Metal1", "Metal2", "Metal3"]


def new_design():
    return laygo2.object.database.Design(name="strap_test", libname="opafusekit")


def drawn_cuts(design, cut):
    return sum(1 for element in design.elements.values() if isinstance(element, VirtualInstance)
               for shape in element.native_elements.values() if shape.layer[0] == cut)


# Sizing against the current densities of the process specification

@pytest.mark.parametrize("current, cuts", [(0.4, 1), (0.41, 2), (0.8, 2), (0.81, 3), (10, 25), (10.01, 26)])
def test_via1_cuts(current, cuts):
    assert strap.cuts("Via1", current) == cuts


@pytest.mark.parametrize("current, cuts", [(0.3, 1), (0.31, 2), (0.6, 2), (0.61, 3)])
def test_contact_cuts(current, cuts):
    assert strap.cuts("Cont", current) == cuts


def test_via2_cuts_at_10_ma():
    assert strap.cuts("Via2", 10) == 25


@pytest.mark.parametrize("current, width", [
    (0.001, 160),   # the M1.a minimum
    (0.36, 160),    # IMAXM1 still holds
    (0.361, 365),   # 0.361 um, up to the 5 nm grid
    (0.37, 370),
    (1.0, 1000),
    (1.001, 1005),
    (1.005, 1005),
    (1.0051, 1010),
    (10, 10000),
])
def test_metal1_width(current, width):
    assert strap.width("Metal1", current) == width


@pytest.mark.parametrize("layer, current, width", [
    ("Metal2", 0.001, 200),   # the M2.a minimum
    ("Metal2", 0.6, 200),     # IMAXM2 still holds
    ("Metal2", 0.601, 305),   # 0.3005 um, up to the 5 nm grid
    ("Metal2", 0.61, 305),
    ("Metal3", 0.6, 200),
    ("Metal3", 0.62, 310),
    ("Metal3", 10, 5000),
    ("Metal3", 10.01, 5005),
])
def test_upper_metal_width(layer, current, width):
    assert strap.width(layer, current) == width


# Via arrays

def test_array_at_10_ma_holds_exactly_its_cuts():
    design = new_design()
    strap.draw(design, 10, RUN, 21000)
    assert drawn_cuts(design, "Via1") == 25
    assert drawn_cuts(design, "Via2") == 25
    _, arrays = strap.plan(10, RUN, 21000)
    assert [(found["rows"], found["full"], found["rest"]) for found in arrays] == [(9, 2, 7), (9, 2, 7)]


@pytest.mark.parametrize("layers", [["Metal1", "Metal2"], ["Metal2", "Metal1"]])
def test_array_rows_follow_the_narrower_metal(layers):
    # Two Via1 rows need a pad of 700 nm, which Metal2 has at 1.4 mA and lacks by 5 nm at 1.39 mA.
    segments, arrays = strap.plan(1.4, layers, 4000)
    assert sorted(segment["width"] for segment in segments) == [700, 1400]
    assert (arrays[0]["rows"], arrays[0]["columns"]) == (2, 2)
    segments, arrays = strap.plan(1.39, layers, 4000)
    assert sorted(segment["width"] for segment in segments) == [695, 1390]
    assert (arrays[0]["rows"], arrays[0]["columns"]) == (1, 4)


@pytest.mark.parametrize("layers", [["Metal1", "Metal2", "Metal3"], ["Metal3", "Metal2", "Metal1"]])
def test_every_array_fits_inside_both_of_its_metals(layers):
    boxes = strap.draw(new_design(), 10, layers, 21000)
    for cut, lower, upper in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
        pad = boxes[cut]
        for metal in (lower, upper):
            box = boxes[metal]
            assert box[0] <= pad[0] and box[1] <= pad[1] and pad[2] <= box[2] and pad[3] <= box[3], (cut, metal)


def test_small_current_widens_the_metals_to_one_cut():
    segments, arrays = strap.plan(0.01, ["Metal1", "Metal2"], 1000)
    assert [segment["width"] for segment in segments] == [290, 290]
    assert arrays[0]["count"] == 1


def test_vertical_run_is_the_horizontal_one_turned():
    along = strap.draw(new_design(), 10, RUN, 21000, x=1000, y=2000)
    up = strap.draw(new_design(), 10, RUN, 21000, x=2000, y=1000, vertical=True)
    assert sorted(along) == sorted(up)
    for name, box in along.items():
        assert up[name] == (box[1], box[0], box[3], box[2]), name


# Length

def test_length_is_shared_evenly():
    segments, arrays = strap.plan(10, RUN, 21000)
    assert [found["centre"] for found in arrays] == [7000, 14000]
    assert segments[0]["box"][0] == 0 and segments[-1]["box"][2] == 21000


@pytest.mark.parametrize("layers, shortest", [(RUN, 3330), (["Metal1", "Metal2"], 1110)])
def test_length_just_holds_the_arrays(layers, shortest):
    strap.plan(10, layers, shortest)
    with pytest.raises(ValueError, match=f"too short for its via arrays; .* at least {shortest / 1000:g} um"):
        strap.plan(10, layers, shortest - 5)


def test_one_layer_needs_no_array():
    segments, arrays = strap.plan(10, ["Metal2"], 5)
    assert arrays == [] and segments[0]["box"] == (0, -2500, 5, 2500)


# Bad parameters

@pytest.mark.parametrize("current, message", [
    (0, "current = 0 mA; a strap needs a current above 0 mA"),
    (-10, "current = -10 mA; a strap needs a current above 0 mA"),
    (float("nan"), "must be a finite number"),
    (float("inf"), "must be a finite number"),
    ("10", "must be a finite number"),
    (None, "must be a finite number"),
    (True, "must be a finite number"),
])
def test_bad_current(current, message):
    with pytest.raises(ValueError, match=message):
        strap.width("Metal1", current)
    with pytest.raises(ValueError, match=message):
        strap.cuts("Via1", current)
    with pytest.raises(ValueError, match=message):
        strap.draw(new_design(), current, RUN, 21000)


def test_unknown_layer():
    with pytest.raises(ValueError, match="unknown metal 'Metal9'"):
        strap.width("Metal9", 1)
    with pytest.raises(ValueError, match="unknown metal 'Via1'"):
        strap.width("Via1", 1)
    with pytest.raises(ValueError, match="unknown cut layer 'Metal1'"):
        strap.cuts("Metal1", 1)
    with pytest.raises(ValueError, match="unknown metal 'Metal9' in the strap"):
        strap.draw(new_design(), 10, ["Metal1", "Metal9"], 21000)


@pytest.mark.parametrize("layers", [
    ["Metal1", "Metal3"],
    ["Metal2", "Metal1", "Metal2"],
    ["Metal1", "Metal1"],
    ["Metal3", "Metal1", "Metal2"],
])
def test_layers_not_neighbours_in_order(layers):
    with pytest.raises(ValueError, match="each must be the next metal up, or each the next one down"):
        strap.draw(new_design(), 10, layers, 21000)


@pytest.mark.parametrize("layers", [[], "Metal1", None, 5])
def test_no_layers(layers):
    with pytest.raises(ValueError, match="a strap needs a list of one or more metals"):
        strap.draw(new_design(), 10, layers, 21000)


@pytest.mark.parametrize("length, message", [
    (21002, "strap length = 21002 nm is not on the 5 nm drawing grid"),
    (21000.0, "strap length = 21000.0 nm is not on the 5 nm drawing grid"),
    (0, "strap length = 0 nm; must be above 0"),
    (-21000, "strap length = -21000 nm; must be above 0"),
])
def test_bad_length(length, message):
    with pytest.raises(ValueError, match=message):
        strap.draw(new_design(), 10, RUN, length)


def test_start_off_the_grid():
    with pytest.raises(ValueError, match="strap y = 3 nm is not on the 5 nm drawing grid"):
        strap.draw(new_design(), 10, RUN, 21000, x=0, y=3)


def test_test_cell_starts_on_metal1():
    with pytest.raises(ValueError, match="joins the run on Metal1; layers start on Metal2"):
        strap.generate(layers=("Metal2", "Metal3"))


# Drawn layout

def test_drawn_strap_equals_the_sizing(tmp_path):
    found = run_probe("strap", tmp_path)
    assert found["widths"] == {"Metal1": 10000, "Metal2": 5000, "Metal3": 5000}
    assert found["widths"] == {layer: strap.width(layer, 10) for layer in RUN}
    assert found["cuts"] == {"Via1": 25, "Via2": 25}
    assert found["cuts"] == {"Via1": strap.cuts("Via1", 10), "Via2": strap.cuts("Via2", 10)}
