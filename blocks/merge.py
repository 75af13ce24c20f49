# ==============================================================================
# merge.py : a routed block's DEF and its cells' GDS as one GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(def_path, lef_paths, gds_paths, map_path, top):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # The reader takes relative paths from the DEF's folder.
    config.map_file = str(Path(map_path).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False

    # Every macro takes its layout from the cells' GDS, never from its LEF
    # abstract, so that a cell missing from the GDS stays an empty cell and
    # fails below.
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_paths]

    layout = db.Layout()
    layout.read(def_path, options)
    if layout.cell(top) is None:
        raise SystemExit(f"merge: {def_path} holds no cell {top}")

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(layout.cell(top))

    empty = sorted(cell.name for cell in merged.each_cell() if cell.is_empty())
    if empty:
        raise SystemExit(f"merge: no layout for {', '.join(empty)}")
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    merged = merge(args.def_path, args.lef, args.gds, args.map, args.top)
    merged.write(args.output)
    cells = sum(1 for _ in merged.each_cell())
    print(f"merge: {args.output}, {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
