import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from sera import cells, liberty
from sera.arcs import (
    MAX_TRANSITION_NS,
    SLEWS_NS,
    CharacteriseError,
    Event,
    evaluate,
    events,
    loads_key,
    sense,
)
from sera.characterise import (
    JUMPER_UM,
    WIRE_PF_PER_UM,
    Corner,
    Model,
    Plan,
    Point,
    capacitance_summary,
    carry_load,
    cross_load,
    load_index,
    measure,
    read_corners,
    read_leakage,
    slew_limited,
    transient_deck,
)
from sera.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "characterise"
REPO = Path(__file__).parent.parent
VDD = 1.2
STEP = 1e-12


# logic

def test_evaluate_follows_verilog():
    majority = "(A & B) | (~CIN & (A ^ B))"
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert evaluate(majority, {"A": a, "B": b, "CIN": c}) == int(a + b + (1 - c) >= 2)
                assert evaluate("~((A & B) | (CI & (A ^ B)))", {"A": a, "B": b, "CI": c}) == int(a + b + c < 2)


@pytest.mark.parametrize("expression", ["A ^ Q", "A + B", "A ^ (B"])
def test_evaluate_refuses(expression):
    with pytest.raises(CharacteriseError):
        evaluate(expression, {"A": 1, "B": 0})


def test_events_and_senses_of_the_slices():
    even = cells.record("sera_fa_even_1")
    found = events(even)
    assert len(found) == 24
    assert all(dict(event.outputs).get("S") for event in found)
    assert sum("CON" in dict(event.outputs) for event in found) == 12
    assert sense(even, "A", "CON") == "negative_unate"
    assert sense(even, "CI", "S") == "non_unate"
    assert sense(cells.record("sera_fa_odd_1"), "CIN", "CO") == "negative_unate"
    assert sense(cells.record("sera_fa_mirror_1"), "B", "CO") == "positive_unate"


# loads

def test_load_index_spans_to_max_capacitance():
    assert load_index(0.3) == [0.001, 0.0234, 0.0648, 0.18, 0.3]
    assert load_index(0.0129)[-1] == 0.0129


def test_load_index_just_below_room():
    with pytest.raises(CharacteriseError):
        load_index(0.0128)


def test_slew_limited_takes_the_least_load_in_either_order():
    slow, fast = (1.0, 3.0), (0.5, 2.0)
    first = slew_limited([slow, fast])
    assert first == slew_limited([fast, slow])
    assert first == pytest.approx(0.1 + 1.5074 * 0.2 / 2.0, abs=2e-5)


def test_slew_limited_at_and_just_past_the_limit():
    assert slew_limited([(1.0, MAX_TRANSITION_NS)]) == 0.3
    assert slew_limited([(1.0, MAX_TRANSITION_NS + 0.001)]) < 0.3


def test_slew_limited_refuses_a_falling_slew():
    with pytest.raises(CharacteriseError):
        slew_limited([(2.8, 2.6)])


def test_carry_load_is_the_jumper_and_the_largest_carry_input():
    assert carry_load([0.004, 0.011]) == pytest.approx(JUMPER_UM * WIRE_PF_PER_UM + 0.011, abs=1e-5)
    assert carry_load([0.011, 0.004]) == carry_load([0.004, 0.011])
    with pytest.raises(CharacteriseError):
        carry_load([])


def test_capacitance_summary():
    summary = capacitance_summary([("rise", 0.010), ("fall", 0.014), ("rise", 0.012)])
    assert summary["rise"] == pytest.approx(0.011)
    assert summary["fall"] == pytest.approx(0.014)
    assert summary["most"] == 0.014
    with pytest.raises(CharacteriseError):
        capacitance_summary([])


def test_plan_points_of_a_related_output():
    plan = Plan({"S": [1, 2, 3, 4, 5], "CON": [1, 6, 7, 8, 9]}, {"S": ("CON", [1, 9])})
    points = plan.points(0.1)
    assert len(points) == 14
    assert (0.1, {"S": 3, "CON": 9}) in points
    assert (0.1, {"S": 7, "CON": 7}) in points
    alone = plan.points(0.1, {"S": "rise"})
    assert len(alone) == 10
    assert (0.1, {"S": 7, "CON": 7}) not in alone


