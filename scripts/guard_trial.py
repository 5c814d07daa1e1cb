import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_decap_4", "sg13g2_fill_1", "sg13g2_tielo", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
KIT_ROW = 3780
TRACK = 480
# two kit rows beside the array, and one row above and below it, this far past its corners
REACH = 10080


class TrialError(Exception):
    pass


def outline(layout, cell):
    box = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    if box.empty():
        raise TrialError(f"{cell.name} has no prBoundary")
    return box


def kit_row(layout, top, y, flipped, left, right):
    """Kit cells from left to right edge to edge, filled out with fill_1 at the end; returns their boxes."""
    boxes, x, index = [], left, 0
    while x < right:
        cell = layout.cell(NEIGHBOURS[index % len(NEIGHBOURS)])
        index += 1
        if x + outline(layout, cell).width() > right:
            cell = layout.cell("sg13g2_fill_1")
        width = outline(layout, cell).width()
        trans = db.Trans(db.Trans.M0, x, y + KIT_ROW) if flipped else db.Trans(x, y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        boxes.append(db.Box(x, y, x + width, y + KIT_ROW))
        x += width
    return boxes


def arrangement(array_gds, cell_name, kit_gds, out):
    """The array at the origin with kit rows abutting it on every side; returns the kit cells' boxes."""
    layout = db.Layout()
    layout.read(str(array_gds))
    array = layout.cell(cell_name)
    if array is None:
        raise TrialError(f"no cell {cell_name} in {array_gds}")
    layout.read(str(kit_gds))
    missing = [name for name in NEIGHBOURS if layout.cell(name) is None]
    if missing:
        raise TrialError(f"no kit cell {', '.join(missing)} in {kit_gds}")
    box = outline(layout, array)
    if box.left or box.bottom or box.width() % TRACK or box.height() % KIT_ROW:
        raise TrialError(f"{cell_name}: outline {box} is not at the origin on the kit's rows and tracks")
    top = layout.create_cell("guard_trial")
    top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    width, height = box.width(), box.height()
    boxes = kit_row(layout, top, height, False, -REACH, width + REACH)
    boxes += kit_row(layout, top, -KIT_ROW, True, -REACH, width + REACH)
    for row in range(height // KIT_ROW):
        boxes += kit_row(layout, top, row * KIT_ROW, row % 2 == 1, -REACH, 0)
        boxes += kit_row(layout, top, row * KIT_ROW, row % 2 == 1, width, width + REACH)
    top.flatten(True)
    layout.write(str(out), db.SaveLayoutOptions())
    return boxes


def markers(report):
    """Count of DRC markers by rule in a KLayout report database."""
    path = Path(report)
    if not path.is_file():
        raise TrialError(f"no DRC report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TrialError(f"cannot read {path}: {error}") from None
    items = root.find("items")
    if items is None:
        raise TrialError(f"{path} holds no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise TrialError(f"{path}: an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/guard_trial.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--folder", default="build/guard_trial")
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", ""))
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        arrangement(args.gds, args.cell, kit / KIT_GDS, folder / "guard_trial.gds")
        run = subprocess.run([sys.executable, str(kit / RUN_DRC), f"--path={folder / 'guard_trial.gds'}",
                              "--topcell=guard_trial", "--no_density", f"--run_dir={folder / 'drc'}"],
                             capture_output=True, text=True, timeout=3600)
        (folder / "drc.log").write_text(run.stdout + run.stderr)
        reports = sorted((folder / "drc").glob("*_full.lyrdb"))
        if len(reports) != 1:
            raise TrialError(f"the kit deck wrote {len(reports)} full reports, log in {folder / 'drc.log'}")
        counts = markers(reports[0])
    except TrialError as error:
        print(f"guard trial: {error}", file=sys.stderr)
        return 2
    if counts:
        for rule, count in sorted(counts.items()):
            print(f"guard trial: {args.cell}: {count} of {rule}")
        return 1
    print(f"guard trial: {args.cell}: no marker with kit cells on all four sides")
    return 0


if __name__ == "__main__":
    sys.exit(main())
