import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sera import chain, spice
from sera.chain import ChainError, Corner, Timing
from sera.spice import SpiceError

LIMITS = "signoff/sera.limits.toml"
SCRIPT = "blocks/routed/timing.tcl"
ADDER_SCRIPT = "blocks/routed/adder.tcl"
DATABASE = "build/block/sera_routed.odb"
REPORT = "blocks/routed/timing.md"
# routed sta against the unwired chain: the wiring adds 3 to 6%, a wrong edge or a lost corner far more
AGREEMENT_PCT = 15
WORKERS = 2
EDGES = ("rise", "fall")
ANALYSES = ("unwired", "held", "free")

# signoff bench of the alternating adder add0 to add7, one corner a run
BENCH_ANALYSES = ("unwired", "routed")
BENCH_WORKERS = 3
BITS = 8
OUTPUTS = [f"s[{bit}]" for bit in range(BITS)] + ["co"]
DRIVER = "sg13g2_inv_1"
DRIVER_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# the driver's input is the chain bench's straight pwl edge, so its 20% to 80% time is 0.6 of it
DRIVER_EDGE_PS = 0.6 * chain.EDGE_PS
# the kit's liberty gives the driver an edge 12 to 15% slower than the simulation does, at every corner
SLEW_AGREEMENT = 0.25

# chain bench of each carry path of the block
CHAINS = {"ci-co": ("alt8", 8, chain.alternating), "mci-mco": ("mirror4", 4, chain.mirror)}


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class TimedPath:
    corner: str
    analysis: str
    name: str
    start: str
    start_edge: str
    end: str
    end_edge: str
    delay_ps: float
    slew_ps: float | None = None


@dataclass(frozen=True)
class Row:
    corner: str
    path: str
    edge: str
    sta_ps: float
    unwired_ps: float
    simulated_ps: float

    @property
    def difference_ps(self):
        return self.sta_ps - self.simulated_ps

    @property
    def difference_pct(self):
        return 100 * self.difference_ps / self.simulated_ps


# corners

def corners(path=LIMITS):
    """(Corner, liberty) of every [[corner]] entry."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no corner file {path}")
    entries = tomllib.loads(path.read_text()).get("corner", [])
    if not entries:
        raise TimingError(f"{path} has no [[corner]] entry")
    result = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            liberty = entry["lib"][0]
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise TimingError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
        result.append((corner, liberty))
    return result


def signoff_corner(name, environment=os.environ):
    """A corner of the limits file and its liberty, with signoff's own process, vdd and temp where it sets them."""
    found = {corner.name: (corner, liberty) for corner, liberty in corners()}
    if name not in found:
        raise TimingError(f"{name} is not a corner of {LIMITS}")
    corner, liberty = found[name]
    if environment.get("SIGNOFF_CORNER"):
        corner = Corner(name, environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                        float(environment["SIGNOFF_TEMP"]))
    return corner, liberty


# path reports of timing.tcl and adder.tcl

