import argparse
import itertools
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.lay as lay

from . import cells, libread
from .arcs import CharacteriseError, evaluate
from .spice import SpiceError, pdk_root
from .views import _write_atomic

GENERATOR = "python3 -m sera datasheets"
LIMITS = "signoff/sera.limits.toml"
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PR_BOUNDARY = 189
PIXELS_PER_UM = 32
# a wide cell is drawn at a smaller scale, so that no picture is wider than this
MOST_PIXELS = 600
MARGIN_UM = 0.4

# the units that the page's conversions assume
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
CAPACITIVE_LOAD_UNIT = ["1", "pf"]

VARIABLES = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
    "related_out_total_output_net_capacitance": "load",
}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """Where the tables are read: input transition in ns, load on every output in pF."""
    slew: float = 0.0966
    load: float = 0.010


@dataclass
class Liberty:
    corner: str
    path: Path
    library: libread.Group


@dataclass
class Arc:
    pin: str
    output: str
    # corner: (rise, fall) of the output, ns
    delay: dict
    transition: dict
    # (rise, fall) at the first corner, pJ
    energy: tuple = None


# inputs

def read_liberty(folder, limits=LIMITS):
    """The Liberty of every [[corner]] of the limits, taken from folder."""
    limits = Path(limits)
    try:
        entries = tomllib.loads(limits.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the corners of {limits}: {error}") from None
    if not entries:
        raise DatasheetError(f"{limits} has no [[corner]]")
    found = []
    for entry in entries:
        if "name" not in entry or not entry.get("lib"):
            raise DatasheetError(f"{limits}: a [[corner]] lacks its name or lib")
        path = Path(folder) / Path(entry["lib"][0]).name
        if not path.is_file():
            raise DatasheetError(f"no Liberty file {path} for corner {entry['name']}")
        try:
            library = libread.parse(path.read_text())
        except (OSError, UnicodeDecodeError, libread.LibertyError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for name, unit in UNITS.items():
            if library.attributes.get(name) != unit:
                raise DatasheetError(f"{path}: {name} is {library.attributes.get(name)}, not {unit}")
        if library.complex.get("capacitive_load_unit") != [CAPACITIVE_LOAD_UNIT]:
            raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf)")
        found.append(Liberty(entry["name"], path, library))
    return found


def read_size(path, name):
    """(width, height) in um from the SIZE of a cell LEF."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no LEF file {path}")
    macro = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1:2]
        elif words[:1] == ["SIZE"] and macro == [name]:
            try:
                if len(words) != 5 or words[2:5:2] != ["BY", ";"]:
                    raise ValueError
                return float(words[1]), float(words[3])
            except ValueError:
                raise DatasheetError(f"{path}: cannot read '{line.strip()}'") from None
    raise DatasheetError(f"{path}: no SIZE in MACRO {name}")


# tables

def weights(value, points, what):
    """[(position, weight)] of a value along one index; it must lie inside the index."""
    tolerance = 1e-9 * max(abs(point) for point in points)
    if value < points[0] - tolerance or value > points[-1] + tolerance:
        raise DatasheetError(f"{what}: {value:g} lies outside {points[0]:g} to {points[-1]:g}")
    for position, point in enumerate(points):
        if abs(value - point) <= tolerance:
            return [(position, 1.0)]
    upper = next(position for position, point in enumerate(points) if point > value)
    share = (value - points[upper - 1]) / (points[upper] - points[upper - 1])
    return [(upper - 1, 1 - share), (upper, share)]


def interpolate(library, group, point, what):
    """Value of a table at the point, linear along each index."""
    templates = library.find("lu_table_template") + library.find("power_lut_template")
    template = next((t for t in templates if t.args == group.args[:1]), None)
    if template is None:
        raise DatasheetError(f"{what}: no template {' '.join(group.args)}")
    try:
        index, values = libread.table(group)
    except (KeyError, ValueError, libread.LibertyError) as error:
        raise DatasheetError(f"{what}: cannot read the table ({error})") from None
    axes = []
    for k, points in enumerate(index, 1):
        variable = template.attributes.get(f"variable_{k}")
        if variable not in VARIABLES:
            raise DatasheetError(f"{what}: index_{k} is {variable}, which has no value on the page")
        if variable == "related_out_total_output_net_capacitance" and len(points) == 1:
            axes.append([(0, 1.0)])
            continue
        axes.append(weights(getattr(point, VARIABLES[variable]), points, f"{what} index_{k}"))
    total = 0.0
    for corner in itertools.product(*axes):
        weight, flat = 1.0, 0
        for (position, share), points in zip(corner, index):
            weight *= share
            flat = flat * len(points) + position
        total += weight * values[flat]
    return total


def one(parent, kind, what, name=None):
    found = parent.find(kind, name)
    if len(found) != 1:
        where = f"{what} {kind} {name}" if name else what
        raise DatasheetError(f"{where}: {len(found)} {kind} groups, not one")
    return found[0]


def pair(library, group, names, point, what):
    return tuple(interpolate(library, one(group, name, what), point, f"{what} {name}") for name in names)


def attribute(group, name, what):
    try:
        return float(group.attributes[name])
    except KeyError:
        raise DatasheetError(f"{what}: no {name}") from None
    except ValueError:
        raise DatasheetError(f"{what}: {name} '{group.attributes[name]}' is not a number") from None


# figures of one cell

def liberty_cell(liberty, name):
    found = liberty.library.find("cell", name)
    if not found:
        raise DatasheetError(f"{liberty.path}: no cell {name}")
    return found[0]


def depends_on(cell, output):
    names = {token for token in cells.TOKEN.findall(cell.functions[output]) if cells.IDENTIFIER.fullmatch(token)}
    return [name for name in cell.inputs if name in names]


def arcs(cell, liberties, point):
    found = {}
    for liberty in liberties:
        library = liberty.library
        group = liberty_cell(liberty, cell.name)
        for output in cell.outputs:
            where = f"{liberty.path}: {cell.name}"
            pin = one(group, "pin", where, output)
            timings = {}
            for timing in pin.find("timing"):
                timings.setdefault(timing.attributes.get("related_pin"), []).append(timing)
            powers = {power.attributes.get("related_pin"): power for power in pin.find("internal_power")}
            for related in depends_on(cell, output):
                what = f"{where} {related} to {output}"
                if related not in timings:
                    raise DatasheetError(f"{what}: no timing group")
                arc = found.setdefault((related, output), Arc(related, output, {}, {}))
                # an arc split by sense shows the later delay and the slower transition of its two arcs
                delays = [pair(library, timing, ("cell_rise", "cell_fall"), point, what) for timing in timings[related]]
                slews = [pair(library, timing, ("rise_transition", "fall_transition"), point, what)
                         for timing in timings[related]]
                arc.delay[liberty.corner] = tuple(max(values) for values in zip(*delays))
                arc.transition[liberty.corner] = tuple(max(values) for values in zip(*slews))
                if liberty is liberties[0]:
                    if related not in powers:
                        raise DatasheetError(f"{what}: no internal_power group")
                    arc.energy = pair(library, powers[related], ("rise_power", "fall_power"), point, what)
    return list(found.values())


def capacitances(cell, liberty):
    group = liberty_cell(liberty, cell.name)
    where = f"{liberty.path}: {cell.name}"
    return {name: attribute(one(group, "pin", where, name), "capacitance", f"{where} pin {name}")
            for name in cell.inputs}


def truth_table(cell):
    rows = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, values))
        rows.append(list(values) + [evaluate(cell.functions[output], inputs) for output in cell.outputs])
    return rows


# text

def table_text(header, rows):
    lines = [header] + rows
    widths = [max(len(line[k]) for line in lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(line):
        return "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    return [rule, row(header), rule] + [row(line) for line in rows] + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def sources(cell, liberties):
    names = ["sera/cells.py", f"{cell.name}.lef", f"{cell.name}.gds"] + [liberty.path.name for liberty in liberties]
    return ", ".join(names[:-1]) + " and " + names[-1]


def scale(width):
    """Pixels per um of a cell's picture."""
    return min(PIXELS_PER_UM, math.floor(MOST_PIXELS / (width + 2 * MARGIN_UM)))


def page(cell, liberties, size, point):
    if not cell.definition.about:
        raise DatasheetError(f"{cell.name}: its kind {cell.kind} has no about line")
    typical = liberties[0]
    lines = [f".. generated by {GENERATOR} from {sources(cell, liberties)}; do not edit", ""]
    lines += heading(cell.name, "=")
    lines += [cell.definition.about, ""]
    lines += [f".. figure:: {cell.name}.png", f"   :alt: layout of {cell.name}", "",
              f"   Layout of {cell.name}.gds in the kit's layer colours, drawn by ``{GENERATOR}`` "
              f"at {scale(size[0]):g} pixels per um.", ""]

    if cell.has_logic:
        lines += heading("Function", "-")
        lines += ["The outputs, as the Verilog model assigns them:", ""]
        lines += [f"- ``{output} = {cell.functions[output]}``" for output in cell.outputs] + [""]
        lines += table_text(cell.inputs + cell.outputs, [[str(value) for value in row] for row in truth_table(cell)])
    else:
        for liberty in liberties:
            if liberty.library.find("cell", cell.name):
                raise DatasheetError(f"{liberty.path}: holds {cell.name}, whose record has no logic")
        lines += ["The cell has no logic. It is not in the Liberty and carries no timing or power figures.", ""]

    lines += heading("Ports", "-")
    header, rows = ["Port", "Direction", "Use"], [[port.name, port.direction, port.use] for port in cell.ports]
    if cell.has_logic:
        capacitance = capacitances(cell, typical)
        lines += [f"The input capacitance is the Liberty ``capacitance`` of the pin at {typical.corner}.", ""]
        header.append("Input capacitance (fF)")
        for row in rows:
            row.append(f"{capacitance[row[0]] * 1e3:.2f}" if row[0] in capacitance else "")
    lines += table_text(header, rows)

    width, height = size
    lines += heading("Size", "-")
    lines += table_text(["Width (um)", "Height (um)", "Area (um2)"],
                        [[f"{width:.3f}", f"{height:.3f}", f"{width * height:.3f}"]])
    if not cell.has_logic:
        return "\n".join(lines)

    found = arcs(cell, liberties, point)
    lines += heading("Timing", "-")
    text = (f"Delays and output transitions are interpolated in the Liberty tables at an input transition of "
            f"{point.slew:g} ns and a load of {point.load * 1e3:g} fF on every output.")
    for output, other in cell.related_output.items():
        text += (f" The tables of {output} hold one point of {other} load, its max_capacitance, which is read "
                 f"whatever {other} drives.")
    text += (" Where an output is not unate in an input, the Liberty holds one arc of each sense, and the later delay"
             " and the slower transition of the two are shown.")
    lines += [text + " Rise and fall name the edge of the output.", ""]
    rows = [[arc.pin, arc.output, liberty.corner]
            + [f"{value * 1e3:.1f}" for value in arc.delay[liberty.corner] + arc.transition[liberty.corner]]
            for arc in found for liberty in liberties]
    lines += table_text(["From", "To", "Corner", "Rise delay (ps)", "Fall delay (ps)", "Rise transition (ps)",
                         "Fall transition (ps)"], rows)

    lines += heading("Power", "-")
    lines += ["Leakage is the Liberty ``cell_leakage_power``, the mean over the input states.", ""]
    rows = []
    for liberty in liberties:
        leakage = attribute(liberty_cell(liberty, cell.name), "cell_leakage_power", f"{liberty.path}: {cell.name}")
        rows.append([liberty.corner, f"{leakage:.1f}"])
    lines += table_text(["Corner", "Leakage (pW)"], rows)
    lines += [f"The energy of one output transition at {typical.corner} is read from the ``internal_power`` tables "
              f"at the same point. It leaves out the energy that charges the load.", ""]
    rows = [[arc.pin, arc.output] + [f"{value * 1e3:.2f}" for value in arc.energy] for arc in found]
    lines += table_text(["From", "To", "Rise energy (fJ)", "Fall energy (fJ)"], rows)
    return "\n".join(lines)


def index_page(names):
    lines = [f".. generated by {GENERATOR} from sera/cells.py; do not edit", ""]
    lines += heading("Datasheets", "=")
    lines += ["Each page gives one cell's function, ports, size, timing and power, with a picture of its layout. "
              "The pages are generated from the cell's record, its LEF and GDS, and the Liberty of every corner. "
              "The committed pages are made by ``make datasheets`` from the committed Liberty, whose run is given "
              "in Characterisation, section Results.", ""]
    lines += [".. toctree::", "   :maxdepth: 1", ""] + [f"   {name}" for name in names] + [""]
    return "\n".join(lines)


# picture

def draw(gds, name, path):
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"no GDS file {gds}")
    properties = Path(pdk_root()) / LAYER_PROPERTIES
    if not properties.is_file():
        raise DatasheetError(f"no layer properties {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: {error}") from None
    cellview = view.cellview(0)
    cell = cellview.layout().cell(name)
    if cell is None:
        raise DatasheetError(f"{gds}: no cell {name}")
    cellview.cell = cell
    view.load_layer_props(str(properties))

    # prBoundary as an outline, so that no fill of it covers the layers
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer == PR_BOUNDARY:
            node.dither_pattern = 1
        iterator.next()

    view.max_hier()
    box = cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp.png")
    try:
        pixels = scale(box.width() - 2 * MARGIN_UM)
        view.save_image(str(temporary), round(box.width() * pixels), round(box.height() * pixels))
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


