import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import chain, spice
from .chain import ChainError, Corner, LOAD_FF, driver_wave, energy, logic_level, single_crossing
from .spice import SpiceError, crossings, read_waveforms, subckt_ports

WIDTHS = (4, 8, 16)
# propagate lengths of the chain bench's own chains, alt4 and alt8
CHAIN_LENGTHS = (4, 8)
# steps that the chain runs through ahead of those it is compared on
LEAD = 2
START_NS = 0.5
# each vector is given SETTLE_NS and STAGE_NS more for every carry output it changes; an add of length 0
# takes up to 0.58 ns at slow, and the longest delay of the extracted arrays used 68% of its window
SETTLE_NS = 1.0
STAGE_NS = 0.2
# gear with a charge tolerance far below ngspice's default, so that the steps follow the edges and the quiet
# part of a window costs little; 1e-15 takes 0.59 times the steps of the characteriser's 1e-16, and the delays
# of rca4 at typ stayed within 0.61% of a run with trapezoidal steps of at most 2 ps
ANALYSIS = "option method=gear trtol=1 chgtol=1e-15"
FIRST_STEP_PS = 10.0
MOST_STEP_PS = 100.0
LAUNCHES = ("carry", "operand")
EDGES = ("rise", "fall")
ARRAY = "sera_rca{bits}"


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    """One input switching: before and after are (a, b, carry in); start and window in s."""
    before: tuple
    after: tuple
    net: str
    edge: str
    length: int
    start: float
    window: float

    @property
    def launch(self):
        return "carry" if self.net == "ci" else "operand"

    @property
    def stop(self):
        return self.start + self.window


# logic

def carry_outs(bits, a, b, carry):
    """Carry out of every bit, bit 0 first; the last is CO."""
    outs = []
    for bit in range(bits):
        x, y = a >> bit & 1, b >> bit & 1
        carry = x & y | carry & (x | y)
        outs.append(carry)
    return outs


def expected(bits, a, b, carry):
    """S[0] to S[bits-1], then CO, from a + b + carry."""
    total = a + b + carry
    return [total >> bit & 1 for bit in range(bits + 1)]


def switched_input(bits, before, after):
    """(net, edge) of the one input that differs between two vectors."""
    changes = []
    if before[2] != after[2]:
        changes.append(("ci", after[2]))
    for bit in range(bits):
        for index, name in enumerate("ab"):
            old, new = before[index] >> bit & 1, after[index] >> bit & 1
            if old != new:
                changes.append((f"{name}{bit}", new))
    if len(changes) != 1:
        raise ArrayError(f"{before} to {after} switches {len(changes)} inputs, where one was expected")
    net, level = changes[0]
    return net, "rise" if level else "fall"


def propagate_length(bits, before, after):
    """Carry outputs, CO among them, that change between two vectors."""
    return sum(old != new for old, new in zip(carry_outs(bits, *before), carry_outs(bits, *after)))


def vectors(bits):
    """Vectors in sequence, each one input away from the one before, starting and ending at all zeros.

    With bits 0 to L-1 propagating (A = 1, B = 0) and the rest killing, the carry in and then B[0] switch up
    and down, for every L from 0 to bits. B then rises from the top bit down, A falls from the bottom up and
    B falls, so that every input switches both ways in steps of length 0 and 1.
    """
    states = [(0, 0, 0)]

    def flip(index, bit=0):
        state = list(states[-1])
        state[index] ^= 1 << bit
        states.append(tuple(state))

    for length in range(bits + 1):
        flip(2)
        flip(2)
        flip(1)
        flip(1)
        if length < bits:
            flip(0, length)
    for index, order in ((1, reversed), (0, list), (1, reversed)):
        for bit in order(range(bits)):
            flip(index, bit)
    return states


