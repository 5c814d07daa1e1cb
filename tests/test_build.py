import subprocess
import sys
from pathlib import Path

import pytest

from sera import build as builder
from sera.cells import CELLS, record

REPO = Path(__file__).resolve().parents[1]
COMMITTED = REPO / "cells"
SITE = 1.44
LEAST_PITCH = 14.4


def run_build(*args):
    return subprocess.run([sys.executable, "-m", "sera", "build", *args], cwd=REPO,
                          capture_output=True, text=True, timeout=300)


# parameter checks

def test_default_pitch_is_the_least():
    assert builder.default_pitch() == pytest.approx(LEAST_PITCH)


def test_least_pitch_passes():
    builder.check_parameters(CELLS, LEAST_PITCH, 1, None)


@pytest.mark.parametrize("cells, pitch, drive, fingers, message", [
    (CELLS, 18.7, 1, None, "multiple of the 1.44 um site"),
    (CELLS, LEAST_PITCH - SITE, 1, None, f"least pitch is {LEAST_PITCH:g} um"),
    (CELLS, LEAST_PITCH, 0, None, "least drive, 1"),
    (CELLS, LEAST_PITCH, 1, 0, "least finger count, 1"),
    (["sera_fa_nokit_1"], LEAST_PITCH, 1, None, ", ".join(CELLS)),
])
def test_check_parameters_fails(cells, pitch, drive, fingers, message):
    with pytest.raises(builder.BuildError) as error:
        builder.check_parameters(cells, pitch, drive, fingers)
    assert message in str(error.value)


# command line

@pytest.mark.parametrize("args, message", [
    (["--pitch", "18.7"], "multiple of the 1.44 um site"),
    (["--pitch", f"{LEAST_PITCH - SITE:.2f}"], f"least pitch is {LEAST_PITCH:g} um"),
    (["--drive", "0"], "least drive, 1"),
    (["--fingers", "0"], "least finger count, 1"),
    (["sera_fa_nokit_1"], ", ".join(CELLS)),
])
def test_cli_refuses(tmp_path, args, message):
    out = tmp_path / "out"
    result = run_build(*args, "--out", str(out))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = run_build("--out", str(out))
    assert result.returncode == 0, result.stderr
    return out


def test_build_writes_every_view(built):
    for name in CELLS:
        assert (built / "gds" / f"{name}.gds").is_file()
        for suffix in (".cdl", ".lef", ".v"):
            assert (built / "cells" / name / f"{name}{suffix}").is_file()
    assert (built / "cells" / "sera_slice.lef").is_file()


def test_committed_views_match_a_fresh_build(built):
    # the arrays' timing models are written by sera.macromodel, not by the build
    committed = sorted(path.relative_to(COMMITTED) for path in COMMITTED.rglob("*")
                       if path.is_file() and path.suffix != ".lib")
    fresh = sorted(path.relative_to(built / "cells") for path in (built / "cells").rglob("*") if path.is_file())
    assert committed == fresh
    for relative in committed:
        assert (COMMITTED / relative).read_bytes() == (built / "cells" / relative).read_bytes(), str(relative)


# drives and finger counts

@pytest.mark.parametrize("args, name", [
    pytest.param(["--drive", "2", "sera_fa_even_1"], "sera_fa_even_2",
                 marks=pytest.mark.xfail(strict=True, reason="listed miss miss:even_drive2_least_pitch")),
    (["--drive", "2", "--pitch", "28.8", "sera_fa_even_1"], "sera_fa_even_2"),
    (["--drive", "2", "sera_fa_mirror_2"], "sera_fa_mirror_2"),
    (["sera_fa_mirror_2"], "sera_fa_mirror_2"),
    (["--fingers", "3", "sera_fa_odd_1"], "sera_fa_odd_1"),
])
def test_layout_above_drive_one(tmp_path, args, name):
    out = tmp_path / "out"
    result = run_build(*args, "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert (out / "gds" / f"{name}.gds").is_file()
    cdl = (out / "cells" / name / f"{name}.cdl").read_text()
    assert f".SUBCKT {name} " in cdl


def test_drive_two_doubles_the_fingers():
    one = {t.name: t for t in record("sera_fa_mirror_1").circuit().transistors()}
    two = {t.name: t for t in record("sera_fa_mirror_2").circuit().transistors()}
    assert two["MN1"].fingers == 2 * one["MN1"].fingers
    assert two["MN14"].fingers == 2 and one["MN14"].fingers == 1
    assert two["MN6"].fingers == 2 and one["MN6"].fingers == 1


@pytest.mark.parametrize("cells, drive, message", [
    (["sera_fa_mirror_2"], 3, "drive-2 cell, but the drive is 3"),
    (["sera_fa_mirror_x"], 1, "unknown cell"),
    (["sera_fa_mirror_0"], 1, "unknown cell"),
])
def test_cell_names_refused(cells, drive, message):
    with pytest.raises(builder.BuildError, match=message):
        builder.cell_names(cells, drive)


def test_library_cells_route_their_carry_nets_first(tmp_path):
    result = run_build("--out", str(tmp_path / "out"))
    assert result.returncode == 0, result.stderr
    assert "note:" not in result.stdout + result.stderr
    sizes = {name: (tmp_path / "out" / "cells" / name / f"{name}.lef").read_text()
             for name in ("sera_fa_mirror_2", "sera_fa_minterm_1", "sera_ha_1", "sera_inv_1")}
    assert "SIZE 28.800 BY 7.560" in sizes["sera_fa_mirror_2"]
    assert "SIZE 15.840 BY 7.560" in sizes["sera_fa_minterm_1"]
    assert "SIZE 11.520 BY 7.560" in sizes["sera_ha_1"]
    assert "SIZE 4.320 BY 7.560" in sizes["sera_inv_1"]
