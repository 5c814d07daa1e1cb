import json
import random
from pathlib import Path

import klayout.db as db
import pytest

from casegds import build, check_command, points
from sera.frame import UM
from sera.tiecheck import TieCheckError, check_ties, main

CASES = Path(__file__).parent / "cases" / "ties"
REAL_CELLS = ["sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1", "sera_endcap",
              "sera_spacer_1", "sera_spacer_2", "sera_spacer_4"]


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


@pytest.mark.parametrize("name", [p.stem for p in sorted(CASES.glob("*.json"))])
def test_case(name, tmp_path):
    case = load(name)
    expect = case["expect"]
    problems = check_ties(build(case, tmp_path / "t.gds"))
    assert sorted({p.split(": ")[1] for p in problems}) == expect["rules"], problems
    assert all(p.startswith(case["cell"] + ": ") for p in problems)
    assert len(points(problems)) == len(problems)
    if "text" in expect:
        assert any(expect["text"] in p for p in problems), problems


def test_problem_is_placed_at_the_tie(tmp_path):
    problems = check_ties(build(load("endcap_no_via2"), tmp_path / "t.gds"))
    assert points(problems) == [(3.76, 1.54)]
    problems = check_ties(build(load("endcap_no_psd"), tmp_path / "t.gds"))
    assert points(problems) == [(1.15, 1.54)]


def test_missing_file(tmp_path):
    with pytest.raises(TieCheckError, match="no such"):
        check_ties(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(TieCheckError):
        check_ties(junk)
    good = build(load("endcap"), tmp_path / "good.gds").read_bytes()
    junk.write_bytes(good[: len(good) // 2])  # a GDS header, then cut off
    with pytest.raises(TieCheckError):
        check_ties(junk)


def test_missing_cell(tmp_path):
    with pytest.raises(TieCheckError, match="NOPE"):
        check_ties(build(load("endcap"), tmp_path / "t.gds"), "NOPE")


def test_named_cell(tmp_path):
    assert check_ties(build(load("slice"), tmp_path / "t.gds"), "SLICE") == []


def test_cli_exit_codes(tmp_path, capsys):
    good = build(load("endcap"), tmp_path / "good.gds")
    bad = build(load("endcap_no_via2"), tmp_path / "bad.gds")
    check_command(main, "tiecheck", good, bad, "ENDCAP", "tie.vnw", capsys)


def test_flattens_instances(tmp_path):
    path = build(load("slice_vpw_no_via3"), tmp_path / "t.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.create_cell("TOP")
    top.insert(db.CellInstArray(layout.cell("SLICE").cell_index(), db.Trans(10 * UM, 0)))
    layout.write(str(path))
    problems = check_ties(path)
    assert problems and all(p.startswith("TOP: tie.vpw") for p in problems)
    assert all(x > 10 for x, _ in points(problems))


# the drawn cells, built from this tree

@pytest.mark.parametrize("name", REAL_CELLS)
def test_drawn_cell_passes(built_cells, name):
    assert check_ties(built_cells / "gds" / f"{name}.gds", name) == []
