import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import arraybench, chain, libread, macromodel, spice
from .arraybench import ArrayError
from .chain import ChainError, Timing
from .libread import LibertyError
from .spice import SpiceError, read_waveforms

BITS = 8
MACRO = "sera_rca8"
MACRO_LEF = "cells/sera_rca8/sera_rca8.lef"
MACRO_LIBERTY = "cells/sera_rca8/sera_rca8_{corner}.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
BLOCK = "build/adder8/{variant}/results/ihp-sg13g2/adder8_{variant}/base"
PATH_SCRIPT = "blocks/kitcompare/paths.tcl"
POWER_SCRIPT = "blocks/kitcompare/power.tcl"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
# opensta's account of the kit adder's energy over ngspice's; the gate-level simulation has zero delay and so
# no glitches, and opensta gave 0.87 to 0.89 of ngspice's figure over the corners
STA_AGREEMENT = (0.75, 1.05)

# 32 random adds of the chain bench's seed, then an add that propagates through every bit, rising and falling
PROPAGATE = [((1 << BITS) - 1, 0, 0), ((1 << BITS) - 1, 0, 1), ((1 << BITS) - 1, 0, 0)]
ENERGY_STEP_PS = chain.ENERGY_STEP_PS

# bench nets of the adder's operands and results
INPUTS = {f"a[{bit}]": f"a{bit}" for bit in range(BITS)} | {f"b[{bit}]": f"b{bit}" for bit in range(BITS)}
INPUTS["ci"] = "c0"
OUTPUTS = {f"s[{bit}]": f"s{bit}" for bit in range(BITS)} | {"co": f"c{BITS}"}
MACRO_PINS = {f"A[{bit}]": f"a{bit}" for bit in range(BITS)} | {f"B[{bit}]": f"b{bit}" for bit in range(BITS)}
MACRO_PINS |= {"CI": "c0", "CO": f"c{BITS}"} | {f"S[{bit}]": f"s{bit}" for bit in range(BITS)}


class CompareError(Exception):
    pass


def vectors():
    return chain.random_vectors(BITS) + PROPAGATE


# gate-level verilog

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Netlist:
    module: str
    inputs: list
    outputs: list
    instances: list
    aliases: dict = field(default_factory=dict)

    def net(self, name):
        while name in self.aliases:
            name = self.aliases[name]
        return name


VERILOG_TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)|(\S))")


def verilog_tokens(text, where):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position, found = 0, []
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise CompareError(f"{where}: cannot read verilog at '{text[position:position + 30]}'")
            break
        escaped, word, number, mark = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif word:
            found.append(("name", word))
        elif number:
            found.append(("number", number))
        elif mark is not None:
            found.append(("mark", mark))
        position = match.end()
    return found


