import re
from itertools import product

import pytest

from arraystandin import slice_array
from sera import arraybench, chain, spice
from sera.arraybench import ArrayError, Step
from sera.chain import ChainError, Corner
from sera.spice import SpiceError

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = 1.2
RAMP = 10e-12


# vector list

@pytest.mark.parametrize("bits", arraybench.WIDTHS)
def test_vectors_hold_every_length_launch_and_edge(bits):
    steps = arraybench.schedule(bits, arraybench.vectors(bits))
    wanted = set(product(arraybench.LAUNCHES, arraybench.EDGES, range(bits + 1)))
    assert wanted <= arraybench.coverage(steps)


@pytest.mark.parametrize("bits", arraybench.WIDTHS)
def test_every_input_switches_both_ways(bits):
    steps = arraybench.schedule(bits, arraybench.vectors(bits))
    switched = {(step.net, step.edge) for step in steps}
    assert switched == set(product(arraybench.input_nets(bits), arraybench.EDGES))
    assert steps[0].before == steps[-1].after == (0, 0, 0)


@pytest.mark.parametrize("bits", arraybench.WIDTHS)
def test_vectors_hold_the_chain_benchs_own_paths(bits):
    ones = (1 << bits) - 1
    pairs = {(step.before, step.after) for step in arraybench.schedule(bits, arraybench.vectors(bits))}
    for carry_path in [((ones, 0, 0), (ones, 0, 1)), ((ones, 0, 1), (ones, 0, 0))]:
        assert carry_path in pairs
    for operand_path in [((ones, 0, 0), (ones, 1, 0)), ((ones, 1, 0), (ones, 0, 0))]:
        assert operand_path in pairs


def test_propagate_lengths_by_hand():
    # carry in rises into three propagating bits and a killing bit 3
    assert arraybench.propagate_length(4, (0b0111, 0, 0), (0b0111, 0, 1)) == 3
    # b0 makes bit 0 generate; bit 1 propagates, bit 2 kills
    assert arraybench.propagate_length(4, (0b0011, 0, 0), (0b0011, 1, 0)) == 2
    # a0 rises with b0 low and no carry in, so bit 0 only turns from kill to propagate
    assert arraybench.propagate_length(4, (0, 0, 0), (1, 0, 0)) == 0
    # carry in through every bit reaches CO
    assert arraybench.propagate_length(4, (0b1111, 0, 1), (0b1111, 0, 0)) == 4


def test_step_of_two_inputs_fails():
    with pytest.raises(ArrayError, match="switches 2 inputs"):
        arraybench.switched_input(4, (0, 0, 0), (1, 0, 1))


def test_step_of_no_input_fails():
    with pytest.raises(ArrayError, match="switches 0 inputs"):
        arraybench.schedule(4, [(3, 0, 0), (3, 0, 0)])


def test_expected_results_add_up():
    for a, b, carry in product(range(8), range(8), range(2)):
        bits = arraybench.expected(3, a, b, carry)
        assert sum(bit << k for k, bit in enumerate(bits)) == a + b + carry
    assert arraybench.expected(4, 0b1111, 0b0001, 0) == [0, 0, 0, 0, 1]
    assert arraybench.expected(4, 0b0101, 0b0011, 1) == [1, 0, 0, 1, 0]


def test_windows_grow_with_the_length():
    steps = arraybench.schedule(4, [(0b0111, 0, 0), (0b0111, 0, 1), (0b0111, 0, 0)])
    assert [step.window for step in steps] == pytest.approx([(arraybench.SETTLE_NS + 3 * arraybench.STAGE_NS) * 1e-9] * 2)
    assert steps[1].start == pytest.approx(steps[0].stop)


# worst per length

