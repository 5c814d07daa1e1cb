import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import arraybench, chain, spice
from .arraybench import ARRAY, ArrayError
from .chain import ChainError, Corner, Timing
from .spice import SpiceError, crossings, read_waveforms

WIDTHS = (4, 8, 16)
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}

# bit 0 held so that the named input alone moves its carry; every higher bit propagates (A = 1, B = 0)
LAUNCHES = {
    "ci_a": ("ci", (1, 0, None)),
    "b0_gen": ("b0", (1, None, 0)),
    "a0_gen": ("a0", (None, 1, 0)),
    "ci_b": ("ci", (0, 1, None)),
    "b0_prop": ("b0", (0, None, 1)),
    "a0_prop": ("a0", (None, 0, 1)),
}
# a ripple's delay depends on the two ripples ahead of it by up to 1.5% (one from the operating point is
# slower), so every run starts with the lead launch high and every timed ripple has two ripples ahead of it
LEAD = "ci_a"

# the one-slice chain: slices 2 (even) and 3 (odd) are timed, each with a real slice on either side
SLICE_BITS = 5
TIMED = {"even": 2, "odd": 3}
SLICE_WINDOW_NS = 1.5
DEFAULT_JOBS = 2


class FitError(Exception):
    pass


# vectors

@dataclass(frozen=True)
class Plan:
    """Ripples in sequence as (launch, edge), and the indices of those that are timed."""
    ripples: tuple
    timed: frozenset


def search_plan():
    """The lead falling, rising and falling, then every launch rising and falling, each timed."""
    lead = ((LEAD, "fall"), (LEAD, "rise"), (LEAD, "fall"))
    ripples = lead + tuple((name, edge) for name in LAUNCHES for edge in EDGES)
    return Plan(ripples, frozenset(range(len(lead), len(ripples))))


def worst_plan(rise, fall):
    """The lead falling, the worst fall's launch rising and falling, timed falling, and the worst rise's
    launch timed rising."""
    return Plan(((LEAD, "fall"), (fall, "rise"), (fall, "fall"), (rise, "rise")), frozenset({2, 3}))


def launch_state(bits, name, level):
    """Vector with the launch's input at level, bit 0's other inputs held and every higher bit propagating."""
    net, held = LAUNCHES[name]
    a0, b0, carry = [level if input == net else value for input, value in zip(("a0", "b0", "ci"), held)]
    return ((1 << bits) - 2) | a0, b0, carry


def launch_states(bits, plan):
    """Vectors in sequence, one input apart. The steps between ripples set bit 0 up and move no carry, so a
    rise must be followed by the fall of its own launch."""
    first, edge = plan.ripples[0]
    states = [launch_state(bits, first, int(edge == "fall"))]
    for name, edge in plan.ripples:
        before = launch_state(bits, name, int(edge == "fall"))
        if states[-1] != before:
            if arraybench.carry_outs(bits, *states[-1])[0]:
                raise FitError(f"{name} {edge} cannot follow {states[-1]} without moving the carry")
            states += setup_path(states[-1], before)
        states.append(launch_state(bits, name, int(edge == "rise")))
    return states


def setup_path(current, target):
    """Single-input steps in bit 0 from current to target, clearing inputs before setting any, so that at
    most one of A0, B0 and the carry in is high on the way and no carry moves."""
    path, state = [], list(current)
    for index in sorted(range(3), key=lambda index: target[index] & 1):
        if (state[index] ^ target[index]) & 1:
            state[index] ^= 1
            path.append(tuple(state))
    return path


def launch_of(bits, step):
    """Name of the launch that step makes, or None for a setup step."""
    if step.length != bits:
        return None
    a, b, carry = step.before
    levels = {"a0": a & 1, "b0": b & 1, "ci": carry}
    for name, (net, held) in LAUNCHES.items():
        if net == step.net and all(level is None or level == levels[other]
                                   for level, other in zip(held, ("a0", "b0", "ci"))):
            return name
    raise FitError(f"{step.net} ripples through every bit from {step.before}, which is no known launch")


def carry_edge(bits, step):
    """Edge of the carry out of bit 0, which the fit files each launch under."""
    before = arraybench.carry_outs(bits, *step.before)[0]
    after = arraybench.carry_outs(bits, *step.after)[0]
    if before == after:
        raise FitError(f"{step.net} does not move the carry out of bit 0")
    return "rise" if after else "fall"


# measurement

