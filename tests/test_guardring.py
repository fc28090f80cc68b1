import copy
import os
import sys

import laygo2.object.database
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from opafusekit.primitives import guardring  # noqa: E402
from test_layout import run_probe  # noqa: E402

BOX = (0, 0, 2000, 1000)


def design():
    return laygo2.object.database.Design(name="ring", libname="opafusekit")


@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    return run_probe("rings", tmp_path_factory.mktemp("rings"))


# Ring check on the exported layout

def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def grow(box, by):
    return [box[0] - by, box[1] - by, box[2] + by, box[3] + by]


def ring_faults(case):
    """What keeps a probed ring from being a closed tap ring around its box; empty when it is one."""
    faults = []
    box = case["box"]
    hole = grow(box, round(case["spacing"] * 1000))
    outer = grow(hole, guardring.TAP_WIDTH)

    def around(layer):
        return [p for p in case["layers"][layer] if not inside(p["bbox"], box)]

    # Activ and Metal1: one polygon with one rectangular hole at the requested spacing
    for layer in ("Activ", "Metal1"):
        polygons = around(layer)
        if len(polygons) != 1:
            faults.append(f"{layer}: {len(polygons)} polygons around the box")
            continue
        holes = polygons[0]["holes"]
        if len(holes) != 1:
            faults.append(f"{layer}: {len(holes)} holes, so the ring is not closed")
        elif holes[0]["points"] != 4 or holes[0]["bbox"] != hole:
            faults.append(f"{layer}: hole {holes[0]['bbox']} is not the box grown by the spacing, {hole}")
        if polygons[0]["bbox"] != outer:
            faults.append(f"{layer}: outline {polygons[0]['bbox']} is not {outer}")

    # implant or well over the whole ring at its enclosure, and not the other one
    thick = case.get("thick", False)
    if case["tap"] == "ptap":
        implant, other, enclosure = "pSD", "NWell", guardring.PSD_ENCLOSURE
    else:
        implant, other = "NWell", "pSD"
        enclosure = guardring.THICK_NWELL_ENCLOSURE if thick else guardring.NWELL_ENCLOSURE
    bands = around(implant)
    if not any(inside(outer, p["bbox"]) and all(inside(h["bbox"], hole) for h in p["holes"]) for p in bands):
        faults.append(f"no {implant} over the ring")
    elif not any(p["bbox"] == grow(outer, enclosure) and [h["bbox"] for h in p["holes"]] == [grow(hole, -enclosure)]
                 for p in bands):
        faults.append(f"{implant} does not enclose the ring by {enclosure} nm")
    if around(other):
        faults.append(f"{other} on a {case['tap']} ring")

    # one thick-oxide rectangle over the ring and its box out to the implant or well, or none on a thin ring
    oxide = around("ThickGateOx")
    if thick:
        cover = grow(outer, max(enclosure, guardring.TGO_OVER_ACTIV))
        if not any(p["bbox"] == cover and p["points"] == 4 and not p["holes"] for p in oxide):
            faults.append("no ThickGateOx over the ring and its box")
    elif oxide:
        faults.append("ThickGateOx on a thin ring")

    # contacts on every side
    contacts = [c for c in case["contacts"] if inside(c, outer) and not inside(c, hole)]
    sides = {
        "left": [c for c in contacts if c[2] <= hole[0]],
        "right": [c for c in contacts if c[0] >= hole[2]],
        "bottom": [c for c in contacts if c[3] <= hole[1]],
        "top": [c for c in contacts if c[1] >= hole[3]],
    }
    faults += [f"no contact on the {side} side" for side, found in sides.items() if not found]

    # pin and label with the net's name on the ring's Metal1
    pins = [p for p in case["pins"] if inside(p, outer) and not inside(p, hole)]
    labelled = [label for label in case["labels"] if label[0] == case["net"] and label[3]
                and any(p[0] <= label[1] <= p[2] and p[1] <= label[2] <= p[3] for p in pins)]
    if not labelled:
        faults.append(f"no {case['net']} label on a Metal1 pin of the ring")
    return faults


