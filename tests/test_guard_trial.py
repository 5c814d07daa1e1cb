import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard"
spec = importlib.util.spec_from_file_location("guard_trial", ROOT / "scripts" / "guard_trial.py")
guard_trial = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_trial)


def test_markers_counted_by_rule():
    assert guard_trial.markers(CASES / "two_rules.lyrdb") == {"NBL.e": 2, "NW.d": 1}


def test_clean_report_has_no_marker():
    assert guard_trial.markers(CASES / "clean.lyrdb") == {}


@pytest.mark.parametrize("name, message", [("missing.lyrdb", "no DRC report"), ("garbled.lyrdb", "cannot read"),
                                           ("no_items.lyrdb", "no items section")])
def test_unreadable_report_fails(name, message):
    with pytest.raises(guard_trial.TrialError, match=message):
        guard_trial.markers(CASES / name)


def test_kit_cells_abut_every_side(built_cells, tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / guard_trial.KIT_GDS
    boxes = guard_trial.arrangement(built_cells / "gds" / "sera_rca4.gds", "sera_rca4", kit, tmp_path / "trial.gds")
    layout = db.Layout()
    layout.read(str(built_cells / "gds" / "sera_rca4.gds"))
    array = guard_trial.outline(layout, layout.cell("sera_rca4"))
    assert not any(box.overlaps(array) for box in boxes)
    touching = [box for box in boxes if box.touches(array)]
    sides = {("left" if box.right == array.left else "right" if box.left == array.right else
              "below" if box.top == array.bottom else "above" if box.bottom == array.top else "corner")
             for box in touching}
    assert {"left", "right", "below", "above"} <= sides
    # every kit cell's row edge lies on the kit's row grid
    assert all(box.bottom % guard_trial.KIT_ROW == 0 for box in boxes)


def test_array_off_the_kit_rows_refused(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("odd_block")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 14400, 5000))
    layout.write(str(tmp_path / "odd.gds"))
    kit = Path(os.environ["PDK_ROOT"]) / guard_trial.KIT_GDS
    with pytest.raises(guard_trial.TrialError, match="not at the origin on the kit's rows"):
        guard_trial.arrangement(tmp_path / "odd.gds", "odd_block", kit, tmp_path / "trial.gds")
