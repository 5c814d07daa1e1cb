import argparse
import glob
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import chain

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
# parasitics of the extracted netlists
PARASITICS = ("c", "r")
CDL = "cells/{cell}/{cell}.cdl"

# lecture, Lecture 85 (32T at 15:32, 28T at 19:55); paper, even and odd stages
EXPECTED = {"sera_fa_mirror_1": 28, "sera_fa_mirror_2": 28, "sera_fa_minterm_1": 32,
            "sera_fa_even_1": 26, "sera_fa_odd_1": 28}
ARRAY = re.compile(r"sera_rca(\d+)")


class CountError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    length: float
    fingers: int = 1


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    # (instance, nets, subcircuit)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Count:
    devices: int
    fingers: int


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise CountError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def expected(cell):
    """Devices of a slice, or N*28-N for an N-bit array of alternating slices."""
    if cell in EXPECTED:
        return EXPECTED[cell]
    match = ARRAY.fullmatch(cell)
    if match:
        bits = int(match.group(1))
        return bits * 28 - bits
    raise CountError(f"no expected count for {cell}")


# netlists

def logical_lines(text, source):
    """(line number, line) with continuations joined and comments dropped."""
    found = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not found:
                raise CountError(f"{source}:{number_}: a continuation with no line before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line.lstrip()[1:])
        else:
            found.append((number_, line.strip()))
    return found


def device(words, where):
    """One MOS device from the words of an M line or of an X line of a kit model."""
    nets = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nets) != 5:
        raise CountError(f"{where}: a device needs drain, gate, source, bulk and model: '{' '.join(words)}'")
    if "l" not in params:
        raise CountError(f"{where}: device {words[0]} has no l")
    fingers = params.get("ng", params.get("nf", "1"))
    multiple = params.get("m", "1")
    try:
        count = round(number(fingers)) * round(number(multiple))
    except CountError as error:
        raise CountError(f"{where}: {error}") from None
    if count < 1:
        raise CountError(f"{where}: device {words[0]} has {count} fingers")
    try:
        length = number(params["l"])
    except CountError as error:
        raise CountError(f"{where}: {error}") from None
    drain, gate, source, bulk, model = nets
    return Device(model, drain, gate, source, bulk, length, count)


def parse(text, source="netlist"):
    """Subcircuits of a SPICE or CDL netlist by name; names and nets are case-blind as in SPICE."""
    circuits = {}
    current = None
    for line_number, line in logical_lines(text.lower(), source):
        where = f"{source}:{line_number}"
        words = line.split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise CountError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise CountError(f"{where}: .subckt with no name")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            if current.name in circuits:
                raise CountError(f"{where}: {current.name} is defined twice")
        elif head == ".ends":
            if current is None:
                raise CountError(f"{where}: .ends outside a subcircuit")
            circuits[current.name] = current
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise CountError(f"{where}: element {head} outside a subcircuit")
        elif head[0] == "m":
            current.devices.append(device(words, where))
        elif head[0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            if not nets:
                raise CountError(f"{where}: instance {head} names no subcircuit")
            if nets[-1] in MOS_MODELS:
                current.devices.append(device(words, where))
            else:
                current.instances.append((head, nets[:-1], nets[-1]))
        elif head[0] in PARASITICS:
            continue
        else:
            raise CountError(f"{where}: element {head} is neither a device, an instance nor a parasitic")
    if current is not None:
        raise CountError(f"{source}: {current.name} has no .ends")
    return circuits


def library(paths):
    """Subcircuits of every file; one defined in two files must read alike in both."""
    circuits = {}
    for path in paths:
        for name, circuit in parse(Path(path).read_text(), str(path)).items():
            if name in circuits and circuits[name] != circuit:
                raise CountError(f"{path}: {name} differs from its definition in another file")
            circuits[name] = circuit
    return circuits


def flatten(circuits, cell, nets=None, path=(), above=()):
    """Devices of cell with every instance expanded; inner nets take the instance path."""
    cell = cell.lower()
    if cell not in circuits:
        raise CountError(f"no subcircuit {cell}" + (f" for instance {'/'.join(path)}" if path else ""))
    if cell in above:
        raise CountError(f"{cell} instantiates itself through {' / '.join(above)}")
    circuit = circuits[cell]
    mapping = dict(zip(circuit.ports, nets or circuit.ports))
    local = lambda net: mapping.get(net, "/".join(path + (net,)))
    devices = [replace(item, drain=local(item.drain), gate=local(item.gate), source=local(item.source),
                       bulk=local(item.bulk)) for item in circuit.devices]
    for name, instance_nets, child in circuit.instances:
        if child in circuits and len(instance_nets) != len(circuits[child].ports):
            raise CountError(f"{cell}: instance {name} has {len(instance_nets)} nets for the "
                             f"{len(circuits[child].ports)} ports of {child}")
        devices += flatten(circuits, child, [local(net) for net in instance_nets], path + (name,),
                           above + (cell,))
    return devices


def merged(devices):
    """Devices with parallel fingers merged: one model, gate, bulk, length and pair of source and drain."""
    groups = {}
    for item in devices:
        key = (item.model, item.gate, frozenset((item.drain, item.source)), item.bulk, round(item.length * 1e12))
        groups[key] = groups.get(key, 0) + item.fingers
    return groups


def count(circuits, cell):
    devices = flatten(circuits, cell)
    return Count(len(merged(devices)), sum(item.fingers for item in devices))


# study

def study(cell_names, schematic, extracted):
    """Figures by name: each cell's count from both netlists and the number of counts unlike the expected."""
    figures = {}
    misses = 0
    for cell in cell_names:
        want = expected(cell)
        figures[f"{cell}_expected_devices"] = want
        for source, circuits in (("cdl", schematic), ("extracted", extracted)):
            found = count(circuits, cell)
            figures[f"{cell}_{source}_devices"] = found.devices
            figures[f"{cell}_{source}_fingers"] = found.fingers
            misses += found.devices != want
    figures["device_count_misses"] = misses
    return figures


def report(cell_names, figures):
    """The device-count table of doc/studies.rst."""
    lines = [f".. generated by python3 -m sera.devicecount {' '.join(cell_names)} --table FILE", "",
             ".. list-table::", "   :header-rows: 1", ""]
    heads = ["Cell", "Expected", "CDL devices", "CDL fingers", "Extracted devices", "Extracted fingers"]
    keys = ["expected_devices", "cdl_devices", "cdl_fingers", "extracted_devices", "extracted_fingers"]
    for row in [heads] + [[f"``{cell}``"] + [str(figures[f"{cell}_{key}"]) for key in keys] for cell in cell_names]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}" for item in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.devicecount")
    parser.add_argument("cells", nargs="+", help="cells to count: the slices and the arrays sera_rcaN")
    parser.add_argument("--cdl", nargs="+", help="CDL files, read as one library (default: cells/*/*.cdl)")
    parser.add_argument("--netlist", nargs="+", help="extracted netlists (default: $SIGNOFF_NETLIST, else "
                        "build/extracted/CELL.spice)")
    parser.add_argument("--table", metavar="FILE", help="also write the count table for doc/ into FILE")
    args = parser.parse_args(argv)
    try:
        cdl = args.cdl or sorted(glob.glob(CDL.format(cell="*")))
        if not cdl:
            raise CountError("no CDL files")
        schematic = library(cdl)
        extracted = library(chain.netlist_paths(args.netlist, args.cells))
        figures = study(args.cells, schematic, extracted)
        if args.table:
            Path(args.table).write_text(report(args.cells, figures))
    except (CountError, OSError) as error:
        print(f"devicecount: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