def schedule(bits, states, start_ns=START_NS):
    steps, time = [], start_ns * 1e-9
    for before, after in zip(states, states[1:]):
        net, edge = switched_input(bits, before, after)
        length = propagate_length(bits, before, after)
        window = (SETTLE_NS + STAGE_NS * length) * 1e-9
        steps.append(Step(before, after, net, edge, length, time, window))
        time += window
    return steps


def coverage(steps):
    """(launch, input edge, length) of every step."""
    return {(step.launch, step.edge, step.length) for step in steps}


# netlists

def input_nets(bits):
    return [f"a{bit}" for bit in range(bits)] + [f"b{bit}" for bit in range(bits)] + ["ci"]


def output_nets(bits):
    return [f"s{bit}" for bit in range(bits)] + ["co"]


def array_instance(netlist, bits):
    """The array's instance line, its ports taken by name in the subcircuit's order."""
    cell = ARRAY.format(bits=bits)
    wanted = {f"A{bit}": f"a{bit}" for bit in range(bits)} | {f"B{bit}": f"b{bit}" for bit in range(bits)}
    wanted |= {f"S{bit}": f"s{bit}" for bit in range(bits)} | {f"VPW{bit}": "0" for bit in range(bits)}
    wanted |= {"CI": "ci", "CO": "co", "VDD": "vdd", "VSS": "0", "VNW": "vnw"}
    nets, seen = [], set()
    for port in subckt_ports(netlist, cell):
        match = re.fullmatch(r"([A-Za-z]+)(?:\[(\d+)\]|<(\d+)>)?", port)
        key = match and match[1].upper() + (match[2] or match[3] or "")
        if key not in wanted or key in seen:
            raise ArrayError(f"{cell} has a port {port} that the bench does not know or has seen already")
        seen.add(key)
        nets.append(wanted[key])
    if missing := sorted(wanted.keys() - seen):
        raise ArrayError(f"{cell} lacks the ports {' '.join(missing)}")
    return f"xarray {' '.join(nets)} {cell}"


def chain_instances(netlist, bits):
    """The chain bench's alternating chain of the same width, on the array's input and output nets."""
    try:
        built = chain.alternating(f"chain{bits}", bits, netlist)
    except SpiceError as error:
        raise ArrayError(f"the slices of the chain: {error}") from None
    rename = {"c0": "ci", f"c{bits}": "co"}
    return [" ".join(rename.get(word, word) for word in line.split()) for line in built.instances]


# decks

def write_deck(name, title, instances, bits, steps, vdd, folder):
    lines = [f"* {title}", ".include chain_header.spice", ".include chain_cells.spice",
             f"varray vdd 0 {vdd:g}", f"vwell vnw 0 {vdd:g}", f"vdriver driver 0 {vdd:g}", *instances]

    # drivers on their own supply
    first = dict(zip(input_nets(bits), input_levels(bits, steps[0].before)))
    for net, level in first.items():
        changes = [(step.start, int(step.edge == "rise")) for step in steps if step.net == net]
        lines.append(f"xd{net} {net} n{net} driver 0 sg13g2_inv_1")
        lines.append(f"vd{net} n{net} 0 {driver_wave(level, changes, vdd)}")

    lines += [f"cl{net} {net} 0 {LOAD_FF:g}f" for net in output_nets(bits)]
    probes = [f"v({net})" for net in input_nets(bits) + output_nets(bits)] + ["v(vdd)", "i(varray)"]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              ANALYSIS,
              f"tran {FIRST_STEP_PS:g}p {steps[-1].stop:.6g} 0 {MOST_STEP_PS:g}p",
              f"wrdata {name}.txt {' '.join(probes)}",
              ".endc",
              ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def input_levels(bits, vector):
    a, b, carry = vector
    return [a >> bit & 1 for bit in range(bits)] + [b >> bit & 1 for bit in range(bits)] + [carry]


# waveforms

def column(waves, name):
    if name not in waves:
        raise ArrayError(f"no column {name} in the waveforms")
    return waves[name]


