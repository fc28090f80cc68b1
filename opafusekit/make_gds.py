# Run in klayout: klayout -zz -r opafusekit/make_gds.py -rd cell=NAME -rd out=PATH [-rd kit=NAME]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from opafusekit import tech
from opafusekit.cells import CELLS
from opafusekit.export import write_gds


def main():
    name = globals().get("cell")
    path = globals().get("out")
    if not name or not path:
        raise ValueError("make_gds.py needs -rd cell=NAME -rd out=PATH")
    tech.load(globals().get("kit") or tech.KIT)
    if name not in CELLS:
        raise ValueError(f"unknown cell {name}; known: {', '.join(CELLS)}")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    write_gds(CELLS[name](), path, cellname=name)
    print(f"wrote {path}")


# KLayout exits 0 on a SystemExit that carries a message, so every failure leaves through sys.exit(1).
try:
    main()
except Exception as error:
    print(f"make_gds.py: {type(error).__name__}: {error}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)
