import json
import random
from pathlib import Path

import klayout.db as db
import pytest

from casegds import build, check_command, points
from sera import build as builder
from sera import layout
from sera.cutcheck import CutCheckError, check_cuts, cut_sizes, main
from sera.frame import UM, load_rules

CASES = Path(__file__).parent / "cases" / "cuts"
REAL_CELLS = ["sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1", "sera_endcap",
              "sera_spacer_1", "sera_spacer_2", "sera_spacer_4"]


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def layers(problems):
    return sorted({problem.split(": ")[2].split()[0] for problem in problems})


@pytest.mark.parametrize("name", [p.stem for p in sorted(CASES.glob("*.json"))])
def test_case(name, tmp_path):
    case = load(name)
    expect = case["expect"]
    problems = check_cuts(build(case, tmp_path / "t.gds"))
    assert layers(problems) == expect["layers"], problems
    assert len(problems) == len(expect["layers"]), problems
    assert all(p.startswith(case["cell"] + ": cut.size: ") for p in problems)
    assert len(points(problems)) == len(problems)
    if "text" in expect:
        assert any(expect["text"] in p for p in problems), problems
    if "at" in expect:
        assert points(problems) == [tuple(expect["at"])]


def test_sizes_are_the_kits():
    assert cut_sizes() == {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}


def test_sizes_follow_the_rule_values(tmp_path):
    rules = load_rules() | {"Cnt_a": 0.17}
    problems = check_cuts(build(load("clean"), tmp_path / "t.gds"), rules=rules)
    assert layers(problems) == ["Cont"] and "not 0.17 um square (Cnt.a)" in problems[0]


def test_rule_value_missing(tmp_path):
    rules = {key: value for key, value in load_rules().items() if key != "TV1_a"}
    with pytest.raises(CutCheckError, match="TV1_a"):
        check_cuts(build(load("clean"), tmp_path / "t.gds"), rules=rules)


def test_no_kit(tmp_path, monkeypatch):
    path = build(load("clean"), tmp_path / "t.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CutCheckError, match="no ihp-sg13g2 kit"):
        check_cuts(path)


def test_missing_file(tmp_path):
    with pytest.raises(CutCheckError, match="no such"):
        check_cuts(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(CutCheckError):
        check_cuts(junk)
    junk.write_text("this is not a layout\n")
    with pytest.raises(CutCheckError, match="not a GDSII stream"):
        check_cuts(junk)
    good = build(load("clean"), tmp_path / "good.gds").read_bytes()
    junk.write_bytes(good[: len(good) // 2])  # a GDS header, then cut off
    with pytest.raises(CutCheckError):
        check_cuts(junk)


def test_missing_cell(tmp_path):
    with pytest.raises(CutCheckError, match="NOPE"):
        check_cuts(build(load("clean"), tmp_path / "t.gds"), "NOPE")


def test_named_cell(tmp_path):
    assert check_cuts(build(load("clean"), tmp_path / "t.gds"), "CUTS") == []


def test_cli_exit_codes(tmp_path, capsys):
    good = build(load("clean"), tmp_path / "good.gds")
    bad = build(load("cont_bar"), tmp_path / "bad.gds")
    check_command(main, "cutcheck", good, bad, "CUTS", "cut.size", capsys)


def test_flattens_instances(tmp_path):
    path = build(load("cont_bar"), tmp_path / "t.gds")
    source = db.Layout()
    source.read(str(path))
    top = source.create_cell("TOP")
    top.insert(db.CellInstArray(source.cell("CUTS").cell_index(), db.Trans(10 * UM, 0)))
    source.write(str(path))
    problems = check_cuts(path)
    assert layers(problems) == ["Cont"] and problems[0].startswith("TOP: cut.size")
    assert points(problems) == [(10.5, 0.5)]


# the drawn cells, built from this tree

@pytest.mark.parametrize("name", REAL_CELLS)
def test_drawn_cell_passes(built_cells, name):
    assert check_cuts(built_cells / "gds" / f"{name}.gds", name) == []


def test_build_stops_on_a_narrow_contact(tmp_path, monkeypatch):
    merge = layout.Canvas.merge

    def narrowed(canvas):
        merge(canvas)
        contacts = canvas.cell.shapes(canvas.index["Cont"])
        first = min(contacts.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
        box = first.bbox()
        contacts.erase(first)
        contacts.insert(db.Box(box.left, box.center().y - 30, box.right, box.center().y + 30))

    monkeypatch.setattr(layout.Canvas, "merge", narrowed)
    with pytest.raises(builder.BuildError, match=r"cut check failed:\nsera_endcap: cut.size: Cont is 0.160 x 0.060 um"):
        builder.build_cell("sera_endcap", tmp_path, builder.default_pitch())
    assert not any((tmp_path / "gds").iterdir())
