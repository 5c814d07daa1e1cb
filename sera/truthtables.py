import argparse
import itertools
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells, chain, spice
from .chain import Corner, interpolate, prepare
from .spice import SpiceError, read_waveforms, subckt_ports

TABLES = "tests/fixtures/lecture"
FULL_ADDERS = ("sera_fa_mirror_1", "sera_fa_mirror_2", "sera_fa_minterm_1", "sera_fa_even_1", "sera_fa_odd_1")
HALF_ADDERS = ("sera_ha_1",)

LECTURE_NAMES = {"S": "S", "CO": "Cout"}

# lecture column headings, tags removed, to the study's signals
HALF_COLUMNS = {"A": "A", "B": "B", "Sum": "S", "Carry-out C out": "CO"}
FULL_COLUMNS = {"A": "A", "B": "B", "C in": "CI", "Sum": "S", "Carry": "CO"}
PG_COLUMNS = {"Propagate": "P", "A": "A", "B": "B", "C in": "CI", "S": "S", "C out": "CO", "Generate": "G"}

# ports that carry the complement of the lecture's signal
INVERTED = {"CIN", "CON"}
SUPPLIES = {"VDD": "vdd", "VNW": "vdd", "VSS": "0", "VPW": "0"}

PERIOD_NS = 2.0
EDGE_PS = 30.0
STEP_PS = 10.0
LOAD_FF = 2.0
# an output read this long before its vector ends
SAMPLE_PS = 10.0
SETTLED = 0.1

# propagate by the lecture's spoken definition (the project's own) and by its table's column
PROPAGATE = {"xor": lambda a, b: a ^ b, "or": lambda a, b: a | b}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    number: int
    values: dict


# lecture tables

def heading(text):
    return " ".join(re.sub(r"<[^>]*>", " ", text).split())


