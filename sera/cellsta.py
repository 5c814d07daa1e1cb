import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells
from .arcs import SLEWS_NS, CharacteriseError, Event, events
from .blocktiming import TimedPath, TimingError, read_paths, worst
from .characterise import EXTRACTED, LIMITS, Run, measure, read_corners, read_netlist, run_all, transient_deck
from .spice import SpiceError

CELLS = ("sera_fa_mirror_2", "sera_fa_minterm_1", "sera_ha_1", "sera_inv_1")
LIBERTY = "lib/sera_{corner}.lib"
CORNER = "typ_1p20V_25C"
WORKERS = 4
EDGES = ("rise", "fall")

# the first-stage chain driver's slew order, and a point of the liberty's transition index, so that
# only the load axis is interpolated; 10 fF is inside every output's max_capacitance
SLEW_NS = SLEWS_NS[1]
LOAD_PF = 0.01


class CellstaError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    path: TimedPath
    event: Event
    simulated_ps: float

    @property
    def ratio(self):
        return self.path.delay_ps / self.simulated_ps

    @property
    def name(self):
        return f"{self.cell}_{self.path.end}_{self.path.end_edge}"


# opensta

def verilog(cell, record):
    ports = record.inputs + record.outputs
    lines = [f"module {cell}_top ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in record.inputs]
    lines += [f"  output {name};" for name in record.outputs]
    lines.append(f"  {cell} dut ({', '.join(f'.{name}({name})' for name in ports)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(cell, record, liberty, corner):
    """Tcl that writes the worst path to each output and end edge as the path lines of sera.blocktiming."""
    lines = [f"read_liberty {{{Path(liberty).resolve()}}}",
             "read_verilog top.v",
             f"link_design {cell}_top",
             f"set_input_transition {SLEW_NS:g} [all_inputs]",
             f"set_load {LOAD_PF:g} [all_outputs]",
             "proc edge_name {point} {",
             "  switch -- [$point edge] { ^ { return rise } v { return fall } }",
             "  error \"cellsta: a path point has the edge '[$point edge]'\"",
             "}",
             "set paths [open paths.txt w]"]
    # the end edge is given by -rise_to or -fall_to alone, because opensta 3.1.0 given -to as well times the
    # worst path of either edge
    for output in record.outputs:
        for edge in EDGES:
            lines += [f"set ends [find_timing_paths -unconstrained -path_delay max -{edge}_to [get_ports {output}]]",
                      "if {[llength $ends] == 0} { error \"cellsta: no path to " + f"{output} {edge}" + "\" }",
                      "set points [get_property [lindex $ends 0] points]",
                      "set first [lindex $points 0]",
                      "set last [lindex $points end]",
                      f"puts $paths [format \"path %s unwired {output} %s %s %s %s %.2f\" {corner} "
                      "[get_full_name [get_property $first pin]] [edge_name $first] "
                      "[get_full_name [get_property $last pin]] [edge_name $last] "
                      "[expr {[get_property $last arrival] * 1e3}]]"]
    lines += ["puts $paths end", "close $paths"]
    return "\n".join(lines) + "\n"


def run_sta(cell, record, liberty, folder, corner):
    """Worst path to each output and end edge, by (output, edge)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "paths.txt").unlink(missing_ok=True)
    (folder / "top.v").write_text(verilog(cell, record))
    (folder / "sta.tcl").write_text(sta_script(cell, record, liberty, corner))
    log = folder / "sta.log"
    with log.open("w") as output:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "sta.tcl"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-3:]
        raise CellstaError(f"sta failed on {cell} (exit {done.returncode}, see {log}): " + " | ".join(tail))
    return read_sta(folder / "paths.txt", cell, record, corner)


def read_sta(path, cell, record, corner):
    """Worst path to each output and end edge of a cell's path lines, by (output, edge)."""
    try:
        _, paths = read_paths(path, ("unwired",), wired=False)
        found = {(output, edge): worst(paths, corner, "unwired", output, edge)
                 for output in record.outputs for edge in EDGES}
    except TimingError as error:
        raise CellstaError(f"{cell}: {error}") from None
    for (output, edge), path in found.items():
        if path.end != output:
            raise CellstaError(f"{cell}: the {output} {edge} path ends at {path.end}")
    return found


# ngspice

def side_states(record, path):
    """Events in which the path's start edge moves its end with its end edge."""
    found = [event for event in events(record)
             if (event.pin, event.edge) == (path.start, path.start_edge) and (path.end, path.end_edge) in event.outputs]
    if not found:
        raise CellstaError(f"{record.name}: OpenSTA times {path.start} {path.start_edge} to {path.end} "
                           f"{path.end_edge}, which no side state gives")
    return found


def slowest(measured, output):
    """(event, ps) of the side state whose output is latest, from (event, Point) pairs."""
    if not measured:
        raise CellstaError(f"no simulated side state of {output}")
    return max(((event, point.delays[output] * 1e3) for event, point in measured), key=lambda item: item[1])


def side_label(event):
    return " ".join(f"{name}={value}" for name, value in event.side) or "none"


def simulate(jobs, corner, folder, workers):
    """Point of each event of each cell, by (cell, event); jobs holds (cell, record, netlist, events)."""
    runs, owners = [], []
    for cell, record, netlist, wanted in jobs:
        loads = {output: LOAD_PF for output in record.outputs}
        for event in wanted:
            side = "".join(f"{name}{value}" for name, value in event.side) or "none"
            deck = transient_deck(cell, netlist, corner, record, event, [(SLEW_NS, loads)])
            runs.append(Run(Path(folder) / cell / "sim" / f"{event.pin}_{event.edge}_{side}", deck, netlist))
            owners.append((cell, event, loads))
    run_all(runs, workers)
    return {(cell, event): measure(run.folder / "point0.txt", event, SLEW_NS, loads, corner.vdd)
            for run, (cell, event, loads) in zip(runs, owners)}


# bench

def bench(corner_name=CORNER, folder="build/cellsta", workers=WORKERS, names=CELLS, liberty=LIBERTY,
          netlists=EXTRACTED, limits=LIMITS):
    corners = {corner.name: corner for corner in read_corners(limits)}
    if corner_name not in corners:
        raise CellstaError(f"no corner {corner_name} in {limits}")
    corner = corners[corner_name]
    liberty = Path(liberty.format(corner=corner.name))
    if not liberty.is_file():
        raise CellstaError(f"no Liberty {liberty}")
    if shutil.which("sta") is None:
        raise CellstaError("sta is not on PATH")
    folder = Path(folder) / corner.name

    timed, jobs = {}, []
    for cell in names:
        record = cells.record(cell)
        netlist = read_netlist(cell, netlists)
        timed[cell] = run_sta(cell, record, liberty, folder / cell / "sta", corner.name)
        wanted = []
        for path in timed[cell].values():
            wanted += [event for event in side_states(record, path) if event not in wanted]
        jobs.append((cell, record, netlist, wanted))

    points = simulate(jobs, corner, folder, workers)
    rows = []
    for cell, record, _, _ in jobs:
        for output in record.outputs:
            for edge in EDGES:
                path = timed[cell][(output, edge)]
                measured = [(event, points[(cell, event)]) for event in side_states(record, path)]
                event, delay = slowest(measured, output)
                rows.append(Row(cell, path, event, delay))
    return corner, rows


def figures(rows):
    found = {}
    for row in rows:
        found[f"{row.name}_sta_ps"] = row.path.delay_ps
        found[f"{row.name}_sim_ps"] = row.simulated_ps
        found[f"{row.name}_ratio"] = row.ratio
    found["cellsta_worst_ratio"] = max((row.ratio for row in rows), key=lambda ratio: abs(ratio - 1))
    return found


def markdown(corner, rows):
    lines = [f"# OpenSTA against ngspice, {corner.name}", "",
             f"Every input at {SLEW_NS:g} ns and every output at {LOAD_PF * 1e3:g} fF. The ngspice delay is "
             "that of the slowest side state giving OpenSTA's start and end edges.", "",
             "| Cell | Output | Edge | From | Side state | STA (ps) | ngspice (ps) | STA/ngspice |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.path.end} | {row.path.end_edge} | {row.path.start} {row.path.start_edge} "
                     f"| {side_label(row.event)} | {row.path.delay_ps:.1f} | {row.simulated_ps:.1f} "
                     f"| {row.ratio:.4f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.cellsta")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--folder", default="build/cellsta")
    parser.add_argument("--lib", default=LIBERTY)
    parser.add_argument("--report", metavar="FILE", help="also write a markdown table")
    parser.add_argument("-j", "--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    try:
        corner, rows = bench(args.corner, args.folder, args.jobs, liberty=args.lib)
        if args.report:
            Path(args.report).write_text(markdown(corner, rows))
    except (CellstaError, CharacteriseError, SpiceError, OSError) as error:
        print(f"cellsta: {error}", file=sys.stderr)
        return 1
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
