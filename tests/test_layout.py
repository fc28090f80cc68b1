import json
import os
import shutil
import subprocess
import sys
import tempfile

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from opafusekit import tech  # noqa: E402
from opafusekit.otp import array as otp_array  # noqa: E402
from opafusekit.otp import bitcell  # noqa: E402
from opafusekit.otp import column  # noqa: E402
from opafusekit.otp import rowdrv  # noqa: E402
from opafusekit.otp import sldrv  # noqa: E402
from opafusekit.primitives import array, diffpair, guardring, mirror, strap  # noqa: E402
from opafusekit.tech.templates import check_mos, check_tap, via_geometry  # noqa: E402


def need_klayout():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")


def klayout_environment(folder, base=None):
    """The environment for one KLayout run, with a new TMPDIR under folder.

    The PDK's PCell library writes and deletes <module>_pre.py files in the temp folder
    as it loads, so two runs that share one can break each other.
    """
    environment = dict(os.environ if base is None else base)
    environment["TMPDIR"] = tempfile.mkdtemp(prefix="klayout-", dir=folder)
    return environment


def run_probe(name, tmp_path):
    need_klayout()
    out = tmp_path / f"{name}.json"
    result = subprocess.run(
        ["klayout", "-zz", "-r", os.path.join(ROOT, "tests", "klayout_probe.py"), "-rd", f"probe={name}",
         "-rd", f"out={out}"],
        capture_output=True, text=True, timeout=300, cwd=ROOT, env=klayout_environment(tmp_path),
    )
    assert result.returncode == 0, result.stderr + result.stdout
    return json.loads(out.read_text())


# Generator parameters

def test_width_below_kit_minimum():
    with pytest.raises(ValueError, match="below the kit minimum of 0.15 um"):
        array.check("sg13_lv_nmos", 0.14, 0.13, 1, 4, 1)
    with pytest.raises(ValueError, match="below the kit minimum of 0.3 um"):
        check_mos("sg13_hv_pmos", 0.29, 0.5, 1)


def test_width_at_kit_minimum():
    array.check("sg13_lv_nmos", 0.15, 0.13, 1, 4, 1)


def test_fingers_off_the_grid():
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        array.check("sg13_lv_nmos", 1.0, 0.13, 3, 4, 1)
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        bitcell.generate(w=8.01, ng=4)


def test_finger_below_kit_minimum():
    with pytest.raises(ValueError, match="a finger of 0.25 um is below"):
        check_mos("sg13_hv_pmos", 1.0, 0.5, 4)


def test_count_zero():
    with pytest.raises(ValueError, match="at least one device"):
        array.check("sg13_lv_nmos", 2.0, 0.13, 2, 0, 1)


def test_negative_dummies_and_zero_fingers():
    with pytest.raises(ValueError, match="dummies"):
        array.check("sg13_lv_nmos", 2.0, 0.13, 2, 4, -1)
    with pytest.raises(ValueError, match="fingers = 0"):
        array.check("sg13_lv_nmos", 2.0, 0.13, 0, 4, 1)


def test_length_below_kit_minimum():
    with pytest.raises(ValueError, match="L = 0.12 um is below"):
        array.check("sg13_lv_nmos", 2.0, 0.12, 2, 4, 1)


def test_bit_cell_length():
    with pytest.raises(ValueError, match="at least 0.5 um"):
        bitcell.generate(l=0.49)


def test_unknown_device():
    with pytest.raises(ValueError, match="unknown MOS device"):
        array.check("sg13_xx_nmos", 2.0, 0.13, 2, 4, 1)


def test_narrow_ntap():
    with pytest.raises(ValueError, match="minimum side of 1.0 um"):
        check_tap("ntap1", 0.99, 1.0)
    check_tap("ntap1", 1.0, 1.0)


def test_unknown_kit():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        tech.load("nokit")


def test_unknown_kit_in_the_generator(tmp_path):
    need_klayout()
    result = subprocess.run(
        ["klayout", "-zz", "-r", os.path.join(ROOT, "opafusekit", "make_gds.py"), "-rd", "kit=nokit",
         "-rd", "cell=prim_array", "-rd", f"out={tmp_path / 'x.gds'}"],
        capture_output=True, text=True, timeout=300, cwd=ROOT, env=klayout_environment(tmp_path),
    )
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "x.gds").exists()


# Templates against their PCells

def inside(box, outer):
    return outer[0][0] <= box[0][0] and outer[0][1] <= box[0][1] and box[1][0] <= outer[1][0] and box[1][1] <= outer[1][1]


def test_template_size_and_pins_equal_the_pcell(tmp_path):
    for sample in run_probe("templates", tmp_path):
        device, params, pcell = sample["device"], sample["params"], sample["pcell"]
        assert sample["template_bbox"] == pcell["bbox"], device
        pins = sample["template_pins"]
        metal = {n: xy for n, (layer, xy) in pins.items() if layer == "Metal1"}
        gates = {n: xy for n, (layer, xy) in pins.items() if layer == "GatPoly"}
        if device.startswith("sg13_"):
            ng = params["ng"]
            assert len(gates) == ng and len(metal) == ng + 1, device
            assert sorted(metal.values()) == sorted(b for b in pcell["metal1"] if b in metal.values())
            assert all(g in pcell["poly"] for g in gates.values()), device
            order = sorted(metal, key=lambda n: metal[n][0][0])
            assert order[0] == "S0" and order[1] == "D0", device
        else:
            assert not gates
            assert all(any(inside(p, m) for m in pcell["metal1"]) for p in pcell["metal1_pins"]), device
            assert sorted(metal.values()) == sorted(pcell["metal1"]), device


