import json
import random
from pathlib import Path

import klayout.db as db
import pytest

from casegds import build, check_command, points
from sera.frame import UM
from sera.ringcheck import RingCheckError, check_rings, main

CASES = Path(__file__).parent / "cases" / "rings"


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


@pytest.mark.parametrize("name", [p.stem for p in sorted(CASES.glob("*.json"))])
def test_case(name, tmp_path):
    case = load(name)
    expect = case["expect"]
    problems = check_rings(build(case, tmp_path / "t.gds"))
    assert sorted({p.split(": ")[1] for p in problems}) == expect["rules"], problems
    assert all(p.startswith(case["cell"] + ": ") for p in problems)
    assert len(points(problems)) == len(problems)
    if "x_span" in expect:
        lo, hi = expect["x_span"]
        assert all(lo <= x <= hi for x, _ in points(problems)), problems
    if "width" in expect:
        assert all(expect["width"] in p for p in problems if ": nmosi.d: " in p)
    if "text" in expect:
        assert any(expect["text"] in p for p in problems)


def test_gap_is_named_near_the_gap(tmp_path):
    problems = check_rings(build(load("ring_gap"), tmp_path / "t.gds"))
    assert problems and all(0.62 <= x <= 3.7 and 0.62 <= y <= 2.63 for x, y in points(problems))


def test_missing_file(tmp_path):
    with pytest.raises(RingCheckError, match="no such"):
        check_rings(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(RingCheckError):
        check_rings(junk)
    good = build(load("closed_ring"), tmp_path / "good.gds").read_bytes()
    junk.write_bytes(good[: len(good) // 2])  # a GDS header, then cut off
    with pytest.raises(RingCheckError):
        check_rings(junk)


def test_missing_cell(tmp_path):
    with pytest.raises(RingCheckError, match="NOPE"):
        check_rings(build(load("closed_ring"), tmp_path / "t.gds"), "NOPE")


def test_named_cell(tmp_path):
    assert check_rings(build(load("closed_ring"), tmp_path / "t.gds"), "SLICE") == []


def test_cli_exit_codes(tmp_path, capsys):
    good = build(load("closed_ring"), tmp_path / "good.gds")
    bad = build(load("ring_gap"), tmp_path / "bad.gds")
    check_command(main, "ringcheck", good, bad, "SLICE", "iso.gap", capsys)


def test_flattens_instances(tmp_path):
    path = build(load("ring_gap"), tmp_path / "t.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.create_cell("TOP")
    top.insert(db.CellInstArray(layout.cell("SLICE").cell_index(), db.Trans(10 * UM, 0)))
    layout.write(str(path))
    problems = check_rings(path)
    assert problems and all(p.startswith("TOP: iso.gap") for p in problems)
    assert all(x > 10 for x, _ in points(problems))
