# ---------------------------------------------------------------------------
# stream.py -- GDS of the routed ixw test block
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech"
TECH_LEF     = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def arguments():
    parser = argparse.ArgumentParser(description="Stream out the routed ixw block")
    parser.add_argument("--def", dest="def_file", default="build/block/ixw_block.def")
    cell_lefs = sorted(str(path) for path in Path("build/lef").glob("ixw_*.lef") if path.name != "ixw_site.lef")
    parser.add_argument("--lef", nargs="+", default=["lef/ixw_site.lef", *cell_lefs])
    parser.add_argument("--gds", nargs="+", default=sorted(map(str, Path("build/gds").glob("ixw_*.gds"))))
    parser.add_argument("--top", default="ixw_block")
    parser.add_argument("--out", default="build/block/ixw_block.gds")
    return parser.parse_args()


def read_def(def_file, lef_files):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(KLAYOUT_TECH / "sg13g2.map")
    config.lef_files = [str(TECH_LEF), *(str(Path(name).resolve()) for name in lef_files)]
    config.read_lef_with_def = False
    config.dbu = 0.001
    config.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(def_file, options)
    return layout


def main():
    args = arguments()
    layout = read_def(args.def_file, args.lef)
    top = layout.cell(args.top)
    if top is None:
        sys.exit(f"{args.def_file} holds no cell {args.top}")

    # The DEF reader draws each macro from its LEF abstract. Those shapes are
    # cleared, so that reading the cells' GDS fills the macros by name.
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA"):
            cell.clear()
    for gds in args.gds:
        layout.read(gds)

    # block cell tree only
    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(args.top).copy_tree(top)
    result_top = result.cell(args.top)

    empty = [cell.name for cell in result.each_cell() if cell.is_empty()]
    if empty:
        sys.exit(f"no layout for {', '.join(empty)}")
    stray = [cell.name for cell in result.top_cells() if cell.cell_index() != result_top.cell_index()]
    if stray:
        sys.exit(f"cells outside {args.top}: {', '.join(stray)}")

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    result.write(args.out, options)
    used = sorted(result.cell(index).name for index in result_top.called_cells())
    print(f"wrote {args.out} with {len(used)} cells: {' '.join(used)}")


if __name__ == "__main__":
    main()
