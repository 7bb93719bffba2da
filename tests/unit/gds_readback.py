# ---------------------------------------------------------------------------
# gds_readback.py -- KLayout reads what ixw-cells wrote
# ---------------------------------------------------------------------------
import json
import re
import sys
from pathlib import Path

import klayout.db as db

folder = Path(sys.argv[1])
failures = 0
cells = sorted(path.stem for path in folder.glob("*.gds"))
if not cells:
    sys.exit(f"no GDS in {folder}")

for name in cells:
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    tops = [cell.name for cell in layout.top_cells()]
    lef = (folder / f"{name}.lef").read_text()
    side = json.loads((folder / f"{name}.json").read_text())
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).bbox().to_dtype(layout.dbu)
    labels = sorted(text.string for text in db.Texts(layout.top_cell().shapes(layout.layer(8, 25))).each())
    pins = sorted(pin["name"] for pin in side["pins"])
    problems = []
    if tops != [name]:
        problems.append(f"top cells {tops}")
    if abs(layout.dbu - 0.001) > 1e-12:
        problems.append(f"database unit {layout.dbu}")
    if tuple(round(value, 3) for value in (boundary.left, boundary.bottom, boundary.right, boundary.top)) != (0, 0, width, height):
        problems.append(f"boundary {boundary} against SIZE {width} BY {height}")
    if (side["width_um"], side["height_um"]) != (width, height):
        problems.append("side file size differs from the LEF")
    if labels != pins:
        problems.append(f"labels {labels} against pins {pins}")
    failures += bool(problems)
    print(("FAIL  " if problems else "ok    ") + name + ("  " + "; ".join(problems) if problems else ""))

print(f"{len(cells)} cells, {failures} failed")
sys.exit(1 if failures else 0)
