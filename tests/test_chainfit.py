import re
import shutil
import tomllib
from itertools import product
from pathlib import Path

import pytest

from arraystandin import slice_array
from sera import arraybench, chain, chainfit, spice
from sera.arraybench import ArrayError, Step
from sera.chain import ChainError, Corner
from sera.chainfit import FitError
from sera.spice import SpiceError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "chainfit"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = 1.2
PS = 1e-12


def limit(name, key):
    rows = tomllib.loads((REPO / "signoff" / "sera.limits.toml").read_text())["spec"]
    return next(row[key] for row in rows if row["name"] == name)


# vectors

@pytest.mark.parametrize("bits", chainfit.WIDTHS)
def test_search_times_every_launch_once_each_way(bits):
    plan = chainfit.search_plan()
    steps = arraybench.schedule(bits, chainfit.launch_states(bits, plan))
    ripples = [(chainfit.launch_of(bits, step), step.edge) for step in steps if step.length == bits]
    assert ripples == list(plan.ripples)
    assert sorted(ripples[index] for index in plan.timed) == sorted(product(chainfit.LAUNCHES, chainfit.EDGES))


@pytest.mark.parametrize("rise, fall", [("a0_gen", "a0_prop"), ("b0_gen", "b0_gen")])
def test_every_timed_ripple_has_two_ahead_of_it(rise, fall):
    for plan in (chainfit.search_plan(), chainfit.worst_plan(rise, fall)):
        assert min(plan.timed) >= 2
    assert [chainfit.worst_plan(rise, fall).ripples[index] for index in (2, 3)] == [(fall, "fall"), (rise, "rise")]


@pytest.mark.parametrize("bits", chainfit.WIDTHS)
def test_setup_steps_move_no_carry(bits):
    steps = arraybench.schedule(bits, chainfit.launch_states(bits, chainfit.search_plan()))
    assert {step.length for step in steps} == {0, bits}
    assert all(chainfit.launch_of(bits, step) is None for step in steps if step.length == 0)


def test_launches_by_hand():
    ones = 0b1111
    plan = chainfit.Plan((("ci_a", "fall"), ("b0_prop", "rise"), ("b0_prop", "fall")), frozenset({1, 2}))
    # a0 goes low before the carry in goes high, so that bit 0 passes through kill
    assert chainfit.launch_states(4, plan) == [
        (ones, 0, 1), (ones, 0, 0), (0b1110, 0, 0), (0b1110, 0, 1), (0b1110, 1, 1), (0b1110, 0, 1)]


def test_plan_that_leaves_a_carry_high_fails():
    plan = chainfit.Plan((("ci_a", "rise"), ("a0_gen", "rise")), frozenset({1}))
    with pytest.raises(FitError, match="cannot follow"):
        chainfit.launch_states(4, plan)


def test_carry_edge_follows_the_carry_out_of_bit_0():
    rise = Step((0b1110, 1, 0), (0b1111, 1, 0), "a0", "rise", 4, 0.0, 1e-9)
    fall = Step((0b1111, 0, 1), (0b1110, 0, 1), "a0", "fall", 4, 0.0, 1e-9)
    assert chainfit.carry_edge(4, rise) == "rise"
    assert chainfit.carry_edge(4, fall) == "fall"
    with pytest.raises(FitError, match="does not move"):
        chainfit.carry_edge(4, Step((0b1110, 0, 0), (0b1111, 0, 0), "a0", "rise", 0, 0.0, 1e-9))


# fit

def line(t_carry, t_sum, raised=0.0):
    """t_D = (N - 1) t_carry + t_sum at N = 4, 8 and 16, with the 8-bit point raised."""
    points = {bits: (bits - 1) * t_carry + t_sum for bits in chainfit.WIDTHS}
    points[8] += raised
    return points


def test_fit_of_an_exact_line():
    slope, intercept, residuals = chainfit.fit(line(90 * PS, 200 * PS))
    assert slope == pytest.approx(90 * PS)
    assert intercept == pytest.approx(200 * PS)
    assert max(abs(value) for value in residuals.values()) < 1e-9


