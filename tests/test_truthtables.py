import itertools
import shutil
from pathlib import Path

import pytest

from sera import truthtables
from sera.chain import Corner
from sera.truthtables import Row, StudyError

FIXTURES = Path(__file__).parent / "fixtures" / "lecture"
CASES = Path(__file__).parent / "cases" / "truthtables"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def tables():
    return truthtables.load_tables(FIXTURES)


def adder(carry_in=None):
    """Levels of a right full adder, or of one whose S ignores the carry in."""
    levels = []
    for a, b, c in itertools.product((0, 1), repeat=3):
        s = a ^ b ^ c if carry_in is None else a ^ b
        levels.append(({"A": a, "B": b, "CI": c}, {"S": s, "CO": (a & b) | (c & (a ^ b))}))
    return levels


# lecture tables

def test_fixture_tables_read():
    read = tables()
    assert [len(read[name]) for name in ("half", "full", "pg")] == [4, 8, 8]
    assert read["full"][3].values == {"A": 0, "B": 1, "CI": 1, "S": 0, "CO": 1}
    assert read["pg"][1].values == {"P": 0, "A": 0, "B": 1, "CI": 1, "S": 0, "CO": 0, "G": 0}


def test_propagate_generate_table_repeats_a_vector_and_misses_one():
    missing, repeated = truthtables.coverage(tables()["pg"], ["A", "B", "CI"])
    assert (missing, repeated) == ([(0, 0, 1)], [(0, 1, 1)])
    with pytest.raises(StudyError, match=r"misses \[\(0, 0, 1\)\] and repeats \[\(0, 1, 1\)\]"):
        truthtables.reference(tables()["pg"], ["A", "B", "CI"])


def test_propagate_column_against_both_definitions():
    rows = tables()["pg"]
    assert truthtables.column_against(rows, "or") == [2]
    assert truthtables.column_against(rows, "xor") == [2, 7, 8]
    assert truthtables.generate_against(rows) == []