def test_paired_plan_runs_each_position_once():
    plan = Plan({"S": [1, 2, 3, 4, 5], "CO": [1, 6, 7, 8, 9]}, {}, paired=True)
    points = plan.points(0.1)
    assert [loads for _, loads in points] == [{"S": 1, "CO": 1}, {"S": 2, "CO": 6}, {"S": 3, "CO": 7},
                                             {"S": 4, "CO": 8}, {"S": 5, "CO": 9}]
    assert plan.points(0.1, {"S": "rise"}) == points
    assert plan.loads_at("CO", 3) == {"S": 4, "CO": 8}
    assert plan.cross_points(0.1, {"S": "rise", "CO": "fall"}) == [(0.1, {"S": 5, "CO": 9}), (0.1, {"S": 5, "CO": 1}),
                                                                   (0.1, {"S": 1, "CO": 9})]
    assert plan.cross_points(0.1, {"S": "rise"}) == []


def test_plan_pairs_only_outputs_that_no_load_moves():
    from sera import characterise
    for name, paired in (("sera_fa_mirror_1", True), ("sera_fa_mirror_2", True), ("sera_ha_1", True),
                         ("sera_fa_even_1", False), ("sera_fa_minterm_1", False), ("sera_inv_1", False)):
        record = cells.record(name)
        model = characterise.Model(name, record, Corner("typ", "tt", 1.2, 25.0))
        model.max_capacitance = {output: 0.02 for output in record.outputs}
        assert characterise.plan(model).paired is paired, name