def test_fit_residuals_by_hand():
    # N - 1 = 3, 7, 15 about their mean 25/3, so raising the 8-bit point by d moves the mean by d/3 and the
    # slope by -d/56, and leaves residuals -3d/7, 9d/14 and -3d/14
    raised = 14 * PS
    slope, intercept, residuals = chainfit.fit(line(90 * PS, 200 * PS, raised))
    assert slope == pytest.approx(90 * PS - raised / 56)
    assert residuals[4] == pytest.approx(-6 / 470 * 100)
    assert residuals[8] == pytest.approx(9 / 844 * 100)
    assert residuals[16] == pytest.approx(-3 / 1550 * 100)


@pytest.mark.parametrize("raised, passes", [(21.9, True), (22.0, False)])
def test_fit_error_just_either_side_of_its_limit(raised, passes):
    # the largest residual is the 4-bit point's, 3d/7 of 470 ps: 1.997% at d = 21.9 ps, 2.006% at 22 ps
    points = {"rise": line(90 * PS, 200 * PS, raised * PS), "fall": line(95 * PS, 260 * PS)}
    error = chainfit.fit_figures(points)["fit_error_pct"]
    assert error == pytest.approx(3 * raised / 7 / 470 * 100)
    assert (error <= limit("carry_fit_error", "max")) == passes


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_fit_error_is_the_largest_over_both_edges(edges):
    bad, good = edges
    points = {bad: line(90 * PS, 200 * PS, 14 * PS), good: line(90 * PS, 200 * PS, 7 * PS)}
    figures = chainfit.fit_figures(points)
    assert figures["fit_error_pct"] == pytest.approx(6 / 470 * 100)
    assert figures[f"rca4_{bad}_residual_pct"] == pytest.approx(-6 / 470 * 100)


def test_fit_of_one_width_fails():
    with pytest.raises(FitError, match="1 widths"):
        chainfit.fit({8: 800 * PS})


def test_fit_of_a_zero_delay_fails():
    with pytest.raises(FitError, match="not positive"):
        chainfit.fit({4: 0.0, 8: 800 * PS, 16: 1500 * PS})


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_launch_is_the_slowest_of_each_edge(order):
    values = {1: 500 * PS, 2: 530 * PS}
    delays = {("ci", "rise"): values[order[0]], ("a0_gen", "rise"): values[order[1]],
              ("ci", "fall"): 600 * PS, ("a0_gen", "fall"): 590 * PS}
    found = chainfit.worst(delays)
    assert found["rise"] == (530 * PS, ["ci", "a0_gen"][order.index(2)])
    assert found["fall"] == (600 * PS, "ci")


# one-slice comparison

SLICES = {("even", "rise"): 99 * PS, ("even", "fall"): 75 * PS, ("odd", "rise"): 78 * PS, ("odd", "fall"): 96 * PS}


def test_carry_edges_meet_the_matching_slice_edges():
    # a rising carry leaves every even slice's CON falling and every odd slice's CO rising
    matched = chainfit.matched_slices(SLICES)
    assert matched["rise"] == pytest.approx((75 + 78) / 2 * PS)
    assert matched["fall"] == pytest.approx((99 + 96) / 2 * PS)


def test_swapped_slice_edges_move_the_ratio():
    t_carry = {"rise": 76.5, "fall": 97.5}
    right = chainfit.slice_figures(SLICES, t_carry)
    swapped = chainfit.slice_figures({(kind, chainfit.OTHER[edge]): value for (kind, edge), value in SLICES.items()},
                                     t_carry)
    assert right["t_carry_over_slices_min"] == pytest.approx(1.0)
    assert right["t_carry_over_slices_max"] == pytest.approx(1.0)
    assert swapped["t_carry_over_slices_min"] < 0.8
    assert swapped["t_carry_over_slices_max"] > 1.25


@pytest.mark.parametrize("scale, low, high", [(0.949, False, True), (0.951, True, True),
                                              (1.049, True, True), (1.051, True, False)])