def wrong_results(bits, steps, waves, vdd):
    """(vector, output) of every output that has settled at the wrong level, the first vector included."""
    times = column(waves, "time")
    samples = [(steps[0].start - 1e-12, steps[0].before)] + [(step.stop - 1e-12, step.after) for step in steps]
    wrong = []
    for index, (time, vector) in enumerate(samples):
        for net, value in zip(output_nets(bits), expected(bits, *vector)):
            if logic_level(times, column(waves, f"v({net})"), time, vdd, net) != value:
                wrong.append((index, net))
    return wrong


def step_delays(bits, steps, waves, vdd):
    """Delay of every step, from the input's crossing to the last output crossing in its window."""
    times, level = column(waves, "time"), vdd / 2
    found = {net: crossings(times, column(waves, f"v({net})"), level) for net in input_nets(bits) + output_nets(bits)}
    delays = []
    for step in steps:
        window = (step.start, step.stop)
        launch, edge = single_crossing(found[step.net], window, step.net)
        if edge != step.edge:
            raise ArrayError(f"{step.net} {edge}s at {launch * 1e9:.4g} ns, where it should {step.edge}")
        moved = [time for net in output_nets(bits) for time, _ in found[net] if window[0] <= time < window[1]]
        if not moved:
            raise ArrayError(f"no output moves after {step.net} switches at {launch * 1e9:.4g} ns")
        if min(moved) <= launch:
            raise ArrayError(f"an output moves at {min(moved) * 1e9:.4g} ns, ahead of {step.net} at "
                             f"{launch * 1e9:.4g} ns")
        delays.append(max(moved) - launch)
    return delays


def worst_by_length(steps, delays):
    """Greatest delay and its step, for every propagate length."""
    worst = {}
    for step, delay in zip(steps, delays):
        if step.length not in worst or delay > worst[step.length][0]:
            worst[step.length] = (delay, step)
    return dict(sorted(worst.items()))


def energy_per_add(steps, waves):
    """Energy drawn from the array's VDD over every vector, over the number of vectors, in J."""
    drawn = energy(column(waves, "time"), column(waves, "v(vdd)"), column(waves, "i(varray)"),
                   steps[0].start, steps[-1].stop)
    return drawn / len(steps)


@dataclass
class Run:
    bits: int
    steps: list
    wrong: list
    worst: dict
    energy: float


def read_run(bits, steps, path, vdd, lengths):
    """Results of one transient; delays are measured only once every result is right."""
    waves = read_waveforms(path, steps[-1].stop)
    wrong = wrong_results(bits, steps, waves, vdd)
    if wrong:
        return Run(bits, steps, wrong, {}, 0.0)
    worst = worst_by_length(steps, step_delays(bits, steps, waves, vdd))
    missing = sorted(set(lengths) - worst.keys())
    if missing:
        raise ArrayError(f"{path.name}: no vector of propagate length {', '.join(map(str, missing))}")
    return Run(bits, steps, wrong, worst, energy_per_add(steps, waves))


def compared(bits):
    return [length for length in CHAIN_LENGTHS if length <= bits]


def reference_block(bits, steps, length):
    """The steps of one compared length with the LEAD steps ahead of them, timed afresh from START_NS."""
    indices = [index for index, step in enumerate(steps) if step.length == length]
    first = max(indices[0] - LEAD, 0)
    return schedule(bits, [steps[first].before] + [step.after for step in steps[first:indices[-1] + 1]])


def figures(array, references):
    """Figures of one width, named rcaN_...; references holds the chain's run for each compared length."""
    name = f"rca{array.bits}"
    runs = [array, *references.values()]
    result = {f"{name}_wrong_bits": sum(len(run.wrong) for run in runs)}
    if any(run.wrong for run in runs):
        return result
    for length, (delay, _) in array.worst.items():
        result[f"{name}_length{length}_ps"] = delay * 1e12
    for length, reference in references.items():
        result[f"{name}_length{length}_ratio"] = array.worst[length][0] / reference.worst[length][0]
    result[f"{name}_energy_fj"] = array.energy * 1e15
    result[f"{name}_adds"] = len(array.steps)
    return result


