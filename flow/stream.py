"""Stream the routed block to GDS with the cells' own layout in place of their LEF abstracts."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_MAP = Path("libs.tech", "klayout", "tech", "sg13g2.map")
TECH_LEF = Path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("stream: PDK_ROOT is not set")
    path = Path(root, KIT, relative)
    if not path.is_file():
        raise SystemExit(f"stream: the kit has no {relative} under {root}/{KIT}")
    return path


def read_cells(paths):
    layouts = []
    for path in paths:
        if not Path(path).is_file():
            raise SystemExit(f"stream: no cell layout {path}")
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    return layouts


def stream(def_path, lefs, gds_paths, out, top):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit_file(LAYER_MAP))
    config.read_lef_with_def = False
    config.lef_files = [str(kit_file(TECH_LEF))] + [str(Path(path).resolve()) for path in lefs]
    # the config does not hold the layouts, so they must outlive the read
    cells = read_cells(gds_paths)
    config.macro_layouts = cells
    # always the cells' GDS, never the LEF shapes
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False

    layout = db.Layout()
    layout.read(str(def_path), options)
    cell = layout.cell(top)
    if cell is None:
        raise SystemExit(f"stream: {def_path} has no design {top}")
    missing = [child.name for child in layout.each_cell() if child.is_ghost_cell()]
    if missing:
        raise SystemExit(f"stream: no layout for {', '.join(sorted(missing))}")
    layout.write(str(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    for path in [args.def_path, *args.lef]:
        if not Path(path).is_file():
            raise SystemExit(f"stream: no such file {path}")
    stream(args.def_path, args.lef, args.gds, args.out, args.top)


if __name__ == "__main__":
    sys.exit(main())