MIDDLE = SLEWS_NS[len(SLEWS_NS) // 2]


def paired_model(s_shift, co_shift, delay=0.2):
    """Mirror-like model whose S and CO delays move by the given shifts, ns, with the other output's load."""
    plan = Plan({"S": [0.001, 0.01], "CO": [0.001, 0.02]}, {}, paired=True)
    model = Model("adder", None, Corner("typ", "tt", VDD, 25), plan=plan)
    both = Event("A", "rise", (("B", 0), ("CI", 0)), (("S", "rise"), ("CO", "fall")))
    full = plan.loads_at("S", -1)
    model.cross[both] = {
        (MIDDLE, loads_key(full)): Point(MIDDLE, full, {"S": delay, "CO": delay}),
        (MIDDLE, loads_key(plan.cross_loads("S"))): Point(MIDDLE, plan.cross_loads("S"), {"S": delay + s_shift, "CO": delay}),
        (MIDDLE, loads_key(plan.cross_loads("CO"))): Point(MIDDLE, plan.cross_loads("CO"), {"S": delay, "CO": delay - co_shift}),
    }
    return model


@pytest.mark.parametrize("shifts, output", [((0.0005, 0.0009), "CO"), ((0.0009, 0.0005), "S")])
def test_cross_load_takes_the_worst_output_in_both_orders(shifts, output):
    shift, delay, event, found = cross_load(paired_model(*shifts))
    assert (found, shift, delay) == (output, pytest.approx(0.0009), 0.2)


@pytest.mark.parametrize("shift, passes", [(0.002, True), (0.00201, False)])
def test_cross_load_bound_is_one_percent(shift, passes):
    model = paired_model(shift, 0.0)
    if passes:
        assert cross_load(model)[0] == pytest.approx(shift)
    else:
        with pytest.raises(CharacteriseError, match="cannot be paired"):
            cross_load(model)


def test_cross_load_holds_each_event_to_its_own_bound():
    model = paired_model(0.003, 0.0, delay=0.5)
    plan = model.plan
    fast = Event("B", "rise", (("A", 0), ("CI", 0)), (("S", "rise"), ("CO", "fall")))
    full = plan.loads_at("S", -1)
    model.cross[fast] = {
        (MIDDLE, loads_key(full)): Point(MIDDLE, full, {"S": 0.1, "CO": 0.1}),
        (MIDDLE, loads_key(plan.cross_loads("S"))): Point(MIDDLE, plan.cross_loads("S"), {"S": 0.1, "CO": 0.1}),
        (MIDDLE, loads_key(plan.cross_loads("CO"))): Point(MIDDLE, plan.cross_loads("CO"), {"S": 0.1, "CO": 0.1015}),
    }
    with pytest.raises(CharacteriseError, match="CO moves 1.50 ps of 100.0 ps"):
        cross_load(model)


def test_cross_load_floor_for_a_fast_output():
    assert cross_load(paired_model(0.001, 0.0, delay=0.05))[0] == pytest.approx(0.001)
    with pytest.raises(CharacteriseError, match="cannot be paired"):
        cross_load(paired_model(0.00101, 0.0, delay=0.05))


def test_cross_load_refuses_a_missing_transient():
    model = paired_model(0.0, 0.0)
    points = next(iter(model.cross.values()))
    points.pop((MIDDLE, loads_key(model.plan.cross_loads("CO"))))
    with pytest.raises(CharacteriseError, match="no cross-load transient of CO"):
        cross_load(model)


def test_cross_load_refuses_a_cell_that_never_moves_two_outputs():
    model = paired_model(0.0, 0.0)
    model.cross.clear()
    with pytest.raises(CharacteriseError, match="not shown independent"):
        cross_load(model)


def test_cross_load_is_none_for_an_unpaired_plan():
    model = paired_model(0.0, 0.0)
    model.plan.paired = False
    assert cross_load(model) is None


def test_related_output_index_is_the_carry_max_capacitance_alone():
    from sera import cells, characterise
    model = characterise.Model("sera_fa_even_1", cells.record("sera_fa_even_1"), Corner("typ", "tt", 1.2, 25.0))
    model.max_capacitance = {"S": 0.3, "CON": 0.02038}
    found = characterise.plan(model)
    assert found.related == {"S": ("CON", [0.02038])}
    assert found.loads["CON"][-1] == 0.02038
    assert all(loads["CON"] == 0.02038 for _, loads in found.points(0.1, {"S": "rise"}))


# corners

def test_read_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    assert read_corners(path) == [Corner("typ", "tt", 1.2, 25.0)]


@pytest.mark.parametrize("text", ['kind = "cells"\n', '[[corner]]\nname = "typ"\nvdd = 1.2\ntemp = 25\n',
                                  '[[corner]\nname = "typ"\n'])
def test_read_corners_refuses(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError):
        read_corners(path)


def test_read_corners_missing_file(tmp_path):
    with pytest.raises(CharacteriseError):
        read_corners(tmp_path / "none.toml")


# measurement

FALLING = Event("A", "rise", (("B", 1), ("CI", 0)), (("S", "fall"), ("CON", "fall")))


def ramp(times, start, stop, low, high):
    values = []
    for time in times:
        share = min(1.0, max(0.0, (time - start) / (stop - start)))
        values.append(low + (high - low) * share)
    return values


def write_waves(path, columns):
    names = list(columns)
    lines = [" ".join(["time"] + names[1:])]
    for row in zip(*columns.values()):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def waves(s_fall=(200e-12, 300e-12), end=400e-12, s_edge="fall"):
    times = [k * STEP for k in range(int(round(end / STEP)) + 1)]
    s = ramp(times, *s_fall, VDD, 0.0) if s_edge == "fall" else ramp(times, *s_fall, 0.0, VDD)
    supply = [-1e-3 if 200 <= k <= 210 else -1e-10 for k in range(len(times))]
    return {"time": times,
            "v(a)": ramp(times, 10e-12, 110e-12, 0.0, VDD),
            "v(s)": s,
            "v(con)": ramp(times, 100e-12, 140e-12, VDD, 0.0),
            "i(vvdd)": supply,
            "i(vvnw)": [0.0] * len(times),
            "i(vin)": [-2e-5 if 10 <= k <= 110 else 0.0 for k in range(len(times))]}


def test_measure_by_hand(tmp_path):
    path = tmp_path / "point0.txt"
    write_waves(path, waves())
    point = measure(path, FALLING, 0.06, {"S": 0.001, "CON": 0.001}, VDD)
    assert point.delays["S"] == pytest.approx(0.190, abs=1e-6)
    assert point.slews["S"] == pytest.approx(0.060, abs=1e-6)
    assert point.delays["CON"] == pytest.approx(0.060, abs=1e-6)
    assert point.slews["CON"] == pytest.approx(0.024, abs=1e-6)
    # 1 mA for 10 ps plus two 1 ps edges at half of it, at 1.2 V; falling loads take nothing
    assert point.energy == pytest.approx(VDD * 1e-3 * 11e-12 * 1e12, rel=1e-6)
    assert point.charge == pytest.approx(2e-5 * 101e-12 * 1e12, rel=1e-6)


def test_measure_rising_load_energy(tmp_path):
    path = tmp_path / "point0.txt"
    columns = waves(s_edge="rise", s_fall=(200e-12, 400e-12), end=380e-12)
    write_waves(path, columns)
    event = Event("A", "rise", (("B", 0), ("CI", 0)), (("S", "rise"),))
    load = 0.010
    point = measure(path, event, 0.06, {"S": load, "CON": 0.001}, VDD)
    left = columns["v(s)"][-1]
    expected = VDD * 1e-3 * 11e-12 + load * 1e-12 * VDD * (VDD - left) - load * 1e-12 * VDD * VDD
    assert point.energy == pytest.approx(expected * 1e12, abs=1e-8)


def flat_s(columns):
    columns["v(s)"] = [VDD] * len(columns["time"])


def s_back_up(columns):
    columns["v(s)"] = [value if time < 350e-12 else VDD for time, value in zip(columns["time"], columns["v(s)"])]


def no_input_current(columns):
    del columns["i(vin)"]


@pytest.mark.parametrize("damage, message", [(flat_s, "never crosses"), (s_back_up, "not a fall"),
                                             (no_input_current, "no column")])
def test_measure_refuses_a_bad_transient(tmp_path, damage, message):
    path = tmp_path / "point0.txt"
    columns = waves()
    damage(columns)
    write_waves(path, columns)
    with pytest.raises(CharacteriseError, match=message):
        measure(path, FALLING, 0.06, {"S": 0.001, "CON": 0.001}, VDD)


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "no_header.txt", "missing.txt"])
def test_measure_refuses_bad_files(name):
    with pytest.raises((CharacteriseError, SpiceError)):
        measure(CASES / name, FALLING, 0.06, {"S": 0.001, "CON": 0.001}, VDD)


