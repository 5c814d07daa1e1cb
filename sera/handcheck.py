import argparse
import itertools
import os
import sys
from pathlib import Path

from . import cells, libread, spice, views
from .arcs import MAX_TRANSITION_NS
from .characterise import JUMPER_UM, LEAST_LOAD_PF, PROBE_SLEW_NS, WIRE_PF_PER_UM
from .spice import SpiceError, crossings, read_waveforms, subckt_ports

FIRST_EDGE_S = 0.1e-9
WINDOW_S = 6e-9
MOST_STEP_S = 2e-12
SLEWS_AT = 2
LOADS_AT = 2
# an added delay below this says nothing about the table's carry load
ADDED_LEAST_NS = 0.005
VERILOG = "cells/{cell}/{cell}.v"


class CheckError(Exception):
    pass


def deck(cell, record, pin, side, loads, slew_ns, header, netlist_file, vdd):
    """Both edges of one input in one side state, in a fixed window; written apart from the characteriser."""
    ramp = slew_ns * 1e-9 / 0.6
    first, second = FIRST_EDGE_S, FIRST_EDGE_S + WINDOW_S
    ports = subckt_ports(Path(netlist_file).read_text(), cell)
    supply = {"VDD": vdd, "VNW": vdd, "VSS": 0.0, "VPW": 0.0}
    lines = [f"* hand check {cell} {pin}", f".include {header}", f".include {netlist_file}",
             f"x1 {' '.join(f'n_{port.lower()}' for port in ports)} {cell}"]
    for port in ports:
        if port in supply:
            lines.append(f"v{port.lower()} n_{port.lower()} 0 {supply[port]:g}")
        elif port == pin:
            lines.append(f"v{port.lower()} n_{port.lower()} 0 pwl(0 0 {first:.6g} 0 {first + ramp:.6g} {vdd:g} "
                         f"{second:.6g} {vdd:g} {second + ramp:.6g} 0)")
        elif port in side:
            lines.append(f"v{port.lower()} n_{port.lower()} 0 {vdd * side[port]:g}")
        else:
            lines.append(f"c{port.lower()} n_{port.lower()} 0 {loads[port] * 1e-12:.6g}")
    stop = second + WINDOW_S
    probes = " ".join(f"v(n_{port.lower()})" for port in [pin] + record.outputs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MOST_STEP_S:.3g} {stop:.6g} 0 {MOST_STEP_S:.3g}", f"wrdata waves.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges(path, record, pin, vdd):
    """(input edge, output, output edge, delay ns, slew ns) for each output that follows each input edge."""
    waves = read_waveforms(path)
    times = waves["time"]
    found = []
    inputs = crossings(times, waves[f"v(n_{pin.lower()})"], vdd / 2)
    if len(inputs) != 2:
        raise CheckError(f"{path}: the input crosses {len(inputs)} times, not twice")
    for k, (start, edge) in enumerate(inputs):
        stop = inputs[k + 1][0] if k + 1 < len(inputs) else times[-1]
        for output in record.outputs:
            values = waves[f"v(n_{output.lower()})"]
            inside = lambda level: [c for c in crossings(times, values, level) if start - 50e-12 < c[0] < stop]
            middle = inside(vdd / 2)
            if not middle:
                continue
            at, direction = middle[-1]
            low = [c for c in inside(0.2 * vdd) if c[1] == direction]
            high = [c for c in inside(0.8 * vdd) if c[1] == direction]
            if not low or not high:
                raise CheckError(f"{path}: {output} does not pass both slew thresholds")
            found.append((edge, output, direction, (at - start) * 1e9, abs(high[-1][0] - low[-1][0]) * 1e9))
    return found