def describe(run, label):
    lines = []
    samples = [run.steps[0].before] + [step.after for step in run.steps]
    for index, net in run.wrong[:8]:
        a, b, carry = samples[index]
        lines.append(f"{label}: vector {index} (a {a}, b {b}, ci {carry}) gives a wrong {net}")
    if len(run.wrong) > 8:
        lines.append(f"{label}: {len(run.wrong) - 8} more wrong bits")
    return lines


# runs

def measure(netlist, widths=WIDTHS, corner=Corner(), folder="build/arraybench", header=None, processes=None):
    """(figures, wrong results, transients, core-seconds) of every width. The array runs through every
    vector, and the chain bench's alternating chain of the same slices through the block of each compared
    length."""
    folder = chain.prepare(folder, corner, header, netlist)
    jobs = []
    for bits in widths:
        cell = ARRAY.format(bits=bits)
        title = f"{cell} array bench, {corner.name}"
        steps = schedule(bits, vectors(bits))
        jobs.append((bits, None, steps, write_deck(f"rca{bits}", title, [array_instance(netlist, bits)], bits,
                                                   steps, corner.vdd, folder)))
        instances = chain_instances(netlist, bits)
        for length in compared(bits):
            block = reference_block(bits, steps, length)
            deck = write_deck(f"chain{bits}_length{length}", f"{bits}-bit alternating chain for the {title}, "
                              f"propagate length {length}", instances, bits, block, corner.vdd, folder)
            jobs.append((bits, length, block, deck))
    # the longest runs go first
    order = sorted(jobs, key=lambda job: -job[2][-1].stop * job[0])
    results = spice.run_all([job[3] for job in order], processes)

    found, problems = {}, []
    for bits in widths:
        mine = [job for job in jobs if job[0] == bits]
        _, _, steps, deck = mine[0]
        array = read_run(bits, steps, deck.with_suffix(".txt"), corner.vdd, range(bits + 1))
        references = {length: read_run(bits, block, deck.with_suffix(".txt"), corner.vdd, [length])
                      for _, length, block, deck in mine[1:]}
        found |= figures(array, references)
        problems += describe(array, ARRAY.format(bits=bits))
        for length, run in references.items():
            problems += describe(run, f"chain{bits} (length {length})")
    seconds = sum(result.seconds for result in results)
    return found, problems, len(results), seconds


def netlist_paths(given=None):
    """The arrays' and slices' netlists: those given, else $SIGNOFF_NETLIST."""
    if given:
        return given
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_NETLIST"]]
    raise ArrayError("no netlist: give --netlist or set SIGNOFF_NETLIST")


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.arraybench")
    parser.add_argument("--netlist", nargs="+", help="files with the arrays' and the slices' subcircuits "
                        "(default: $SIGNOFF_NETLIST)")
    parser.add_argument("--bits", type=int, nargs="+", default=list(WIDTHS), choices=WIDTHS)
    chain.add_corner_arguments(parser, environment)
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/arraybench"))
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: one for each core)")
    args = parser.parse_args(argv)

    corner = chain.corner_of(args)
    try:
        netlist = "".join(Path(path).read_text() for path in netlist_paths(args.netlist))
        found, problems, runs, seconds = measure(netlist, args.bits, corner, args.folder,
                                                 environment.get("SIGNOFF_HEADER"), args.jobs)
    except (ArrayError, ChainError, SpiceError, OSError) as error:
        print(f"arraybench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for line in problems:
        print(f"arraybench: {line}", file=sys.stderr)
    print(f"arraybench: {corner.name}, {runs} transients, ngspice {seconds:.1f} core-seconds", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