@pytest.mark.parametrize("name", ["ptap_wide", "ntap_tall", "ptap_around_nmos"])
def test_ring_is_closed(rings, name):
    assert ring_faults(rings[name]) == []


def test_ring_without_its_right_side_fails(rings):
    faults = ring_faults(rings["ptap_open"])
    assert "Activ: 0 holes, so the ring is not closed" in faults
    assert "Metal1: 0 holes, so the ring is not closed" in faults
    assert "no contact on the right side" in faults


@pytest.mark.parametrize("step", [-0.005, 0.005])
def test_spacing_off_by_one_grid_step_fails(rings, step):
    case = copy.deepcopy(rings["ptap_wide"])
    case["spacing"] += step
    assert any("is not the box grown by the spacing" in fault for fault in ring_faults(case))


def test_wrong_net_or_tap_fails(rings):
    case = copy.deepcopy(rings["ptap_wide"])
    case["net"] = "VDD"
    assert ring_faults(case) == ["no VDD label on a Metal1 pin of the ring"]
    case = copy.deepcopy(rings["ntap_tall"])
    case["tap"] = "ptap"
    assert sorted(ring_faults(case)) == ["NWell on a ptap ring", "no pSD over the ring"]


def test_missing_layer_fails(rings):
    case = copy.deepcopy(rings["ntap_tall"])
    case["layers"]["Metal1"] = []
    case["contacts"] = []
    faults = ring_faults(case)
    assert "Metal1: 0 polygons around the box" in faults
    assert "no contact on the top side" in faults


def test_outer_box_is_the_implant_or_well(rings):
    assert rings["ptap_wide"]["outer"] == rings["ptap_wide"]["layers"]["pSD"][0]["bbox"]
    assert rings["ntap_tall"]["outer"] == rings["ntap_tall"]["layers"]["NWell"][0]["bbox"]


# Thick rings on the exported layout

@pytest.mark.parametrize("name", ["ptap_thick", "ntap_thick", "ptap_thick_around_hv"])
def test_thick_ring_is_closed_under_its_oxide(rings, name):
    assert ring_faults(rings[name]) == []


def test_thick_outer_box_is_the_oxide_or_the_well(rings):
    ptap, ntap = rings["ptap_thick"], rings["ntap_thick"]
    assert ptap["outer"] == grow(ptap["box"], 620 + guardring.TAP_WIDTH + 270)
    assert ptap["outer"] == ptap["layers"]["ThickGateOx"][0]["bbox"]
    assert ntap["outer"] == grow(ntap["box"], 2820 + guardring.TAP_WIDTH + 620)
    assert ntap["outer"] == ntap["layers"]["NWell"][0]["bbox"] == ntap["layers"]["ThickGateOx"][0]["bbox"]


def test_thick_ring_merges_with_the_device_oxide(rings):
    assert len(rings["ptap_thick_around_hv"]["layers"]["ThickGateOx"]) == 1


def test_thick_ring_read_as_thin_fails(rings):
    case = copy.deepcopy(rings["ntap_thick"])
    case["thick"] = False
    assert sorted(ring_faults(case)) == ["NWell does not enclose the ring by 240 nm", "ThickGateOx on a thin ring"]
    case = copy.deepcopy(rings["ptap_wide"])
    case["thick"] = True
    assert ring_faults(case) == ["no ThickGateOx over the ring and its box"]


def test_thick_ring_without_its_oxide_or_with_a_thin_well_fails(rings):
    case = copy.deepcopy(rings["ntap_thick"])
    case["layers"]["ThickGateOx"] = []
    assert ring_faults(case) == ["no ThickGateOx over the ring and its box"]
    case = copy.deepcopy(rings["ntap_thick"])
    well = case["layers"]["NWell"][0]
    well["bbox"] = grow(well["bbox"], -5)
    assert ring_faults(case) == ["NWell does not enclose the ring by 620 nm"]


