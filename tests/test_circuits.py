import re
from itertools import product
from pathlib import Path

import pytest

from sera import circuits
from sera.cells import CELLS, SLICES, record
from switchlevel import evaluate


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("M")]


def count(circuit):
    return len(device_lines(circuits.cdl(circuit)))


def core():
    circuit = circuits.Circuit("core", ["A", "B", "CI"], ["SB", "COB"])
    circuit.columns = circuits.mirror_core("A", "B", "CI", "SB", "COB")
    return circuit


# transistor counts

ROOT = Path(__file__).resolve().parent.parent


def half_adder_count():
    """Transistor count of the half adder as its design note in the cells document states it."""
    found = re.findall(r"``sera_ha_1`` has (\d+) transistors", (ROOT / "doc" / "cells.rst").read_text())
    assert len(found) == 1, "the half adder's design note gives no single transistor count"
    return int(found[0])


COUNTS = [("sera_fa_mirror_1", 28), ("sera_fa_mirror_2", 28), ("sera_fa_minterm_1", 32), ("sera_fa_even_1", 26),
          ("sera_fa_odd_1", 28), ("sera_ha_1", None), ("sera_inv_1", 2)]


@pytest.mark.parametrize("name, expected", COUNTS)
def test_transistor_count(name, expected):
    assert count(record(name).circuit()) == (expected or half_adder_count())


@pytest.mark.parametrize("name, expected", COUNTS)
def test_committed_cdl_count(name, expected):
    path = ROOT / "cells" / name / f"{name}.cdl"
    assert len(device_lines(path.read_text())) == (expected or half_adder_count())


def test_count_refuses_a_missing_note(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "cells.rst").write_text("``sera_ha_1`` has 14 transistors. ``sera_ha_1`` has 16 transistors.\n")
    with pytest.raises(AssertionError, match="no single transistor count"):
        half_adder_count()


def test_core_count():
    assert len(circuits.mirror_core("A", "B", "CI", "SB", "COB")) == 12
    assert count(core()) == 24


@pytest.mark.parametrize("name", SLICES)
def test_fingers_stay_on_one_line(name):
    single = device_lines(circuits.cdl(record(name).circuit()))
    double = device_lines(circuits.cdl(record(name).circuit(fingers=2)))
    assert len(double) == len(single)
    assert all(len(re.findall(r" ng=\d+ ", line)) == 1 for line in double)
    assert any(" ng=2 " in line for line in double)


@pytest.mark.parametrize("bits, expected", [(4, 108), (8, 216), (16, 432)])
def test_adder_count(bits, expected):
    even = count(record("sera_fa_even_1").circuit())
    odd = count(record("sera_fa_odd_1").circuit())
    assert bits // 2 * (even + odd) == expected == bits * 28 - bits


@pytest.mark.parametrize("name", SLICES)
def test_columns_pair_nmos_with_pmos(name):
    for nmos, pmos in record(name).circuit().columns:
        assert (nmos.kind, pmos.kind) == ("nmos", "pmos")
        assert nmos.gate == pmos.gate


def test_unknown_cell():
    with pytest.raises(ValueError) as error:
        record("sera_fa_nokit_1")
    for name in CELLS:
        assert name in str(error.value)


# switch-level logic

def full_adder(a, b, c):
    return a ^ b ^ c, (a & b) | (c & (a ^ b))


@pytest.mark.parametrize("name", ["sera_fa_mirror_2", "sera_fa_minterm_1"])
def test_other_full_adders(name):
    circuit = record(name).circuit()
    for a, b, c in product((0, 1), repeat=3):
        values = evaluate(circuit.transistors(), {"A": a, "B": b, "CI": c})
        s, co = full_adder(a, b, c)
        assert (values.get("S"), values.get("CO")) == (s, co), f"A={a} B={b} CI={c}"


def test_half_adder_and_inverter():
    half = record("sera_ha_1").circuit()
    for a, b in product((0, 1), repeat=2):
        values = evaluate(half.transistors(), {"A": a, "B": b})
        assert (values.get("S"), values.get("CO")) == (a ^ b, a & b), f"A={a} B={b}"
    inverter = record("sera_inv_1").circuit()
    for a in (0, 1):
        assert evaluate(inverter.transistors(), {"A": a}).get("Y") == 1 - a