class VerilogReader:
    def __init__(self, tokens, where):
        self.tokens, self.position, self.where = tokens, 0, where
        self.ranges = {}

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise CompareError(f"{self.where}: the verilog ends inside a statement")
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise CompareError(f"{self.where}: '{token[1]}' where {value or kind} was expected")
        self.position += 1
        return token[1]

    def number(self):
        return int(self.take("number"))

    def span(self):
        """[msb:lsb] as the list of bits, msb first, or None."""
        if self.peek() != ("mark", "["):
            return None
        self.take()
        high = self.number()
        self.take("mark", ":")
        low = self.number()
        self.take("mark", "]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def declaration(self):
        bits = self.span()
        names = [self.take("name")]
        while self.peek() == ("mark", ","):
            self.take()
            names.append(self.take("name"))
        self.take("mark", ";")
        for name in names:
            if bits is not None:
                self.ranges[name] = bits
        return [f"{name}[{bit}]" for name in names for bit in bits] if bits is not None else names

    def reference(self):
        """Bits of one connection, msb first."""
        if self.peek() == ("mark", "{"):
            self.take()
            bits = self.reference()
            while self.peek() == ("mark", ","):
                self.take()
                bits += self.reference()
            self.take("mark", "}")
            return bits
        if self.peek()[0] == "number":
            raise CompareError(f"{self.where}: constant {self.take()} in a connection; the flow ties with cells")
        name = self.take("name")
        if self.peek() == ("mark", "["):
            self.take()
            bit = self.number()
            self.take("mark", "]")
            return [f"{name}[{bit}]"]
        if name in self.ranges:
            return [f"{name}[{bit}]" for bit in self.ranges[name]]
        return [name]

    def instance(self, cell):
        name = self.take("name")
        self.take("mark", "(")
        pins = {}
        while self.peek() != ("mark", ")"):
            self.take("mark", ".")
            pin = self.take("name")
            self.take("mark", "(")
            bits = [] if self.peek() == ("mark", ")") else self.reference()
            self.take("mark", ")")
            if len(bits) == 1:
                pins[pin] = bits[0]
            else:
                for index, net in enumerate(bits):
                    pins[f"{pin}[{len(bits) - 1 - index}]"] = net
            if self.peek() != ("mark", ")"):
                self.take("mark", ",")
        self.take("mark", ")")
        self.take("mark", ";")
        return Instance(cell, name, pins)


def read_verilog(path):
    """The first module of a flat gate-level netlist."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no netlist {path}")
    reader = VerilogReader(verilog_tokens(path.read_text(errors="replace"), path), path)
    reader.take("name", "module")
    module = reader.take("name")
    while reader.take() != ";":
        pass
    inputs, outputs, instances, aliases = [], [], [], {}
    while True:
        word = reader.take("name")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            names = reader.declaration()
            if word == "input":
                inputs += names
            elif word == "output":
                outputs += names
        elif word == "assign":
            left = reader.reference()
            reader.take("mark", "=")
            right = reader.reference()
            reader.take("mark", ";")
            if len(left) != len(right):
                raise CompareError(f"{path}: an assign of {len(right)} bits to {len(left)}")
            aliases |= dict(zip(left, right))
        else:
            instances.append(reader.instance(word))
    if not instances:
        raise CompareError(f"{path}: module {module} has no instances")
    return Netlist(module, inputs, outputs, instances, aliases)


# liberty

@dataclass
class Cell:
    area: float
    inputs: set
    outputs: set
    data: set = field(default_factory=set)
    clocks: set = field(default_factory=set)
    buffer: bool = False
    capacitance: dict = field(default_factory=dict)

    @property
    def sequential(self):
        return bool(self.data)


def read_liberty(path):
    """Cells by name, with pin capacitance in F."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no Liberty {path}")
    try:
        top = libread.parse(path.read_text(errors="replace"))
    except LibertyError as error:
        raise CompareError(f"{path}: {error}") from None
    unit = top.complex.get("capacitive_load_unit")
    if not unit or len(unit[0]) != 2 or unit[0][1].lower() not in ("pf", "ff"):
        raise CompareError(f"{path}: no capacitive_load_unit in pf or ff")
    scale = float(unit[0][0]) * (1e-12 if unit[0][1].lower() == "pf" else 1e-15)
    cells = {}
    for group in top.find("cell"):
        pins = {pin.args[0]: pin.attributes for pin in group.find("pin")}
        inputs = {name for name, pin in pins.items() if pin.get("direction") == "input"}
        outputs = {name for name, pin in pins.items() if pin.get("direction") == "output"}
        data = set()
        for state in group.find("ff") + group.find("latch"):
            expression = state.attributes.get("next_state", state.attributes.get("data_in", ""))
            data |= set(re.findall(r"[A-Za-z_]\w*", expression)) & inputs
        functions = [pins[name].get("function", "") for name in outputs]
        buffer = len(inputs) == 1 and len(outputs) == 1 and functions[0].strip() == next(iter(inputs))
        try:
            cells[group.args[0]] = Cell(
                float(group.attributes["area"]), inputs, outputs, data,
                {name for name, pin in pins.items() if pin.get("clock") == "true"}, buffer,
                {name: float(pin["capacitance"]) * scale for name, pin in pins.items() if "capacitance" in pin})
        except (KeyError, ValueError) as error:
            raise CompareError(f"{path}: cell {group.args[0]} lacks {error}") from None
    if not cells:
        raise CompareError(f"{path}: no cells")
    return cells


# the adder's cells

@dataclass
class Adder:
    cells: list
    excluded: dict
    inputs: dict
    outputs: dict
    capture: list

    def area(self, library):
        return sum(library[instance.cell].area for instance in self.cells)