def read_paths(path, analyses=ANALYSES, slews=False, wired=True):
    """The rules file of the OpenRCX run that the report names, and its path lines (with the start slew in ps
    after the delay where slews is set); a report of paths without wires names no rules."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no path report {path}")
    parasitics, paths, ended = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if ended:
            raise TimingError(f"{where}: text after the end line")
        if words[:2] == ["parasitics", "openrcx"] and len(words) == 3 and parasitics is None and wired:
            parasitics = words[2]
        elif words[:1] == ["path"] and len(words) == 9 + slews:
            paths.append(path_line(words[1:], where, analyses))
        elif words == ["end"]:
            ended = True
        else:
            raise TimingError(f"{where}: not a line of a path report: '{line.strip()}'")
    if not ended:
        raise TimingError(f"{path}: no end line, the report is cut short")
    if parasitics is None and wired:
        raise TimingError(f"{path}: no parasitics line naming the openrcx rules")
    if not paths:
        raise TimingError(f"{path}: no path")
    return parasitics, paths


def path_line(words, where, analyses=ANALYSES):
    corner, analysis, name, start, start_edge, end, end_edge, *values = words
    if analysis not in analyses:
        raise TimingError(f"{where}: unknown analysis {analysis}")
    for edge in (start_edge, end_edge):
        if edge not in EDGES:
            raise TimingError(f"{where}: unknown edge {edge}")
    numbers = []
    for value in values:
        try:
            number = float(value)
        except ValueError:
            raise TimingError(f"{where}: '{value}' is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise TimingError(f"{where}: {value} is not a positive number")
        numbers.append(number)
    return TimedPath(corner, analysis, name, start, start_edge, end, end_edge, *numbers)


def worst(paths, corner, analysis, name, end_edge):
    found = [path for path in paths
             if (path.corner, path.analysis, path.name, path.end_edge) == (corner, analysis, name, end_edge)]
    if not found:
        raise TimingError(f"no {analysis} path {name} ending with a {end_edge} at {corner}")
    return max(found, key=lambda path: path.delay_ps)


# chain simulation

def transitions(times, values, vdd, windows, name="c0"):
    """20% to 80% time of the one edge in each window, by edge."""
    result = {}
    for window in windows:
        low = chain.single_crossing(spice.crossings(times, values, 0.2 * vdd), window, f"{name} at 20%")
        high = chain.single_crossing(spice.crossings(times, values, 0.8 * vdd), window, f"{name} at 80%")
        if low[1] != high[1]:
            raise TimingError(f"{name} crosses 20% and 80% of vdd with different edges")
        if low[1] in result:
            raise TimingError(f"{name} has two {low[1]} edges where one of each was expected")
        result[low[1]] = abs(high[0] - low[0])
    if set(result) != set(EDGES):
        raise TimingError(f"{name} needs a rise and a fall")
    return result


def carry_delays(bench, waves, vdd, timing=Timing()):
    """(carry in edge, carry out edge, delay in ps) of the chain bench's cin_EDGE_to_cout_ps figures."""
    figures = chain.delay_figures(bench, waves, vdd, timing)
    times, level = waves["time"], vdd / 2
    first = spice.crossings(times, waves["v(c0)"], level)
    last = spice.crossings(times, waves[f"v(c{bench.bits})"], level)
    return [(start, stop, figures[f"cin_{start}_to_cout_ps"])
            for start, stop, _ in chain.path_delays(first, last, timing.windows, ("c0", f"c{bench.bits}"))]


def simulate(netlist, corner_list, folder, workers=WORKERS):
    """Carry delays of each chain bench and the carry in's transitions, by corner."""
    runs = []
    for corner, _ in corner_list:
        run = chain.prepare(Path(folder) / corner.name, corner, netlist=netlist)
        for name, (bench_name, bits, build) in CHAINS.items():
            bench = build(bench_name, bits, netlist)
            deck, stop = chain.delay_deck(bench, corner, run)
            runs.append((corner, name, bench, deck, stop))
    spice.run_all([deck for *_, deck, _ in runs], workers)

    results = {}
    for corner, name, bench, deck, stop in runs:
        waves = spice.read_waveforms(deck.with_suffix(".txt"), stop)
        result = results.setdefault(corner.name, {})
        result[name] = carry_delays(bench, waves, corner.vdd)
        if name == "ci-co":
            result["transition"] = transitions(waves["time"], waves["v(c0)"], corner.vdd, Timing().windows)
    return results


# comparison

def compare(paths, simulated):
    """A row for each corner, carry path and edge, STA held against the simulation, paired by both edges."""
    rows = []
    for corner, result in simulated.items():
        for name in CHAINS:
            for start_edge, end_edge, delay_ps in sorted(result[name], key=lambda item: EDGES.index(item[1])):
                found = {analysis: worst(paths, corner, analysis, name, end_edge) for analysis in ("held", "unwired")}
                for analysis, path in found.items():
                    if path.start_edge != start_edge:
                        raise TimingError(f"{corner} {name}: the {analysis} STA path ending with a {end_edge} "
                                          f"starts with a {path.start_edge}, the simulated one with a {start_edge}")
                row = Row(corner, name, end_edge, found["held"].delay_ps, found["unwired"].delay_ps, delay_ps)
                if abs(row.difference_pct) > AGREEMENT_PCT:
                    raise TimingError(f"{corner} {name} {end_edge}: STA {row.sta_ps:.1f} ps and the simulation "
                                      f"{delay_ps:.1f} ps differ by {row.difference_pct:+.1f}%, "
                                      f"more than {AGREEMENT_PCT:g}%")
                rows.append(row)
    return rows


