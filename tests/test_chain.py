import re
import shutil
from itertools import product
from pathlib import Path

import pytest

from sera import chain, spice
from sera.chain import ChainError, Corner, Timing
from sera.spice import SpiceError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "chain"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
OTHER = {"rise": "fall", "fall": "rise"}


def ripple(delays, first, inverting=True):
    """Crossing lists of a chain whose carry in switches once in each of two windows, (0, 10) and (10, 20)."""
    nets = [[] for _ in range(len(delays) + 1)]
    for window, edge in enumerate([first, OTHER[first]]):
        time = 10 * window + 1
        nets[0].append((time, edge))
        for k, stage in enumerate(delays):
            edge = OTHER[edge] if inverting else edge
            time += stage[edge]
            nets[k + 1].append((time, edge))
    return nets


WINDOWS = [(0, 10), (10, 20)]

# stage 0 and stage 3 are outer stages, whose values must not count
DELAYS = [{"rise": 0.9, "fall": 0.1}, {"rise": 0.5, "fall": 0.2},
          {"rise": 0.7, "fall": 0.4}, {"rise": 0.95, "fall": 0.05}]


def printed(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE)}


def run_case(folder, name):
    shutil.copy(CASES / name, folder / name)
    spice.run(folder / name)
    return printed((folder / name).with_suffix(".log").read_text())


# failed runs

def test_ngspice_error_fails(tmp_path):
    chain.prepare(tmp_path, TYPICAL, netlist="")
    broken = chain.Chain("broken", 2, ["x0 c1 c0 vdd 0 sg13g2_inv_1", "x1 c2 c1 vdd 0 nosuchcell"],
                         inverting=True, operands=False, sums=False)
    with pytest.raises(SpiceError, match=r"broken_delay.sp \(Error: unknown subckt: x1 c2 c1 vdd 0 nosuchcell"):
        chain.simulate([(broken, chain.DELAY)], TYPICAL, tmp_path)


def test_command_exits_non_zero_without_the_slices(tmp_path, capsys):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no subcircuits\n")
    assert chain.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) != 0
    assert "no subcircuit sera_fa_even_1" in capsys.readouterr().err


# stage delays by output edge

@pytest.mark.parametrize("first", ["rise", "fall"])
@pytest.mark.parametrize("delays", [DELAYS, DELAYS[:1] + DELAYS[2:0:-1] + DELAYS[3:]], ids=["rising", "falling"])
def test_stage_delays_follow_the_output_edge(first, delays):
    stages = chain.stage_delays(ripple(delays, first), WINDOWS)
    for stage, expected in zip(stages, delays):
        assert sorted(stage) == sorted((edge, pytest.approx(value)) for edge, value in expected.items())
    figures = chain.edge_figures(stages, range(1, 3))
    assert figures == pytest.approx({"stage_rise_max": 0.7, "stage_rise_mean": 0.6,
                                     "stage_fall_max": 0.4, "stage_fall_mean": 0.3})


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_stage_delays_of_a_non_inverting_chain(first):
    stages = chain.stage_delays(ripple(DELAYS, first, inverting=False), WINDOWS)
    assert chain.edge_figures(stages, range(1, 3)) == pytest.approx(
        {"stage_rise_max": 0.7, "stage_rise_mean": 0.6, "stage_fall_max": 0.4, "stage_fall_mean": 0.3})


def test_output_that_never_switches_fails():
    nets = ripple(DELAYS, "rise")
    nets[2] = []
    with pytest.raises(ChainError, match="c2 crosses 0 times"):
        chain.stage_delays(nets, WINDOWS)


def test_output_that_switches_twice_fails():
    nets = ripple(DELAYS, "rise")
    nets[2].insert(1, (nets[2][0][0] + 0.5, "fall"))
    with pytest.raises(ChainError, match="c2 crosses 2 times"):
        chain.stage_delays(nets, WINDOWS)


