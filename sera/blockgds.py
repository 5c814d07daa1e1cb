import argparse
import sys
from pathlib import Path

import klayout.db as db

from .spice import SpiceError, pdk_root

TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
# never the LEF abstract: every macro must come from its own GDS
NEVER_LEF = 2


class MergeError(Exception):
    pass


def layer_map():
    """The kit's DEF to GDS layer map."""
    kit = Path(pdk_root()) / LAYER_MAP
    if kit.is_file():
        return kit
    raise MergeError(f"no layer map {kit}")


def merge(def_path, lef_files, gds_files, out, map_file=None):
    """Write the routed DEF as GDS, with each placed cell taken from its own GDS; returns the top cell name."""
    def_path = Path(def_path)
    for path in [def_path, *map(Path, lef_files), *map(Path, gds_files)]:
        if not path.is_file():
            raise MergeError(f"no file {path}")
    if not gds_files:
        raise MergeError("no cell GDS given")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file or layer_map())
    config.lef_files = [str(Path(path).resolve()) for path in lef_files]
    config.read_lef_with_def = False
    config.macro_resolution_mode = NEVER_LEF
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_files]

    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise MergeError(f"{def_path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_path}: {len(tops)} top cells after the merge")
    top = tops[0]

    # a macro that no GDS holds comes in as an empty cell
    placed = {layout.cell(index).name for index in top.each_child_cell()}
    for name in sorted(placed):
        cell = layout.cell(name)
        if cell.bbox().empty() and cell.child_instances() == 0:
            raise MergeError(f"{def_path}: cell {name} has no layout in the given GDS")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.blockgds")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("out", metavar="GDS")
    parser.add_argument("--lef", nargs="+", default=[], help="LEF files after the kit's technology LEF")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS of the placed cells")
    parser.add_argument("--map", help="DEF to GDS layer map (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        lefs = [Path(pdk_root()) / TECH_LEF, *args.lef]
        top = merge(args.def_path, lefs, args.gds, args.out, args.map)
    except (MergeError, SpiceError) as error:
        print(f"blockgds: {error}", file=sys.stderr)
        return 1
    print(f"blockgds: {top} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