def read_table(path, columns):
    """Rows of a lecture table by signal; a title line may come ahead of the heading line."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no lecture table {path}")
    lines = [line for line in path.read_text(encoding="utf-8").split("\n") if line.strip()]
    start = next((k for k, line in enumerate(lines) if sum(1 for f in line.split("\t") if f.strip()) > 1), None)
    if start is None:
        raise StudyError(f"{path}: no heading line")
    names = [heading(field) for field in lines[start].split("\t")]
    if sorted(names) != sorted(columns):
        raise StudyError(f"{path}: headings {names}, where {sorted(columns)} were expected")
    rows = []
    for number, line in enumerate(lines[start + 1:], 1):
        fields = [field.strip() for field in line.split("\t")]
        if len(fields) != len(names) or any(field not in ("0", "1") for field in fields):
            raise StudyError(f"{path}: row {number} '{line}' is not {len(names)} binary values")
        rows.append(Row(number, {columns[name]: int(field) for name, field in zip(names, fields)}))
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


def coverage(rows, inputs):
    """Input vectors that the rows never give, and those they give more than once."""
    seen = [tuple(row.values[name] for name in inputs) for row in rows]
    every = list(itertools.product((0, 1), repeat=len(inputs)))
    missing = [vector for vector in every if vector not in seen]
    repeated = [vector for vector in every if seen.count(vector) > 1]
    return missing, repeated


def reference(rows, inputs, path="table"):
    """A table that gives every input vector once, by vector."""
    missing, repeated = coverage(rows, inputs)
    if missing or repeated:
        raise StudyError(f"{path} misses {missing} and repeats {repeated}; a reference table gives each vector once")
    return {tuple(row.values[name] for name in inputs): row for row in rows}


# cells

def signals(cell):
    """Port of each lecture signal, and whether the port carries its complement."""
    record = cells.record(cell)
    if cell in FULL_ADDERS:
        names = {"A": "A", "B": "B", "CI": record.carry_in, "S": "S", "CO": record.carry_out}
    elif cell in HALF_ADDERS:
        names = {"A": "A", "B": "B", "S": "S", "CO": "CO"}
    else:
        raise StudyError(f"{cell} is not an adder of the study")
    return {signal: (port, port in INVERTED) for signal, port in names.items()}


def inputs_of(cell):
    return ["A", "B", "CI"] if cell in FULL_ADDERS else ["A", "B"]


def deck(cell, netlist, corner):
    """Every input vector in turn, one a period, from ideal sources."""
    ports = subckt_ports(netlist, cell)
    mapping = signals(cell)
    inputs = inputs_of(cell)
    by_port = {port: (signal, inverted) for signal, (port, inverted) in mapping.items()}
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    period, edge = PERIOD_NS * 1e-9, EDGE_PS * 1e-12
    lines = [f"* truth table {cell}, {corner.name}", ".include chain_header.spice", ".include chain_cells.spice",
             f"vsupply vdd 0 {corner.vdd:g}",
             f"x1 {' '.join(SUPPLIES.get(port, f'n_{port.lower()}') for port in ports)} {cell}"]
    for port in ports:
        if port in SUPPLIES:
            continue
        if port not in by_port:
            raise StudyError(f"{cell} has a port {port} that the study does not know")
        signal, inverted = by_port[port]
        if signal in inputs:
            index = inputs.index(signal)
            levels = [(vector[index] ^ inverted) * corner.vdd for vector in vectors]
            points = [(0.0, levels[0])]
            for k in range(1, len(vectors)):
                points += [(k * period, levels[k - 1]), (k * period + edge, levels[k])]
            wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
            lines.append(f"v{port.lower()} n_{port.lower()} 0 pwl({wave})")
        else:
            lines.append(f"c{port.lower()} n_{port.lower()} 0 {LOAD_FF:g}f")
    missing = set(mapping) - {by_port[port][0] for port in ports if port in by_port}
    if missing:
        raise StudyError(f"{cell} has no port for {', '.join(sorted(missing))}")
    outputs = [signal for signal in mapping if signal not in inputs]
    stop = len(vectors) * period
    probes = " ".join(f"v(n_{mapping[signal][0].lower()})" for signal in outputs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP_PS:g}p {stop:.6g}",
              f"wrdata {cell}.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors, stop


def level(value, vdd):
    """1 or 0 within 10% of a rail, else None."""
    if value > (1 - SETTLED) * vdd:
        return 1
    if value < SETTLED * vdd:
        return 0
    return None


def read_levels(cell, path, vectors, stop, vdd):
    """(inputs, outputs) of each vector, in the lecture's senses; an output between the rails reads None."""
    waves = read_waveforms(path, stop)
    mapping = signals(cell)
    inputs = inputs_of(cell)
    period = PERIOD_NS * 1e-9
    found = []
    for k, vector in enumerate(vectors):
        sample = (k + 1) * period - SAMPLE_PS * 1e-12
        outputs = {}
        for signal, (port, inverted) in mapping.items():
            if signal in inputs:
                continue
            name = f"v(n_{port.lower()})"
            if name not in waves:
                raise StudyError(f"{path}: no column {name}")
            read = level(interpolate(waves["time"], waves[name], sample), vdd)
            outputs[signal] = None if read is None else read ^ inverted
        found.append((dict(zip(inputs, vector)), outputs))
    return found


def simulate(cell_names, netlist, corner, folder, header=None, processes=2):
    """Levels of every cell, by name."""
    folder = prepare(folder, corner, header, netlist)
    runs = []
    for cell in cell_names:
        text, vectors, stop = deck(cell, netlist, corner)
        path = folder / f"{cell}.sp"
        path.write_text(text)
        (folder / f"{cell}.txt").unlink(missing_ok=True)
        runs.append((cell, path, vectors, stop))
    spice.run_all([path for _, path, _, _ in runs], processes)
    return {cell: read_levels(cell, path.with_suffix(".txt"), vectors, stop, corner.vdd)
            for cell, path, vectors, stop in runs}


# checks

