# Layout build, run as: klayout -zz -r inucell/layout/build.py -rd out=build/gds -rd names=ring,diffpair

import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if root not in sys.path:
    sys.path.insert(0, root)

from inucell import records  # noqa: E402
from inucell.layout import cells  # noqa: E402

out_dir = globals().get("out", "build/gds")
wanted = [name for name in globals().get("names", "").split(",") if name] or sorted(cells.BUILDERS)
os.makedirs(out_dir, exist_ok=True)

# build each cell into its own GDS
for name in wanted:
    if name not in cells.BUILDERS:
        sys.exit(f"unknown cell {name!r}; cells are {', '.join(sorted(cells.BUILDERS))}")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = cells.BUILDERS[name](layout, records.CELLS[name], name=name)
    path = os.path.join(out_dir, f"{name}.gds")
    layout.cleanup()
    layout.write(path)
    print(f"wrote {path} ({top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um)")