def fake_step(length, net="ci"):
    return Step((0, 0, 0), (0, 0, 1), net, "rise", length, 0.0, 1e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_per_length_takes_the_greatest(order):
    steps = [fake_step(3, "ci"), fake_step(3, "b0"), fake_step(1)]
    values = {1: 100e-12, 2: 300e-12}
    delays = [values[order[0]], values[order[1]], 50e-12]
    worst = arraybench.worst_by_length(steps, delays)
    assert worst[3][0] == pytest.approx(300e-12)
    assert worst[3][1] is steps[order.index(2)]
    assert worst[1][0] == pytest.approx(50e-12)


def run_of(bits, worst, wrong=()):
    steps = [fake_step(length) for length in worst]
    return arraybench.Run(bits, steps, list(wrong), {length: (delay, None) for length, delay in worst.items()}, 40e-15)


def test_ratio_is_the_array_over_the_chain_at_each_compared_length():
    array = run_of(8, {length: 100e-12 * (length + 1) for length in range(9)})
    references = {4: run_of(8, {4: 400e-12, 3: 900e-12}), 8: run_of(8, {8: 1000e-12})}
    figures = arraybench.figures(array, references)
    assert figures["rca8_length4_ratio"] == pytest.approx(500 / 400)
    assert figures["rca8_length8_ratio"] == pytest.approx(900 / 1000)
    assert figures["rca8_length8_ps"] == pytest.approx(900)
    assert figures["rca8_energy_fj"] == pytest.approx(40)
    assert figures["rca8_wrong_bits"] == 0
    assert "rca8_length2_ratio" not in figures


def test_wrong_bit_of_the_chain_counts():
    array = run_of(4, {length: 100e-12 for length in range(5)})
    assert arraybench.figures(array, {4: run_of(4, {}, wrong=[(3, "s2")])}) == {"rca4_wrong_bits": 1}


@pytest.mark.parametrize("bits", arraybench.WIDTHS)
def test_chain_blocks_repeat_the_arrays_steps(bits):
    steps = arraybench.schedule(bits, arraybench.vectors(bits))
    pairs = [(step.before, step.after, step.window) for step in steps]
    for length in arraybench.compared(bits):
        block = arraybench.reference_block(bits, steps, length)
        mine = [(step.before, step.after, step.window) for step in block]
        start = pairs.index(mine[0])
        assert pairs[start:start + len(mine)] == mine
        assert sum(step.length == length for step in block) == sum(step.length == length for step in steps)
        assert [step.length for step in block[:arraybench.LEAD]] != [length] * arraybench.LEAD
        assert block[0].start == pytest.approx(arraybench.START_NS * 1e-9)


# waveforms drawn by hand

def ideal_waves(bits, steps, delay_of, flipped=(), hold=()):
    """Waveforms of an array that adds right, each output moving delay_of(step, net) after its input;
    flipped lists (sample, net) pairs that settle at the wrong level, hold names outputs that stay put."""
    nets = arraybench.input_nets(bits) + arraybench.output_nets(bits)
    values = dict(zip(arraybench.input_nets(bits), arraybench.input_levels(bits, steps[0].before)))
    values |= dict(zip(arraybench.output_nets(bits), arraybench.expected(bits, *steps[0].before)))
    points = {net: [(0.0, values[net])] for net in nets}

    def move(net, time, level):
        if level != values[net]:
            points[net] += [(time, values[net]), (time + RAMP, level)]
            values[net] = level

    for index, step in enumerate(steps, 1):
        launch = step.start + 20e-12
        move(step.net, launch, int(step.edge == "rise"))
        for net, level in zip(arraybench.output_nets(bits), arraybench.expected(bits, *step.after)):
            if net in hold:
                continue
            move(net, launch + delay_of(step, net), level ^ ((index, net) in flipped))
    stop = max(steps[-1].stop, *(line[-1][0] for line in points.values())) + 1e-12
    times = sorted({0.0, stop, *(time for line in points.values() for time, _ in line)})
    waves = {"time": times}
    for net, line in points.items():
        line = line + [(stop, line[-1][1])]
        waves[f"v({net})"] = [VDD * chain.interpolate([t for t, _ in line], [v for _, v in line], time)
                              for time in times]
    waves["v(vdd)"] = [VDD] * len(times)
    waves["i(varray)"] = [-1e-4] * len(times)
    return waves


def by_position(step, net):
    return 50e-12 + 100e-12 * (arraybench.output_nets(4).index(net))


def short_steps():
    return arraybench.schedule(4, [(0, 0, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1), (1, 1, 0)])


def test_delay_runs_to_the_last_output_that_moves():
    steps = short_steps()
    waves = ideal_waves(4, steps, by_position)
    delays = arraybench.step_delays(4, steps, waves, VDD)
    # a0 rises and moves S0 alone; the carry in then rises into bit 0 propagating, and S1 moves last
    assert delays[0] == pytest.approx(50e-12)
    assert delays[1] == pytest.approx(150e-12)
    assert arraybench.wrong_results(4, steps, waves, VDD) == []


def test_wrong_bit_is_counted_and_named():
    steps = short_steps()
    waves = ideal_waves(4, steps, by_position, flipped={(2, "s1")})
    assert arraybench.wrong_results(4, steps, waves, VDD) == [(2, "s1")]


def test_wrong_bit_fails_the_run(tmp_path):
    steps = short_steps()
    path = write_waves(tmp_path / "rca4.txt", ideal_waves(4, steps, by_position, flipped={(4, "co")}))
    array = arraybench.read_run(4, steps, path, VDD, range(5))
    good = write_waves(tmp_path / "chain4.txt", ideal_waves(4, steps, by_position))
    reference = arraybench.read_run(4, steps, good, VDD, [])
    assert arraybench.figures(array, {4: reference}) == {"rca4_wrong_bits": 1}
    assert arraybench.describe(array, "sera_rca4") == ["sera_rca4: vector 4 (a 1, b 1, ci 0) gives a wrong co"]


def test_command_fails_on_a_wrong_bit(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(arraybench, "measure", lambda *args: ({"rca4_wrong_bits": 1},
                                                              ["sera_rca4: vector 4 gives a wrong co"], 2, 1.0))
    assert arraybench.main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "rca4_wrong_bits = 1" in captured.out
    assert "wrong co" in captured.err


def test_output_that_has_not_settled_fails():
    steps = short_steps()
    # S0 is half way up its ramp when the first vector is read
    waves = ideal_waves(4, steps, lambda step, net: step.window - 21e-12 - RAMP / 2 if net == "s0" else 50e-12)
    with pytest.raises(ChainError, match="s0 is at .* not settled"):
        arraybench.wrong_results(4, steps, waves, VDD)


def test_output_ahead_of_its_input_fails():
    steps = short_steps()
    waves = ideal_waves(4, steps, lambda step, net: -15e-12 if step.net == "ci" else 50e-12)
    with pytest.raises(ArrayError, match="ahead of ci"):
        arraybench.step_delays(4, steps, waves, VDD)


def test_step_where_no_output_moves_fails():
    steps = short_steps()
    waves = ideal_waves(4, steps, by_position, hold={"s0", "s1"})
    with pytest.raises(ArrayError, match="no output moves after a0"):
        arraybench.step_delays(4, steps, waves, VDD)


def test_input_of_the_wrong_edge_fails():
    steps = short_steps()
    waves = ideal_waves(4, steps, by_position)
    waves["v(a0)"] = [VDD - value for value in waves["v(a0)"]]
    with pytest.raises(ArrayError, match="a0 falls .* where it should rise"):
        arraybench.step_delays(4, steps, waves, VDD)


def test_energy_per_add_of_a_constant_draw():
    steps = short_steps()
    waves = ideal_waves(4, steps, by_position)
    span = steps[-1].stop - steps[0].start
    assert arraybench.energy_per_add(steps, waves) == pytest.approx(VDD * 1e-4 * span / len(steps))


def write_waves(path, waves):
    names = list(waves)
    lines = [" ".join(names)] + [" ".join(f"{waves[name][k]:.9e}" for name in names)
                                 for k in range(len(waves["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        arraybench.read_run(4, short_steps(), tmp_path / "rca4.txt", VDD, range(5))


@pytest.mark.parametrize("damage, error, message", [
    (lambda lines: lines[:1] + [lines[1].replace("e", "#", 1)] + lines[2:], SpiceError, "not a number"),
    (lambda lines: lines[: len(lines) // 2], SpiceError, "ends at"),
    (lambda lines: [lines[0].replace("v(s2)", "v(s9)")] + lines[1:], ArrayError, "no column v\\(s2\\)"),
])
def test_garbled_waveform_fails(tmp_path, damage, error, message):
    steps = short_steps()
    path = write_waves(tmp_path / "rca4.txt", ideal_waves(4, steps, by_position))
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(error, match=message):
        arraybench.read_run(4, steps, path, VDD, range(5))


def test_run_without_a_length_fails(tmp_path):
    steps = short_steps()
    path = write_waves(tmp_path / "rca4.txt", ideal_waves(4, steps, by_position))
    with pytest.raises(ArrayError, match="no vector of propagate length 2, 3, 4"):
        arraybench.read_run(4, steps, path, VDD, range(5))


# netlists

def ports(bits):
    words = [f"{name}[{bit}]" for name in "AB" for bit in range(bits)] + ["CI"]
    words += [f"S[{bit}]" for bit in range(bits)] + ["CO", "VDD", "VSS", "VNW"] + [f"VPW[{bit}]" for bit in range(bits)]
    return " ".join(words)


PORTS = ports(2)


def test_ports_are_taken_by_name():
    netlist = f".subckt sera_rca2 {PORTS}\n.ends\n"
    assert arraybench.array_instance(netlist, 2) == "xarray a0 a1 b0 b1 ci s0 s1 co vdd 0 vnw 0 0 sera_rca2"
    angled = f".subckt sera_rca2 {PORTS.replace('[', '<').replace(']', '>')}\n.ends\n"
    assert arraybench.array_instance(angled, 2) == arraybench.array_instance(netlist, 2)


def test_unknown_port_fails():
    with pytest.raises(ArrayError, match="port CIN that the bench does not know"):
        arraybench.array_instance(f".subckt sera_rca2 {PORTS.replace('CI ', 'CIN ')}\n.ends\n", 2)


def test_missing_port_fails():
    with pytest.raises(ArrayError, match="lacks the ports VPW1"):
        arraybench.array_instance(f".subckt sera_rca2 {PORTS.replace(' VPW[1]', '')}\n.ends\n", 2)


def test_repeated_port_fails():
    with pytest.raises(ArrayError, match="port A\\[0\\] that the bench does not know or has seen"):
        arraybench.array_instance(f".subckt sera_rca2 {PORTS.replace('A[1]', 'A[0]')}\n.ends\n", 2)


def test_command_fails_without_the_array(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no subcircuits\n")
    assert arraybench.main(["--netlist", str(netlist), "--bits", "4", "--folder", str(tmp_path / "run")]) == 1
    assert "no subcircuit sera_rca4" in capsys.readouterr().err


def test_command_fails_without_the_slices(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt sera_rca4 {ports(4)}\n.ends\n")
    assert arraybench.main(["--netlist", str(netlist), "--bits", "4", "--folder", str(tmp_path / "run")]) == 1
    assert "no subcircuit sera_fa_even_1" in capsys.readouterr().err


def test_command_fails_without_a_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert arraybench.main(["--bits", "4", "--folder", str(tmp_path / "run")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_missing_netlist_file_fails(tmp_path, capsys):
    assert arraybench.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "none.spice" in capsys.readouterr().err


# ngspice on the extracted slices

def simulate(tmp_path, netlist, states, name="rca4"):
    folder = chain.prepare(tmp_path, TYPICAL, netlist=netlist)
    steps = arraybench.schedule(4, states)
    deck = arraybench.write_deck(name, "test", [arraybench.array_instance(netlist, 4)], 4, steps, VDD, folder)
    spice.run(deck)
    return steps, deck


def test_delay_matches_an_ngspice_measure(tmp_path, extracted):
    netlist = extracted + slice_array(4, extracted)
    steps, deck = simulate(tmp_path, netlist, [(0b1111, 0, 0), (0b1111, 0, 1)])
    run = arraybench.read_run(4, steps, deck.with_suffix(".txt"), VDD, [4])

    # the same path measured by ngspice, with trapezoidal steps of at most 2 ps
    outputs = arraybench.output_nets(4)
    measures = ["meas tran launch when v(ci)=0.6 rise=1"]
    measures += [f"meas tran last_{net} when v({net})=0.6 cross=last" for net in outputs]
    text = deck.read_text().replace(arraybench.ANALYSIS + "\n", "")
    text = re.sub(r"(?m)^tran .*$", f"tran 2p {steps[-1].stop:.6g} 0 2p", text)
    text = re.sub(r"(?m)^wrdata .*$", "\n".join(measures), text)
    second = tmp_path / "measured.sp"
    second.write_text(text)
    log = spice.run(second).log
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)}
    measured = max(found[f"last_{net}"] for net in outputs) - found["launch"]

    assert run.worst[4][0] == pytest.approx(measured, rel=0.01)
    assert 100e-12 < measured < 2e-9


def test_swapped_sums_give_wrong_bits(tmp_path, extracted):
    netlist = extracted + slice_array(4, extracted, swap=("S[1]", "S[2]"))
    steps, deck = simulate(tmp_path, netlist, [(0b0010, 0, 0), (0b0010, 0, 1)])
    run = arraybench.read_run(4, steps, deck.with_suffix(".txt"), VDD, range(5))
    assert (0, "s1") in run.wrong and (0, "s2") in run.wrong