def connections(netlist, library):
    """Driver (instance, pin) and loads [(instance, pin)] of every net; every cell must be in library."""
    drivers, loads = {}, {}
    for instance in netlist.instances:
        if instance.cell not in library:
            if instance.pins:
                raise CompareError(f"{instance.name} is a {instance.cell}, which the Liberty does not hold")
            continue
        cell = library[instance.cell]
        for pin, net in instance.pins.items():
            net = netlist.net(net)
            if pin in cell.outputs:
                if net in drivers:
                    raise CompareError(f"net {net} has two drivers")
                drivers[net] = (instance, pin)
            elif pin in cell.inputs:
                loads.setdefault(net, []).append((instance, pin))
            else:
                raise CompareError(f"{instance.name} ({instance.cell}) has a pin {pin} that the Liberty does not hold")
    return drivers, loads


def combinational(instance, library):
    if instance.cell not in library:
        return False
    cell = library[instance.cell]
    outputs = [pin for pin in cell.outputs if pin in instance.pins]
    inputs = [pin for pin in cell.inputs if pin in instance.pins]
    return not cell.sequential and outputs and inputs


def reach(starts, step):
    seen, todo = set(), list(starts)
    while todo:
        net = todo.pop()
        if net in seen:
            continue
        seen.add(net)
        todo += step(net)
    return seen


def adder_cells(netlist, library, inputs=INPUTS, outputs=OUTPUTS):
    """The combinational cells on paths from a register's output to a register's data input, and the rest by
    the reason they are left out; inputs and outputs map the block's ports to the bench's nets."""
    drivers, loads = connections(netlist, library)
    net = netlist.net
    known = [instance for instance in netlist.instances if instance.cell in library]
    registers = [instance for instance in known if library[instance.cell].sequential]
    if not registers:
        raise CompareError(f"{netlist.module} has no registers")
    logic = {id(instance) for instance in known if combinational(instance, library)}

    def pins_of(instance, kind):
        if instance.cell not in library:
            return []
        names = getattr(library[instance.cell], kind)
        return [net(n) for pin, n in instance.pins.items() if pin in names]

    def forward(n):
        return [out for instance, _ in loads.get(n, []) if id(instance) in logic
                for out in pins_of(instance, "outputs")]

    def backward(n):
        instance = drivers.get(n, (None,))[0]
        return pins_of(instance, "inputs") if instance is not None and id(instance) in logic else []

    launched = reach([n for r in registers for n in pins_of(r, "outputs")], forward)
    captured = reach([n for r in registers for n in pins_of(r, "data")], backward)
    clock = reach([n for r in registers for n in pins_of(r, "clocks")], backward)
    ports = {net(n) for n in netlist.inputs + netlist.outputs}

    cells = []
    excluded = {reason: [] for reason in ("registers", "clock", "ports", "ties", "fill", "other")}
    for instance in netlist.instances:
        ins, outs = pins_of(instance, "inputs"), pins_of(instance, "outputs")
        if instance.cell in library and library[instance.cell].sequential:
            excluded["registers"].append(instance)
        elif any(n in clock for n in ins + outs):
            excluded["clock"].append(instance)
        elif not outs:
            excluded["fill"].append(instance)
        elif not ins:
            excluded["ties"].append(instance)
        elif any(n in launched for n in ins) and any(n in captured for n in outs):
            cells.append(instance)
        elif any(n in ports for n in ins + outs):
            excluded["ports"].append(instance)
        else:
            excluded["other"].append(instance)
    if not cells:
        raise CompareError(f"{netlist.module} has no cell between registers")

    adder_inputs = {}
    for port, bench in inputs.items():
        register = through_buffers(netlist, library, port, loads, forward=True)
        adder_inputs[bench] = pins_of(register, "outputs")[0]
    adder_outputs, capture = {}, []
    for port, bench in outputs.items():
        register = through_buffers(netlist, library, port, drivers, forward=False)
        data = pins_of(register, "data")
        if len(data) != 1:
            raise CompareError(f"register {register.name} has {len(data)} data inputs")
        adder_outputs[bench] = data[0]
        capture.append(register)
    return Adder(cells, excluded, adder_inputs, adder_outputs, capture)