def launch_delays(bits, steps, waves, vdd, plan):
    """{(launch, edge): delay} from the switched input to the last sum, for every timed step of plan."""
    times, level = arraybench.column(waves, "time"), vdd / 2
    last = f"s{bits - 1}"
    launched = [step for step in steps if launch_of(bits, step)]
    if len(launched) != len(plan.ripples):
        raise FitError(f"{len(launched)} ripples where {len(plan.ripples)} were planned")
    delays = {}
    for index, (step, (name, edge)) in enumerate(zip(launched, plan.ripples)):
        if launch_of(bits, step) != name or step.edge != edge or carry_edge(bits, step) != edge:
            raise FitError(f"ripple {index} is {launch_of(bits, step)} {step.edge}, where {name} {edge} was planned")
        if index not in plan.timed:
            continue
        window = (step.start, step.stop)
        start, moved = chain.single_crossing(crossings(times, arraybench.column(waves, f"v({step.net})"), level),
                                             window, step.net)
        stop, _ = chain.single_crossing(crossings(times, arraybench.column(waves, f"v({last})"), level), window, last)
        if moved != step.edge:
            raise FitError(f"{step.net} {moved}s at {start * 1e9:.4g} ns, where it should {step.edge}")
        if stop <= start:
            raise FitError(f"{last} switches ahead of {step.net} at {start * 1e9:.4g} ns")
        if (name, edge) in delays:
            raise FitError(f"launch {name} is timed {edge} twice")
        delays[name, edge] = stop - start
    return delays


def worst(delays):
    """{edge: (delay, launch)} of the slowest launch of each edge."""
    found = {}
    for (name, edge), delay in delays.items():
        if edge not in found or delay > found[edge][0]:
            found[edge] = (delay, name)
    if set(found) != set(EDGES):
        raise FitError("a rise and a fall were expected")
    return found