def test_thick_test_cell(rings):
    """One oxide rectangle over every active of prim_guardring_hv, and the ntap ring's well at NW.e1."""
    layers = rings["prim_guardring_hv"]["layers"]
    assert len(layers["ThickGateOx"]) == 1
    oxide = layers["ThickGateOx"][0]
    assert oxide["points"] == 4 and not oxide["holes"]
    assert all(inside(p["bbox"], grow(oxide["bbox"], -guardring.TGO_OVER_ACTIV)) for p in layers["Activ"])
    ntap = max(layers["Activ"], key=lambda p: p["bbox"][2] - p["bbox"][0])
    assert [p["bbox"] for p in layers["NWell"]] == [grow(ntap["bbox"], 620)]
    assert [h["bbox"] for h in layers["NWell"][0]["holes"]] == [grow(ntap["holes"][0]["bbox"], -620)]
    assert oxide["bbox"] == layers["NWell"][0]["bbox"]


def test_second_ring_on_one_net(rings):
    case = rings["two_vss_rings"]
    assert case["pin_names"] == ["VSS", "VSS_1"]
    assert [label[0] for label in case["labels"]] == ["VSS", "VSS"]
    assert all(label[3] for label in case["labels"])
    assert case["outer"] == grow(case["first"], 500 + guardring.TAP_WIDTH + guardring.PSD_ENCLOSURE)


# Parameters

@pytest.mark.parametrize("tap", ["nwell", "PTAP", None])
def test_unknown_tap(tap):
    with pytest.raises(ValueError, match="unknown tap"):
        guardring.draw(design(), tap, BOX, 2.5, "VSS")


def test_negative_spacing():
    with pytest.raises(ValueError, match="ptap ring spacing = -0.005 um is negative"):
        guardring.draw(design(), "ptap", BOX, -0.005, "VSS")


@pytest.mark.parametrize("tap, under, least", [("ptap", 0.495, 0.5), ("ntap", 2.435, 2.44)])
def test_spacing_at_and_under_the_least(tap, under, least):
    with pytest.raises(ValueError, match=f"below the {least:g} um that the deck needs"):
        guardring.draw(design(), tap, BOX, under, "VSS")
    outer = guardring.draw(design(), tap, BOX, least, "VSS")
    enclosure = guardring.PSD_ENCLOSURE if tap == "ptap" else guardring.NWELL_ENCLOSURE
    assert list(outer) == grow(BOX, round(least * 1000) + guardring.TAP_WIDTH + enclosure)


@pytest.mark.parametrize("tap, under, least", [("ptap", 0.615, 0.62), ("ntap", 2.815, 2.82)])
def test_thick_spacing_at_and_under_the_least(tap, under, least):
    with pytest.raises(ValueError, match=f"thick {tap} ring spacing = {under} um is below the {least:g} um"):
        guardring.draw(design(), tap, BOX, under, "VSS", thick=True)
    outer = guardring.draw(design(), tap, BOX, least, "VSS", thick=True)
    enclosure = guardring.TGO_OVER_ACTIV if tap == "ptap" else guardring.THICK_NWELL_ENCLOSURE
    assert list(outer) == grow(BOX, round(least * 1000) + guardring.TAP_WIDTH + enclosure)


def test_thick_ring_refuses_the_thin_least():
    with pytest.raises(ValueError, match="thick ptap ring spacing = 0.5 um is below the 0.62 um"):
        guardring.draw(design(), "ptap", BOX, 0.5, "VSS", thick=True)
    with pytest.raises(ValueError, match="thick ntap ring spacing = 2.44 um is below the 2.82 um"):
        guardring.draw(design(), "ntap", BOX, 2.44, "VDD", thick=True)