def test_missing_edge_fails():
    stages = [[("rise", 0.5), ("rise", 0.6)]] * 3
    with pytest.raises(ChainError, match="no stage output falls"):
        chain.edge_figures(stages, range(1, 3))


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_path_delays_are_named_by_either_end(first):
    nets = ripple(DELAYS, first)
    delays = chain.path_delays(nets[0], nets[-1], WINDOWS)
    # four inverting stages: the last carry switches the same way as the carry in
    through = {edge: sum(stage[OTHER[edge] if k % 2 == 0 else edge] for k, stage in enumerate(DELAYS))
               for edge in ("rise", "fall")}
    assert chain.by_edge(delays, 0) == pytest.approx(through)
    assert chain.by_edge(delays, 1) == pytest.approx(through)
    last = chain.by_edge(chain.path_delays(nets[3], nets[4], WINDOWS), 1)
    assert last == pytest.approx(DELAYS[3])


# operand path: b0 to S7, timed by the edge of b0

OPERAND_TIMING = Timing(window_ns=1.0)
VDD = 1.2
# b0 rising makes S7 fall and the carry out rise, and b0 falling the reverse
OPERAND_DELAYS = {"rise": 0.40e-9, "fall": 0.25e-9}
RAMP = 20e-12
ONES = 255
OPERAND_CHAIN = chain.Chain("ops8", 8, [], inverting=False)


def operand_vectors(first):
    b = {"rise": [1, 0], "fall": [0, 1]}[first]
    return [(ONES, b[0], 0), (ONES, b[1], 0)]


def pwl(points, times):
    xs, ys = zip(*points)
    return [chain.interpolate(list(xs), list(ys), time) for time in times]


def operand_waves(first, s7_low=0.0, s7_steps=1):
    """Waveforms of an 8-bit operand run whose b0 switches with first and then the other edge, one edge a window."""
    windows = OPERAND_TIMING.windows
    stop = windows[-1][1]
    b0 = [(0.0, VDD * (first == "fall"))]
    # S0 to S7, then the carry out
    outputs = [[(0.0, VDD * (first == "rise"))] for _ in range(8)] + [[(0.0, VDD * (first == "fall"))]]
    edge = first
    for start, _ in windows:
        at = start + 0.1e-9
        b0 += [(at - RAMP / 2, b0[-1][1]), (at + RAMP / 2, VDD - b0[-1][1])]
        switch = at + OPERAND_DELAYS[edge]
        for net, points in enumerate(outputs):
            steps = s7_steps if net == 7 else 1
            for step in range(steps):
                middle = switch + step * 0.1e-9
                low = s7_low * VDD if net == 7 else 0.0
                level = points[-1][1]
                after = low if level > VDD / 2 else VDD
                points += [(middle - RAMP / 2, level), (middle + RAMP / 2, after)]
        edge = OTHER[edge]
    b0.append((stop, b0[-1][1]))
    for points in outputs:
        points.append((stop, points[-1][1]))
    times = sorted({time for points in [b0, *outputs] for time, _ in points})
    waves = {"time": times, "v(b0)": pwl(b0, times)}
    waves |= {f"v(s{bit})": pwl(outputs[bit], times) for bit in range(8)}
    waves["v(c8)"] = pwl(outputs[8], times)
    return waves


def write_waves(path, waves):
    names = list(waves)
    rows = [" ".join(f"{waves[name][k]:.9e}" for name in names) for k in range(len(waves["time"]))]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_operand_delays_are_filed_by_the_edge_of_b0(first):
    waves = operand_waves(first)
    figures = chain.operand_figures(OPERAND_CHAIN, operand_vectors(first), waves, VDD, OPERAND_TIMING)
    assert figures == pytest.approx({"operand_to_s7_rise_ps": 400, "operand_to_s7_fall_ps": 250})


def test_operand_run_of_the_other_order_fails_its_levels():
    waves = operand_waves("fall")
    with pytest.raises(ChainError, match=r"operand window 0 \(255, 1, 0\) gives a wrong carry out"):
        chain.operand_figures(OPERAND_CHAIN, operand_vectors("rise"), waves, VDD, OPERAND_TIMING)


