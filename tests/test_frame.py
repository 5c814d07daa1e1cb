import dataclasses
import json

import pytest

from sera.circuits import SIZING
from sera.frame import FRAME, RuleError, load_rules


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_default_frame_keeps_the_rules(rules):
    assert FRAME.check(rules) == []


@pytest.mark.parametrize("field, value, words", [
    ("ring_width", 0.615, "ring width"),
    ("column_pitch", 0.405, "column pitch"),
    ("row_pitch", 0.405, "row pitch"),
    ("nmos_bottom", 1.235, "nmos bottom"),
    ("endcap_guard", 3.195, "end cap guard"),
])
def test_just_past_a_limit(rules, field, value, words):
    problems = dataclasses.replace(FRAME, **{field: value}).check(rules)
    assert any(words in problem for problem in problems), problems


def test_height_off_the_row_grid(rules):
    problems = dataclasses.replace(FRAME, height=7.50).check(rules)
    assert any("whole number" in problem for problem in problems)


def test_rule_values_come_from_the_deck(rules):
    assert rules["NW_a"] == 0.62 and rules["Mn_d"] == 0.144 and rules["nmosi_b"] == 1.24


def test_missing_rule_file(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        load_rules(tmp_path / "absent.json")


def test_garbled_rule_file(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("{ drc_rules: ")
    with pytest.raises(RuleError, match="cannot read"):
        load_rules(path)


def test_rule_file_missing_a_value(tmp_path, rules):
    path = tmp_path / "rules.json"
    values = {key: value for key, value in rules.items() if key != "Mn_d"}
    path.write_text(json.dumps({"drc_rules": values}))
    with pytest.raises(RuleError, match="Mn_d"):
        load_rules(path)


def test_pin_columns_sit_on_the_track_grid():
    positions = FRAME.column_positions(12.96)
    ends = positions[:3] + positions[-3:]
    assert all(round(x * 1000) % 480 == 0 for x in ends), ends
    assert min(b - a for a, b in zip(positions, positions[1:])) >= 0.48 - 1e-9


def test_least_width_just_past_a_site():
    assert FRAME.least_width(28) == 18.72
    assert FRAME.least_width(29) == 20.16


def test_strip_overhang_below_the_contact_enclosure_is_refused():
    rules = load_rules()
    assert not FRAME.check(rules)
    problems = dataclasses.replace(FRAME, strip_overhang=0.149).check(rules)
    assert problems == ["strip overhang 0.149 um is below 0.15 um (Cnt.a / 2 + Cnt.c)"]


def test_columns_without_right_end_columns_stop_at_the_iso_margin():
    # a strip's activ ends 0.15 um past its centre, and nmosi.b keeps it 1.24 um from the edge
    assert FRAME.column_positions(4.32, 0) == [0.96, 1.44, 1.92, 2.4, 2.91]
    assert 2.91 + FRAME.strip_overhang + FRAME.iso_activ_margin <= 4.32
    assert FRAME.column_positions(4.30, 0)[-1] == 2.91
    assert FRAME.column_positions(4.299, 0) == [0.96, 1.44, 1.92, 2.4]
    assert FRAME.least_width(2, 0) == 4.32
    assert FRAME.least_width(3, 0) == 5.76
    assert FRAME.least_width(2) == 5.76


# the largest of rule values that are equal in this kit, each raised alone

@pytest.mark.parametrize("rule, value, words", [
    ("NW_a", 0.63, "ring width"),
    ("nmosi_d", 0.63, "ring width"),
    ("V1_c1", 0.066, "run end"),
    ("Vn_c1", 0.066, "run end"),
    ("NBL_c", 3.21, "end cap guard"),
    ("NBL_d", 3.21, "end cap guard"),
    ("NW_b1", 3.21, "end cap guard"),
])
def test_each_of_equal_rules_binds(rules, rule, value, words):
    problems = FRAME.check(dict(rules, **{rule: value}))
    assert any(words in problem for problem in problems), problems


@pytest.mark.parametrize("rule, value, words", [
    ("nmosi_b", 1.24, None),
    ("M1_b", 0.25, None),
    ("M1_b", 0.251, "strip space"),
    ("Mn_d", 0.148, None),
    ("Mn_d", 0.1481, "two-node Metal2 area"),
])
def test_rule_just_past_a_limit(rules, rule, value, words):
    problems = FRAME.check(dict(rules, **{rule: value}))
    if words is None:
        assert problems == []
    else:
        assert any(words in problem for problem in problems), problems


def test_iso_activ_margin_just_past(rules):
    assert dataclasses.replace(FRAME, iso_activ_margin=1.24).check(rules) == []
    problems = dataclasses.replace(FRAME, iso_activ_margin=1.235).check(rules)
    assert any("iso Activ margin" in problem for problem in problems), problems


def test_metal3_area_just_past(rules):
    frame = dataclasses.replace(FRAME, track_pitch=0.41)
    assert frame.check(dict(rules, Mn_d=0.146)) == []
    problems = frame.check(dict(rules, Mn_d=0.147))
    assert any("two-node Metal3 area" in problem for problem in problems), problems
    assert not any("Metal2" in problem for problem in problems), problems


# finger widths

def test_finger_limits(rules):
    assert FRAME.finger_limits(rules) == (1.48, 3.65)


@pytest.mark.parametrize("field, value, words", [
    ("carry_n", 1.48, None),
    ("carry_n", 1.485, "carry nmos finger 1.485 um is above"),
    ("carry_p", 3.65, None),
    ("carry_p", 3.655, "carry pmos finger 3.655 um is above"),
    ("sum_n", 0.30, None),
    ("sum_n", 0.295, "sum nmos finger 0.295 um is below"),
    ("inverter_p", 3.66, "inverter pmos finger"),
    ("sum_carry_p", 0.29, "sum on the carry pmos finger"),
])
def test_sizing_against_the_frame(rules, field, value, words):
    problems = FRAME.check(rules, dataclasses.replace(SIZING, **{field: value}))
    if words is None:
        assert problems == []
    else:
        assert any(words in problem for problem in problems), problems


@pytest.mark.parametrize("rule", ["Cnt_e", "M1_b"])
def test_either_gate_clearance_lowers_the_nmos_limit(rules, rule):
    nmos, _ = FRAME.finger_limits(dict(rules, **{rule: rules[rule] + 0.05}))
    assert nmos < FRAME.finger_limits(rules)[0]


@pytest.mark.parametrize("rule", ["nmosi_c", "Cnt_e"])
def test_either_pmos_clearance_lowers_the_pmos_limit(rules, rule):
    _, pmos = FRAME.finger_limits(dict(rules, **{rule: rules[rule] + 0.5}))
    assert pmos < FRAME.finger_limits(rules)[1]
