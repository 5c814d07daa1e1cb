import argparse
import os
import random
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .spice import SpiceError, crossings, read_waveforms, subckt_ports

SEED = 20261219
VECTORS = 32
LOAD_FF = 2.0
EDGE_PS = 30.0
START_NS = 0.5
WINDOW_NS = 3.0
PERIOD_NS = 3.0
DELAY_STEP_PS = 10.0
ENERGY_STEP_PS = 200.0

# runs other than the energy runs, which are given by their vectors
DELAY = "delay"
OPERAND = "operand"

SLICES = {"even": "sera_fa_even_1", "odd": "sera_fa_odd_1", "mirror": "sera_fa_mirror_1",
          "minterm": "sera_fa_minterm_1"}
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORT_NETS = {
    "A": "a{bit}", "B": "b{bit}", "CI": "c{bit}", "CIN": "c{bit}", "S": "s{bit}",
    "CO": "c{next}", "CON": "c{next}", "VDD": "vdd", "VNW": "vdd", "VSS": "0", "VPW": "0",
}


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str = "typ_1p20V_25C"
    process: str = "tt"
    vdd: float = 1.2
    temp: float = 25.0


def add_corner_arguments(parser, environment=os.environ):
    """--corner, --process, --vdd and --temp, from signoff's SIGNOFF_* variables where it sets them."""
    typical = Corner()
    parser.add_argument("--corner", default=environment.get("SIGNOFF_CORNER", typical.name))
    parser.add_argument("--process", default=environment.get("SIGNOFF_PROCESS", typical.process))
    parser.add_argument("--vdd", type=float, default=float(environment.get("SIGNOFF_VDD", typical.vdd)))
    parser.add_argument("--temp", type=float, default=float(environment.get("SIGNOFF_TEMP", typical.temp)))


def corner_of(args):
    return Corner(args.corner, args.process, args.vdd, args.temp)


@dataclass
class Chain:
    name: str
    bits: int
    instances: list
    inverting: bool
    operands: bool = True
    sums: bool = True

    def carry_value(self, bit, carry):
        """Logic level of carry net c<bit> for a true carry value."""
        return carry ^ (self.inverting and bit % 2 == 1)


@dataclass(frozen=True)
class Timing:
    window_ns: float = WINDOW_NS
    period_ns: float = PERIOD_NS

    @property
    def windows(self):
        """Carry in rising, then falling, in the delay run."""
        first, width = START_NS * 1e-9, self.window_ns * 1e-9
        return [(first, first + width), (first + width, first + 2 * width)]

    def vector_times(self, count):
        return [(START_NS + k * self.period_ns) * 1e-9 for k in range(count)]

    def vector_end(self, index):
        return (START_NS + (index + 1) * self.period_ns) * 1e-9

    def energy_window(self, count):
        return START_NS * 1e-9, (START_NS + count * self.period_ns) * 1e-9


def random_vectors(bits, count=VECTORS, seed=SEED):
    rng = random.Random(seed)
    return [(rng.getrandbits(bits), rng.getrandbits(bits), rng.getrandbits(1)) for _ in range(count)]


# netlists

def slice_chain(name, kinds, netlist, cells, inverting):
    instances = []
    for bit, kind in enumerate(kinds):
        cell = cells[kind]
        nets = []
        for port in subckt_ports(netlist, cell):
            if port.upper() not in PORT_NETS:
                raise ChainError(f"{cell} has a port {port} that the chain does not know")
            nets.append(PORT_NETS[port.upper()].format(bit=bit, next=bit + 1))
        instances.append(f"x{bit} {' '.join(nets)} {cell}")
    return Chain(name, len(kinds), instances, inverting)


