"""ngspice runs for the studies, one thread and one folder each."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def bench_figures(text, names, bands):
    """{name: (lower, upper)} of a bench's printed figures: each name in bands printed twice, lower edge first,
    and may be inf; every other name printed once, with both the same."""
    found = {}
    for name in names:
        printed = [value.strip() for value in re.findall(rf"^{name} = (.*)$", text, re.M)]
        wanted = 2 if name in bands else 1
        if len(printed) != wanted:
            raise FigureError(f"printed {name} {len(printed)} times, not {wanted}")
        values = []
        for value in printed:
            if re.fullmatch(NUMBER, value) and math.isfinite(float(value)):
                values.append(float(value))
            elif value == "inf" and name in bands:
                values.append(math.inf)
            else:
                raise FigureError(f"printed {name} = {value}")
        if values[0] > values[-1]:
            raise FigureError(f"printed {name} with its lower edge {values[0]:g} above its upper edge {values[-1]:g}")
        found[name] = (values[0], values[-1])
    return found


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