# openroad

def run_sta(corner_list, simulated, folder, load_ff=chain.LOAD_FF):
    entries = []
    for corner, liberty in corner_list:
        edge = simulated[corner.name]["transition"]
        entries += [corner.name, liberty, f"{edge['rise'] * 1e9:.4f}", f"{edge['fall'] * 1e9:.4f}"]
    openroad(SCRIPT, folder, TIMING_CORNERS=" ".join(entries), TIMING_LOAD=f"{load_ff / 1000:g}")
    return read_paths(Path(folder) / "paths.txt")


def openroad(script, folder, **settings):
    """Run a script of blocks/routed on the routed block, with settings in its environment, into folder."""
    if shutil.which("openroad") is None:
        raise TimingError("openroad is not on PATH")
    if not Path(DATABASE).is_file():
        raise TimingError(f"no {DATABASE} (make block)")
    flow = os.environ.get("FLOW_HOME")
    if not flow or not (Path(flow) / "platforms/ihp-sg13g2/rcx_patterns.rules").is_file():
        raise TimingError("FLOW_HOME does not hold platforms/ihp-sg13g2/rcx_patterns.rules")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "paths.txt").unlink(missing_ok=True)
    environment = dict(os.environ, TIMING_DIR=str(folder), **settings)
    log = folder / "timing.log"
    with log.open("w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise TimingError(f"openroad failed (exit {done.returncode}, see {log}): " + " | ".join(tail))


# report

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def report(rows, paths, rules, corner_list, simulated, load_ff=chain.LOAD_FF):
    names = [corner.name for corner, _ in corner_list]
    text = ["# Routed block timing", "",
            "Generated by `make block-timing` (`python3 -m sera.blocktiming`) from the routed block, "
            "the committed Liberty and the extracted slices. Do not edit.", "",
            f"The parasitics are extracted by OpenRCX with the platform's `{rules}`, and OpenSTA times "
            "every corner in one OpenROAD run (`define_corners`). "
            f"Every output is loaded with {load_ff:g} fF. Every input has the transition of the chain "
            "bench's carry-in driver at the same corner (20% to 80%):", ""]
    text.append(table(["Corner", "Rise (ps)", "Fall (ps)"],
                      [[name, f"{simulated[name]['transition']['rise'] * 1e12:.1f}",
                        f"{simulated[name]['transition']['fall'] * 1e12:.1f}"] for name in names]))
    text += ["", "## Carry paths against the chain bench", "",
             "STA with a = ma = 1 and b = mb = 0 and the operand arcs of the carry outputs disabled, "
             "with and without the routed wiring, against `cin_EDGE_to_cout_ps` of the chain bench "
             "(alt8 for ci to co, a 4-bit mirror chain for mci to mco). The edge is that of the carry in "
             "and the carry out alike. The difference is that of the routed STA.", ""]
    text.append(table(["Corner", "Path", "Edge", "STA (ps)", "STA, no wires (ps)", "Simulated (ps)",
                       "Difference (ps)", "Difference (%)"],
                      [[row.corner, row.path, row.edge, f"{row.sta_ps:.1f}", f"{row.unwired_ps:.1f}",
                        f"{row.simulated_ps:.1f}", f"{row.difference_ps:+.1f}", f"{row.difference_pct:+.1f}"]
                       for row in rows]))
    text += ["", "## Worst paths with every input switching", ""]
    lines = []
    for name in names:
        for path_name in (*CHAINS, "block"):
            for edge in EDGES:
                path = worst(paths, name, "free", path_name, edge)
                lines.append([name, path_name, f"{path.start} {path.start_edge}", f"{path.end} {path.end_edge}",
                              f"{path.delay_ps:.1f}"])
    text.append(table(["Corner", "Path", "From", "To", "Delay (ps)"], lines))
    return "\n".join(text) + "\n"


# adder bench

@dataclass(frozen=True)
class VectorPair:
    before: tuple  # (a, b, carry in)
    after: tuple


@dataclass(frozen=True)
class SimulatedPath:
    start_edge: str
    end_edge: str
    delay_ps: float
    slew_ps: float


def port_bit(pin, names, bits=BITS):
    """(name, bit) of an adder port such as a[3]; ci and co have no bit."""
    match = re.fullmatch(r"([a-z]+)(?:\[(\d+)\])?", pin)
    if not match or match[1] not in names or (match[2] is None) != (match[1] in ("ci", "co")):
        raise TimingError(f"{pin} is not one of the adder's ports {', '.join(names)}")
    if match[2] is None:
        return match[1], None
    bit = int(match[2])
    if bit >= bits:
        raise TimingError(f"{pin} is not a bit of a {bits}-bit adder")
    return match[1], bit


def add(vector, bits):
    """Sum bits and carry out of (a, b, carry in)."""
    total = sum(vector)
    return total & (1 << bits) - 1, total >> bits & 1


def port_value(vector, pin, bits):
    name, bit = port_bit(pin, ("a", "b", "ci", "s", "co"), bits)
    if name in ("a", "b"):
        return vector["ab".index(name)] >> bit & 1
    if name == "ci":
        return vector[2]
    total, carry = add(vector, bits)
    return carry if name == "co" else total >> bit & 1


def vector_pair(start, start_edge, end, end_edge, bits=BITS):
    """Operands and carry in before and after the start edge, for the path from start to end with these edges."""
    start_name, first = port_bit(start, ("a", "b", "ci"), bits)
    end_name, last = port_bit(end, ("s", "co"), bits)
    last = bits if end_name == "co" else last
    if first is not None and first > last:
        raise TimingError(f"no path of the adder leads from {start} to {end}")
    new = int(start_edge == "rise")
    a, b = [0] * bits, [0] * bits

    # start bit
    # Both operands are equal after the edge, so the carry out follows the start. Where the start bit is also the
    # output bit, its sum follows the carry in, which is then set by the end edge.
    if start_name == "ci":
        carry, ripple = new, 0
    else:
        carry = int(end_edge == "rise") if first == last else 1 - new
        for bit in range(first):
            a[bit] = b[bit] = carry
        a[first] = b[first] = new
        ripple = first + 1

    # bits that pass the carry on
    for bit in range(ripple, min(last, bits)):
        a[bit], b[bit] = 1, 0

    # output bit: the sum inverts the carry where it propagates and follows it where both operands are equal
    if end_name == "s" and last >= ripple:
        if end_edge == start_edge:
            a[last] = b[last] = new
        else:
            a[last], b[last] = 1, 0

    pack = lambda values: sum(value << bit for bit, value in enumerate(values))
    after = [pack(a), pack(b), carry]
    before = list(after)
    if start_name == "ci":
        before[2] = 1 - new
    else:
        before["ab".index(start_name)] ^= 1 << first
    pair = VectorPair(tuple(before), tuple(after))

    moved = (port_value(pair.before, end, bits), port_value(pair.after, end, bits))
    if moved != ((0, 1) if end_edge == "rise" else (1, 0)):
        raise TimingError(f"no vector pair moves {end} with a {end_edge} when {start} switches with a {start_edge}")
    return pair


def describe(pair, bits=BITS):
    word = lambda value: format(value, f"0{bits}b")
    (a0, b0, c0), (a1, b1, c1) = pair.before, pair.after
    return f"a {word(a0)} to {word(a1)}, b {word(b0)} to {word(b1)}, ci {c0} to {c1}"


def chain_net(pin):
    """Net of the chain bench's deck that an adder port drives or is."""
    name, bit = port_bit(pin, ("a", "b", "ci", "s", "co"))
    return {"ci": "c0", "co": f"c{BITS}"}.get(name, f"{name}{bit}")


def label(pin):
    return pin.replace("[", "").replace("]", "")


def pair_deck(adder, name, start_net, pair, corner, folder):
    """The chain bench's deck with the pair applied at its first edge, the start net probed as well."""
    edge = chain.START_NS * 1e-9
    window = (edge, edge + chain.WINDOW_NS * 1e-9)
    inputs = {"c0": (pair.before[2], [(edge, pair.after[2])])}
    for bit in range(adder.bits):
        for index, operand in enumerate("ab"):
            inputs[f"{operand}{bit}"] = (pair.before[index] >> bit & 1, [(edge, pair.after[index] >> bit & 1)])
    deck = chain.write_deck(adder, name, inputs, window[1], chain.DELAY_STEP_PS, corner, folder,
                            [] if start_net.startswith("c") else [start_net])
    return deck, window


def path_delay(waves, start_net, end_net, vdd, window):
    """Edges and delay from start to end at half vdd, and the start's 20% to 80% time."""
    times = waves["time"]

    def crossing(net, share):
        if f"v({net})" not in waves:
            raise TimingError(f"the waveforms lack v({net})")
        found = spice.crossings(times, waves[f"v({net})"], share * vdd)
        return chain.single_crossing(found, window, f"{net} at {share:.0%} of vdd")

    begin, start_edge = crossing(start_net, 0.5)
    end, end_edge = crossing(end_net, 0.5)
    if end <= begin:
        raise TimingError(f"{end_net} switches before {start_net}")
    low, high = crossing(start_net, 0.2)[0], crossing(start_net, 0.8)[0]
    return SimulatedPath(start_edge, end_edge, (end - begin) * 1e12, abs(high - low) * 1e12)


def simulate_pairs(jobs, netlist, corner, folder, header=None, workers=BENCH_WORKERS):
    """jobs maps a name to (start, end, vector pair); each pair is simulated in the alt8 chain of the chain bench."""
    folder = chain.prepare(folder, corner, header, netlist)
    adder = chain.alternating("alt8", BITS, netlist)
    runs = []
    for name, (start, end, pair) in jobs.items():
        deck, window = pair_deck(adder, f"alt8_{label(name)}", chain_net(start), pair, corner, folder)
        runs.append((name, chain_net(start), chain_net(end), deck, window))
    spice.run_all([deck for *_, deck, _ in runs], workers)
    return {name: path_delay(spice.read_waveforms(deck.with_suffix(".txt"), window[1]), start, end, corner.vdd,
                             window)
            for name, start, end, deck, window in runs}


def slowest(paths, corner, analysis, ends):
    """The slowest path to any of ends; every end must have a path."""
    found = []
    for end in ends:
        to_end = [path for path in paths if (path.corner, path.analysis, path.end) == (corner, analysis, end)]
        if not to_end:
            raise TimingError(f"no {analysis} path to {end} at {corner}")
        found += to_end
    return max(found, key=lambda path: path.delay_ps)


def ratio(path, simulated):
    """STA over simulation of one path, whose edges and start slew must be those of the simulation."""
    if (path.start_edge, path.end_edge) != (simulated.start_edge, simulated.end_edge):
        raise TimingError(f"{path.start} to {path.end}: STA times a {path.start_edge} to a {path.end_edge}, "
                          f"the simulation moved a {simulated.start_edge} to a {simulated.end_edge}")
    if path.slew_ps is None or abs(path.slew_ps / simulated.slew_ps - 1) > SLEW_AGREEMENT:
        raise TimingError(f"{path.start} to {path.end}: the start slew is {path.slew_ps} ps in STA and "
                          f"{simulated.slew_ps:.1f} ps in the simulation, more than {SLEW_AGREEMENT:.0%} apart")
    return path.delay_ps / simulated.delay_ps


def extremes(ratios):
    """Outputs of the least and the greatest ratio."""
    if not ratios:
        raise TimingError("no ratio of STA over simulation")
    return min(ratios, key=ratios.get), max(ratios, key=ratios.get)


def bench(corner, liberty, netlist, folder, header=None, workers=BENCH_WORKERS, load_ff=chain.LOAD_FF):
    """Figures of the alternating adder at one corner, and lines that name its paths and vectors."""
    folder = Path(folder)
    driver = Path(spice.pdk_root()) / DRIVER_LIBERTY.format(corner=corner.name)
    if not driver.is_file():
        raise TimingError(f"no liberty of {DRIVER} at {corner.name} ({driver})")
    openroad(ADDER_SCRIPT, folder / "sta", TIMING_CORNER=corner.name, TIMING_LIBERTY=str(liberty),
             TIMING_DRIVER=DRIVER, TIMING_DRIVER_LIBERTY=str(driver), TIMING_DRIVER_EDGE=f"{DRIVER_EDGE_PS / 1000:g}",
             TIMING_LOAD=f"{load_ff / 1000:g}")
    _, paths = read_paths(folder / "sta" / "paths.txt", BENCH_ANALYSES, slews=True)
    if {path.corner for path in paths} != {corner.name}:
        raise TimingError(f"the path report holds other corners than {corner.name}")

    # sta
    routed = slowest(paths, corner.name, "routed", OUTPUTS)
    unwired = {output: slowest(paths, corner.name, "unwired", [output]) for output in OUTPUTS}
    pairs = {output: vector_pair(path.start, path.start_edge, path.end, path.end_edge)
             for output, path in unwired.items()}

    # simulation
    jobs = {output: (path.start, path.end, pairs[output]) for output, path in unwired.items()}
    simulated = simulate_pairs(jobs, netlist, corner, folder / "sim", header, workers)
    ratios = {output: ratio(unwired[output], simulated[output]) for output in OUTPUTS}
    least, greatest = extremes(ratios)

    figures = {"alt8_sta_worst_ps": routed.delay_ps, "alt8_sta_over_sim_min": ratios[least],
               "alt8_sta_over_sim_max": ratios[greatest]}
    lines = [f"{corner.name} routed worst: {routed.start} {routed.start_edge} to {routed.end} {routed.end_edge}, "
             f"{routed.delay_ps:.1f} ps"]
    for output in OUTPUTS:
        path, run = unwired[output], simulated[output]
        name = f"alt8_{label(output)}"
        figures |= {f"{name}_sta_ps": path.delay_ps, f"{name}_sim_ps": run.delay_ps,
                    f"{name}_sta_over_sim": ratios[output],
                    f"{name}_slew_sta_ps": path.slew_ps, f"{name}_slew_sim_ps": run.slew_ps}
        lines.append(f"{corner.name} {output}: {path.start} {path.start_edge} to {path.end} {path.end_edge}, "
                     f"{describe(pairs[output])}")
    lines.append(f"{corner.name} least ratio at {least}, greatest at {greatest}")
    return figures, lines


def bench_main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.blocktiming bench")
    parser.add_argument("--netlist", nargs="+", help="files with the slices' subcircuits "
                        "(default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice)")
    parser.add_argument("--corner", default=environment.get("SIGNOFF_CORNER", "typ_1p20V_25C"),
                        help="a corner of signoff/sera.limits.toml")
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/block_timing"))
    args = parser.parse_args(argv)

    paths = chain.netlist_paths(args.netlist)
    try:
        corner, liberty = signoff_corner(args.corner, environment)
        netlist = "".join(Path(path).read_text() for path in paths)
        figures, lines = bench(corner, liberty, netlist, args.folder, environment.get("SIGNOFF_HEADER"))
    except (TimingError, ChainError, SpiceError, OSError, KeyError, ValueError) as error:
        print(f"block_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in lines:
        print(f"block_timing: {line}", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.blocktiming")
    parser.add_argument("--netlist", nargs="+", help="files with the slices' subcircuits "
                        "(default: build/extracted/CELL.spice)")
    parser.add_argument("--folder", default="build/timing", help="run folder")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("-j", "--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args(argv)

    start = time.monotonic()
    paths = args.netlist or [f"build/extracted/{chain.SLICES[kind]}.spice" for kind in ("even", "odd", "mirror")]
    folder = Path(args.folder)
    try:
        missing = [path for path in paths if not Path(path).is_file()]
        if missing:
            raise TimingError(f"no netlist {missing[0]} (signoff extract signoff/sera.toml ...)")
        netlist = "".join(Path(path).read_text() for path in paths)
        corner_list = corners()
        simulated = simulate(netlist, corner_list, folder / "chain", args.workers)
        rules, timed = run_sta(corner_list, simulated, folder / "sta")
        rows = compare(timed, simulated)
        text = report(rows, timed, rules, corner_list, simulated)
    except (TimingError, ChainError, SpiceError, OSError) as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 1
    Path(args.report).write_text(text)
    print(text, end="")
    print(f"blocktiming: {args.report} written in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["bench"]:
        sys.exit(bench_main(sys.argv[2:]))
    sys.exit(main())