# Exported ports

def test_every_port_is_a_label_on_metal_in_the_top_cell(tmp_path):
    found = run_probe("ports", tmp_path)
    expected = {"prim_array": array.PORTS, "prim_array_hvp": array.PORTS, "prim_array_hvn": array.PORTS,
                "prim_mirror": mirror.PORTS, "prim_mirror_lvp": mirror.PORTS,
                "prim_diffpair": diffpair.TAIL_PORTS, "prim_guardring": guardring.PORTS,
                "prim_guardring_hv": guardring.PORTS,
                "prim_strap": strap.PORTS, "otp_bitcell": bitcell.PORTS, "otp_array": otp_array.PORTS,
                "otp_column": column.PORTS, "otp_rowdrv": rowdrv.PORTS, "otp_sldrv": sldrv.PORTS}
    assert sorted(found) == sorted(expected)
    for cell, ports in expected.items():
        pins = found[cell]["pins"]
        labels = found[cell]["labels"]
        assert sorted(set(name for name, _ in pins)) == sorted(ports), cell
        for name, layer in pins:
            assert [name, layer, True] in labels, f"{cell}: port {name} has no label on drawn {layer}"
        assert all(on_metal for _, _, on_metal in labels), cell


# Vias

def extent(rects, layer):
    boxes = [r.xy for r in rects if r.layer[0] == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def test_narrow_via_keeps_endcaps_above_and_below_only():
    rects = via_geometry("Metal2", "Metal3", rows=2, narrow=True)
    cuts = extent(rects, "Via2")
    for metal in ("Metal2", "Metal3"):
        box = extent(rects, metal)
        assert cuts[0] - box[0] == 5 and box[2] - cuts[2] == 5
        assert cuts[1] - box[1] == 50 and box[3] - cuts[3] == 50
    wide = extent(via_geometry("Metal2", "Metal3", rows=2), "Metal3")
    assert cuts[0] - wide[0] == 50


def test_narrow_contact_is_refused():
    with pytest.raises(ValueError, match="Cont has no narrow enclosure"):
        via_geometry("Activ", "Metal1", narrow=True)


# Hierarchy (finding N2)

def test_array_keeps_64_bit_cells_by_name(tmp_path):
    found = run_probe("hierarchy", tmp_path)
    assert "otp_bitcell" in found["cells"] and "otp_array" in found["cells"]
    width, height = found["tile_bbox"][2], found["tile_bbox"][3]
    assert found["tile_bbox"][:2] == [0, 0]
    places = sorted(found["places"])
    assert len(places) == 64
    assert places == sorted([column * width, row * height] for row in range(8) for column in range(8))
    assert found["tile_labels"] == 0
    assert "clashes" in found["clash"]
    assert found["column"] == {"otp_bitcell": 8, "otp_replica": 4}


@pytest.mark.parametrize("rows, columns", [(0, 8), (8, 0), (1.5, 8), (True, 8), ("8", 8)])
def test_array_refuses_bad_sizes(rows, columns):
    with pytest.raises(ValueError, match="whole number"):
        otp_array.check(rows, columns)


def test_array_netlist_is_the_script_output():
    sys.path.insert(0, os.path.join(ROOT, "netlists"))
    import otp_array as script

    with open(os.path.join(ROOT, "netlists", "otp_array.spice")) as handle:
        assert handle.read() == script.netlist()
    assert script.netlist().count(" otp_bitcell\n") == 64
    ports = script.netlist().splitlines()[1].split()[2:]
    assert ports == otp_array.PORTS


def test_exporter_refuses_bad_elements(tmp_path):
    found = run_probe("bad_exports", tmp_path)
    assert "must be on a metal" in found["pin_on_poly"]
    assert "zero-size rectangle" in found["zero_size_rect"]
    assert "unknown SG13G2 layer Metal9" in found["unknown_layer"]
    assert "library otherlib is not SG13_dev" in found["foreign_library"]


@pytest.mark.parametrize("arguments, message", [
    (["-rd", "cell=prim_array"], "needs -rd cell=NAME -rd out=PATH"),
    (["-rd", "cell=nocell", "-rd", "out=x.gds"], "unknown cell nocell"),
])
def test_generator_refuses_bad_arguments(tmp_path, arguments, message):
    need_klayout()
    result = subprocess.run(
        ["klayout", "-zz", "-r", os.path.join(ROOT, "opafusekit", "make_gds.py")] + arguments,
        capture_output=True, text=True, timeout=300, cwd=tmp_path, env=klayout_environment(tmp_path),
    )
    assert result.returncode == 1
    assert message in result.stderr
    assert not list(tmp_path.glob("*.gds"))


# SL drivers

def test_sl_outputs_meet_the_array_leads(tmp_path):
    found = run_probe("sldrv", tmp_path)
    x, y = found["origin"]
    assert y == found["bottom"]
    assert sorted(found["sl"]) == sorted(found["array_sl"]) == [f"SL[{column}]" for column in range(8)]
    for name, lead in found["array_sl"].items():
        box = found["sl"][name]
        assert [box[0] - x, box[2] - x] == [lead[0] - found["tiles"][0], lead[2] - found["tiles"][0]], name
        assert box[1] == y, name


@pytest.mark.parametrize("fingers, message", [
    (24, "mA on a source stripe"), (47, "an even count"), (0, "an even count"), (True, "an even count"),
])
def test_sl_driver_refuses_fingers(fingers, message):
    with pytest.raises(ValueError, match=message):
        sldrv.generate(fingers=fingers)


def test_sl_driver_stripes_at_48_fingers():
    assert sldrv.check_driver(48) == 10000
