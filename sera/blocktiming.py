import argparse
import math
import os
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
DATABASE = "build/block/sera_routed.odb"
REPORT = "blocks/routed/timing.md"
# routed sta against the unwired chain: the wiring adds 3 to 6%, a wrong edge or a lost corner far more
AGREEMENT_PCT = 15
WORKERS = 2
EDGES = ("rise", "fall")
ANALYSES = ("unwired", "held", "free")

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


# path report of timing.tcl

def read_paths(path):
    """The rules file of the OpenRCX run that the report names, and its path lines."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no path report {path}")
    parasitics, paths, ended = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if ended:
            raise TimingError(f"{where}: text after the end line")
        if words[:2] == ["parasitics", "openrcx"] and len(words) == 3 and parasitics is None:
            parasitics = words[2]
        elif words[:1] == ["path"] and len(words) == 9:
            paths.append(path_line(words[1:], where))
        elif words == ["end"]:
            ended = True
        else:
            raise TimingError(f"{where}: not a line of a path report: '{line.strip()}'")
    if not ended:
        raise TimingError(f"{path}: no end line, the report is cut short")
    if parasitics is None:
        raise TimingError(f"{path}: no parasitics line naming the openrcx rules")
    if not paths:
        raise TimingError(f"{path}: no path")
    return parasitics, paths


def path_line(words, where):
    corner, analysis, name, start, start_edge, end, end_edge, delay = words
    if analysis not in ANALYSES:
        raise TimingError(f"{where}: unknown analysis {analysis}")
    for edge in (start_edge, end_edge):
        if edge not in EDGES:
            raise TimingError(f"{where}: unknown edge {edge}")
    try:
        delay_ps = float(delay)
    except ValueError:
        raise TimingError(f"{where}: delay '{delay}' is not a number") from None
    if not math.isfinite(delay_ps) or delay_ps <= 0:
        raise TimingError(f"{where}: delay {delay} is not a positive number")
    return TimedPath(corner, analysis, name, start, start_edge, end, end_edge, delay_ps)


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
    entries = []
    for corner, liberty in corner_list:
        edge = simulated[corner.name]["transition"]
        entries += [corner.name, liberty, f"{edge['rise'] * 1e9:.4f}", f"{edge['fall'] * 1e9:.4f}"]
    environment = dict(os.environ, TIMING_DIR=str(folder), TIMING_CORNERS=" ".join(entries),
                       TIMING_LOAD=f"{load_ff / 1000:g}")
    log = folder / "timing.log"
    with log.open("w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", SCRIPT], env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise TimingError(f"openroad failed (exit {done.returncode}, see {log}): " + " | ".join(tail))
    return read_paths(folder / "paths.txt")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.blocktiming")
    parser.add_argument("--netlist", nargs="+", help="files with the slices' subcircuits "
                        "(default: build/extracted/CELL.spice)")
    parser.add_argument("--folder", default="build/timing", help="run folder")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("-j", "--workers", type=int, default=WORKERS, help="ngspice runs at once")
    args = parser.parse_args(argv)

    start = time.monotonic()
    paths = args.netlist or [f"build/extracted/{cell}.spice" for cell in chain.SLICES.values()]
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
    sys.exit(main())