def through_buffers(netlist, library, port, links, forward):
    """The register that port reaches, through buffers only."""
    if port not in (netlist.inputs if forward else netlist.outputs):
        raise CompareError(f"{netlist.module} has no port {port}")
    current = netlist.net(port)
    for _ in range(len(netlist.instances) + 1):
        found = links.get(current, []) if forward else [links[current]] if current in links else []
        if len(found) != 1:
            raise CompareError(f"port {port} reaches {len(found)} cells at net {current}, where one register "
                               "or buffer was expected")
        instance, _ = found[0]
        cell = library[instance.cell]
        if cell.sequential:
            return instance
        if not cell.buffer:
            raise CompareError(f"port {port} reaches {instance.name} ({instance.cell}), which is neither a "
                               "buffer nor a register")
        pins = cell.outputs if forward else cell.inputs
        current = netlist.net(next(n for pin, n in instance.pins.items() if pin in pins))
    raise CompareError(f"port {port} runs through a loop of buffers")


def macro_nets(netlist, cell=MACRO):
    """Bench net to block net for every data pin of the macro."""
    found = [instance for instance in netlist.instances if instance.cell == cell]
    if len(found) != 1:
        raise CompareError(f"{netlist.module} holds {len(found)} instances of {cell}, where one was expected")
    pins = found[0].pins
    if missing := sorted(MACRO_PINS.keys() - pins.keys()):
        raise CompareError(f"{found[0].name} ({cell}) leaves {' '.join(missing)} unconnected")
    return {bench: netlist.net(pins[pin]) for pin, bench in MACRO_PINS.items()}


# parasitics

def spef_name(name):
    return name.replace("\\", "")


def read_spef(path):
    """Total capacitance of every net in F, by name."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no SPEF {path}")
    names, totals, scale = {}, {}, None
    units = {"PF": 1e-12, "FF": 1e-15, "F": 1.0}
    in_map = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in units:
                raise CompareError(f"{path}:{number}: cannot read the capacitance unit '{line.strip()}'")
            scale = float(words[1]) * units[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and words[0].startswith("*") and words[0][1:].isdigit():
            if len(words) != 2:
                raise CompareError(f"{path}:{number}: cannot read the name map line '{line.strip()}'")
            names[words[0]] = spef_name(words[1])
        elif words[0] == "*D_NET":
            in_map = False
            if scale is None:
                raise CompareError(f"{path}:{number}: a net ahead of *C_UNIT")
            try:
                total = float(words[2])
            except (IndexError, ValueError):
                raise CompareError(f"{path}:{number}: cannot read the net line '{line.strip()}'") from None
            totals[names.get(words[1], spef_name(words[1]))] = total * scale
        elif words[0].startswith("*") and words[0] not in ("*CONN", "*CAP", "*RES", "*END", "*I", "*P"):
            in_map = False
    if scale is None or not totals:
        raise CompareError(f"{path}: no *C_UNIT or no *D_NET")
    return totals


def wire_capacitance(totals, nets):
    missing = sorted(net for net in nets if spef_name(net) not in totals)
    if missing:
        raise CompareError(f"the SPEF has no net {', '.join(missing[:5])}")
    return {net: totals[spef_name(net)] for net in nets}


# spice of the kit adder

def spice_ports(text):
    ports = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def kit_instances(adder, netlist, ports):
    """Instance lines of the adder's cells on the bench's nets, and the bench net of every block net."""
    names = {block: bench for bench, block in {**adder.inputs, **adder.outputs}.items()}
    if len(names) != len(adder.inputs) + len(adder.outputs):
        raise CompareError("two of the adder's inputs and outputs are one net")
    supplies = {"VDD": "vdd", "VSS": "0"}
    lines = []
    for index, instance in enumerate(adder.cells):
        if instance.cell not in ports:
            raise CompareError(f"the kit's spice has no subcircuit {instance.cell}")
        nets = []
        for port in ports[instance.cell]:
            if port in supplies:
                nets.append(supplies[port])
                continue
            if port not in instance.pins:
                raise CompareError(f"{instance.name} ({instance.cell}) leaves {port} unconnected")
            block = netlist.net(instance.pins[port])
            nets.append(names.setdefault(block, f"n{len(names)}"))
        lines.append(f"xk{index} {' '.join(nets)} {instance.cell}")
    return lines, names


def sera_instance(text):
    """The array's instance on the bench's nets, VNW on the counted supply as in the chain bench."""
    rename = {"ci": "c0", "co": f"c{BITS}", "vnw": "vdd"}
    try:
        line = arraybench.array_instance(text, BITS)
    except (ArrayError, SpiceError) as error:
        raise CompareError(str(error)) from None
    return " ".join(rename.get(word, word) for word in line.split())


# energy

@dataclass(frozen=True)
class Side:
    name: str
    instances: list
    loads: dict


def energy_deck(side, adds, corner, folder, timing=Timing()):
    """The adder with one vector a period on the chain bench's drivers, on a supply of its own."""
    vdd = corner.vdd
    lines = [f"* {side.name} adder energy, {corner.name}", ".include chain_header.spice",
             ".include chain_cells.spice", f"vadder vdd 0 {vdd:g}", f"vdriver driver 0 {vdd:g}", *side.instances]

    lines += chain.driver_lines(chain.vector_inputs(adds, BITS, timing), vdd)

    lines += [f"cl{index} {net} 0 {value * 1e15:.6g}f" for index, (net, value) in enumerate(side.loads.items())
              if value > 0]
    probes = [f"v(s{bit})" for bit in range(BITS)] + [f"v(c{BITS})", "v(vdd)", "i(vadder)", "v(driver)",
                                                       "i(vdriver)"]
    stop = timing.energy_window(len(adds))[1]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {ENERGY_STEP_PS:g}p {stop:.6g}",
              f"wrdata {side.name}_energy.txt {' '.join(probes)}",
              ".endc", ".end"]
    deck = Path(folder) / f"{side.name}_energy.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, stop