# leakage

def test_read_leakage_counts_inputs_at_a_high_level():
    record = SimpleNamespace(inputs=["A"])
    text = "state 0 -1e-10 -1e-12 -5e-12\nstate 1 -2e-10 -1e-12 -5e-12\n"
    found = read_leakage(text, record, VDD)
    assert found[(("A", 0),)] == pytest.approx(1.01e-10 * VDD * 1e12)
    assert found[(("A", 1),)] == pytest.approx(2.06e-10 * VDD * 1e12)


@pytest.mark.parametrize("name", ["leakage_garbled.out", "leakage_short.out"])
def test_read_leakage_refuses(name):
    record = SimpleNamespace(inputs=["A", "B", "CI"])
    with pytest.raises(CharacteriseError):
        read_leakage((CASES / name).read_text(), record, VDD)


# slowest side state

XOR = SimpleNamespace(name="xor", inputs=["A", "B"], outputs=["Y"], functions={"Y": "A ^ B"},
                      related_output={}, supplies=("VDD", "VSS", "VNW", "VPW"), bias=("VNW", "VPW"))


def xor_model(first, second):
    """Y rises from A rising with B = 0 (first) and from A falling with B = 1 (second)."""
    loads = [0.001, 0.002, 0.003, 0.004, 0.005]
    model = Model("xor", XOR, Corner("typ", "tt", VDD, 25), plan=Plan({"Y": loads}, {}))
    rising = Event("A", "rise", (("B", 0),), (("Y", "rise"),))
    falling = Event("A", "fall", (("B", 1),), (("Y", "rise"),))
    for event, delay, slew in ((rising, first, 0.05), (falling, second, 0.07)):
        model.points[event] = {(s, loads_key({"Y": load})): Point(s, {"Y": load}, {"Y": delay}, {"Y": slew}, 0.002)
                               for s in SLEWS_NS for load in loads}
    return model, rising, falling


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_slowest_side_state_in_both_orders(order):
    model, rising, falling = xor_model(*order)
    delay, slew, states = liberty.slowest(model, "A", "Y", "rise")
    assert set(delay.values.values()) == {0.2}
    assert set(slew.values.values()) == {0.07}
    assert set(states.values()) == {rising if order[0] > order[1] else falling}
    assert liberty.slowest(model, "A", "Y", "fall") is None


