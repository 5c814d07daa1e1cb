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
    row |= {figure: -1.0 for figure in sweep.SPOT_FIGURES + sweep.PATH_FIGURES}
    row |= {f"{label}_{figure}": float(index) for index, (label, figure) in
            enumerate((label, figure) for label in sweep.CORNERS for figure in sweep.FIGURES)}
    lines = sweep.table([row]).splitlines()
    first = 2 + len(sweep.SPOT_FIGURES) + len(sweep.PATH_FIGURES)
    assert lines[0].split(" | ")[2] == "carry_slew_ratio"
    assert lines[0].split(" | ")[first] == "typ_alt8_stage_rise_max_ps"
    assert lines[2].split(" | ")[first] == "0"
    assert lines[2].split(" | ")[-1].rstrip(" |") == str(2 * len(sweep.FIGURES) - 1)


def spot(even_rise=(0.12, 0.10), sums=None):
    found = {}
    for cell in ("sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1"):
        carry_in = "CIN" if "odd" in cell else "CI"
        found[cell] = {"slew": {f"{carry_in}/rise": 0.1, f"{carry_in}/fall": 0.1, "A/rise": 0.11, "A/fall": 0.11,
                                "B/rise": 0.11, "B/fall": 0.11},
                       "sum": sums or {"A/rise/B0CI1": [0.2, 0.25, 0.3]}}
    found["sera_fa_even_1"]["slew"]["A/rise"], found["sera_fa_even_1"]["slew"]["B/rise"] = even_rise
    return found


@pytest.mark.parametrize("order", [(0.13, 0.10), (0.10, 0.13)])
def test_spot_takes_the_greatest_operand_slew_in_either_order(sweep, order):
    assert sweep.spot_summary(spot(order))["carry_slew_ratio"] == pytest.approx(1.3)


def test_spot_load_growth_worked_by_hand(sweep):
    # 200 ps at 1 fF, 250 ps less the jumper, 300 ps at max_capacitance
    found = sweep.spot_summary(spot(sums={"x": [0.2, 0.25, 0.3], "y": [0.3, 0.31, 0.32]}))
    assert found["s_carry_load_pct"] == pytest.approx(50.0)
    assert found["s_jumper_pct"] == pytest.approx(20.0)


def test_spot_without_a_slice_fails(sweep):
    found = spot()
    del found["sera_fa_odd_1"]
    with pytest.raises(sweep.SweepError, match="no spot figures of sera_fa_odd_1"):
        sweep.spot_summary(found)


def test_spot_without_the_carry_arc_fails(sweep):
    found = spot()
    del found["sera_fa_even_1"]["slew"]["CI/fall"]
    with pytest.raises(sweep.SweepError, match="no CI arc"):
        sweep.spot_summary(found)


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
    monkeypatch.setattr(sweep, "spot_figures", lambda folder, name: {})
    monkeypatch.setattr(sweep, "path_figures", lambda folder, name: {})
    monkeypatch.setattr(sweep.chain, "measure", lambda *args: {"alt8_stage_rise_max_ps": 80.0})
    with pytest.raises(sweep.SweepError, match="gave no alt8_stage_fall_max_ps"):
        sweep.point("first", sweep.SIZINGS["first"], tmp_path)


def test_bench_figures_are_read_by_name(sweep):
    text = "alt8_sta_worst_ps = 1177.2\nalt8_sta_over_sim_min = 1.06\nother = 3\nalt8_sta_over_sim_max = 1.15\n"
    assert sweep.read_figures(text, sweep.PATH_FIGURES) == {
        "alt8_sta_worst_ps": 1177.2, "alt8_sta_over_sim_min": 1.06, "alt8_sta_over_sim_max": 1.15}


def test_missing_bench_figure_fails(sweep):
    with pytest.raises(sweep.SweepError, match="gave no alt8_sta_over_sim_max"):
        sweep.read_figures("alt8_sta_worst_ps = 1\nalt8_sta_over_sim_min = 1\n", sweep.PATH_FIGURES)


def test_garbled_bench_figure_fails(sweep):
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.read_figures("alt8_sta_worst_ps = fast\n", sweep.PATH_FIGURES)


def test_a_failed_sizing_is_named_and_the_others_still_run(sweep, monkeypatch, tmp_path, capsys):
    def point(name, changes, out):
        if name == "small_sum":
            raise sweep.SweepError("small_sum: no build")
        return {"sizing": name, "width_um": 14.4} | {column: 1.0 for column in
                                                     sweep.SPOT_FIGURES + sweep.PATH_FIGURES} | {
            f"{label}_{figure}": 1.0 for label in sweep.CORNERS for figure in sweep.FIGURES}
    monkeypatch.setattr(sweep, "point", point)
    assert sweep.main(["first", "small_sum", "wide_carry", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "1 of 3 sizings failed: small_sum" in captured.err
    table = (tmp_path / "table.md").read_text()
    assert "| first |" in table and "| wide_carry |" in table and "small_sum" not in table


def test_a_block_that_fails_leaves_its_columns_failed(sweep, monkeypatch, tmp_path, capsys):
    def copy(folder):
        (folder / "build" / "extracted").mkdir(parents=True)
        for cell in sweep.CELLS:
            (folder / "build" / "extracted" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")

    def no_block(folder, name):
        raise sweep.SweepError(f"{name}: openroad failed:\nError: flow.tcl, 44 DPL-0036")
    monkeypatch.setattr(sweep, "project_copy", copy)
    monkeypatch.setattr(sweep.subprocess, "run", finished(0))
    monkeypatch.setattr(sweep, "spot_figures", lambda folder, name: {f: 1.0 for f in sweep.SPOT_FIGURES})
    monkeypatch.setattr(sweep, "path_figures", no_block)
    monkeypatch.setattr(sweep.chain, "measure", lambda *args: {f: 2.0 for f in sweep.FIGURES})
    assert sweep.main(["first", "--out", str(tmp_path)]) == 1
    assert "first: the block-timing bench failed: Error: flow.tcl, 44 DPL-0036" in capsys.readouterr().err
    row, = sweep.read_table((tmp_path / "table.md").read_text())
    assert row["alt8_sta_worst_ps"] is None and row["typ_alt8_stage_rise_max_ps"] == 2.0
    assert "     - failed" in sweep.rst([row])
