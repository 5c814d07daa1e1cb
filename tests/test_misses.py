import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sera import layout
from sera.build import default_pitch
from sera.cells import record
from sera.frame import UM
from sera.ringcheck import read_gds, region

ROOT = Path(__file__).parent.parent
MISSES = Path(__file__).parent / "cases" / "misses"
MIRROR = "sera_fa_mirror_1"

DRAW = ("from sera.build import default_pitch; from sera.cells import record; "
        f"cell = record({MIRROR!r}); "
        "canvas, _ = cell.draw(cell.circuit(None), default_pitch(), 'build/devices'); "
        "canvas.layout.write('patched.gds')")


@pytest.fixture(scope="module")
def source_contacts(built_cells, tmp_path_factory):
    """A copy of the package with mirror_s_source_contacts.patch applied, its layout drawn without the build's checks."""
    copy = tmp_path_factory.mktemp("miss")
    shutil.copytree(ROOT / "sera", copy / "sera", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(built_cells / "devices", copy / "build" / "devices")
    patch = MISSES / "mirror_s_source_contacts.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    drawn = subprocess.run([sys.executable, "-c", DRAW], cwd=copy, capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0, drawn.stderr
    return copy


def contacts(path):
    gds = read_gds(path)
    return {polygon.bbox() for polygon in region(gds, gds.top_cells()[0], "Cont").each()}


def source_strip_x(cache):
    cell = record(MIRROR)
    drawn = layout.SliceLayout(cell, cell.circuit(None), default_pitch(), cache)
    drawn.place()
    left = next(column for _, _, column, _, _, device in drawn.gates if device == "MN13")
    column = next(column for column in (left, left + 1) if drawn.tracks[column]["nmos"][0] == "VSS")
    return round(drawn.x(column) * UM)


def test_case_drops_one_source_contact(source_contacts, built_cells):
    clean = contacts(built_cells / "gds" / f"{MIRROR}.gds")
    patched = contacts(source_contacts / "patched.gds")
    x = source_strip_x(built_cells / "devices")
    before = [box for box in clean if box.center().x == x and box.top < 3 * UM]
    assert len(before) > 1 and patched < clean
    assert {box.center().x for box in clean - patched} == {x}
    strip = [box for box in patched if box.center().x == x and box.top < 3 * UM]
    assert len(strip) == 1 and strip[0].center().y == min(box.center().y for box in before)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a source strip left with one contact passes the ring, tie and cut checks and signoff's "
                          "drc and lvs (signoff/pending, miss:mirror_s_source_contacts)")
def test_build_refuses_one_source_contact(source_contacts):
    build = subprocess.run([sys.executable, "-m", "sera", "build", "--out", "build", MIRROR], cwd=source_contacts,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode != 0, build.stdout