def test_energy_is_shared_among_moved_outputs():
    model, rising, _ = xor_model(0.1, 0.2)
    table = liberty.energy(model, "A", "Y", "rise")
    assert all(value == pytest.approx(0.002) for value in table.values.values())
    shared = Event("A", "rise", (("B", 0),), (("Y", "rise"), ("Z", "fall")))
    model.points[shared] = model.points.pop(rising)
    table = liberty.energy(model, "A", "Y", "rise")
    assert all(value == pytest.approx((0.001 + 0.002) / 2) for value in table.values.values())


# decks

def test_transient_deck_stops_each_point(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    record = cells.record("sera_fa_even_1")
    netlist = ".subckt sera_fa_even_1 A B CI S CON VDD VSS VNW VPW\n.ends\n"
    event = events(record)[0]
    points = [(0.0186, {"S": 0.001, "CON": 0.001}), (2.5074, {"S": 0.3, "CON": 0.02})]
    deck = transient_deck("sera_fa_even_1", netlist, Corner("typ", "tt", VDD, 25), record, event, points)
    assert deck.count("stop when v(done) > 0.5") == 2
    assert deck.count("\ntran ") == 2
    assert "alter cload_s = 3e-13" in deck
    with pytest.raises(CharacteriseError, match="ports"):
        transient_deck("sera_fa_even_1", netlist.replace(" VPW", " VPW BODY"), Corner("typ", "tt", VDD, 25),
                       record, event, points)


# verilog delays

def test_specify_delays_are_the_middle_of_the_tables(tmp_path):
    from sera import views
    record = cells.record("sera_fa_even_1")
    delays = views.specify_delays(CASES / "specify.lib", record)
    assert delays == {("A", "S"): (0.5, 0.6), ("CI", "CON"): (0.125, 0.25)}
    path = tmp_path / "even.v"
    views.write_record_verilog(path, record, liberty=CASES / "specify.lib")
    text = path.read_text()
    assert "    (A => S) = (0.500, 0.600);" in text
    assert "    (CI => CON) = (0.125, 0.250);" in text
    assert "    // specify tables at input transition 3 ns\n" in text
    assert "    // load S 3000.00 fF with CON at 1000.00 fF, CON 3000.00 fF\n" in text
    assert views.read_specify(text) == {("A", "S"): (0.5, 0.6), ("CI", "CON"): (0.125, 0.25)}
    assert views.specify_delays(CASES / "specify.lib", cells.record("sera_fa_odd_1")) is None


@pytest.mark.parametrize("cell", ["sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1"])
def test_committed_specify_is_the_typical_table_at_its_stated_point(cell):
    from sera import libread, views
    text = (REPO / "cells" / cell / f"{cell}.v").read_text()
    (pin, output), (rise, fall) = next(iter(views.read_specify(text).items()))
    slew = float(re.search(r"// sera_typ_1p20V_25C tables at input transition ([\d.]+) ns", text).group(1))
    stated = re.search(rf"// load .*\b{output} ([\d.]+) fF( with \w+ at ([\d.]+) fF)?", text)
    point = [slew, float(stated.group(1)) / 1e3] + ([float(stated.group(3)) / 1e3] if stated.group(2) else [])
    library = libread.parse((REPO / "lib" / "sera_typ_1p20V_25C.lib").read_text())
    timing = [group for group in library.one("cell", cell).one("pin", output).find("timing")
              if group.attributes["related_pin"] == pin]
    # an S arc is split by sense, and the specify delay is the later of its two arcs
    assert len(timing) == (2 if output == "S" else 1)
    for name, value in (("cell_rise", rise), ("cell_fall", fall)):
        found = []
        for group in timing:
            table = group.one(name)
            index, _ = libread.table(table)
            position = []
            for points, wanted in zip(index, point):
                near = [k for k, at in enumerate(points) if abs(at - wanted) <= 5e-6 + 1e-3 * wanted]
                assert len(near) == 1, (name, points, wanted)
                position += near
            assert len(position) == len(index)
            found.append(libread.lookup(table, *position))
        assert max(found) == pytest.approx(value, abs=5e-4)


@pytest.mark.parametrize("text, message", [
    ("module x;\nendmodule\n", "no single specify"),
    ("  specify\n  endspecify\n", "no delay"),
    ("  specify\n    (A => S) = (0.5 0.6);\n  endspecify\n", "cannot read"),
    ("  specify\n    (A => S) = (0.5, 0.6);\n  specify\n  endspecify\n", "no single specify"),
])
def test_specify_reader_refuses_what_it_cannot_read(text, message):
    from sera import views
    with pytest.raises(ValueError, match=message):
        views.read_specify(text)


def test_specify_refuses_a_path_that_the_cell_lacks(tmp_path):
    from sera import views
    with pytest.raises(ValueError, match="no path"):
        views.write_verilog(tmp_path / "x.v", "x", ["A"], ["Y"], {"Y": "~A"}, delays={("B", "Y"): (0.1, 0.1)})


def test_liberty_reader_refuses_garbled_text():
    from sera import libread
    with pytest.raises(libread.LibertyError):
        libread.parse("library (x) { cell (y) { area : 1; }")
    with pytest.raises(libread.LibertyError):
        libread.parse("cell (y) { }")


# hand-check bench

def two_edges(path, output_edges=True):
    times = [k * STEP for k in range(1001)]
    a = ramp(times, 100e-12, 110e-12, 0, VDD)
    a = [value if time < 600e-12 else VDD - ramp([time], 600e-12, 610e-12, 0, VDD)[0] for time, value in zip(times, a)]
    s = [value if time < 600e-12 else VDD - ramp([time], 700e-12, 760e-12, 0, VDD)[0]
         for time, value in zip(times, ramp(times, 300e-12, 400e-12, 0, VDD))]
    if not output_edges:
        s = [0.0] * len(times)
    write_waves(path, {"time": times, "v(n_a)": a, "v(n_s)": s, "v(n_co)": [0.0] * len(times)})


def test_handcheck_edges_by_hand(tmp_path):
    from sera import handcheck
    record = SimpleNamespace(outputs=["S", "CO"])
    two_edges(tmp_path / "waves.txt")
    found = handcheck.edges(tmp_path / "waves.txt", record, "A", VDD)
    assert [(edge, output, direction) for edge, output, direction, _, _ in found] == [
        ("rise", "S", "rise"), ("fall", "S", "fall")]
    assert found[0][3] == pytest.approx(0.350 - 0.105, abs=1e-6)
    assert found[0][4] == pytest.approx(0.060, abs=1e-6)
    assert found[1][3] == pytest.approx(0.730 - 0.605, abs=1e-6)


def test_handcheck_refuses_missing_crossings(tmp_path):
    from sera import handcheck
    record = SimpleNamespace(outputs=["S", "CO"])
    path = tmp_path / "waves.txt"
    write_waves(path, {"time": [0.0, 1e-12], "v(n_a)": [0.0, 0.0], "v(n_s)": [0.0, 0.0], "v(n_co)": [0.0, 0.0]})
    with pytest.raises(handcheck.CheckError):
        handcheck.edges(path, record, "A", VDD)
    with pytest.raises(SpiceError, match="not a number"):
        handcheck.edges(CASES / "garbled.txt", record, "A", VDD)


def test_handcheck_needs_signoff(monkeypatch):
    from sera import handcheck
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert handcheck.main([]) == 1


# kit comparison

def test_kit_compare_interpolates_and_refuses_outside():
    import importlib.util
    spec = importlib.util.spec_from_file_location("kit_compare", Path(__file__).parent.parent / "scripts" / "kit_compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    from sera import libread
    library = libread.parse((CASES / "specify.lib").read_text())
    table = library.one("cell", "sera_fa_even_1").one("pin", "CON").find("timing")[0].one("cell_fall")
    assert module.interpolate(table, 3, 3) == pytest.approx(0.25)
    assert module.interpolate(table, 2.5, 3) == pytest.approx((0.1 + 0.25) / 2)
    with pytest.raises(ValueError):
        module.interpolate(table, 3.1, 3)


@pytest.mark.parametrize("rise, fall, edge", [((0.61, 0.52), (0.70, 0.70), "rise"), ((0.70, 0.70), (0.61, 0.52), "fall")])
def test_handcheck_added_delay_takes_the_edge_that_waits_for_the_carry(rise, fall, edge):
    from sera import handcheck
    # heavy and light runs of each edge; the table sits 1 ps above the heavy run of the chosen edge
    simulated = {("heavy", "rise"): rise[0], ("light", "rise"): rise[1],
                 ("heavy", "fall"): fall[0], ("light", "fall"): fall[1]}
    tables = {"rise": 0.611 if edge == "rise" else 0.70, "fall": 0.611 if edge == "fall" else 0.70}
    ratio, added = handcheck.added_ratio(tables, simulated)
    assert added == pytest.approx(0.09)
    assert ratio == pytest.approx(0.091 / 0.09)


def test_handcheck_added_delay_too_small_to_compare():
    from sera import handcheck
    simulated = {("heavy", "rise"): 0.5049, ("light", "rise"): 0.5, ("heavy", "fall"): 0.7, ("light", "fall"): 0.7}
    with pytest.raises(handcheck.CheckError, match="too little"):
        handcheck.added_ratio({"rise": 0.505, "fall": 0.7}, simulated)
    simulated[("heavy", "rise")] = 0.5051
    assert handcheck.added_ratio({"rise": 0.5051, "fall": 0.7}, simulated)[0] == pytest.approx(1.0)


def test_s_arcs_split_by_sense_worked_by_hand():
    from sera import liberty
    record = cells.record("sera_fa_even_1")
    # S = A ^ B ^ CI rises with A where B and CI are equal, and falls with A where they differ
    assert liberty.arcs_of(record, "A", "S", "non_unate") == [
        ("positive_unate", [(("B", 0), ("CI", 0)), (("B", 1), ("CI", 1))]),
        ("negative_unate", [(("B", 0), ("CI", 1)), (("B", 1), ("CI", 0))])]
    assert liberty.arcs_of(record, "A", "CON", "negative_unate") == [("negative_unate", ())]
    rise = Event("A", "rise", (("B", 0), ("CI", 0)), (("S", "rise"),))
    fall = Event("A", "fall", (("B", 0), ("CI", 1)), (("S", "rise"),))
    assert liberty.follows(rise, "rise", "positive_unate") and not liberty.follows(rise, "rise", "negative_unate")
    assert liberty.follows(fall, "rise", "negative_unate") and not liberty.follows(fall, "rise", "positive_unate")
    assert liberty.follows(rise, "rise", "non_unate") and liberty.follows(fall, "rise", "non_unate")


@pytest.mark.parametrize("cell", ["sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1"])
def test_committed_s_arcs_are_one_of_each_sense(cell):
    from sera import libread
    library = libread.parse((REPO / "lib" / "sera_typ_1p20V_25C.lib").read_text())
    pin = library.one("cell", cell).one("pin", "S")
    for related in cells.record(cell).inputs:
        timing = [group for group in pin.find("timing") if group.attributes["related_pin"] == related]
        assert sorted(group.attributes["timing_sense"] for group in timing) == ["negative_unate", "positive_unate"]
        assert all(len(group.attributes["when"].split("|")) == 2 for group in timing)


# cross-load shift against a second simulation

HAND_DECK = """* {cell}, S delay with CO at {co:g} pF
.lib {models} mos_tt
.temp 25
.include cell.spice
xdut {nodes} {cell}
vvdd vdd 0 1.2
vvss vss 0 0
vvnw vnw 0 1.2
vvpw vpw 0 0
va a 0 pwl(0 0 5p 0 {end:.6g} 1.2)
vb b 0 1.2
vci ci 0 0
cs s 0 {s:g}p
cco co 0 {co:g}p
.option method=gear reltol=1e-4
.tran 0.5p 3n
.meas tran delay trig v(a) val=0.6 rise=1 targ v(s) val=0.6 fall=1
.end
"""


def hand_delay(folder, netlist, s_load, co_load, slew):
    from sera import characterise, spice
    folder.mkdir(parents=True)
    spice.write_spiceinit(folder)
    (folder / "cell.spice").write_text(netlist)
    nodes = " ".join(port.lower() for port in spice.subckt_ports(netlist, "sera_fa_mirror_1"))
    deck = folder / "deck.sp"
    deck.write_text(HAND_DECK.format(cell="sera_fa_mirror_1", models=Path(spice.pdk_root()) / spice.MODELS,
                                     nodes=nodes, end=5e-12 + characterise.ramp(slew), s=s_load, co=co_load))
    text = spice.run_all([deck], 1)[0].log
    found = re.search(r"^delay\s*=\s*([-+\d.eE]+)", text, re.MULTILINE)
    assert found, text[-500:]
    return float(found.group(1)) * 1e9


def test_cross_load_shift_matches_a_second_simulation(tmp_path, extracted):
    from sera import characterise
    record = cells.record("sera_fa_mirror_1")
    corner = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    event = Event("A", "rise", (("B", 1), ("CI", 0)), (("S", "fall"), ("CO", "rise")))
    slew, s_load = MIDDLE, 0.06
    points = [(slew, {"S": s_load, "CO": 0.02}), (slew, {"S": s_load, "CO": 0.001})]
    deck = characterise.transient_deck("sera_fa_mirror_1", extracted, corner, record, event, points,
                                       trtol=characterise.CROSS_TRTOL)
    run = characterise.Run(tmp_path / "tables", deck, extracted)
    characterise.run_all([run], 1)
    table = [measure(run.folder / f"point{k}.txt", event, slew, loads, 1.2).delays["S"]
             for k, (_, loads) in enumerate(points)]
    hand = [hand_delay(tmp_path / f"hand{k}", extracted, s_load, loads["CO"], slew)
            for k, (_, loads) in enumerate(points)]
    for found, second in zip(table, hand):
        assert found == pytest.approx(second, rel=0.01)
    assert abs(table[0] - table[1]) == pytest.approx(abs(hand[0] - hand[1]), abs=3e-4)


def kit_compare_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("kit_compare", Path(__file__).parent.parent / "scripts" / "kit_compare.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_kit_compare_cell_rows_worked_by_hand():
    from sera import libread
    module = kit_compare_module()
    cases = Path(__file__).parent / "cases" / "kitcompare"
    ours, kit = (libread.parse((cases / name).read_text()) for name in ("ours.lib", "kit.lib"))
    rows = {item: (mine, reference) for item, mine, reference in module.cell_rows(ours, kit, "sera_inv_1", 0.3, 0.021)}
    assert rows["area (um2)"] == (32.0, 8.0)
    assert rows["leakage (pW)"] == (90.0, 60.0)
    assert rows["A capacitance (fF)"] == (pytest.approx(5.0), pytest.approx(2.5))
    # the middle of both indices: the mean of the four corners
    assert rows["A to Y rise (ps)"] == (pytest.approx(50.0), pytest.approx(25.0))
    assert rows["A to Y fall (ps)"] == (pytest.approx(60.0), pytest.approx(120.0))


def test_kit_compare_cells_refuses_a_missing_cell_or_number(tmp_path, capsys):
    from sera import libread
    module = kit_compare_module()
    cases = Path(__file__).parent / "cases" / "kitcompare"
    ours, kit = (libread.parse((cases / name).read_text()) for name in ("ours.lib", "kit.lib"))
    assert module.print_cells(ours, kit, 0.3, 0.021) == 1
    assert "is not in the Liberty" in capsys.readouterr().err
    broken = libread.parse((cases / "ours.lib").read_text().replace("area : 32.0;", ""))
    with pytest.raises(ValueError, match="no number area"):
        module.cell_rows(broken, kit, "sera_inv_1", 0.3, 0.021)