def wrong_levels(levels, table, inputs):
    """Outputs whose level is not the table's, as (inputs, signal, level read, table's level)."""
    rows = reference(table, inputs)
    wrong = []
    for vector, outputs in levels:
        row = rows[tuple(vector[name] for name in inputs)]
        for signal, value in outputs.items():
            if value != row.values[signal]:
                wrong.append((vector, signal, value, row.values[signal]))
    return wrong


def identity_misses(levels, propagate):
    """Vectors whose levels break S = P xor CI and CO = G + P CI, with G = A B and the given P."""
    sums, carries = [], []
    for vector, outputs in levels:
        a, b, carry = vector["A"], vector["B"], vector["CI"]
        p, g = PROPAGATE[propagate](a, b), a & b
        if outputs["S"] != p ^ carry:
            sums.append(vector)
        if outputs["CO"] != g | (p & carry):
            carries.append(vector)
    return sums, carries


def table_rows_against(levels, rows):
    """Rows of the propagate and generate table whose S or Cout is not what the cell gives, as
    {row number: [(signal, table's level, cell's level)]}."""
    given = {tuple(vector[name] for name in ("A", "B", "CI")): outputs for vector, outputs in levels}
    found = {}
    for row in rows:
        outputs = given[(row.values["A"], row.values["B"], row.values["CI"])]
        differ = [(signal, row.values[signal], outputs[signal]) for signal in ("S", "CO")
                  if outputs[signal] != row.values[signal]]
        if differ:
            found[row.number] = differ
    return found


def column_against(rows, propagate):
    """Row numbers whose propagate column differs from P by the given definition."""
    return [row.number for row in rows
            if row.values["P"] != PROPAGATE[propagate](row.values["A"], row.values["B"])]


def generate_against(rows):
    return [row.number for row in rows if row.values["G"] != row.values["A"] & row.values["B"]]


def load_tables(folder):
    folder = Path(folder)
    return {"half": read_table(folder / "half_adder.tsv", HALF_COLUMNS),
            "full": read_table(folder / "full_adder.tsv", FULL_COLUMNS),
            "pg": read_table(folder / "propagate_generate.tsv", PG_COLUMNS)}


def study(levels, tables):
    """Figures by name, and the table rows and vectors behind them."""
    figures, found = {}, {"wrong": {}, "misses": {}, "pg_rows": {}}
    total = 0
    for cell, read in levels.items():
        table = tables["full"] if cell in FULL_ADDERS else tables["half"]
        wrong = wrong_levels(read, table, inputs_of(cell))
        found["wrong"][cell] = wrong
        figures[f"{cell}_wrong_levels"] = len(wrong)
        total += len(wrong)
    figures["wrong_levels"] = total
    figures["unsettled_levels"] = sum(1 for read in levels.values() for _, outputs in read
                                      for value in outputs.values() if value is None)

    adders = [cell for cell in levels if cell in FULL_ADDERS]
    if not adders:
        raise StudyError("no full adder among the cells, so P and G are not checked")
    for propagate in PROPAGATE:
        sums = carries = 0
        for cell in adders:
            misses = identity_misses(levels[cell], propagate)
            found["misses"][(cell, propagate)] = misses
            sums, carries = sums + len(misses[0]), carries + len(misses[1])
        figures[f"pg_{propagate}_sum_misses"] = sums
        figures[f"pg_{propagate}_carry_misses"] = carries

    rows = tables["pg"]
    missing, repeated = coverage(rows, ["A", "B", "CI"])
    disagreeing = set()
    found["pg_levels"] = {}
    for cell in adders:
        against = table_rows_against(levels[cell], rows)
        found["pg_rows"][cell] = sorted(against)
        disagreeing |= set(against)
        for number, differ in against.items():
            found["pg_levels"].setdefault(number, [])
            found["pg_levels"][number] += [item for item in differ if item not in found["pg_levels"][number]]
    figures["lecture_pg_missing_vectors"] = len(missing)
    figures["lecture_pg_repeated_vectors"] = len(repeated)
    figures["lecture_pg_rows_against_cells"] = len(disagreeing)
    for propagate in PROPAGATE:
        figures[f"lecture_p_column_{propagate}_rows"] = len(column_against(rows, propagate))
    figures["lecture_g_column_rows"] = len(generate_against(rows))
    found.update(missing=missing, repeated=repeated)
    return figures, found


