import argparse
import itertools
import json
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, liberty, spice
from .arcs import HIGH, LOW, MAX_TRANSITION_NS, MID, SLEWS_NS, CharacteriseError, events, loads_key
from .spice import SpiceError, crossings, read_waveforms, subckt_ports

LIMITS = "signoff/sera.limits.toml"
EXTRACTED = "build/extracted/{cell}.spice"
LIBRARY = "build/lib/sera_{corner}.lib"
CELLS = cells.LOGIC_CELLS

LOAD_SHAPE = (0.078, 0.216, 0.6, 1.0)
LEAST_LOAD_PF = 0.001
KIT_MAX_CAPACITANCE_PF = 0.3

# a routed carry jumper: 50 um at the platform's signal wire capacitance (set_wire_rc -signal)
JUMPER_UM = 50
WIRE_PF_PER_UM = 1.73072e-4

# straight ramp between the 20% and 80% thresholds, as signoff drives its re-simulation
RAMP_SHARE = HIGH - LOW
START_S = 5e-12
FIRST_STEP_S = 2e-12
TRTOL = 1.0
CROSS_TRTOL = 0.3
CHGTOL = 1e-16

# output slew over load that sizes the step before the probe has measured it, ns/pF
FIRST_SLOPE = 2.0
STEPS_A_WINDOW = 20
STOP_AFTER_S = 40e-9

# the probe sets max_capacitance and the carry inputs' capacitance
PROBE_SLEW_NS = SLEWS_NS[2]
PROBE_LOADS_PF = (LEAST_LOAD_PF, 0.1, 0.3)


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise CharacteriseError(f"{path}: a [[corner]] has no {error.args[0]}") from None
    if not corners:
        raise CharacteriseError(f"{path} has no [[corner]]")
    return corners


# loads

def load_index(max_capacitance):
    """Five loads from 1 fF to max_capacitance, pF."""
    least = LEAST_LOAD_PF / LOAD_SHAPE[0]
    if max_capacitance <= least:
        raise CharacteriseError(f"max_capacitance {max_capacitance * 1e3:.4g} fF is at or below {least * 1e3:.4g} fF, "
                                "which leaves no room for a five-point load index")
    return [LEAST_LOAD_PF] + [round(share * max_capacitance, 5) for share in LOAD_SHAPE]


@dataclass
class Plan:
    """Load indices of one cell: each output's index and the index of the load it depends on.

    Outputs that are paired take the same position of their own indices in one transient, which only
    holds where no output's delay depends on another's load (see cross_load).
    """
    loads: dict  # output -> [pF]
    related: dict  # output -> (other output, [pF])
    paired: bool = False

    def loads_at(self, output, position, extra=None):
        """Loads of the transient behind one point of an output's table."""
        if self.paired:
            return {name: index[position] for name, index in self.loads.items()}
        found = {name: self.loads[output][position] for name in self.loads}
        if output in self.related:
            other, second = self.related[output]
            found[other] = second[0] if extra is None else extra
        return found

    def points(self, slew, outputs=None):
        """(slew, {output: load}) of every transient that the tables of outputs (default: all) need."""
        combos = []
        for output, index in self.loads.items():
            if outputs is not None and output not in outputs:
                continue
            if output in self.related:
                other, second = self.related[output]
                combos += [self.loads_at(output, j, extra) for j in range(len(index)) for extra in second]
            else:
                combos += [self.loads_at(output, j) for j in range(len(index))]
        unique = []
        for combo in combos:
            if combo not in unique:
                unique.append(combo)
        return [(slew, combo) for combo in unique]

    def cross_loads(self, output):
        """One output at its largest load and every other output at the least."""
        return {name: index[-1] if name == output else index[0] for name, index in self.loads.items()}

    def cross_points(self, slew, outputs):
        """Transients that show paired outputs independent, for an event that moves outputs: every output at
        its largest load, then each moved output there with the others at the least."""
        if not self.paired or len(outputs) < 2:
            return []
        full = {name: index[-1] for name, index in self.loads.items()}
        return [(slew, full)] + [(slew, self.cross_loads(output)) for output in self.loads if output in outputs]


