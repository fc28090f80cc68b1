import os
import subprocess

import pytest

from test_layout import ROOT, klayout_environment, need_klayout

CELL = "otp_bitcell"


def make_environment(folder):
    """The Makefile's KLayout environment, so that the kit's PCell library loads."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    kit = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    site = os.path.join(ROOT, "build", "venv", "lib", "python3.13", "site-packages")
    for path in (kit, site):
        if not os.path.isdir(path):
            pytest.fail(f"{path} does not exist")
    environment = klayout_environment(folder)
    environment["KLAYOUT_PATH"] = kit
    environment["KLAYOUT_PYTHONPATH"] = site
    return environment


def test_two_builds_of_one_cell_at_once(tmp_path):
    need_klayout()

    # start both before waiting on either
    runs = {}
    for name in ("first", "second"):
        out = tmp_path / f"{name}.gds"
        process = subprocess.Popen(
            ["klayout", "-zz", "-r", os.path.join(ROOT, "opafusekit", "make_gds.py"), "-rd", f"cell={CELL}",
             "-rd", f"out={out}"],
            cwd=ROOT, env=make_environment(tmp_path), text=True, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE,
        )
        runs[name] = (process, out)

    results = {}
    for name, (process, out) in runs.items():
        try:
            stdout, stderr = process.communicate(timeout=300)
        except subprocess.TimeoutExpired:
            for other, _ in runs.values():
                other.kill()
            raise
        results[name] = (process.returncode, stdout + stderr, out)

    for name, (code, output, out) in results.items():
        assert code == 0, f"{name}: {output}"
        assert out.is_file() and out.stat().st_size > 0, f"{name} wrote no {out.name}: {output}"