def energy_of(side, adds, path, stop, vdd, timing=Timing()):
    """(adder, driver) energy per add in J, once every result is found right."""
    waves = read_waveforms(path, stop)
    checked = chain.Chain(side.name, BITS, side.instances, inverting=False)
    chain.check_sums(checked, adds, waves, vdd, timing)
    start, stop = timing.energy_window(len(adds))
    adder = chain.energy(waves["time"], chain.column(waves, "v(vdd)"), chain.column(waves, "i(vadder)"), start, stop)
    driver = chain.energy(waves["time"], chain.column(waves, "v(driver)"), chain.column(waves, "i(vdriver)"),
                          start, stop)
    return adder / len(adds), driver / len(adds)


def measure_energy(sides, corner, folder, header=None, netlist="", processes=2, timing=Timing()):
    folder = chain.prepare(folder, corner, header, netlist)
    runs = [(side, *energy_deck(side, vectors(), corner, folder, timing)) for side in sides]
    spice.run_all([deck for _, deck, _ in runs], processes)
    return {side.name: energy_of(side, vectors(), deck.with_suffix(".txt"), stop, corner.vdd, timing)
            for side, deck, stop in runs}


# area

def lef_area(path, cell=MACRO):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no LEF {path}")
    try:
        width, height, _ = macromodel.lef_macro(path.read_text(errors="replace"), cell)
    except macromodel.ModelError as error:
        raise CompareError(f"{path}: {error}") from None
    return width * height


def ratio(ours, theirs, name):
    if not theirs > 0:
        raise CompareError(f"{name}: the kit's figure is {theirs}, so no ratio")
    return ours / theirs


# paths

@dataclass(frozen=True)
class RegisterPath:
    start: str
    end: str
    arrival_ps: float
    setup_ps: float

    @property
    def total_ps(self):
        return self.arrival_ps + self.setup_ps