# report

def bits(values, names):
    return " ".join(str(values[name]) for name in names)


def rst_table(heads, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def report(found, tables, corner):
    """The two result tables of doc/studies.rst."""
    cells_rows = []
    for cell, wrong in found["wrong"].items():
        row = [f"``{cell}``", str(2 ** len(inputs_of(cell))), str(len(wrong))]
        for propagate in PROPAGATE:
            misses = found["misses"].get((cell, propagate))
            row += [str(len(misses[0])), str(len(misses[1]))] if misses else ["", ""]
        cells_rows.append(row)
    p_or, p_xor = (set(column_against(tables["pg"], name)) for name in ("or", "xor"))
    generate = set(generate_against(tables["pg"]))
    names = ["P", "A", "B", "CI", "S", "CO", "G"]
    table_rows = []
    for row in tables["pg"]:
        vector = (row.values["A"], row.values["B"], row.values["CI"])
        notes = [f"{LECTURE_NAMES[signal]} {table} where the cells give {given}"
                 for signal, table, given in found["pg_levels"].get(row.number, [])]
        if vector in found["repeated"]:
            notes.append("inputs repeated")
        table_rows.append([str(row.number), bits(row.values, names),
                           "yes" if row.number not in p_or else "no",
                           "yes" if row.number not in p_xor else "no",
                           "yes" if row.number not in generate else "no",
                           ", ".join(notes)])
    missing = ", ".join(" ".join(map(str, vector)) for vector in found["missing"]) or "none"
    return "\n".join([
        f".. generated by python3 -m sera.truthtables --table FILE, at {corner.name}",
        "",
        rst_table(["Cell", "Vectors", "Wrong levels", "S misses, A xor B", "CO misses, A xor B",
                   "S misses, A + B", "CO misses, A + B"], cells_rows),
        "",
        f"Inputs that the propagate and generate table never gives: {missing}.",
        "",
        rst_table(["Row", "P A B Cin S Cout G", "P is A + B", "P is A xor B", "G is A B", "Note"], table_rows),
        ""])


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.truthtables")
    parser.add_argument("cells", nargs="*", help="adders to simulate (default: every adder of the study)")
    parser.add_argument("--netlist", nargs="+", help="files with the cells' subcircuits "
                        "(default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice)")
    parser.add_argument("--tables", default=TABLES, help=f"folder of the lecture's tables (default: {TABLES})")
    chain.add_corner_arguments(parser, environment)
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/truthtables"))
    parser.add_argument("--table", metavar="FILE", help="also write the result tables for doc/ into FILE")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once (default: 2)")
    args = parser.parse_args(argv)

    cell_names = args.cells or list(FULL_ADDERS + HALF_ADDERS)
    corner = chain.corner_of(args)
    try:
        unknown = [cell for cell in cell_names if cell not in FULL_ADDERS + HALF_ADDERS]
        if unknown:
            raise StudyError(f"{', '.join(unknown)} is not an adder of the study")
        tables = load_tables(args.tables)
        netlist = "".join(Path(path).read_text() for path in chain.netlist_paths(args.netlist, cell_names))
        levels = simulate(cell_names, netlist, corner, args.folder, environment.get("SIGNOFF_HEADER"), args.jobs)
        figures, found = study(levels, tables)
        if args.table:
            Path(args.table).write_text(report(found, tables, corner))
    except (StudyError, SpiceError, OSError, ValueError) as error:
        print(f"truthtables: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    for cell, wrong in found["wrong"].items():
        for vector, signal, read, expected in wrong:
            read = "between the rails" if read is None else read
            print(f"truthtables: {cell} {bits(vector, vector)} {signal} reads {read}, the lecture gives {expected}",
                  file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"truthtables: {corner.name}, ngspice {used.ru_utime + used.ru_stime:.1f} core-seconds", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