def test_ratio_just_either_side_of_its_limits(scale, low, high):
    matched = chainfit.matched_slices(SLICES)
    figures = chainfit.slice_figures(SLICES, {edge: matched[edge] / PS * scale for edge in chainfit.EDGES})
    assert figures["t_carry_over_slices_min"] == pytest.approx(scale)
    assert (figures["t_carry_over_slices_min"] >= limit("carry_fit_slices_low", "min")) == low
    assert (figures["t_carry_over_slices_max"] <= limit("carry_fit_slices_high", "max")) == high


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_ratio_min_and_max_over_unequal_edges(edges):
    low, high = edges
    result = chainfit.ratios({low: 90.0, high: 110.0}, {"rise": 100.0, "fall": 100.0})
    assert result[low] == pytest.approx(0.9)
    assert result["min"] == pytest.approx(0.9)
    assert result["max"] == pytest.approx(1.1)


# waveforms

def step_waves(bits, steps, delays, glitch=None):
    """Waveforms of the switched inputs and of the last sum, which switches delays[launch, edge] after the
    input, with 10 ps ramps centred on each crossing; at ripple glitch the sum switches back and again."""
    ramp = 10 * PS
    events = {}
    ripple = 0
    for step in steps:
        events.setdefault(step.net, []).append((step.start + 100 * PS, step.edge))
        name = chainfit.launch_of(bits, step)
        if name:
            time, edge = step.start + 100 * PS + delays[name, step.edge], chainfit.OTHER[step.edge]
            changes = [(time, edge)]
            if ripple == glitch:
                changes += [(time + 50 * PS, step.edge), (time + 100 * PS, edge)]
            events.setdefault(f"s{bits - 1}", []).extend(changes)
            ripple += 1
    end = steps[-1].stop + 1e-9
    grid = sorted({0.0, end} | {time + shift for changes in events.values() for time, _ in changes
                                for shift in (-ramp / 2, ramp / 2)})
    waves = {"time": grid}
    for net, changes in events.items():
        first = 0.0 if changes[0][1] == "rise" else VDD
        values = []
        for time in grid:
            level = first
            for at, edge in changes:
                if time >= at + ramp / 2:
                    level = VDD if edge == "rise" else 0.0
                elif time > at - ramp / 2:
                    level = VDD / 2 + (VDD / 2 if edge == "rise" else -VDD / 2) * (time - at) / (ramp / 2)
            values.append(level)
        waves[f"v({net})"] = values
    return waves


def launch_table(bits):
    return {(name, edge): (300 + 10 * index + 40 * (edge == "fall")) * PS * bits / 4
            for index, name in enumerate(chainfit.LAUNCHES) for edge in chainfit.EDGES}


def search_steps(bits):
    return arraybench.schedule(bits, chainfit.launch_states(bits, chainfit.search_plan()))


def test_launch_delays_from_waveforms():
    steps = search_steps(4)
    wanted = launch_table(4)
    found = chainfit.launch_delays(4, steps, step_waves(4, steps, wanted), VDD, chainfit.search_plan())
    assert found.keys() == wanted.keys()
    for key, value in wanted.items():
        assert found[key] == pytest.approx(value, abs=0.01 * PS)


def test_last_sum_crossing_three_times_fails():
    steps = search_steps(4)
    with pytest.raises(ChainError, match="s3 crosses 3 times"):
        chainfit.launch_delays(4, steps, step_waves(4, steps, launch_table(4), glitch=5), VDD,
                               chainfit.search_plan())


def test_last_sum_that_never_moves_fails():
    steps = search_steps(4)
    waves = step_waves(4, steps, launch_table(4))
    waves["v(s3)"] = [VDD] * len(waves["time"])
    with pytest.raises(ChainError, match="s3 crosses 0 times"):
        chainfit.launch_delays(4, steps, waves, VDD, chainfit.search_plan())


def test_missing_column_fails():
    steps = search_steps(4)
    waves = step_waves(4, steps, launch_table(4))
    del waves["v(s3)"]
    with pytest.raises(ArrayError, match=r"no column v\(s3\)"):
        chainfit.launch_delays(4, steps, waves, VDD, chainfit.search_plan())