# decks

def node(name):
    return name.lower()


def ramp(slew_ns):
    return slew_ns * 1e-9 / RAMP_SHARE


def analysis(slew_ns, loads, stop, slopes=None, trtol=None):
    """Options and tran line of one point. Steps follow the truncation error, which needs a charge tolerance
    far below ngspice's default to see the small nodes of a cell: with the default a fast output edge inside
    a slow ramp is crossed in one step."""
    slowest = max(loads[output] * (slopes or {}).get(output, FIRST_SLOPE) for output in loads)
    window = ramp(slew_ns) + slowest * 1e-9
    return [f"option method=gear trtol={trtol or TRTOL:g} chgtol={CHGTOL:g}",
            f"tran {FIRST_STEP_S:.4g} {stop:.6g} 0 {window / STEPS_A_WINDOW:.4g}"]


def header(cell, netlist, corner, record):
    ports = subckt_ports(netlist, cell)
    known = set(record.inputs) | set(record.outputs) | set(record.supplies)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise CharacteriseError(f"{cell}: the netlist has ports {', '.join(unknown)} that the record does not")
    lines = [f"* {cell} at {corner.name}",
             f".lib {Path(spice.pdk_root()) / spice.MODELS} mos_{corner.process}",
             f".temp {corner.temp:g}",
             ".include cell.spice",
             f"xdut {' '.join(node(port) for port in ports)} {cell}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0",
             f"vvnw vnw 0 {corner.vdd:g}",
             "vvpw vpw 0 0"]
    return lines