# command

def write(names=None, lib="lib", gds="build/gds", lef="cells", out="doc/datasheets", limits=LIMITS, point=Point()):
    """Pages and pictures of the cells (default every cell) in out; the index too when every cell is named."""
    names = list(names or cells.CELLS)
    records = []
    for name in names:
        try:
            records.append(cells.record(name))
        except ValueError as error:
            raise DatasheetError(str(error)) from None
    liberties = read_liberty(lib, limits)
    pages = {cell.name: page(cell, liberties, read_size(Path(lef) / cell.name / f"{cell.name}.lef", cell.name), point)
             for cell in records}
    for cell in records:
        if not (Path(gds) / f"{cell.name}.gds").is_file():
            raise DatasheetError(f"no GDS file {Path(gds) / f'{cell.name}.gds'}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in pages.items():
        draw(Path(gds) / f"{name}.gds", name, out / f"{name}.png")
        _write_atomic(out / f"{name}.rst", text)
        written += [out / f"{name}.rst", out / f"{name}.png"]
    if set(names) >= set(cells.CELLS):
        _write_atomic(out / "index.rst", index_page(cells.CELLS))
        written.append(out / "index.rst")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="*", help=f"cells (default: {' '.join(cells.CELLS)})")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty of every corner")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--lef", default="cells", help="folder holding CELL/CELL.lef")
    parser.add_argument("--out", default="doc/datasheets", help="folder of the pages and pictures")
    args = parser.parse_args(argv)
    try:
        written = write(args.cells, args.lib, args.gds, args.lef, args.out)
    except (DatasheetError, SpiceError, CharacteriseError, OSError) as error:
        print(f"datasheets: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} files to {args.out}")
    return 0