def test_minterm_devices_take_one_width():
    found = {(t.kind, t.width, t.fingers) for t in record("sera_fa_minterm_1").circuit().transistors()}
    assert found == {("nmos", 0.74, 1), ("pmos", 1.12, 1)}


def test_mirror_two_doubles_every_device():
    one = widths(record("sera_fa_mirror_1").circuit())
    two = widths(record("sera_fa_mirror_2").circuit())
    assert one.keys() == two.keys()
    for name, (width, fingers) in one.items():
        assert two[name] == (pytest.approx(2 * width), 2 * fingers), name


@pytest.mark.parametrize("name, carry_in, inverted_in, outputs", [
    ("sera_fa_mirror_1", "CI", False, lambda s, co: {"S": s, "CO": co}),
    ("sera_fa_even_1", "CI", False, lambda s, co: {"S": s, "CON": 1 - co}),
    ("sera_fa_odd_1", "CIN", True, lambda s, co: {"S": s, "CO": co}),
    ("core", "CI", False, lambda s, co: {"SB": 1 - s, "COB": 1 - co}),
])
def test_truth_table(name, carry_in, inverted_in, outputs):
    circuit = core() if name == "core" else record(name).circuit()
    for a, b, c in product((0, 1), repeat=3):
        values = evaluate(circuit.transistors(), {"A": a, "B": b, carry_in: 1 - c if inverted_in else c})
        got = {net: values.get(net) for net in circuit.outputs}
        assert got == outputs(*full_adder(a, b, c)), f"A={a} B={b} carry={c}"


# sizing record

LIGHT = circuits.Sizing(carry_n=1.48, carry_p=2.96, carry_fingers=2, generate_n=0.5, generate_p=0.74,
                        generate_fingers=1, sum_n=0.5, sum_p=0.74, sum_carry_n=0.5, sum_carry_p=0.5,
                        inverter_n=0.74, inverter_p=1.12, carry_inverter_n=1.0, carry_inverter_p=2.0)


def widths(circuit):
    return {t.name: (t.width, t.fingers) for t in circuit.transistors()}


UNIFORM = dict(generate_n=None, generate_p=None, generate_fingers=None, sum_carry_n=None, sum_carry_p=None,
               carry_inverter_n=None, carry_inverter_p=None)


def test_sizing_defaults_follow_their_group():
    size = circuits.Sizing(carry_n=1.2, carry_p=2.4, carry_fingers=3, sum_n=0.6, sum_p=0.9, **UNIFORM)
    assert size.generate == (1.2, 2.4, 3)
    assert size.sum_carry == (0.6, 0.9)
    assert size.carry_inverter == (size.inverter_n, size.inverter_p)
    assert not size.split_carry and not size.split_sum


def test_each_group_takes_its_own_widths():
    mirror = widths(record("sera_fa_mirror_1").circuit(size=LIGHT))
    assert mirror["MN1"] == mirror["MN2"] == (0.5, 1) and mirror["MP2"] == (0.74, 1)
    assert mirror["MN3"] == mirror["MN5"] == (2.96, 2) and mirror["MP4"] == (5.92, 2)
    assert mirror["MN6"] == mirror["MN9"] == mirror["MP12"] == (0.5, 1)
    assert mirror["MN7"] == (0.5, 1) and mirror["MP10"] == (0.74, 1)
    assert mirror["MN14"] == (1.0, 1) and mirror["MN13"] == (0.74, 1)
    odd = widths(record("sera_fa_odd_1").circuit(size=LIGHT))
    assert odd["MN13"] == odd["MN14"] == (0.74, 1)


def test_groups_of_other_widths_get_runs_of_their_own():
    mirror = record("sera_fa_mirror_1").circuit(size=LIGHT)
    runs = [[n.name for n, _ in strip] for strip in mirror.strips]
    assert runs == [["MN2", "MN1"], ["MN3", "MN4", "MN5"], ["MN8", "MN7"], ["MN6", "MN9", "MN12"],
                    ["MN10", "MN11"], ["MN13"], ["MN14"]]
    even = record("sera_fa_even_1").circuit(size=circuits.Sizing(**UNIFORM))
    assert len(even.strips) == 3


def test_drive_scales_the_generate_pairs():
    two = widths(record("sera_fa_even_2").circuit(size=LIGHT))
    assert two["MN1"] == (1.0, 2) and two["MN3"] == (5.92, 4)
