import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sera.blockgds import TECH_LEF, MergeError, main, merge
from sera.spice import pdk_root

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "block"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "sera", "build", "--out", str(out), "sera_endcap", "sera_spacer_1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return out


def lefs(built):
    return [Path(pdk_root()) / TECH_LEF, built / "cells" / "sera_slice.lef",
            built / "cells" / "sera_endcap" / "sera_endcap.lef", built / "cells" / "sera_spacer_1" / "sera_spacer_1.lef"]


def area(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().area()


def test_cells_come_from_their_gds(built, tmp_path):
    gds = [built / "gds" / "sera_endcap.gds", built / "gds" / "sera_spacer_1.gds"]
    assert merge(CASES / "two_cells.def", lefs(built), gds, tmp_path / "out.gds") == "two_cells"
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    top = layout.top_cell()
    placed = sorted(layout.cell(inst.cell_index).name for inst in top.each_inst())
    assert placed == ["sera_endcap", "sera_spacer_1"]

    # the cells' own wells and ties, which no LEF abstract holds
    alone = db.Layout()
    alone.read(str(gds[1]))
    spacer = layout.cell("sera_spacer_1")
    assert area(layout, spacer, (31, 0)) == area(alone, alone.top_cell(), (31, 0)) > 0
    assert area(layout, spacer, (1, 0)) == area(alone, alone.top_cell(), (1, 0)) > 0
    fill = [inst for inst in top.each_inst() if inst.cell.name == "sera_spacer_1"][0]
    assert fill.dcplx_trans.disp == db.DVector(4.32, 0)


def test_a_cell_without_gds_fails(built, tmp_path):
    with pytest.raises(MergeError, match="sera_spacer_1"):
        merge(CASES / "two_cells.def", lefs(built), [built / "gds" / "sera_endcap.gds"], tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_missing_inputs_fail(built, tmp_path):
    gds = [built / "gds" / "sera_endcap.gds", built / "gds" / "sera_spacer_1.gds"]
    with pytest.raises(MergeError, match="no file"):
        merge(tmp_path / "none.def", lefs(built), gds, tmp_path / "out.gds")
    with pytest.raises(MergeError, match="no file"):
        merge(CASES / "two_cells.def", lefs(built), gds + [tmp_path / "none.gds"], tmp_path / "out.gds")
    with pytest.raises(MergeError, match="no cell GDS"):
        merge(CASES / "two_cells.def", lefs(built), [], tmp_path / "out.gds")


def test_garbled_def_fails(built, tmp_path):
    garbled = tmp_path / "garbled.def"
    garbled.write_text((CASES / "two_cells.def").read_text().replace("END COMPONENTS", "END COMPO"))
    gds = [built / "gds" / "sera_endcap.gds", built / "gds" / "sera_spacer_1.gds"]
    with pytest.raises(MergeError):
        merge(garbled, lefs(built), gds, tmp_path / "out.gds")


def test_cli_exit_codes(built, tmp_path, capsys):
    gds = [str(built / "gds" / "sera_endcap.gds"), str(built / "gds" / "sera_spacer_1.gds")]
    extra = [str(path) for path in lefs(built)[1:]]
    assert main([str(CASES / "two_cells.def"), str(tmp_path / "out.gds"), "--lef", *extra, "--gds", *gds]) == 0
    assert main([str(CASES / "two_cells.def"), str(tmp_path / "out.gds"), "--lef", *extra, "--gds", gds[0]]) == 1
    assert "no layout" in capsys.readouterr().err