@pytest.mark.parametrize("text, message", [
    ("A\tB\tSum\tCarry-out C <sub>out</sub>\n0\t0\t0\t2\n", "row 1 .* is not 4 binary values"),
    ("A\tB\tSum\tCarry-out C <sub>out</sub>\n0\t0\t0\n", "row 1 .* is not 4 binary values"),
    ("A\tB\tSum\tCarry\n0\t0\t0\t0\n", "headings"),
    ("A\tB\tSum\tCarry-out C <sub>out</sub>\n", "no rows"),
    ("Half Adder\n", "no heading line"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "half_adder.tsv"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        truthtables.read_table(path, truthtables.HALF_COLUMNS)


def test_missing_table_fails(tmp_path):
    shutil.copy(FIXTURES / "half_adder.tsv", tmp_path)
    with pytest.raises(StudyError, match="no lecture table .*full_adder.tsv"):
        truthtables.load_tables(tmp_path)


# levels

@pytest.mark.parametrize("value, expected", [(0.119, 0), (0.121, None), (1.079, None), (1.081, 1)])
def test_level_just_inside_and_past_each_rail(value, expected):
    assert truthtables.level(value, 1.2) == expected


def test_inverted_ports_of_the_alternating_slices():
    assert truthtables.signals("sera_fa_even_1")["CO"] == ("CON", True)
    assert truthtables.signals("sera_fa_odd_1")["CI"] == ("CIN", True)
    assert truthtables.signals("sera_fa_mirror_2")["CI"] == ("CI", False)
    with pytest.raises(StudyError, match="sera_inv_1 is not an adder"):
        truthtables.signals("sera_inv_1")


# checks

def test_right_adder_has_no_wrong_level():
    assert truthtables.wrong_levels(adder(), tables()["full"], ["A", "B", "CI"]) == []


def test_wrong_and_unsettled_levels_are_counted():
    levels = adder()
    levels[5][1]["CO"] = 0
    levels[6][1]["S"] = None
    wrong = truthtables.wrong_levels(levels, tables()["full"], ["A", "B", "CI"])
    assert wrong == [({"A": 1, "B": 0, "CI": 1}, "CO", 0, 1), ({"A": 1, "B": 1, "CI": 0}, "S", None, 0)]


def test_identities_by_hand():
    # P = A + B gives S = P xor CI wrong where A = B = 1, and CO = G + P CI right everywhere
    assert truthtables.identity_misses(adder(), "xor") == ([], [])
    sums, carries = truthtables.identity_misses(adder(), "or")
    assert sums == [{"A": 1, "B": 1, "CI": 0}, {"A": 1, "B": 1, "CI": 1}] and carries == []


def test_identities_of_an_adder_that_ignores_its_carry():
    sums, carries = truthtables.identity_misses(adder(carry_in=False), "xor")
    assert [vector["CI"] for vector in sums] == [1, 1, 1, 1] and carries == []


def test_table_rows_against_a_right_adder():
    assert truthtables.table_rows_against(adder(), tables()["pg"]) == {2: [("CO", 0, 1)]}


def test_study_figures_of_two_right_adders():
    levels = {"sera_fa_mirror_1": adder(), "sera_fa_even_1": adder()}
    figures, _ = truthtables.study(levels, tables())
    assert figures["wrong_levels"] == 0
    assert (figures["pg_xor_sum_misses"], figures["pg_xor_carry_misses"]) == (0, 0)
    assert (figures["pg_or_sum_misses"], figures["pg_or_carry_misses"]) == (4, 0)
    assert figures["lecture_pg_rows_against_cells"] == 1
    assert (figures["lecture_pg_missing_vectors"], figures["lecture_pg_repeated_vectors"]) == (1, 1)


def test_study_needs_a_full_adder():
    half = [({"A": a, "B": b}, {"S": a ^ b, "CO": a & b}) for a, b in itertools.product((0, 1), repeat=2)]
    with pytest.raises(StudyError, match="no full adder"):
        truthtables.study({"sera_ha_1": half}, tables())


# simulation, on behavioural adders whose levels are known by hand

def test_ideal_adders_simulate_right(tmp_path):
    cells = ["sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1", "sera_ha_1"]
    levels = truthtables.simulate(cells, (CASES / "ideal.spice").read_text(), TYPICAL, tmp_path)
    figures, _ = truthtables.study(levels, tables())
    assert figures["wrong_levels"] == 0 and figures["unsettled_levels"] == 0
    assert figures["pg_or_sum_misses"] == 6
    assert levels["sera_fa_odd_1"] == adder()


def test_faults_are_counted(tmp_path):
    # the mirror's S ignores CI: wrong at the four vectors with CI = 1; the half adder's CO sits at vdd/2 but at 1 1
    levels = truthtables.simulate(["sera_fa_mirror_1", "sera_ha_1"], (CASES / "faulty.spice").read_text(), TYPICAL,
                                  tmp_path)
    figures, found = truthtables.study(levels, tables())
    assert figures["sera_fa_mirror_1_wrong_levels"] == 4
    assert figures["sera_ha_1_wrong_levels"] == 3 == figures["unsettled_levels"]
    assert figures["pg_xor_sum_misses"] == 4
    assert {vector["CI"] for vector, _, _, _ in found["wrong"]["sera_fa_mirror_1"]} == {1}


def test_command_fails_without_the_cell(tmp_path, capsys):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no subcircuits\n")
    assert truthtables.main(["sera_fa_even_1", "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert "no subcircuit sera_fa_even_1" in capsys.readouterr().err


def test_command_refuses_a_cell_outside_the_study(tmp_path, capsys):
    assert truthtables.main(["sera_inv_1", "--folder", str(tmp_path)]) == 1
    assert "not an adder of the study" in capsys.readouterr().err


def test_cell_with_an_unknown_port_fails():
    netlist = ".subckt sera_ha_1 A B S CO VDD VSS VNW VPW EXTRA\n.ends\n"
    with pytest.raises(StudyError, match="port EXTRA"):
        truthtables.deck("sera_ha_1", netlist, TYPICAL)


def test_report_names_row_two(tmp_path):
    levels = {"sera_fa_mirror_1": adder()}
    _, found = truthtables.study(levels, tables())
    text = truthtables.report(found, tables(), TYPICAL)
    assert text.startswith(".. generated by python3 -m sera.truthtables")
    assert "Cout 0 where the cells give 1, inputs repeated" in text
    assert "never gives: 0 0 1." in text