@pytest.mark.parametrize("steps, count", [(0, 0), (2, 2)], ids=["never", "twice"])
def test_s7_that_does_not_switch_once_fails(steps, count):
    waves = operand_waves("rise", s7_steps=steps)
    with pytest.raises(ChainError, match=f"s7 crosses {count} times"):
        chain.operand_figures(OPERAND_CHAIN, operand_vectors("rise"), waves, VDD, OPERAND_TIMING)


@pytest.mark.parametrize("low, settled", [(0.09, True), (0.11, False)])
def test_s7_must_settle_within_a_tenth_of_vdd(low, settled):
    waves = operand_waves("rise", s7_low=low)
    vectors = operand_vectors("rise")
    if settled:
        chain.operand_figures(OPERAND_CHAIN, vectors, waves, VDD, OPERAND_TIMING)
    else:
        with pytest.raises(ChainError, match="s7 is at 0.132 V .* not settled"):
            chain.operand_figures(OPERAND_CHAIN, vectors, waves, VDD, OPERAND_TIMING)


def test_carry_out_that_stays_low_fails():
    waves = operand_waves("rise")
    waves["v(c8)"] = [0.0] * len(waves["time"])
    with pytest.raises(ChainError, match=r"operand window 0 \(255, 1, 0\) gives a wrong carry out"):
        chain.operand_figures(OPERAND_CHAIN, operand_vectors("rise"), waves, VDD, OPERAND_TIMING)


def test_operand_file_is_read_and_measured(tmp_path):
    path = tmp_path / "ops8_operand.txt"
    write_waves(path, operand_waves("rise"))
    stop = OPERAND_TIMING.windows[-1][1]
    figures = chain.figures_of(OPERAND_CHAIN, chain.OPERAND, path, stop, VDD, OPERAND_TIMING)
    assert figures == pytest.approx({"operand_to_s7_rise_ps": 400, "operand_to_s7_fall_ps": 250})


