from pathlib import Path

import pytest

from sera import carryslew, libread

CASE = Path(__file__).parent / "cases" / "carryslew" / "even.lib"


def library(text=None):
    return libread.parse(text if text is not None else CASE.read_text())


def test_middle_point_ratios_worked_by_hand():
    # rise: A 150 ps, B 140 ps over CI 100 ps; fall: A 120 ps, B 125 ps over CI 100 ps
    slews = carryslew.liberty_slews(library(), "sera_fa_even_1")
    assert slews[("A", "rise")] == pytest.approx(0.150)
    assert slews[("B", "fall")] == pytest.approx(0.125)
    ratios = carryslew.ratios(slews, "CI")
    assert ratios == {"rise": pytest.approx(1.5), "fall": pytest.approx(1.25)}


def test_table_point_is_the_middle_of_both_indices():
    assert carryslew.table_point(library(), "sera_fa_even_1") == (0.3294, 0.0044)


@pytest.mark.parametrize("first, second", [(0.130, 0.126), (0.126, 0.130)])
def test_greatest_operand_arc_in_either_order(first, second):
    slews = {("CI", "rise"): 0.1, ("CI", "fall"): 0.1, ("A", "rise"): first, ("B", "rise"): second,
             ("A", "fall"): 0.1, ("B", "fall"): 0.1}
    assert carryslew.ratios(slews, "CI")["rise"] == pytest.approx(1.30)


def test_edges_are_kept_apart():
    slews = {("CI", "rise"): 0.1, ("CI", "fall"): 0.2, ("A", "rise"): 0.2, ("A", "fall"): 0.2}
    assert carryslew.ratios(slews, "CI") == {"rise": pytest.approx(2.0), "fall": pytest.approx(1.0)}


def test_missing_carry_input_arc_fails():
    text = CASE.read_text().replace('related_pin : "CI";', 'related_pin : "X";')
    with pytest.raises(carryslew.SlewError, match="no arc from CI"):
        carryslew.liberty_slews(library(text), "sera_fa_even_1")


def test_only_the_carry_arc_fails():
    text = CASE.read_text()
    for pin in ("A", "B"):
        text = text.replace(f'related_pin : "{pin}";', 'related_pin : "CI";', 1)
    with pytest.raises(carryslew.SlewError, match="two arcs from CI"):
        carryslew.liberty_slews(library(text), "sera_fa_even_1")


def test_missing_transition_table_fails():
    text = CASE.read_text().replace("fall_transition (delay_2d)", "fall_power (delay_2d)", 1)
    with pytest.raises(carryslew.SlewError, match="fall_transition"):
        carryslew.liberty_slews(library(text), "sera_fa_even_1")


def test_missing_cell_fails():
    with pytest.raises(carryslew.SlewError, match="sera_fa_odd_1"):
        carryslew.liberty_slews(library(), "sera_fa_odd_1")


def test_short_table_fails():
    text = CASE.read_text().replace('"0.03, 0.04, 0.15, 0.06, 0.07", \\', '"0.03, 0.04, 0.15, 0.06", \\', 1)
    with pytest.raises(carryslew.SlewError, match="values"):
        carryslew.liberty_slews(library(text), "sera_fa_even_1")


def test_garbled_liberty_fails():
    with pytest.raises(libread.LibertyError):
        library(CASE.read_text()[:400])


def test_zero_carry_transition_fails():
    with pytest.raises(carryslew.SlewError, match="no rise transition from CI"):
        carryslew.ratios({("CI", "rise"): 0.0, ("A", "rise"): 0.1}, "CI")


def test_command_fails_on_a_missing_liberty(tmp_path, capsys):
    assert carryslew.main(["--lib", str(tmp_path / "none_{corner}.lib")]) == 1
    assert "carryslew:" in capsys.readouterr().err


def test_command_prints_the_committed_figures(capsys):
    assert carryslew.main(["--corner", "typ_1p20V_25C", "--netlist", ""]) == 0
    printed = capsys.readouterr().out
    assert "carry_slew_ratio = " in printed
    assert "carry_slew_check" not in printed