def alternating(name, bits, netlist, cells=SLICES):
    return slice_chain(name, ["even", "odd"] * (bits // 2) + ["even"] * (bits % 2), netlist, cells, True)


def mirror(name, bits, netlist, cells=SLICES, kind="mirror"):
    return slice_chain(name, [kind] * bits, netlist, cells, False)


def kit_chain(name, bits):
    instances = []
    for bit in range(bits):
        a, b, s, carry, out = f"a{bit}", f"b{bit}", f"s{bit}", f"c{bit}", f"c{bit + 1}"
        instances.append(f"xp{bit} p{bit} {a} {b} vdd 0 sg13g2_xor2_1")
        # the carry goes on the input next to the output node in both gates
        if bit % 2 == 0:
            instances.append(f"xc{bit} {out} {a} {b} p{bit} {carry} vdd 0 sg13g2_a22oi_1")
            instances.append(f"xs{bit} {s} p{bit} {carry} vdd 0 sg13g2_xor2_1")
        else:
            instances.append(f"xpn{bit} pn{bit} {a} {b} vdd 0 sg13g2_xnor2_1")
            instances.append(f"xgn{bit} gn{bit} {a} {b} vdd 0 sg13g2_nand2_1")
            instances.append(f"xc{bit} {out} pn{bit} {carry} gn{bit} vdd 0 sg13g2_o21ai_1")
            instances.append(f"xs{bit} {s} p{bit} {carry} vdd 0 sg13g2_xnor2_1")
    return Chain(name, bits, instances, inverting=True)


# decks

def prepare(folder, corner, header=None, netlist=None):
    """Run folder with the kit's .spiceinit, the models and kit cells (chain_header.spice) and the slices."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(spice.pdk_root())
    spice.write_spiceinit(folder)
    lines = [f"* {corner.name}"]
    if header:
        lines.append(f".include {Path(header).resolve()}")
    else:
        lines += [f".lib {root / spice.MODELS} mos_{corner.process}",
                  f".temp {corner.temp:g}",
                  f".param vdd={corner.vdd:g}"]
    lines.append(f".include {root / STDCELL}")
    (folder / "chain_header.spice").write_text("\n".join(lines) + "\n")
    if netlist is not None:
        (folder / "chain_cells.spice").write_text(netlist)
    return folder


def driver_wave(initial, changes, vdd):
    """PWL source ahead of a driver inverter, for the logic levels wanted after it."""
    edge = EDGE_PS * 1e-12
    level = lambda value: vdd * (1 - value)
    points = [(0.0, level(initial))]
    value = initial
    for time, new in changes:
        if new == value:
            continue
        points += [(time, level(value)), (time + edge, level(new))]
        value = new
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def driver_lines(inputs, vdd):
    """An sg13g2_inv_1 from the driver supply ahead of each driven net, fed by its pwl source."""
    lines = []
    for net, (initial, changes) in inputs.items():
        lines.append(f"xd{net} {net} n{net} driver 0 sg13g2_inv_1")
        lines.append(f"vd{net} n{net} 0 {driver_wave(initial, changes, vdd)}")
    return lines


def vector_inputs(vectors, bits, timing=Timing()):
    """Carry in and operands from 0, then one (a, b, carry) vector a period."""
    times = timing.vector_times(len(vectors))
    inputs = {"c0": (0, [(time, carry) for time, (_, _, carry) in zip(times, vectors)])}
    for bit in range(bits):
        inputs[f"a{bit}"] = (0, [(time, a >> bit & 1) for time, (a, _, _) in zip(times, vectors)])
        inputs[f"b{bit}"] = (0, [(time, b >> bit & 1) for time, (_, b, _) in zip(times, vectors)])
    return inputs


def write_deck(chain, name, inputs, stop, step_ps, corner, folder, extra=()):
    """inputs maps each driven net to its first logic level and its (time, level) changes; extra names more
    nets to write out."""
    vdd = corner.vdd
    lines = [f"* {name}, {corner.name}",
             ".include chain_header.spice",
             ".include chain_cells.spice",
             f"vchain vdd 0 {vdd:g}",
             f"vdriver driver 0 {vdd:g}"]
    lines += chain.instances

    # drivers on their own supply
    lines += driver_lines(inputs, vdd)

    # loads
    if chain.sums:
        lines += [f"cs{bit} s{bit} 0 {LOAD_FF:g}f" for bit in range(chain.bits)]
    lines.append(f"cc{chain.bits} c{chain.bits} 0 {LOAD_FF:g}f")

    probes = [f"v(c{bit})" for bit in range(chain.bits + 1)]
    if chain.sums:
        probes += [f"v(s{bit})" for bit in range(chain.bits)]
    probes += [f"v({net})" for net in extra] + ["v(vdd)", "i(vchain)"]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {step_ps:g}p {stop:.6g}",
              f"wrdata {name}.txt {' '.join(probes)}",
              ".endc",
              ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def delay_deck(chain, corner, folder, timing=Timing()):
    """Carry in rising and then falling, with A = 1 and B = 0 in every bit."""
    (rise, _), (fall, stop) = timing.windows
    inputs = {"c0": (0, [(rise, 1), (fall, 0)])}
    if chain.operands:
        for bit in range(chain.bits):
            inputs[f"a{bit}"] = (1, [])
            inputs[f"b{bit}"] = (0, [])
    return write_deck(chain, f"{chain.name}_delay", inputs, stop, DELAY_STEP_PS, corner, folder), stop


def operand_vectors(bits):
    """(A, B, carry in) after the B0 edge of each delay window: B0 rises and then falls."""
    ones = (1 << bits) - 1
    return [(ones, 1, 0), (ones, 0, 0)]


def operand_deck(chain, corner, folder, timing=Timing()):
    """B0 switching once in each window, with A = 1 in every bit, the other B bits at 0 and the carry in at 0."""
    if not (chain.operands and chain.sums):
        raise ChainError(f"{chain.name} has no operand inputs or no sums, so it has no operand path")
    vectors = operand_vectors(chain.bits)
    (first, _), (second, stop) = timing.windows
    ones, _, carry = vectors[0]
    inputs = {"c0": (carry, [])}
    for bit in range(chain.bits):
        inputs[f"a{bit}"] = (ones >> bit & 1, [])
        inputs[f"b{bit}"] = (0, [])
    inputs["b0"] = (0, [(time, b) for time, (_, b, _) in zip((first, second), vectors)])
    deck = write_deck(chain, f"{chain.name}_operand", inputs, stop, DELAY_STEP_PS, corner, folder, ["b0"])
    return deck, stop


def energy_deck(chain, vectors, corner, folder, timing=Timing()):
    """Every input at 0, then one vector a period."""
    inputs = vector_inputs(vectors, chain.bits, timing)
    stop = timing.energy_window(len(vectors))[1]
    return write_deck(chain, f"{chain.name}_energy", inputs, stop, ENERGY_STEP_PS, corner, folder), stop


# waveforms

def single_crossing(found, window, name="net"):
    """The one crossing inside window; a net that stays put or switches twice there is an error."""
    start, stop = window
    inside = [crossing for crossing in found if start <= crossing[0] < stop]
    if len(inside) != 1:
        raise ChainError(f"{name} crosses {len(inside)} times between {start * 1e9:.3g} and {stop * 1e9:.3g} ns, "
                         "where exactly one crossing was expected")
    return inside[0]


def stage_delays(carries, windows, names=None):
    """For each stage, (output edge, delay) once a window; carries holds crossing lists, carry in first."""
    names = names or [f"c{k}" for k in range(len(carries))]
    stages = [[] for _ in range(len(carries) - 1)]
    for window in windows:
        found = [single_crossing(crossing, window, name) for crossing, name in zip(carries, names)]
        for k, stage in enumerate(stages):
            (start, _), (stop, edge) = found[k], found[k + 1]
            if stop <= start:
                raise ChainError(f"{names[k + 1]} switches before {names[k]} in stage {k}")
            stage.append((edge, stop - start))
    return stages


def edge_figures(stages, inner):
    """Largest and mean delay over the inner stages, by output edge."""
    figures = {}
    for edge in ("rise", "fall"):
        delays = [delay for k in inner for stage_edge, delay in stages[k] if stage_edge == edge]
        if not delays:
            raise ChainError(f"no stage output {edge}s among stages {list(inner)}")
        figures[f"stage_{edge}_max"] = max(delays)
        figures[f"stage_{edge}_mean"] = sum(delays) / len(delays)
    return figures


def path_delays(start, stop, windows, names=("start", "stop")):
    """(start edge, stop edge, delay) from start to stop in each window."""
    delays = []
    for window in windows:
        (begin, start_edge), (end, stop_edge) = (single_crossing(start, window, names[0]),
                                                 single_crossing(stop, window, names[1]))
        if end <= begin:
            raise ChainError(f"{names[1]} switches before {names[0]}")
        delays.append((start_edge, stop_edge, end - begin))
    return delays


def by_edge(delays, key):
    """Delays by the start edge (key 0) or the stop edge (key 1), one of each."""
    result = {}
    for delay in delays:
        edge = delay[key]
        if edge in result:
            raise ChainError(f"two {edge} edges where one of each was expected")
        result[edge] = delay[2]
    if set(result) != {"rise", "fall"}:
        raise ChainError("a rise and a fall were expected")
    return result


def interpolate(times, values, time):
    """Value at time, by bisection and linear interpolation."""
    if not times[0] <= time <= times[-1]:
        raise ChainError(f"{time:.4g} s is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / span


def energy(times, volts, amps, start, stop):
    """Energy drawn from a source over [start, stop], the trapezoidal integral of -v i."""
    # ngspice may end a hair before the stop time it was given
    if stop > times[-1] and stop - times[-1] < 1e-6 * stop:
        stop = times[-1]
    if not times[0] <= start < stop <= times[-1]:
        raise ChainError(f"energy window {start:.4g} to {stop:.4g} s is outside the waveform")
    points = [(start, interpolate(times, volts, start) * interpolate(times, amps, start))]
    points += [(t, v * i) for t, v, i in zip(times, volts, amps) if start < t < stop]
    points.append((stop, interpolate(times, volts, stop) * interpolate(times, amps, stop)))
    total = 0.0
    for (t0, p0), (t1, p1) in zip(points, points[1:]):
        total += (t1 - t0) * (p0 + p1) / 2
    return -total


def logic_level(times, values, time, vdd, name="net"):
    value = interpolate(times, values, time)
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise ChainError(f"{name} is at {value:.3g} V at {time * 1e9:.4g} ns, not settled")


# measurement

def column(waves, name):
    if name not in waves:
        raise ChainError(f"no column {name} in the waveforms")
    return waves[name]


def check_result(chain, vector, waves, sample, vdd, label):
    """Sum bits and last carry of one vector at the time sample."""
    times = column(waves, "time")
    a, b, carry_in = vector
    total = a + b + carry_in
    last = f"v(c{chain.bits})"
    carry_out = chain.carry_value(chain.bits, total >> chain.bits & 1)
    if logic_level(times, column(waves, last), sample, vdd, last) != carry_out:
        raise ChainError(f"{chain.name}: {label} ({a}, {b}, {carry_in}) gives a wrong carry out")
    for bit in range(chain.bits if chain.sums else 0):
        if logic_level(times, column(waves, f"v(s{bit})"), sample, vdd, f"s{bit}") != total >> bit & 1:
            raise ChainError(f"{chain.name}: {label} ({a}, {b}, {carry_in}) gives a wrong S{bit}")


def check_sums(chain, vectors, waves, vdd, timing=Timing()):
    """Sum bits and last carry of every vector, sampled at the end of its period."""
    for k, vector in enumerate(vectors):
        check_result(chain, vector, waves, timing.vector_end(k) - 1e-12, vdd, f"vector {k}")


def delay_figures(chain, waves, vdd, timing=Timing()):
    """Stage, path and carry-to-sum delays in ps."""
    times, windows = waves["time"], timing.windows
    level = vdd / 2
    last = chain.bits - 1
    carries = [crossings(times, waves[f"v(c{bit})"], level) for bit in range(chain.bits + 1)]
    stages = stage_delays(carries, windows)
    figures = {f"{name}_ps": value * 1e12 for name, value in edge_figures(stages, range(1, last)).items()}
    if not chain.sums:
        return figures

    sum_out = crossings(times, waves[f"v(s{last})"], level)
    to_sum = by_edge(path_delays(carries[0], sum_out, windows, ("c0", f"s{last}")), 0)
    to_carry = by_edge(path_delays(carries[0], carries[-1], windows, ("c0", f"c{chain.bits}")), 0)
    carry_to_sum = by_edge(path_delays(carries[last], sum_out, windows, (f"c{last}", f"s{last}")), 1)
    for edge in ("rise", "fall"):
        figures[f"cin_{edge}_to_s{last}_ps"] = to_sum[edge] * 1e12
        figures[f"cin_{edge}_to_cout_ps"] = to_carry[edge] * 1e12
    for edge in ("rise", "fall"):
        figures[f"carry_to_s{last}_{edge}_ps"] = carry_to_sum[edge] * 1e12
    return figures


def operand_figures(chain, vectors, waves, vdd, timing=Timing()):
    """B0 to the last S in ps, by the edge of B0, once each window's vector is found right at its end."""
    times, windows = column(waves, "time"), timing.windows
    level = vdd / 2
    last = chain.bits - 1
    if len(vectors) != len(windows):
        raise ChainError(f"{len(vectors)} operand vectors for {len(windows)} windows")
    start = crossings(times, column(waves, "v(b0)"), level)
    sum_out = crossings(times, column(waves, f"v(s{last})"), level)
    delays = by_edge(path_delays(start, sum_out, windows, ("b0", f"s{last}")), 0)
    for k, ((_, stop), vector) in enumerate(zip(windows, vectors)):
        check_result(chain, vector, waves, stop - 1e-12, vdd, f"operand window {k}")
    return {f"operand_to_s{last}_{edge}_ps": delays[edge] * 1e12 for edge in ("rise", "fall")}


def energy_figures(chain, vectors, waves, vdd, timing=Timing()):
    """Energy per add in fJ, once every vector's result is found right."""
    check_sums(chain, vectors, waves, vdd, timing)
    start, stop = timing.energy_window(len(vectors))
    drawn = energy(waves["time"], waves["v(vdd)"], waves["i(vchain)"], start, stop)
    return {"energy_fj": drawn / len(vectors) * 1e15}


def deck_for(chain, run, corner, folder, timing=Timing()):
    if run == DELAY:
        return delay_deck(chain, corner, folder, timing)
    if run == OPERAND:
        return operand_deck(chain, corner, folder, timing)
    return energy_deck(chain, run, corner, folder, timing)


def figures_of(chain, run, path, stop, vdd, timing=Timing()):
    """Figures of one run from its waveform file."""
    waves = read_waveforms(path, stop)
    if run == DELAY:
        return delay_figures(chain, waves, vdd, timing)
    if run == OPERAND:
        return operand_figures(chain, operand_vectors(chain.bits), waves, vdd, timing)
    return energy_figures(chain, run, waves, vdd, timing)


def simulate(jobs, corner, folder, timing=Timing(), processes=None):
    """Run (chain, run) jobs and merge the figures by chain; run is DELAY, OPERAND or the vectors of an
    energy run."""
    runs = [(chain, run, *deck_for(chain, run, corner, folder, timing)) for chain, run in jobs]
    spice.run_all([deck for _, _, deck, _ in runs], processes)
    results = {}
    for chain, run, deck, stop in runs:
        figures = figures_of(chain, run, deck.with_suffix(".txt"), stop, corner.vdd, timing)
        results.setdefault(chain.name, {}).update(figures)
    return results


def ratios(figures, reference):
    result = {}
    for name, value in figures.items():
        if name in reference:
            stem = name.rsplit("_", 1)[0]
            result[f"{stem}_ratio"] = value / reference[name]
    return result


def measure(netlist, cells=SLICES, corner=Corner(), folder="build/chain", header=None, processes=None):
    """Chain bench figures, by name, for the slices whose subcircuits netlist holds."""
    folder = prepare(folder, corner, header, netlist)
    vectors = random_vectors(8)
    alt4 = alternating("alt4", 4, netlist, cells)
    alt8 = alternating("alt8", 8, netlist, cells)
    mirror8 = mirror("mirror8", 8, netlist, cells)
    eights = (alt8, mirror8)
    if "minterm" in cells:
        eights += (mirror("minterm8", 8, netlist, cells, "minterm"),)
    kit8 = kit_chain("kit8", 8)
    eights += (kit8,)
    # the energy runs are the longest, so they go ahead of the operand runs
    jobs = [(chain, DELAY) for chain in (alt4, *eights)] + [(chain, vectors) for chain in eights]
    jobs += [(chain, OPERAND) for chain in eights]
    results = simulate(jobs, corner, folder, processes=processes)

    # the 4-bit chain is set against the kit only stage by stage
    kit = results["kit8"]
    figures = {}
    for name, chain in results.items():
        figures |= {f"{name}_{key}": value for key, value in chain.items()}
        against = {key: value for key, value in kit.items() if name != "alt4" or key.startswith("stage_")}
        if name != "kit8":
            figures |= {f"{name}_{key}": value for key, value in ratios(chain, against).items()}
    return figures


def netlist_paths(given=None, cells=None):
    """The cells' netlists: those given, else $SIGNOFF_NETLIST, else the extracted netlists of the build."""
    if given:
        return given
    if os.environ.get("SIGNOFF_NETLIST"):
        return [os.environ["SIGNOFF_NETLIST"]]
    return [f"build/extracted/{cell}.spice" for cell in (cells or SLICES.values())]


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.chain")
    parser.add_argument("--netlist", nargs="+", help="files with the slices' subcircuits "
                        "(default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice)")
    add_corner_arguments(parser, environment)
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/chain"))
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: one for each core)")
    args = parser.parse_args(argv)

    paths = netlist_paths(args.netlist)
    corner = corner_of(args)
    try:
        netlist = "".join(Path(path).read_text() for path in paths)
        figures = measure(netlist, SLICES, corner, args.folder, environment.get("SIGNOFF_HEADER"), args.jobs)
    except (ChainError, SpiceError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"chain: {corner.name}, ngspice {used.ru_utime + used.ru_stime:.1f} core-seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