@pytest.mark.parametrize("damage, error, message", [
    ("missing", SpiceError, "no waveform file"),
    ("garbled", SpiceError, "not a number"),
    ("truncated", SpiceError, "before"),
    ("no b0", ChainError, r"no column v\(b0\)"),
])
def test_bad_operand_file_fails(tmp_path, damage, error, message):
    path = tmp_path / "ops8_operand.txt"
    waves = operand_waves("rise")
    stop = OPERAND_TIMING.windows[-1][1]
    if damage == "no b0":
        del waves["v(b0)"]
    if damage == "truncated":
        waves = {name: [value for time, value in zip(waves["time"], values) if time < 2e-9]
                 for name, values in waves.items()}
    if damage != "missing":
        write_waves(path, waves)
    if damage == "garbled":
        lines = path.read_text().splitlines()
        lines[3] = lines[3].replace("e", "#", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(error, match=message):
        chain.figures_of(OPERAND_CHAIN, chain.OPERAND, path, stop, VDD, OPERAND_TIMING)


# known case: b0 into a sg13g2_nor2_1 with its other input low, so S0 rises far slower than it falls

def test_operand_path_matches_a_measured_nor2(tmp_path):
    chain.prepare(tmp_path, TYPICAL, netlist="")
    gates = ["xsum s0 b0 0 vdd 0 sg13g2_nor2_1", "xfirst n0 b0 vdd 0 sg13g2_inv_1", "xsecond c1 n0 vdd 0 sg13g2_inv_1"]
    nor2 = chain.Chain("nor2", 1, gates, inverting=False)
    figures = chain.simulate([(nor2, chain.OPERAND)], TYPICAL, tmp_path)["nor2"]
    measured = run_case(tmp_path, "operand_nor2.sp")

    # the tolerance stays below half the gap between the edges, so a swapped edge fails
    rise, fall = measured["operand_rise"] * 1e12, measured["operand_fall"] * 1e12
    tolerance = 0.03
    assert fall - rise > 2 * tolerance * fall
    assert figures["operand_to_s0_rise_ps"] == pytest.approx(rise, rel=tolerance)
    assert figures["operand_to_s0_fall_ps"] == pytest.approx(fall, rel=tolerance)


# energy

def test_energy_of_a_constant_draw():
    times = [0, 1e-9, 2e-9, 4e-9]
    assert chain.energy(times, [1.2] * 4, [-1e-3] * 4, 0.5e-9, 3e-9) == pytest.approx(1.2 * 1e-3 * 2.5e-9)


def test_energy_matches_the_charge_of_a_capacitor(tmp_path):
    chain.prepare(tmp_path, TYPICAL)
    shutil.copy(CASES / "capacitor.sp", tmp_path)
    spice.run(tmp_path / "capacitor.sp")
    waves = spice.read_waveforms(tmp_path / "capacitor.txt", 16.5e-9)
    drawn = chain.energy(waves["time"], waves["v(vdd)"], waves["i(vchain)"], 0.4e-9, 16.4e-9)
    # four charges of 100 fF to 1.2 V, C V^2 each from the supply
    assert drawn == pytest.approx(4 * 100e-15 * 1.2 ** 2, rel=0.02)


# known case: sg13g2_nor2_1 stages with B low, rise far slower than fall

def test_nor2_chain_matches_a_single_stage_edge_by_edge(tmp_path):
    chain.prepare(tmp_path, TYPICAL, netlist="")
    stages = [f"x{k} c{k + 1} c{k} 0 vdd 0 sg13g2_nor2_1" for k in range(5)]
    nor2 = chain.Chain("nor2", 5, stages, inverting=True, operands=False, sums=False)
    figures = chain.simulate([(nor2, chain.DELAY)], TYPICAL, tmp_path, Timing(window_ns=1.0))["nor2"]
    single = run_case(tmp_path, "nor2_stage.sp")

    # the tolerance stays below half the rise-fall gap, so a swapped edge fails
    rise, fall = single["stage_rise"] * 1e12, single["stage_fall"] * 1e12
    tolerance = 0.03
    assert rise - fall > 2 * tolerance * rise
    assert figures["stage_rise_mean_ps"] == pytest.approx(rise, rel=tolerance)
    assert figures["stage_fall_mean_ps"] == pytest.approx(fall, rel=tolerance)
    assert figures["stage_rise_max_ps"] >= figures["stage_rise_mean_ps"]


# kit-gate chain

def kit_pair_vectors():
    return [(a, b, carry) for a, b, carry in product(range(4), range(4), range(2))]


def test_kit_bit_pair_adds_every_vector(tmp_path):
    chain.prepare(tmp_path, TYPICAL, netlist="")
    pair = chain.kit_chain("kit2", 2)
    figures = chain.simulate([(pair, kit_pair_vectors())], TYPICAL, tmp_path, Timing(period_ns=1.0))["kit2"]
    assert figures["energy_fj"] > 0


def test_kit_bit_pair_with_a_wrong_sum_gate_fails(tmp_path):
    chain.prepare(tmp_path, TYPICAL, netlist="")
    pair = chain.kit_chain("kit2", 2)
    pair.instances = [line.replace("sg13g2_xnor2_1", "sg13g2_xor2_1") if line.startswith("xs1 ") else line
                      for line in pair.instances]
    with pytest.raises(ChainError, match="wrong S1"):
        chain.simulate([(pair, kit_pair_vectors())], TYPICAL, tmp_path, Timing(period_ns=1.0))


# alternating chain against a pair of real slices between real neighbours

def test_alternating_stage_delay_matches_a_slice_pair(tmp_path, extracted):
    chain.prepare(tmp_path, TYPICAL, netlist=extracted)
    alt8 = chain.alternating("alt8", 8, extracted)
    figures = chain.simulate([(alt8, chain.DELAY)], TYPICAL, tmp_path)["alt8"]
    pair = run_case(tmp_path, "slice_pair.sp")

    rise = (pair["odd_rise"] + pair["even_rise"]) / 2 * 1e12
    fall = (pair["odd_fall"] + pair["even_fall"]) / 2 * 1e12
    assert figures["stage_rise_mean_ps"] == pytest.approx(rise, rel=0.10)
    assert figures["stage_fall_mean_ps"] == pytest.approx(fall, rel=0.10)