def test_steps_of_another_plan_fail():
    steps = search_steps(4)
    waves = step_waves(4, steps, launch_table(4))
    with pytest.raises(FitError, match="ripples where"):
        chainfit.launch_delays(4, steps, waves, VDD, chainfit.worst_plan("a0_gen", "a0_prop"))


def test_missing_waveform_file_fails(tmp_path):
    run = chainfit.ArrayRun(4, chainfit.search_plan(), search_steps(4), tmp_path / "fit_rca4.sp")
    with pytest.raises(SpiceError, match="no waveform file"):
        chainfit.read_array(run, VDD)


def test_garbled_waveform_file_fails(tmp_path):
    shutil.copy(REPO / "tests" / "cases" / "chain" / "garbled.txt", tmp_path / "fit_rca4.txt")
    run = chainfit.ArrayRun(4, chainfit.search_plan(), search_steps(4), tmp_path / "fit_rca4.sp")
    with pytest.raises(SpiceError, match="not a number"):
        chainfit.read_array(run, VDD)


def stages_of(edges):
    return [[(edge, 90 * PS) for edge in edges] for _ in range(chainfit.SLICE_BITS)]


def test_timed_slices_by_output_edge():
    stages = stages_of(["fall", "rise"])
    stages[chainfit.TIMED["even"]] = [("fall", 75 * PS), ("rise", 99 * PS)]
    stages[chainfit.TIMED["odd"]] = [("rise", 78 * PS), ("fall", 96 * PS)]
    assert chainfit.timed_slices(stages) == SLICES


@pytest.mark.parametrize("edges, message", [(["rise", "rise"], "two output rises"), (["fall"], "no one-slice delay")])
def test_timed_slices_without_both_edges_fail(edges, message):
    with pytest.raises(FitError, match=message):
        chainfit.timed_slices(stages_of(edges))


# netlists

def test_missing_netlist_file_fails(tmp_path, capsys):
    assert chainfit.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_netlist_without_the_arrays_fails(tmp_path, capsys, extracted):
    netlist = tmp_path / "slices.spice"
    netlist.write_text(extracted)
    assert chainfit.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert "no subcircuit sera_rca4" in capsys.readouterr().err


def test_garbled_array_ports_fail(tmp_path, capsys, extracted):
    netlist = tmp_path / "garbled.spice"
    garbled = {bits: slice_array(bits, extracted).replace(" CI ", " CARRY ", 1) for bits in chainfit.WIDTHS}
    netlist.write_text(extracted + "".join(garbled.values()))
    assert chainfit.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert "CARRY" in capsys.readouterr().err


def test_command_fails_without_a_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert chainfit.main(["--folder", str(tmp_path / "run")]) == 1
    assert "no netlist" in capsys.readouterr().err


# second simulation

def printed(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE)}


def test_carry_in_launch_matches_a_measured_run(tmp_path, extracted):
    netlist = extracted + slice_array(4, extracted)
    chain.prepare(tmp_path, TYPICAL, netlist=netlist)
    # the carry in rising from the operating point and falling, as in the measured deck
    plan = chainfit.Plan((("ci_a", "rise"), ("ci_a", "fall")), frozenset({0, 1}))
    run = chainfit.array_run(netlist, 4, plan, TYPICAL, tmp_path)
    spice.run(run.deck)
    delays = chainfit.read_array(run, VDD)

    shutil.copy(CASES / "rca4_ci.sp", tmp_path)
    spice.run(tmp_path / "rca4_ci.sp")
    measured = printed((tmp_path / "rca4_ci.log").read_text())

    # the edges differ by more than twice the tolerance, so a swapped edge fails
    rise, fall = measured["ci_rise"], measured["ci_fall"]
    assert abs(fall - rise) > 0.02 * rise
    assert delays["ci_a", "rise"] == pytest.approx(rise, rel=0.01)
    assert delays["ci_a", "fall"] == pytest.approx(fall, rel=0.01)