def simulate(cell, pins, loads, slew_ns, header, netlist_file, vdd, folder, workers):
    record = cells.record(cell)
    jobs = []
    for pin in pins:
        others = [name for name in record.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            tag = "".join(f"{name}{value}" for name, value in side.items())
            run = Path(folder) / cell / f"{pin}_{tag}_{len(jobs)}"
            run.mkdir(parents=True, exist_ok=True)
            (run / "waves.txt").unlink(missing_ok=True)
            spice.write_spiceinit(run)
            (run / "deck.sp").write_text(deck(cell, record, pin, side, loads, slew_ns, header, netlist_file, vdd))
            jobs.append((pin, side, run))
    spice.run_all([run / "deck.sp" for _, _, run in jobs], workers)
    results = []
    for pin, side, run in jobs:
        for edge, output, direction, delay, slew in edges(run / "waves.txt", record, pin, vdd):
            results.append({"pin": pin, "side": side, "edge": edge, "output": output, "direction": direction,
                            "delay": delay, "slew": slew})
    return results


# liberty

def cell_group(library, cell):
    return library.one("cell", cell)


def arc(library, cell, output, pin, name):
    """The tables of one kind of every arc from pin to output: one, or one of each sense."""
    pin_group = cell_group(library, cell).one("pin", output)
    timing = [group for group in pin_group.find("timing") if group.attributes.get("related_pin") == pin]
    if len(timing) not in (1, 2):
        raise CheckError(f"{cell}: {len(timing)} arcs from {pin} to {output}")
    return [group.one(name) for group in timing]


def latest(tables, *position):
    """The latest of the arcs' values at a grid position, as OpenSTA times the path."""
    return max(libread.lookup(table, *position) for table in tables)


def capacitance(library, cell, pin):
    group = cell_group(library, cell).one("pin", pin)
    ranges = [float(v) for key in ("rise_capacitance_range", "fall_capacitance_range")
              for v in libread.numbers(group.complex[key][0])]
    return max(ranges)


def max_capacitance(library, cell, pin):
    return float(cell_group(library, cell).one("pin", pin).attributes["max_capacitance"])


# figures

def slowest_state(library, header, netlist, vdd, folder, workers):
    """Odd slice, A to S rising at the table's carry load: the later arc against the latest side state of a second
    simulation. Its rise and fall differ by about a fifth, so a swapped edge shows as well."""
    tables = arc(library, "sera_fa_odd_1", "S", "A", "cell_rise")
    index, _ = libread.table(tables[0])
    slew, load, carry = index[0][SLEWS_AT], index[1][LOADS_AT], index[2][0]
    found = simulate("sera_fa_odd_1", ["A"], {"S": load, "CO": carry}, slew, header, netlist, vdd, folder, workers)
    delays = [item["delay"] for item in found if item["output"] == "S" and item["direction"] == "rise"]
    if len(delays) != 4:
        raise CheckError(f"{len(delays)} side states move S up from A, not 4")
    value = latest(tables, SLEWS_AT, LOADS_AT, 0)
    try:
        specify = views.read_specify(Path(VERILOG.format(cell="sera_fa_odd_1")).read_text())[("A", "S")][0]
    except (ValueError, KeyError) as error:
        raise CheckError(f"specify delay of A to S in the odd slice's model: {error}")
    return {"odd_a_s_rise_state_ratio": value / max(delays),
            "odd_a_s_rise_spread_ratio": max(delays) / min(delays),
            "odd_a_s_rise_specify_ratio": specify / max(delays)}


def carry_load(library, header, netlist, vdd, folder, workers):
    """Even slice, A to S with CON at the table's one carry load and at the least load. The table holds no
    light point, so the delay that the carry load adds is the table's less the light simulation, on the edge
    of S whose slowest side state waits for CON."""
    index, _ = libread.table(arc(library, "sera_fa_even_1", "S", "A", "cell_fall")[0])
    if len(index) != 3 or len(index[2]) != 1:
        raise CheckError("the even slice's A to S table must have a third index of one point")
    slew, load = index[0][SLEWS_AT], index[1][LOADS_AT]
    figures, simulated = {}, {}
    for name, carry in (("heavy", index[2][0]), ("light", LEAST_LOAD_PF)):
        found = simulate("sera_fa_even_1", ["A"], {"S": load, "CON": carry}, slew, header, netlist, vdd,
                         Path(folder) / name, workers)
        for edge in ("rise", "fall"):
            delays = [item["delay"] for item in found if item["output"] == "S" and item["direction"] == edge]
            if not delays:
                raise CheckError(f"A never moves S {edge}")
            simulated[(name, edge)] = max(delays)
    tables = {edge: latest(arc(library, "sera_fa_even_1", "S", "A", f"cell_{edge}"), SLEWS_AT, LOADS_AT, 0)
              for edge in ("rise", "fall")}
    figures["even_s_carry_load_ratio"] = tables["fall"] / simulated[("heavy", "fall")]
    ratio, added = added_ratio(tables, simulated)
    figures["even_s_carry_load_added_ratio"] = ratio
    figures["even_s_carry_load_added_ps"] = added * 1e3
    return figures


def added_ratio(tables, simulated):
    """On the edge to which the carry load adds most: the table less the light run over the heavy run less the
    light run, and that added delay."""
    added = {edge: simulated[("heavy", edge)] - simulated[("light", edge)] for edge in tables}
    edge = max(added, key=added.get)
    if added[edge] < ADDED_LEAST_NS:
        raise CheckError(f"the carry load adds at most {added[edge] * 1e3:.2f} ps to A to S, too little to compare")
    return (tables[edge] - simulated[("light", edge)]) / added[edge], added[edge]


def capacitance_limits(library, header, netlist, vdd, folder, workers):
    """Odd slice S: the slew at its max_capacitance; carry outputs: the jumper and the largest carry input."""
    limit = max_capacitance(library, "sera_fa_odd_1", "S")
    record = cells.record("sera_fa_odd_1")
    loads = {output: limit for output in record.outputs}
    found = simulate("sera_fa_odd_1", record.inputs, loads, PROBE_SLEW_NS, header, netlist, vdd, folder, workers)
    slews = [item["slew"] for item in found if item["output"] == "S"]
    figures = {"odd_s_max_capacitance_slew_ratio": max(slews) / MAX_TRANSITION_NS}
    carry_in = max(capacitance(library, cell, cells.record(cell).carry_in)
                   for cell in ("sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1"))
    hand = JUMPER_UM * WIRE_PF_PER_UM + carry_in
    figures["even_con_max_capacitance_ratio"] = max_capacitance(library, "sera_fa_even_1", "CON") / hand
    return figures


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.handcheck")
    parser.add_argument("--lib", default="lib/sera_{corner}.lib")
    args = parser.parse_args(argv)
    try:
        corner = environment["SIGNOFF_CORNER"]
        vdd = float(environment["SIGNOFF_VDD"])
        header, netlist, folder = (environment[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"handcheck: ${error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    try:
        library = libread.parse(Path(args.lib.format(corner=corner)).read_text())
        workers = os.cpu_count() or 1
        figures = {}
        for check in (slowest_state, carry_load, capacitance_limits):
            figures |= check(library, header, netlist, vdd, Path(folder) / check.__name__, workers)
    except (CheckError, SpiceError, libread.LibertyError, OSError, KeyError) as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
