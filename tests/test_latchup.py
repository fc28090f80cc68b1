import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from test_layout import klayout_environment, need_klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "latchup.py")
LAYOUTS = os.path.join(ROOT, "tests", "latchup_layouts.py")
FAULT_WORDS = "guard ring"

# run name: layout file and extra arguments
RUNS = {
    "good": ("good.gds", []),
    "arrayed": ("arrayed.gds", []),
    "arrayed_spaced": ("arrayed_spaced.gds", []),
    "nested": ("nested.gds", []),
    "activ_gap": ("activ_gap.gds", []),
    "spaced_activ_gap": ("spaced_activ_gap.gds", []),
    "metal_gap": ("metal_gap.gds", []),
    "ntap": ("ntap.gds", []),
    "no_label": ("no_label.gds", []),
    "vdd_label": ("vdd_label.gds", []),
    "bare_side": ("bare_side.gds", []),
    "metal2_label": ("metal2_label.gds", []),
    "metal2_no_via": ("metal2_no_via.gds", []),
    "cell_outside": ("cell_outside.gds", []),
    "count_63": ("count_63.gds", []),
    "count_65": ("count_65.gds", []),
    "good_needs_65": ("good.gds", ["-rd", "count=65"]),
    "other_cell_name": ("good.gds", ["-rd", "cell=otp_fuse"]),
    "groups_good": ("groups_good.gds", []),
    "groups_bad_first": ("groups_bad_first.gds", []),
    "groups_bad_last": ("groups_bad_last.gds", []),
    "spaced_groups_bad_last": ("spaced_groups_bad_last.gds", []),
    "block_ring_only": ("block_ring_only.gds", []),
    "two_tops": ("two_tops.gds", []),
    "missing": ("missing.gds", []),
    "empty": ("empty.gds", []),
    "garbled": ("garbled.gds", []),
}


# The check and the layouts need no kit, so KLayout starts without the PDK's macros.
# That saves about a second on every run.
ENVIRONMENT = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}


def klayout(folder, *arguments):
    return subprocess.run(["klayout", "-zz", "-r", *arguments], capture_output=True, text=True,
                          timeout=300, cwd=ROOT, env=klayout_environment(folder, ENVIRONMENT))


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    need_klayout()
    folder = tmp_path_factory.mktemp("latchup")
    made = klayout(folder, LAYOUTS, "-rd", f"out={folder}")
    assert made.returncode == 0, made.stderr + made.stdout

    # fixed bytes with no layout format's header
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(bytes((i * 37 + 11) % 256 for i in range(4096)))

    # Each KLayout start takes seconds, so the runs go in parallel.
    def run(item):
        name, (file, extra) = item
        result = klayout(folder, CHECK, "-rd", f"gds={folder / file}", *extra)
        return name, (result.returncode, result.stdout + result.stderr)

    with ThreadPoolExecutor(max_workers=max(2, len(os.sched_getaffinity(0)))) as pool:
        return dict(pool.map(run, RUNS.items()))


def passes(results, name, count=64, groups=1):
    code, output = results[name]
    assert code == 0, output
    assert len(output.splitlines()) == 1, output
    plural = "" if groups == 1 else "s"
    assert f"latchup: PASS: {count} otp_bitcell cells (at least 64) in {groups} group{plural}" in output
    assert "ring on VSS" in output
    assert FAULT_WORDS not in output


def fails(results, name, message):
    code, output = results[name]
    assert code == 1, output
    assert "latchup: FAIL: " in output
    assert FAULT_WORDS in output
    assert message in output, output
    assert "PASS" not in output


# Clean rings

def test_closed_ptap_ring_on_vss_passes(results):
    passes(results, "good")


def test_arrayed_instance_counts_every_element(results):
    passes(results, "arrayed")


def test_spaced_cells_are_judged_one_by_one(results):
    passes(results, "arrayed_spaced", groups=64)


def test_array_one_level_down_passes(results):
    passes(results, "nested")


def test_label_through_via1_and_metal2_passes(results):
    passes(results, "metal2_label")


# Broken rings

def test_gap_in_diffusion_fails(results):
    fails(results, "activ_gap", "no closed ptap guard ring around bit cells 0..63")


def test_gap_in_diffusion_around_spaced_cells_fails(results):
    fails(results, "spaced_activ_gap", "no closed ptap guard ring around bit cells 0..63")


def test_gap_in_metal1_fails(results):
    fails(results, "metal_gap", "the Metal1 on the ptap guard ring around bit cells 0..63 is not closed")


def test_ntap_ring_fails(results):
    fails(results, "ntap", "no closed ptap guard ring around bit cells 0..63 (the Activ ring there is not p+")


def test_side_without_contacts_fails(results):
    fails(results, "bare_side", "has no contact to its Metal1 on the top side")


def test_ring_without_label_fails(results):
    fails(results, "no_label", "is not on VSS (its net has no label)")


def test_ring_labelled_vdd_fails(results):
    fails(results, "vdd_label", "is not on VSS (its net is labelled VDD)")


def test_metal2_label_without_via_fails(results):
    fails(results, "metal2_no_via", "is not on VSS (its net has no label)")


def test_bit_cell_outside_the_ring_fails(results):
    fails(results, "cell_outside", "no closed ptap guard ring around bit cell 63")
    assert "0..62" not in results["cell_outside"][1]


# Bit cell count

def test_63_bit_cells_fail(results):
    fails(results, "count_63", "63 instances of otp_bitcell under otp_array")


def test_64_bit_cells_pass(results):
    passes(results, "good", count=64)


def test_65_bit_cells_pass(results):
    passes(results, "count_65", count=65)


def test_count_option(results):
    message = "64 instances of otp_bitcell under otp_array, the guard ring check needs at least 65"
    fails(results, "good_needs_65", message)


def test_cell_option(results):
    fails(results, "other_cell_name", "0 instances of otp_fuse under otp_array")


# Two groups

def test_two_good_groups_pass(results):
    passes(results, "groups_good", groups=2)


@pytest.mark.parametrize("name, bad, good", [
    ("groups_bad_first", "bit cells 0..31", "bit cells 32..63"),
    ("groups_bad_last", "bit cells 32..63", "bit cells 0..31"),
])
def test_one_open_ring_of_two_fails(results, name, bad, good):
    fails(results, name, f"no closed ptap guard ring around {bad}")
    assert good not in results[name][1]


def test_open_ring_around_spaced_cells_gives_their_extent(results):
    message = "no closed ptap guard ring around 32 bit cells in x 66..91.5 um, y 20..63.5 um"
    fails(results, "spaced_groups_bad_last", message)


# Inputs

@pytest.mark.parametrize("name, message", [
    ("missing", "missing.gds does not exist"),
    ("empty", "empty.gds is empty"),
    ("garbled", "garbled.gds is not a readable layout"),
    ("two_tops", "two_tops.gds has 2 top cells"),
])
def test_unusable_input_fails(results, name, message):
    fails(results, name, message)


# Listed miss: the check takes any closed ptap ring on VSS around the bit cells. Once it runs on
# otp64, a ring around the whole block would hide a removed array ring.

@pytest.mark.xfail(strict=True, reason="a ring around the whole block passes in place of the array's own ring")
def test_block_ring_without_the_array_ring_fails(results):
    fails(results, "block_ring_only", "guard ring")
