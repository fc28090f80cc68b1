import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "hv_length.py"
CASES = ROOT / "tests" / "cases" / "hv_length"


def run(*names, script=SCRIPT, cwd=ROOT):
    paths = [str(CASES / name) for name in names]
    result = subprocess.run([sys.executable, str(script), *paths], cwd=cwd,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# Lengths

@pytest.mark.parametrize("name", ["pmos_at.spice", "nmos_at.spice", "continuation_at.spice"])
def test_at_minimum_passes(name):
    code, output = run(name)
    assert code == 0, output
    assert "PASS 1 hv device checked" in output


@pytest.mark.parametrize("name, found, required", [
    ("pmos_under.spice", "0.49 um", "0.5 um"),
    ("nmos_under.spice", "0.59 um", "0.6 um"),
    ("continuation_under.spice", "0.45 um", "0.5 um"),
])
def test_under_minimum_fails(name, found, required):
    code, output = run(name)
    assert code == 1, output
    assert f"{name}:3: subckt " in output
    assert "XM1 (sg13_hv_" in output
    assert f"L = {found}, needs at least {required}" in output


@pytest.mark.parametrize("name, bad, good", [
    ("bad_first.spice", "XMN", "XMP"),
    ("bad_second.spice", "XMP", "XMN"),
])
def test_mixed_file_names_only_the_bad_device(name, bad, good):
    code, output = run(name)
    assert code == 1, output
    assert f", {bad} (" in output
    assert f", {good} (" not in output
    assert "2 hv devices checked" in output


def test_spellings_at_minimum_pass():
    code, output = run("spellings_at.spice")
    assert code == 0, output
    assert "9 hv devices checked" in output


def test_spellings_one_nm_short_fail():
    code, output = run("spellings_under.spice")
    assert code == 1, output
    for instance in ["XM1", "XM2", "XM3", "XM4"]:
        assert f", {instance} (" in output


def test_no_hv_device_passes_and_says_so():
    code, output = run("no_hv.spice")
    assert code == 0, output
    assert "0 hv devices checked" in output


# Unreadable input

def test_missing_file_is_an_error_even_beside_a_good_file():
    code, output = run("does_not_exist.spice", "pmos_at.spice")
    assert code == 2, output
    assert "does_not_exist.spice: no such file" in output
    assert "PASS" not in output


@pytest.mark.parametrize("name, message", [
    ("no_length.spice", "no l="),
    ("bad_length.spice", "cannot parse l=abc"),
    ("few_nodes.spice", "3 nodes"),
    ("no_ends.spice", "has no .ends"),
    ("no_subckt.spice", "no .subckt"),
])
def test_garbled_netlist_is_an_error(name, message):
    code, output = run(name)
    assert code == 2, output
    assert message in output
    assert "PASS" not in output


def test_no_arguments_and_no_netlists_is_an_error(tmp_path):
    (tmp_path / "checks").mkdir()
    script = shutil.copy(SCRIPT, tmp_path / "checks")
    code, output = run(script=script, cwd=tmp_path)
    assert code == 2, output
    assert "no netlists/*.spice" in output


# Project netlists

def test_project_netlists_meet_minimum_length():
    code, output = run()
    assert code == 0, output
