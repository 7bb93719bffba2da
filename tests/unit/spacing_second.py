# ---------------------------------------------------------------------------
# spacing_second.py -- drain pair distances again, by KLayout
# ---------------------------------------------------------------------------
# usage: spacing_second.py IXW_CHECK GDS_DIR PAIRS_FILE
# Runs ixw-check on the pairs file and measures each pair again with
# KLayout's own net extraction. They must agree to the manufacturing grid.
import subprocess
import sys

import klayout.db as db

GRID_UM = 0.005

checker, gds_dir, pairs_file = sys.argv[1:4]

# ixw-check, one figure per pair in file order
run = subprocess.run([checker, "--pairs", pairs_file, "--gds", gds_dir], capture_output=True, text=True)
if run.returncode != 0:
    sys.exit(f"ixw-check failed: {run.stderr.strip()}")
checked = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.startswith("pair_spacing_um")]

pairs = []
for line in open(pairs_file):
    words = line.split()
    if words and not words[0].startswith("#"):
        pairs.append(words[:5])
if len(pairs) != len(checked) or not pairs:
    sys.exit(f"{len(pairs)} pairs listed, {len(checked)} measured")


# Drain diffusion of each labelled net, split by well
def drains(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = lambda number, datatype=0, name=None: l2n.make_layer(layout.layer(number, datatype), name or f"l{number}_{datatype}")
    activ, poly, cont, metal1 = layer(1), layer(5), layer(6), layer(8)
    via1, metal2, via2, metal3, nwell = layer(19), layer(10), layer(29), layer(30), layer(31)
    labels = l2n.make_text_layer(layout.layer(8, 25), "labels")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for conductor in (diffusion, poly, metal1, metal2, metal3):
        l2n.connect(conductor)
    for lower, via, upper in ((diffusion, cont, metal1), (poly, cont, metal1), (metal1, via1, metal2), (metal2, via2, metal3)):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = {}
    for net in circuit.each_net():
        if net.name:
            shapes = l2n.shapes_of_net(net, diffusion, True)
            shapes.merge()
            found[net.name] = {"nwell": shapes & nwell, "pwell": shapes - nwell}
    return found, layout.dbu


# KLayout's own separation check, Euclidean, up to 20 um
def least(first, second, dbu):
    found = first.separation_check(second, int(round(20 / dbu)), False, db.Metrics.Euclidian)
    distances = [pair.distance() for pair in found.each()]
    if not distances:
        sys.exit("KLayout found no pair of edges within 20 um")
    return min(distances) * dbu


cells = {}
worst = 0.0
for (cell, first, first_well, second, second_well), figure in zip(pairs, checked):
    if cell not in cells:
        cells[cell] = drains(f"{gds_dir}/{cell}.gds")
    nets, dbu = cells[cell]
    if first not in nets or second not in nets:
        sys.exit(f"{cell}: KLayout finds no net {first} or {second}")
    a, b = nets[first][first_well], nets[second][second_well]
    if a.is_empty() or b.is_empty():
        sys.exit(f"{cell}: no {first_well} drain of {first} or no {second_well} drain of {second}")
    second_figure = least(a, b, dbu)
    difference = abs(second_figure - figure)
    worst = max(worst, difference)
    print(f"{cell} {first} {first_well} {second} {second_well}: ixw-check {figure:.4f} um, KLayout {second_figure:.4f} um")

print(f"largest difference {worst:.4f} um")
sys.exit(1 if worst > GRID_UM else 0)