def read_paths(path):
    """(core area in um2, reg-to-reg paths) of a report of paths.tcl."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no path report {path}")
    core, paths, ended = None, [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if ended:
            raise CompareError(f"{where}: text after the end line")
        try:
            if words[:1] == ["core"] and len(words) == 2 and core is None:
                core = float(words[1])
            elif words[:1] == ["path"] and len(words) == 5:
                paths.append(RegisterPath(words[1], words[2], float(words[3]), float(words[4])))
            elif words == ["end"]:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise CompareError(f"{where}: not a line of a path report: '{line.strip()}'") from None
    if not ended:
        raise CompareError(f"{path}: no end line, the report is cut short")
    if core is None or not paths:
        raise CompareError(f"{path}: no core line or no path")
    return core, paths


def worst_path(paths):
    return max(paths, key=lambda path: path.total_ps)


def read_check(path):
    """(arrival from the launch edge, setup time) in ps from a report_checks of one setup path."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no path report {path}")
    text = path.read_text()
    launch = re.search(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock \S+ \((?:rise|fall) edge\)", text, re.M)
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", text, re.M)
    setup = re.search(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+library setup time", text, re.M)
    if not (launch and arrival and setup):
        raise CompareError(f"{path}: no launch edge, data arrival or library setup line")
    return (float(arrival[1]) - float(launch[2])) * 1000, -float(setup[1]) * 1000


def check_worst(paths, check, tolerance_ps=0.5):
    """The worst path against report_checks' account of it."""
    worst = worst_path(paths)
    arrival, setup = check
    if abs(worst.arrival_ps - arrival) > tolerance_ps or abs(worst.setup_ps - setup) > tolerance_ps:
        raise CompareError(f"the worst path {worst.start} to {worst.end} is {worst.arrival_ps:.1f} + "
                           f"{worst.setup_ps:.1f} ps, and report_checks gives {arrival:.1f} + {setup:.1f} ps")
    return worst


def run_paths(database, sdc, spef, liberty, folder, name):
    """Core area and reg-to-reg paths of one block at one corner, from OpenSTA in openroad."""
    if shutil.which("openroad") is None:
        raise CompareError("openroad is not on PATH")
    for item in [database, sdc, *liberty] + ([spef] if spef else []):
        if not Path(item).is_file():
            raise CompareError(f"no {item}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{name}_paths.txt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, PATHS_DB=str(database), PATHS_SDC=str(sdc), PATHS_SPEF=str(spef or ""),
                       PATHS_LIBERTY=" ".join(str(item) for item in liberty), PATHS_OUT=str(report))
    log = folder / f"{name}_paths.log"
    with log.open("w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", PATH_SCRIPT], env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise CompareError(f"openroad failed (exit {done.returncode}, see {log}): " + " | ".join(tail))
    core, paths = read_paths(report)
    check_worst(paths, read_check(f"{report}.rpt"))
    return core, paths


# openSTA power of the kit adder from a gate-level simulation of the same vectors

def vcd_bench(netlist, adds, period_ps, top="bench"):
    """Testbench of the registered block: the operands go in half a period ahead of each clock edge, and the
    dump covers the adds of every vector, from half a period ahead of the edge that launches the first."""
    clocks = [port for port in netlist.inputs if port not in INPUTS]
    if len(clocks) != 1:
        raise CompareError(f"{netlist.module} has the inputs {' '.join(clocks)} besides the operands, where "
                           "one clock was expected")
    clock = clocks[0]
    half = period_ps // 2
    lines = ["`timescale 1ps/1ps", f"module {top};",
             f"  reg {clock} = 0;", "  reg [7:0] a = 0;", "  reg [7:0] b = 0;", "  reg ci = 0;",
             "  wire [7:0] s;", "  wire co;",
             f"  {netlist.module} dut (.{clock}({clock}), .a(a), .b(b), .ci(ci), .s(s), .co(co));",
             f"  always #{half} {clock} = ~{clock};", "  initial begin"]
    # the first edge loads zeros; vector k is launched by edge k + 2
    lines.append(f"    #{period_ps};")
    for a, b, carry in adds:
        lines.append(f"    a = 8'd{a}; b = 8'd{b}; ci = 1'b{carry}; #{period_ps};")
    lines.append("  end")
    start = half + period_ps + half
    lines += ["  initial begin", f"    #{start};", '    $dumpfile("adder.vcd");', "    $dumpvars(0, dut);",
              f"    #{len(adds) * period_ps};", "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def run_tool(command, folder, name):
    if shutil.which(command[0]) is None:
        raise CompareError(f"{command[0]} is not on PATH")
    log = Path(folder) / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-5:]
        raise CompareError(f"{command[0]} failed (exit {done.returncode}, see {log}): " + " | ".join(tail))
    return log.read_text(errors="replace")


def read_power(path):
    """Total power in W of every instance in a report of power.tcl."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no power report {path}")
    found, ended = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if ended:
            raise CompareError(f"{path}:{number}: text after the end line")
        if words == ["end"]:
            ended = True
            continue
        try:
            if words[:1] != ["power"] or len(words) != 6:
                raise ValueError
            found[words[1]] = float(words[5])
        except ValueError:
            raise CompareError(f"{path}:{number}: not a line of a power report: '{line.strip()}'") from None
    if not ended:
        raise CompareError(f"{path}: no end line, the report is cut short")
    if not found:
        raise CompareError(f"{path}: no instance")
    return found


def sta_energy(files, netlist, adder, liberty, folder, timing=Timing()):
    """Energy per add in J of the adder's cells from OpenSTA's power with the activity of a zero-delay
    simulation of the block through the same vectors."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    period_ps = round(timing.period_ns * 1000)
    adds = vectors()
    (folder / "bench.v").write_text(vcd_bench(netlist, adds, period_ps))
    root = Path(spice.pdk_root()) / KIT_VERILOG
    (folder / "adder.vcd").unlink(missing_ok=True)
    run_tool(["iverilog", "-o", "bench.vvp", "bench.v", str(Path(files["v"]).resolve()),
              str(root / "sg13g2_stdcell.v"), str(root / "sg13g2_udp.v")], folder, "iverilog")
    run_tool(["vvp", "-n", "bench.vvp"], folder, "vvp")
    if not (folder / "adder.vcd").is_file():
        raise CompareError(f"vvp left no {folder / 'adder.vcd'}")
    report = folder / "power.txt"
    report.unlink(missing_ok=True)
    paths = {"POWER_LIBERTY": liberty, "POWER_NETLIST": files["v"], "POWER_SDC": files["sdc"],
             "POWER_SPEF": files.get("spef"), "POWER_VCD": folder / "adder.vcd", "POWER_OUT": report}
    environment = dict(os.environ, POWER_TOP=netlist.module, POWER_SCOPE="bench/dut",
                       **{key: str(Path(value).resolve()) if value else "" for key, value in paths.items()})
    if shutil.which("sta") is None:
        raise CompareError("sta is not on PATH")
    log = folder / "sta.log"
    with log.open("w") as output:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(POWER_SCRIPT).resolve())],
                              cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CompareError(f"sta failed (exit {done.returncode}, see {log})")
    power = read_power(report)
    missing = [instance.name for instance in adder.cells if instance.name not in power]
    if missing:
        raise CompareError(f"the power report lacks {', '.join(missing[:5])}")
    return sum(power[instance.name] for instance in adder.cells) * timing.period_ns * 1e-9