@pytest.mark.parametrize("thick", ["yes", 1, 0, None, "True"])
def test_thick_not_a_bool(thick):
    with pytest.raises(ValueError, match="must be True or False"):
        guardring.draw(design(), "ptap", BOX, 2.5, "VSS", thick=thick)
    with pytest.raises(ValueError, match="must be True or False"):
        guardring.generate(thick=thick)


@pytest.mark.parametrize("spacing, message", [(0.502, "off the 5 nm grid"), (0.5004, "not on the 1 nm grid")])
def test_spacing_off_the_grid(spacing, message):
    with pytest.raises(ValueError, match=message):
        guardring.draw(design(), "ptap", BOX, spacing, "VSS")


@pytest.mark.parametrize("spacing", ["0.5", None, True])
def test_spacing_not_a_number(spacing):
    with pytest.raises(ValueError, match="is not a number of um"):
        guardring.draw(design(), "ptap", BOX, spacing, "VSS")


@pytest.mark.parametrize("box", [(0, 0, 0, 1000), (0, 0, 1000, 0), (1000, 0, 0, 1000), (0, 1000, 1000, 0)])
def test_empty_or_inverted_region(box):
    with pytest.raises(ValueError, match="empty or inverted, so the ring would not close"):
        guardring.draw(design(), "ptap", box, 0.5, "VSS")


def test_smallest_region():
    assert list(guardring.draw(design(), "ptap", (0, 0, 5, 5), 0.5, "VSS")) == [-830, -830, 835, 835]


@pytest.mark.parametrize("box", [(0, 0, 1002, 1000), (0, 2.5, 1000, 1000)])
def test_region_off_the_grid(box):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        guardring.draw(design(), "ptap", box, 0.5, "VSS")


@pytest.mark.parametrize("box, message", [
    ("box", "neither a placed instance nor a box"),
    ((0, 0, 1000), "neither a placed instance nor a box"),
    (None, "neither a placed instance nor a box"),
    ((0, 0, None, 1000), "None is not a coordinate"),
])
def test_garbled_region(box, message):
    with pytest.raises(ValueError, match=message):
        guardring.draw(design(), "ptap", box, 0.5, "VSS")


@pytest.mark.parametrize("net", ["", "V SS", None])
def test_bad_net(net):
    with pytest.raises(ValueError, match="must be a name without spaces"):
        guardring.draw(design(), "ptap", BOX, 0.5, net)


def test_test_cell_refuses_a_narrow_ring():
    with pytest.raises(ValueError, match="ntap ring spacing = 2.435 um is below"):
        guardring.generate(ntap_spacing=2.435)


@pytest.mark.parametrize("spacing", [{"ptap_spacing": 0.615}, {"ntap_spacing": 2.815}])
def test_thick_test_cell_refuses_a_narrow_ring(spacing):
    with pytest.raises(ValueError, match="thick [pn]tap ring spacing = [0-9.]+ um is below"):
        guardring.generate(w=2.0, l=0.6, ng=2, thick=True, **spacing)


def test_thick_test_cell_holds_an_hv_device():
    with pytest.raises(ValueError, match="sg13_hv_nmos: L = 0.13 um is below the kit minimum of 0.45 um"):
        guardring.generate(thick=True)


def test_test_cell_finger_just_under_and_at_the_metal2_space(rings):
    assert "fingers of 0.33 um leave 205 nm of Metal2" in rings["fingers"]["0.66"]
    assert rings["fingers"]["0.68"] == "drawn"


# Contact rows

@pytest.mark.parametrize("span", [675, 680, 685, 1355, 1360, 1365])
def test_contact_row(span):
    centres = [0] + guardring.contact_row(0, span) + [span]
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    assert all(c % guardring.GRID == 0 for c in centres)
    assert min(gaps) >= guardring.CONT_PITCH
    assert max(gaps) < 2 * guardring.CONT_PITCH
