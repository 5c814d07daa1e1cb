import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "sweep_layout.py"


@pytest.fixture(scope="module")
def sweep():
    spec = importlib.util.spec_from_file_location("sweep_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_sizing_fits_the_frame(sweep):
    from sera.frame import FRAME, load_rules
    rules = load_rules()
    for name, changes in sweep.SIZINGS.items():
        assert FRAME.check(rules, sweep.sizing(changes)) == [], name


def test_sizing_past_the_frame_is_refused_before_a_build(sweep, tmp_path):
    with pytest.raises(sweep.SweepError, match="above the largest nmos finger"):
        sweep.point("wide", dict(carry_n=1.5), tmp_path)
    assert not (tmp_path / "wide").exists()


def test_unknown_sizing_is_refused(sweep, tmp_path, capsys):
    assert sweep.main(["nokit_sizing", "--out", str(tmp_path)]) == 2
    assert "unknown sizing nokit_sizing" in capsys.readouterr().err


def test_table_keeps_the_column_order(sweep):
    row = {"sizing": "a", "width_um": 14.4}
    row |= {f"{label}_{figure}": float(index) for index, (label, figure) in
            enumerate((label, figure) for label in sweep.CORNERS for figure in sweep.FIGURES)}
    lines = sweep.table([row]).splitlines()
    assert lines[0].split(" | ")[2] == "typ_alt8_stage_rise_max_ps"
    assert lines[2].split(" | ")[2] == "0"
    assert lines[2].split(" | ")[-1].rstrip(" |") == str(2 * len(sweep.FIGURES) - 1)


def finished(code):
    return lambda *args, **kwargs: type("Run", (), {"returncode": code, "stdout": "", "stderr": "no build"})()


def test_failed_build_fails(sweep, monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "project_copy", lambda folder: folder.mkdir(parents=True))
    monkeypatch.setattr(sweep.subprocess, "run", finished(1))
    with pytest.raises(sweep.SweepError, match="failed"):
        sweep.point("first", sweep.SIZINGS["first"], tmp_path)


def test_missing_figure_fails(sweep, monkeypatch, tmp_path):
    def copy(folder):
        (folder / "build" / "extracted").mkdir(parents=True)
        for cell in sweep.CELLS:
            (folder / "build" / "extracted" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")

    monkeypatch.setattr(sweep, "project_copy", copy)
    monkeypatch.setattr(sweep.subprocess, "run", finished(0))
    monkeypatch.setattr(sweep.chain, "measure", lambda *args: {"alt8_stage_rise_max_ps": 80.0})
    with pytest.raises(sweep.SweepError, match="gave no alt8_stage_fall_max_ps"):
        sweep.point("first", sweep.SIZINGS["first"], tmp_path)
