"""ngspice runs for the studies, one thread and one folder each."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        sys.exit("studies: PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def prepare(work):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", work / ".spiceinit")
    return work


def run(work, name, text, count=1):
    """Run one deck in work and return the values it prints as 'name = value', exactly count of them."""
    deck = work / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                            timeout=300, env=environment)
    (work / f"{name}.out").write_text(result.stdout + result.stderr)
    values = re.findall(r"^\S+ = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(values) != count or "error" in result.stdout.lower():
        sys.exit(f"studies: {name} failed, see {work / (name + '.out')}")
    try:
        return [float(value) for value in values]
    except ValueError:
        sys.exit(f"studies: {name} printed {values}, see {work / (name + '.out')}")