def agreement(estimated, simulated):
    """OpenSTA's energy over ngspice's, which must lie in STA_AGREEMENT."""
    low, high = STA_AGREEMENT
    share = ratio(estimated, simulated, "kit energy")
    if not low <= share <= high:
        raise CompareError(f"opensta gives the kit adder {estimated * 1e15:.1f} fJ an add and ngspice "
                           f"{simulated * 1e15:.1f} fJ, a ratio outside {low} to {high}")
    return share


# the comparison

def block_files(folder):
    return {kind: Path(folder) / f"6_final.{kind}" for kind in ("v", "spef", "odb", "sdc")}


def compare(corner, sera_dir, kit_dir, macro_netlist, folder, header=None, lef=MACRO_LEF,
            macro_liberty=MACRO_LIBERTY, wires=True, processes=2):
    root = Path(spice.pdk_root())
    kit_liberty = root / KIT_LIBERTY.format(corner=corner.name)
    library = read_liberty(kit_liberty)
    sera, kit = block_files(sera_dir), block_files(kit_dir)

    # the kit adder and the loads of both
    kit_netlist = read_verilog(kit["v"])
    adder = adder_cells(kit_netlist, library)
    ports = spice_ports((root / chain.STDCELL).read_text())
    kit_lines, kit_names = kit_instances(adder, kit_netlist, ports)
    capture = {register.cell for register in adder.capture}
    if len(capture) != 1:
        raise CompareError(f"the kit block captures the sum in {len(capture)} kinds of register")
    register = library[capture.pop()]
    flop_load = register.capacitance[next(iter(register.data))]
    sera_netlist = read_verilog(sera["v"])
    sera_nets = macro_nets(sera_netlist)

    kit_loads = {bench: flop_load for bench in OUTPUTS.values()}
    sera_loads = dict(kit_loads)
    if wires:
        kit_wires = wire_capacitance(read_spef(kit["spef"]), kit_names)
        for block, value in kit_wires.items():
            kit_loads[kit_names[block]] = kit_loads.get(kit_names[block], 0.0) + value
        sera_wires = wire_capacitance(read_spef(sera["spef"]), sera_nets.values())
        for bench, block in sera_nets.items():
            sera_loads[bench] = sera_loads.get(bench, 0.0) + sera_wires[block]

    if not Path(macro_netlist).is_file():
        raise CompareError(f"no netlist {macro_netlist}")
    text = Path(macro_netlist).read_text()
    sides = [Side("sera", [sera_instance(text)], sera_loads), Side("kit", kit_lines, kit_loads)]
    energies = measure_energy(sides, corner, folder, header, text, processes)

    figures = {
        "sera_energy_fj": energies["sera"][0] * 1e15,
        "kit_energy_fj": energies["kit"][0] * 1e15,
        "sera_driver_energy_fj": energies["sera"][1] * 1e15,
        "kit_driver_energy_fj": energies["kit"][1] * 1e15,
    }
    figures["energy_ratio"] = ratio(figures["sera_energy_fj"], figures["kit_energy_fj"], "energy")
    figures["load_ff"] = flop_load * 1e15

    # opensta's power of the same kit cells, as a second account of the kit's energy
    power_files = dict(kit, spef=kit["spef"] if wires else None)
    estimated = sta_energy(power_files, kit_netlist, adder, kit_liberty, Path(folder) / "power")
    figures["kit_sta_energy_fj"] = estimated * 1e15
    figures["kit_sta_over_spice"] = agreement(estimated, energies["kit"][0])

    # area
    figures["sera_area_um2"] = lef_area(lef)
    figures["kit_area_um2"] = adder.area(library)
    figures["area_ratio"] = ratio(figures["sera_area_um2"], figures["kit_area_um2"], "area")
    figures["kit_cells"] = len(adder.cells)
    for reason, instances in adder.excluded.items():
        figures[f"kit_excluded_{reason.replace(' ', '_')}"] = len(instances)

    # paths
    results = {}
    for variant, files, extra in (("sera", sera, [Path(macro_liberty.format(corner=corner.name))]),
                                  ("kit", kit, [])):
        results[variant] = run_paths(files["odb"], files["sdc"], files["spef"] if wires else None,
                                     [kit_liberty, *extra], folder, variant)
    for variant, (core, paths) in results.items():
        worst = worst_path(paths)
        figures[f"{variant}_core_um2"] = core
        figures[f"{variant}_path_ps"] = worst.total_ps
        figures[f"{variant}_setup_ps"] = worst.setup_ps
    figures["path_ratio"] = ratio(figures["sera_path_ps"], figures["kit_path_ps"], "path")
    notes = [f"{variant} worst path {worst_path(paths).start} to {worst_path(paths).end}"
             for variant, (_, paths) in results.items()]
    notes.append("kit cells left out: " + ", ".join(f"{len(found)} {reason}" for reason, found in
                                                   adder.excluded.items() if found))
    return figures, notes


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.kitcompare")
    parser.add_argument("--netlist", help="file with the sera_rca8 subcircuit (default: $SIGNOFF_NETLIST, "
                        "else build/extracted/sera_rca8.spice)")
    parser.add_argument("--sera", default=BLOCK.format(variant="sera"), help="flow results of the sera block")
    parser.add_argument("--kit", default=BLOCK.format(variant="kit"), help="flow results of the kit block")
    parser.add_argument("--macro-liberty", default=MACRO_LIBERTY, help="the array's Liberty, {corner} for the "
                        "corner's name")
    parser.add_argument("--no-wires", action="store_true", help="leave the SPEF out: flip-flop loads alone, "
                        "and paths without wires")
    chain.add_corner_arguments(parser, environment)
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/kitcompare"))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    corner = chain.corner_of(args)
    netlist = args.netlist or environment.get("SIGNOFF_NETLIST") or f"build/extracted/{MACRO}.spice"
    try:
        figures, notes = compare(corner, args.sera, args.kit, netlist, args.folder, environment.get("SIGNOFF_HEADER"),
                                 macro_liberty=args.macro_liberty, wires=not args.no_wires, processes=args.jobs)
    except (CompareError, ChainError, SpiceError, OSError) as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(f"kitcompare: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