def fit(points):
    """(t_carry, t_sum, residuals) of t_D = (N - 1) t_carry + t_sum over points {N: t_D}, by least squares;
    residuals in percent of t_D."""
    if len(points) < 2:
        raise FitError(f"{len(points)} widths, where two or more are needed")
    if any(delay <= 0 for delay in points.values()):
        raise FitError("a delay is not positive")
    xs = [bits - 1 for bits in points]
    ys = list(points.values())
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("every width is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residuals = {bits: (delay - (slope * (bits - 1) + intercept)) / delay * 100 for bits, delay in points.items()}
    return slope, intercept, residuals


def fit_figures(points):
    """Fit figures of {edge: {N: t_D}}; fit_error_pct is the largest residual over both edges and every width."""
    figures, error = {}, 0.0
    for edge in EDGES:
        slope, intercept, residuals = fit(points[edge])
        for bits, delay in points[edge].items():
            figures[f"rca{bits}_{edge}_ps"] = delay * 1e12
            figures[f"rca{bits}_{edge}_residual_pct"] = residuals[bits]
        figures[f"t_carry_{edge}_ps"] = slope * 1e12
        figures[f"t_sum_{edge}_ps"] = intercept * 1e12
        error = max([error] + [abs(value) for value in residuals.values()])
    figures["fit_error_pct"] = error
    return figures


def slice_figures(delays, t_carry_ps):
    """One-slice delays by output edge, their matched means, and the fitted t_carry over those means."""
    figures = {f"{kind}_{edge}_ps": delays[kind, edge] * 1e12 for kind in TIMED for edge in EDGES}
    matched = {edge: delay * 1e12 for edge, delay in matched_slices(delays).items()}
    figures |= {f"slices_{edge}_ps": matched[edge] for edge in EDGES}
    figures |= {f"t_carry_over_slices_{key}": value for key, value in ratios(t_carry_ps, matched).items()}
    return figures


def slice_delays(waves, vdd, timing):
    """{(slice, output edge): delay} of the timed slices of the one-slice chain."""
    times, level = arraybench.column(waves, "time"), vdd / 2
    carries = [crossings(times, arraybench.column(waves, f"v(c{bit})"), level) for bit in range(SLICE_BITS + 1)]
    return timed_slices(chain.stage_delays(carries, timing.windows))


def timed_slices(stages):
    delays = {}
    for kind, bit in TIMED.items():
        for edge, delay in stages[bit]:
            if (kind, edge) in delays:
                raise FitError(f"the {kind} slice gives two output {edge}s")
            delays[kind, edge] = delay
    missing = [f"{kind} {edge}" for kind in TIMED for edge in EDGES if (kind, edge) not in delays]
    if missing:
        raise FitError(f"no one-slice delay for {', '.join(missing)}")
    return delays


def matched_slices(delays):
    """{edge: mean of the one-slice delays that a carry of that edge meets}. A true carry rising at bit 0
    leaves every even slice (output CON) falling and every odd slice (output CO) rising."""
    return {edge: (delays["even", OTHER[edge]] + delays["odd", edge]) / 2 for edge in EDGES}


def ratios(t_carry, slices):
    result = {edge: t_carry[edge] / slices[edge] for edge in EDGES}
    return result | {"min": min(result.values()), "max": max(result.values())}


# runs

@dataclass
class ArrayRun:
    bits: int
    plan: Plan
    steps: list
    deck: Path


def array_run(netlist, bits, plan, corner, folder):
    steps = arraybench.schedule(bits, launch_states(bits, plan))
    cell = ARRAY.format(bits=bits)
    title = f"{cell} carry-chain fit, {corner.name}"
    deck = arraybench.write_deck(f"fit_rca{bits}", title, [arraybench.array_instance(netlist, bits)], bits,
                                 steps, corner.vdd, folder)
    return ArrayRun(bits, plan, steps, deck)


def read_array(run, vdd):
    waves = read_waveforms(run.deck.with_suffix(".txt"), run.steps[-1].stop)
    wrong = arraybench.wrong_results(run.bits, run.steps, waves, vdd)
    if wrong:
        index, net = wrong[0]
        raise FitError(f"{ARRAY.format(bits=run.bits)}: {len(wrong)} wrong outputs, the first {net} of vector {index}")
    return launch_delays(run.bits, run.steps, waves, vdd, run.plan)


def describe(bits, steps, name, edge):
    """The vectors of one launch, as a line."""
    for step in steps:
        if launch_of(bits, step) == name and step.edge == edge:
            (a, b, carry), digits = step.before, (bits + 3) // 4
            return (f"rca{bits} {edge}: launch {name}, {step.net} {step.edge}s from "
                    f"A = {a:0{digits}x}, B = {b:0{digits}x}, ci = {carry} (hex)")
    raise FitError(f"no launch {name} {edge}")


def measure(netlist, corner=Corner(), folder="build/chainfit", header=None, processes=DEFAULT_JOBS,
            search_all=False):
    """(figures, worst-path lines, transients, core-seconds). Every launch runs through the narrowest array,
    and the wider arrays run only the worst launch of each edge found there, unless search_all is set."""
    folder = chain.prepare(folder, corner, header, netlist)
    try:
        slices = chain.alternating("slices", SLICE_BITS, netlist)
    except SpiceError as error:
        raise FitError(f"the one-slice chain: {error}") from None
    timing = Timing(window_ns=SLICE_WINDOW_NS)
    slice_deck, slice_stop = chain.delay_deck(slices, corner, folder, timing)

    # every launch, with the one-slice chain
    first, wider = WIDTHS[0], WIDTHS[1:]
    runs = [array_run(netlist, bits, search_plan(), corner, folder) for bits in (WIDTHS if search_all else [first])]
    results = spice.run_all([run.deck for run in reversed(runs)] + [slice_deck], processes)
    delays = {run.bits: read_array(run, corner.vdd) for run in runs}

    # worst launches, the widest first
    if not search_all:
        found = worst(delays[first])
        plan = worst_plan(found["rise"][1], found["fall"][1])
        runs += [array_run(netlist, bits, plan, corner, folder) for bits in wider]
        results += spice.run_all([run.deck for run in reversed(runs[1:])], processes)
        delays |= {run.bits: read_array(run, corner.vdd) for run in runs[1:]}

    figures, lines, points = {}, [], {edge: {} for edge in EDGES}
    for run in runs:
        for (name, edge), delay in delays[run.bits].items():
            figures[f"rca{run.bits}_{name}_{edge}_ps"] = delay * 1e12
        for edge, (delay, name) in worst(delays[run.bits]).items():
            points[edge][run.bits] = delay
            lines.append(describe(run.bits, run.steps, name, edge))

    one = slice_delays(read_waveforms(slice_deck.with_suffix(".txt"), slice_stop), corner.vdd, timing)
    fitted = fit_figures(points)
    figures |= fitted | slice_figures(one, {edge: fitted[f"t_carry_{edge}_ps"] for edge in EDGES})
    return figures, lines, len(results), sum(result.seconds for result in results)


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.chainfit")
    parser.add_argument("--netlist", nargs="+", help="files with the arrays' and the slices' subcircuits "
                        "(default: $SIGNOFF_NETLIST)")
    chain.add_corner_arguments(parser, environment)
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/chainfit"))
    parser.add_argument("-j", "--jobs", type=int, default=DEFAULT_JOBS, help="ngspice runs at once (default: 2)")
    parser.add_argument("--search-all", action="store_true",
                        help="run every launch through every array, not only through sera_rca4")
    args = parser.parse_args(argv)

    corner = chain.corner_of(args)
    try:
        netlist = "".join(Path(path).read_text() for path in arraybench.netlist_paths(args.netlist))
        figures, lines, runs, seconds = measure(netlist, corner, args.folder, environment.get("SIGNOFF_HEADER"),
                                                args.jobs, args.search_all)
    except (FitError, ArrayError, ChainError, SpiceError, OSError) as error:
        print(f"chainfit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in lines:
        print(f"chainfit: {line}", file=sys.stderr)
    print(f"chainfit: {corner.name}, {runs} transients, ngspice {seconds:.1f} core-seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
