# Run in klayout: klayout -zz -r opafusekit/make_gds.py -rd cell=NAME -rd out=PATH
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from opafusekit import tech
from opafusekit.cells import CELLS
from opafusekit.export import write_gds


def main():
    name = globals().get("cell")
    out = globals().get("out")
    if not name or not out:
        raise SystemExit("make_gds.py needs -rd cell=NAME -rd out=PATH")
    tech.load(globals().get("kit") or tech.KIT)
    if name not in CELLS:
        raise SystemExit(f"unknown cell {name}; known: {', '.join(CELLS)}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    write_gds(CELLS[name](), out, cellname=name)
    print(f"wrote {out}")


try:
    main()
except SystemExit:
    raise
except Exception as error:
    print(f"make_gds.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.exit(1)