def transient_deck(cell, netlist, corner, record, event, points, slopes=None, trtol=None):
    """One deck for one event: a transient for each (slew, loads) point, each stopped after the input ramp
    and the last threshold crossing of the outputs that it moves."""
    vdd = corner.vdd
    lines = header(cell, netlist, corner, record)
    pin = node(event.pin)
    lines.append(f"vin {pin} 0 pwl(0 0 1 0)")
    for name, value in event.side:
        lines.append(f"v{node(name)} {node(name)} 0 {vdd * value:g}")
    factors = []
    for output in record.outputs:
        out = node(output)
        lines += [f"cload_{out} {out} 0 1f", f"vg_{out} g_{out} 0 0", f"vd_{out} d_{out} 0 0"]
        factors.append(f"(1-v(g_{out})+v(g_{out})*(v(d_{out})*u(v({out})-{vdd * HIGH:g})"
                       f"+(1-v(d_{out}))*u({vdd * LOW:g}-v({out}))))")
    lines.append("vtend tend 0 0")
    lines.append(f"bdone done 0 v=u(time-v(tend))*{'*'.join(factors)}")

    moved = dict(event.outputs)
    start, end = (0.0, vdd) if event.edge == "rise" else (vdd, 0.0)
    probes = [f"v({pin})"] + [f"v({node(o)})" for o in record.outputs] + ["i(vvdd)", "i(vvnw)", "i(vin)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, (slew, loads) in enumerate(points):
        stop_ramp = START_S + ramp(slew)
        lines.append(f"alter @vin[pwl] = [ 0 {start:g} {START_S:g} {start:g} {stop_ramp:.6g} {end:g} ]")
        for output in record.outputs:
            out = node(output)
            lines.append(f"alter cload_{out} = {loads[output] * 1e-12:.6g}")
            lines.append(f"alter vg_{out} dc = {int(output in moved)}")
            lines.append(f"alter vd_{out} dc = {int(moved.get(output) == 'rise')}")
        lines.append(f"alter vtend dc = {stop_ramp:.6g}")
        lines.append("stop when v(done) > 0.5")
        lines += analysis(slew, loads, stop_ramp + STOP_AFTER_S, slopes, trtol)
        lines.append(f"wrdata point{k}.txt {' '.join(probes)}")
        lines += ["destroy all", "delete all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, netlist, corner, record):
    lines = header(cell, netlist, corner, record)
    for name in record.inputs:
        lines.append(f"v{node(name)} {node(name)} 0 0")
    currents = " ".join(f"$&i(v{node(name)})" for name in ["vdd", "vnw"] + record.inputs)
    lines.append(".control")
    for k, levels in enumerate(itertools.product((0, 1), repeat=len(record.inputs))):
        for name, value in zip(record.inputs, levels):
            lines.append(f"alter v{node(name)} dc = {corner.vdd * value:g}")
        lines.append("op")
        lines.append(f'echo "state {k} {currents}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

@dataclass
class Run:
    folder: Path
    deck: str
    netlist: str
    seconds: float = 0.0


def prepare(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    for old in run.folder.glob("point*.txt"):
        old.unlink()
    spice.write_spiceinit(run.folder)
    (run.folder / "cell.spice").write_text(run.netlist)
    (run.folder / "deck.sp").write_text(run.deck)


def run_all(runs, workers):
    """Writes and runs every run folder, and gives back the logs; each run keeps its own core-seconds."""
    for run in runs:
        prepare(run)
    results = spice.run_all([run.folder / "deck.sp" for run in runs], workers)
    for run, result in zip(runs, results):
        run.seconds = result.seconds
    return [result.log for result in results]


# measurement

@dataclass
class Point:
    slew: float  # ns
    loads: dict  # output -> pF
    delays: dict = field(default_factory=dict)  # output -> ns
    slews: dict = field(default_factory=dict)  # output -> ns
    energy: float = 0.0  # pJ, less leakage and the loads' CV2
    charge: float = 0.0  # pC into the input


def last_crossing(times, values, level, edge, name):
    found = crossings(times, values, level)
    if not found:
        raise CharacteriseError(f"{name} never crosses {level:.4g} V")
    at, direction = found[-1]
    if direction != edge:
        raise CharacteriseError(f"{name} last crosses {level:.4g} V on a {direction}, not a {edge}")
    return at


def measure(path, event, slew, loads, vdd):
    """Delay, slew and energy of one transient written by wrdata."""
    waves = read_waveforms(path)
    times = waves["time"]
    pin = f"v({node(event.pin)})"
    for name in [pin, "i(vvdd)", "i(vvnw)", "i(vin)"] + [f"v({node(o)})" for o, _ in event.outputs]:
        if name not in waves:
            raise CharacteriseError(f"{path}: no column {name}")
    point = Point(slew, dict(loads))
    start = last_crossing(times, waves[pin], MID * vdd, event.edge, f"{path}: {event.pin}")
    for output, edge in event.outputs:
        values = waves[f"v({node(output)})"]
        label = f"{path}: {output}"
        point.delays[output] = (last_crossing(times, values, MID * vdd, edge, label) - start) * 1e9
        low = last_crossing(times, values, LOW * vdd, edge, label)
        high = last_crossing(times, values, HIGH * vdd, edge, label)
        point.slews[output] = abs(high - low) * 1e9

    # energy from the supplies, less the first state's leakage and the charge left on rising loads; the
    # run stops at the far threshold, so the charge that a rising load still takes from vdd is added
    supply = [-(a + b) * vdd for a, b in zip(waves["i(vvdd)"], waves["i(vvnw)"])]
    energy = integrate(times, supply) - supply[0] * (times[-1] - times[0])
    for output, edge in event.outputs:
        if edge == "rise":
            load = loads[output] * 1e-12
            energy += load * vdd * (vdd - waves[f"v({node(output)})"][-1]) - load * vdd * vdd
    point.energy = energy * 1e12
    point.charge = -integrate(times, waves["i(vin)"]) * 1e12
    return point


def integrate(times, values):
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))


def read_leakage(text, record, vdd):
    """Leakage power per input state, pW: what every source at a high level gives, supplies and inputs."""
    states = list(itertools.product((0, 1), repeat=len(record.inputs)))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["state"]:
            continue
        if len(words) != 4 + len(record.inputs):
            raise CharacteriseError(f"cannot read leakage line '{line.strip()}'")
        try:
            index, currents = int(words[1]), [float(word) for word in words[2:]]
        except ValueError:
            raise CharacteriseError(f"cannot read leakage line '{line.strip()}'") from None
        if not 0 <= index < len(states):
            raise CharacteriseError(f"leakage line for state {index}, which does not exist")
        levels = (1, 1) + states[index]
        found[index] = -sum(level * current for level, current in zip(levels, currents)) * vdd * 1e12
    missing = [k for k in range(len(states)) if k not in found]
    if missing:
        raise CharacteriseError(f"no leakage for state {missing[0]}")
    return {tuple(zip(record.inputs, state)): found[k] for k, state in enumerate(states)}


# cells

@dataclass
class Model:
    """Everything Liberty holds of one cell at one corner."""
    cell: str
    record: object
    corner: Corner
    area: float = 0.0
    capacitance: dict = field(default_factory=dict)  # input -> capacitance_summary()
    max_capacitance: dict = field(default_factory=dict)  # output -> pF
    slopes: dict = field(default_factory=dict)  # output -> slew over load, ns/pF
    plan: Plan = None
    points: dict = field(default_factory=dict)  # event -> {(slew, loads key): Point}
    leakage: dict = field(default_factory=dict)  # state -> pW
    transients: int = 0
    seconds: float = 0.0
    probe_seconds: float = 0.0
    cross: dict = field(default_factory=dict)  # event -> {(slew, loads key): Point} of the cross-load check
    cross_load: tuple = None  # (shift ns, delay ns, event, output) of paired outputs


def read_area(cell, folders=("build/cells", "cells")):
    for folder in folders:
        path = Path(folder) / cell / f"{cell}.lef"
        if path.is_file():
            found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
            if not found:
                raise CharacteriseError(f"{path} has no SIZE")
            return round(float(found.group(1)) * float(found.group(2)), 4)
    raise CharacteriseError(f"no LEF of {cell} under {' or '.join(folders)}")


def read_netlist(cell, pattern=EXTRACTED):
    path = Path(pattern.format(cell=cell))
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path} (run signoff extract first)")
    return path.read_text()


def event_folder(out, corner, cell, phase, event):
    side = "".join(f"{name}{value}" for name, value in event.side)
    return Path(out) / corner.name / cell / phase / f"{event.pin}_{event.edge}_{side or 'none'}"


def probe_capacitance(models, out, workers):
    """Pin capacitance at the probe point, and max_capacitance of every output."""
    runs, owners = [], []
    for model in models.values():
        netlist = read_netlist(model.cell)
        points = [(PROBE_SLEW_NS, {o: load for o in model.record.outputs}) for load in PROBE_LOADS_PF]
        for event in events(model.record):
            deck = transient_deck(model.cell, netlist, model.corner, model.record, event, points)
            runs.append(Run(event_folder(out, model.corner, model.cell, "probe", event), deck, netlist))
            owners.append((model, event, points))
    run_all(runs, workers)

    found = {}
    for run, (model, event, points) in zip(runs, owners):
        model.transients += len(points)
        model.seconds += run.seconds
        model.probe_seconds += run.seconds
        measured = [measure(run.folder / f"point{k}.txt", event, slew, loads, model.corner.vdd)
                    for k, (slew, loads) in enumerate(points)]
        found.setdefault(model.cell, []).append((event, measured))

    for cell, results in found.items():
        model = models[cell]
        vdd = model.corner.vdd
        for pin in model.record.inputs:
            charges = [(event.edge, abs(points[0].charge) / vdd) for event, points in results if event.pin == pin]
            model.capacitance[pin] = capacitance_summary(charges)
        for output in model.record.outputs:
            pairs = [(points[1].slews[output], points[2].slews[output]) for event, points in results
                     if output in dict(event.outputs)]
            model.max_capacitance[output] = slew_limited(pairs)
            low, high = PROBE_LOADS_PF[1:]
            model.slopes[output] = max((second - first) / (high - low) for first, second in pairs)

    # carry outputs also drive the next slice's carry input over a routed jumper, in a chain of one drive
    for model in models.values():
        carry = model.record.carry_out
        if carry:
            carry_inputs = [other.capacitance[other.record.carry_in]["most"] for other in models.values()
                            if other.record.carry_in and other.record.drive == model.record.drive]
            model.max_capacitance[carry] = min(model.max_capacitance[carry], carry_load(carry_inputs))


def capacitance_summary(charges):
    if not charges:
        raise CharacteriseError("an input moves no output, so its capacitance is not measured")
    values = [value for _, value in charges]
    rise = [value for edge, value in charges if edge == "rise"]
    fall = [value for edge, value in charges if edge == "fall"]
    mean = lambda items: sum(items) / len(items)
    return {"all": mean(values), "rise": mean(rise or values), "fall": mean(fall or values),
            "rise_range": (min(rise or values), max(rise or values)),
            "fall_range": (min(fall or values), max(fall or values)), "most": max(values)}


def slew_limited(pairs, loads=PROBE_LOADS_PF[1:], limit=MAX_TRANSITION_NS, ceiling=KIT_MAX_CAPACITANCE_PF):
    """Largest load whose slew stays within the limit, from slews at two loads in each side state; pF."""
    if not pairs:
        raise CharacteriseError("no transient moves this output")
    low, high = loads
    best = ceiling
    for first, second in pairs:
        if second <= limit:
            continue
        if second <= first:
            raise CharacteriseError(f"slew falls from {first:.4g} to {second:.4g} ns as the load grows")
        best = min(best, low + (limit - first) * (high - low) / (second - first))
    if best <= LEAST_LOAD_PF:
        raise CharacteriseError(f"the slew passes {limit} ns below {LEAST_LOAD_PF * 1e3:g} fF")
    return math.floor(best * 1e5) / 1e5


def carry_load(carry_inputs):
    if not carry_inputs:
        raise CharacteriseError("no carry input was measured, so a carry output has no max_capacitance")
    return round(JUMPER_UM * WIRE_PF_PER_UM + max(carry_inputs), 5)


def plan(model):
    loads = {output: load_index(model.max_capacitance[output]) for output in model.record.outputs}
    # opensta reads a related-output axis at zero load whatever the carry output drives, so the axis holds
    # the one point that opensta and the re-simulation must share, the carry output's max_capacitance
    related = {output: (other, [loads[other][-1]])
               for output, other in model.record.related_output.items()}
    # outputs that no other output's load moves are swept together, each along its own index
    paired = bool(getattr(model.record, "paired_loads", False)) and len(loads) > 1 and not related
    return Plan(loads, related, paired=paired)


# largest change of an output's delay when the other outputs go from their largest load to the least
CROSS_LOAD_SHARE = 0.01
CROSS_LOAD_NS = 0.001


def cross_load(model, share=CROSS_LOAD_SHARE, floor=CROSS_LOAD_NS):
    """Change of a paired output's delay with the other outputs' loads, from the cross points at the probe's
    input transition: (shift ns, delay ns, event, output) of the event nearest its bound; fails past a bound."""
    if not model.plan.paired:
        return None
    worst, nearest = None, None
    for event, points in model.cross.items():
        moved = dict(event.outputs)
        for output in moved:
            full = points.get((PROBE_SLEW_NS, loads_key(model.plan.loads_at(output, -1))))
            alone = points.get((PROBE_SLEW_NS, loads_key(model.plan.cross_loads(output))))
            if full is None or alone is None:
                raise CharacteriseError(f"{model.cell}: no cross-load transient of {output} for {event}")
            shift = abs(full.delays[output] - alone.delays[output])
            share_of_bound = shift / max(share * full.delays[output], floor)
            if nearest is None or share_of_bound > nearest:
                worst, nearest = (shift, full.delays[output], event, output), share_of_bound
    if worst is None:
        raise CharacteriseError(f"{model.cell}: no event moves two outputs, so the paired loads are not shown independent")
    shift, delay, event, output = worst
    if nearest > 1 + 1e-9:
        raise CharacteriseError(
            f"{model.cell}: {output} moves {shift * 1e3:.2f} ps of {delay * 1e3:.1f} ps with the other outputs' "
            f"loads ({event.pin} {event.edge}), past {share:.0%} or {floor * 1e3:g} ps, so its loads cannot be paired")
    return worst


def tables(models, out, workers):
    runs, owners = [], []
    for model in models.values():
        netlist = read_netlist(model.cell)
        model.plan = plan(model)
        for event in events(model.record):
            # an event is run only at the loads of the tables of the outputs that it moves
            moved = dict(event.outputs)
            points = [point for slew in SLEWS_NS for point in model.plan.points(slew, moved)]
            deck = transient_deck(model.cell, netlist, model.corner, model.record, event, points, model.slopes)
            runs.append(Run(event_folder(out, model.corner, model.cell, "tables", event), deck, netlist))
            owners.append((model, event, points))
            # the cross-load check compares delays a few ps apart, so its transients take finer steps
            cross = model.plan.cross_points(PROBE_SLEW_NS, moved)
            if cross:
                deck = transient_deck(model.cell, netlist, model.corner, model.record, event, cross, model.slopes,
                                      CROSS_TRTOL)
                runs.append(Run(event_folder(out, model.corner, model.cell, "cross", event), deck, netlist))
                owners.append((model, ("cross", event), cross))
        leak = Path(out) / model.corner.name / model.cell / "leakage"
        runs.append(Run(leak, leakage_deck(model.cell, netlist, model.corner, model.record), netlist))
        owners.append((model, None, None))
    texts = run_all(runs, workers)

    for run, text, (model, event, points) in zip(runs, texts, owners):
        model.seconds += run.seconds
        if event is None:
            model.leakage = read_leakage(text, model.record, model.corner.vdd)
            continue
        model.transients += len(points)
        found, target = event, model.points
        if isinstance(event, tuple):
            found, target = event[1], model.cross
        target[found] = {
            (slew, loads_key(loads)): measure(run.folder / f"point{k}.txt", found, slew, loads, model.corner.vdd)
            for k, (slew, loads) in enumerate(points)}
    for model in models.values():
        model.cross_load = cross_load(model)


def characterise(names, corner_names=None, workers=1, out="build/char", library=LIBRARY, limits=LIMITS):
    corners = read_corners(limits)
    if corner_names:
        unknown = [name for name in corner_names if name not in {corner.name for corner in corners}]
        if unknown:
            raise CharacteriseError(f"no corner {unknown[0]} in {limits}")
        corners = [corner for corner in corners if corner.name in corner_names]
    if workers < 1:
        raise CharacteriseError(f"{workers} workers")
    summary = []
    for corner in corners:
        started = time.monotonic()
        models = {}
        for name in names:
            try:
                record = cells.record(name)
            except ValueError as error:
                raise CharacteriseError(str(error)) from None
            models[name] = Model(name, record, corner, read_area(name))
        probe_capacitance(models, out, workers)
        tables(models, out, workers)
        target = Path(library.format(corner=corner.name))
        target.parent.mkdir(parents=True, exist_ok=True)
        liberty.write(target, corner, list(models.values()))
        for model in models.values():
            entry = {"corner": corner.name, "cell": model.cell, "transients": model.transients,
                     "core_seconds": round(model.seconds, 1), "probe_core_seconds": round(model.probe_seconds, 1)}
            if model.cross_load is not None:
                shift, delay, event, output = model.cross_load
                entry["cross_load"] = {"output": output, "pin": event.pin, "edge": event.edge,
                                       "shift_ps": round(shift * 1e3, 3), "delay_ps": round(delay * 1e3, 2)}
            summary.append(entry)
            print(f"{model.cell} at {corner.name}: {model.transients} transients, "
                  f"{model.seconds / 60:.2f} core-minutes")
        print(f"wrote {target} in {time.monotonic() - started:.0f} s")
    report = Path(out) / "report.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(summary, indent=1) + "\n")
    total = sum(item["core_seconds"] for item in summary) / 60
    print(f"characterised {len(names)} cells at {len(corners)} corners: {total:.2f} core-minutes")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera characterise")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default=LIBRARY)
    args = parser.parse_args(argv)
    try:
        characterise(args.cells, args.corner, args.jobs, args.out, args.lib)
    except (CharacteriseError, SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0
