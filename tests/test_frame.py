import dataclasses
import json

import pytest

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
