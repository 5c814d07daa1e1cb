# usage: .venv/bin/python scripts/sweep_layout.py [SIZING ...] [--out build/sweep_layout]
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sera import build, chain, circuits, spice  # noqa: E402
from sera.frame import FRAME, load_rules  # noqa: E402

CELLS = ("sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1")
CORNERS = {"typ": chain.Corner("typ_1p20V_25C", "tt", 1.2, 25.0),
           "slow": chain.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)}

# every field a point leaves out takes this value, never the record's present default
BASE = dict(generate_n=None, generate_p=None, generate_fingers=None, sum_carry_n=None, sum_carry_p=None,
            inverter_n=0.74, inverter_p=1.12, carry_inverter_n=None, carry_inverter_p=None)

# name: changes to BASE
SIZINGS = {
    "first": dict(carry_n=1.0, carry_p=2.0, carry_fingers=1, sum_n=0.74, sum_p=1.48),
    "small_sum": dict(carry_n=1.0, carry_p=2.0, carry_fingers=1, sum_n=0.5, sum_p=0.5),
    "wide_carry": dict(carry_n=1.48, carry_p=2.96, carry_fingers=1, sum_n=0.74, sum_p=1.48,
                       sum_carry_n=0.5, sum_carry_p=0.5),
    "two_fingers": dict(carry_n=1.48, carry_p=2.96, carry_fingers=2, sum_n=0.5, sum_p=0.74),
    "two_fingers_narrow": dict(carry_n=1.2, carry_p=2.4, carry_fingers=2, sum_n=0.5, sum_p=0.74),
    "light_generate": dict(carry_n=1.48, carry_p=2.96, carry_fingers=2, generate_n=0.74, generate_p=1.48,
                           generate_fingers=1, sum_n=0.5, sum_p=0.74),
    "least_generate": dict(carry_n=1.48, carry_p=2.96, carry_fingers=2, generate_n=0.5, generate_p=0.74,
                           generate_fingers=1, sum_n=0.5, sum_p=0.74),
    "two_light_fingers": dict(carry_n=1.0, carry_p=1.8, carry_fingers=2, generate_n=0.5, generate_p=0.74,
                              generate_fingers=1, sum_n=0.5, sum_p=0.5),
    "two_lighter_fingers": dict(carry_n=0.9, carry_p=1.6, carry_fingers=2, generate_n=0.5, generate_p=0.74,
                                generate_fingers=1, sum_n=0.5, sum_p=0.5),
    "one_finger": dict(carry_n=1.48, carry_p=2.96, carry_fingers=1, generate_n=0.5, generate_p=0.74,
                       generate_fingers=1, sum_n=0.5, sum_p=0.74),
    "one_finger_small_sum": dict(carry_n=1.48, carry_p=2.96, carry_fingers=1, generate_n=0.5, generate_p=0.74,
                                 generate_fingers=1, sum_n=0.5, sum_p=0.5),
    "one_finger_pmos_2p4": dict(carry_n=1.48, carry_p=2.4, carry_fingers=1, generate_n=0.5, generate_p=0.74,
                                generate_fingers=1, sum_n=0.5, sum_p=0.5),
    "one_finger_pmos_2p6_generate_0p74": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=0.74,
                                              generate_p=1.12, generate_fingers=1, sum_n=0.5, sum_p=0.5,
                                              carry_inverter_n=1.0, carry_inverter_p=2.0),
    "one_finger_pmos_2p6": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=0.5, generate_p=0.74,
                                generate_fingers=1, sum_n=0.5, sum_p=0.5, carry_inverter_n=1.0,
                                carry_inverter_p=2.0),
    "generate_1p0": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=1.0, generate_p=1.7,
                         generate_fingers=1, sum_n=0.5, sum_p=0.5, carry_inverter_n=1.0, carry_inverter_p=2.0),
    "generate_two_fingers": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=0.5, generate_p=0.85,
                                 generate_fingers=2, sum_n=0.5, sum_p=0.5, carry_inverter_n=1.0,
                                 carry_inverter_p=2.0),
    "generate_1p0_thin_sum": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=1.0, generate_p=1.7,
                                  generate_fingers=1, sum_n=0.5, sum_p=0.5, sum_carry_n=0.3, sum_carry_p=0.3,
                                  carry_inverter_n=1.0, carry_inverter_p=2.0),
    "generate_0p9_thin_sum": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=0.9, generate_p=1.5,
                                  generate_fingers=1, sum_n=0.5, sum_p=0.5, sum_carry_n=0.3, sum_carry_p=0.3,
                                  carry_inverter_n=1.0, carry_inverter_p=2.0),
    "shared_carry": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, sum_n=0.5, sum_p=0.5,
                         carry_inverter_n=1.0, carry_inverter_p=2.0),
    "shared_carry_light": dict(carry_n=1.3, carry_p=2.3, carry_fingers=1, sum_n=0.5, sum_p=0.5,
                               carry_inverter_n=1.0, carry_inverter_p=2.0),
    "generate_1p0_thin_all": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_n=1.0, generate_p=1.7,
                                  generate_fingers=1, sum_n=0.3, sum_p=0.3, carry_inverter_n=1.0,
                                  carry_inverter_p=2.0),
    "generate_1p0_sum_0p4": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, generate_n=1.0, generate_p=1.7, sum_n=0.4, sum_p=0.4),
    "generate_1p0_sum_0p3_0p4": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, generate_n=1.0, generate_p=1.7, sum_n=0.3, sum_p=0.4),
    "generate_1p1_thin_all": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, generate_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, generate_n=1.1, generate_p=1.9, sum_n=0.3, sum_p=0.3),
    "generate_1p0_thin_pmos_2p4": dict(carry_n=1.48, carry_p=2.4, carry_fingers=1, generate_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, generate_n=1.0, generate_p=1.7, sum_n=0.3, sum_p=0.3),
    "shared_carry_thin_all": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, sum_n=0.3, sum_p=0.3),
    "shared_carry_thin_pmos_2p4": dict(carry_n=1.48, carry_p=2.4, carry_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, sum_n=0.3, sum_p=0.3),
    "generate_1p2_thin_all": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, carry_inverter_n=1.0, carry_inverter_p=2.0, generate_n=1.2, generate_p=2.1, generate_fingers=1, sum_n=0.3, sum_p=0.3),
    "two_fingers_generate_1p0_thin": dict(carry_inverter_n=1.0, carry_inverter_p=2.0, carry_n=1.0, carry_p=1.8, carry_fingers=2, generate_n=1.0, generate_p=1.7, generate_fingers=1, sum_n=0.3, sum_p=0.3),
    "two_fingers_shared_thin": dict(carry_inverter_n=1.0, carry_inverter_p=2.0, carry_n=1.0, carry_p=1.8, carry_fingers=2, sum_n=0.3, sum_p=0.3),
    "shared_split_sum": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, sum_n=0.5, sum_p=0.5, sum_carry_n=0.3, sum_carry_p=0.3),
    "shared_split_sum_0p4": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, sum_n=0.4, sum_p=0.5, sum_carry_n=0.3, sum_carry_p=0.3),
    "shared_split_sum_wide_inverters": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, sum_n=0.4, sum_p=0.5, sum_carry_n=0.3, sum_carry_p=0.3, inverter_n=1.0, inverter_p=2.0),
    "shared_split_sum_inverters_0p74_1p5": dict(carry_n=1.48, carry_p=2.6, carry_fingers=1, sum_n=0.4, sum_p=0.5, sum_carry_n=0.3, sum_carry_p=0.3, inverter_n=0.74, inverter_p=1.5),
}
FIGURES = ("alt8_stage_rise_max_ps", "alt8_stage_fall_max_ps", "alt8_energy_fj", "alt8_energy_ratio",
           "mirror8_stage_rise_max_ps", "mirror8_stage_fall_max_ps", "alt8_operand_to_s7_rise_ps",
           "alt8_operand_to_s7_fall_ps")
PATH_FIGURES = ("alt8_sta_worst_ps", "alt8_sta_over_sim_min", "alt8_sta_over_sim_max")
TYPICAL = "typ_1p20V_25C"
SPOT_FIGURES = ("carry_slew_ratio", "s_carry_load_pct", "s_jumper_pct")
SPOT_WORKERS = 4

# run inside the copy, whose sera package is the one built with the sizing
SPOT = """
import json, sys
sys.path.insert(0, '.')
from sera import cells, characterise as ch
corner = ch.Corner('typ_1p20V_25C', 'tt', 1.2, 25.0)
names = %r
models = {name: ch.Model(name, cells.record(name), corner, ch.read_area(name)) for name in names}
ch.probe_capacitance(models, 'build/spot', %d)
runs, owners = [], []
for model in models.values():
    record, netlist = model.record, ch.read_netlist(model.cell)
    plan = ch.plan(model)
    middle = {output: plan.loads[output][2] for output in record.outputs}
    carry = record.carry_out
    for event in ch.events(record):
        moved = dict(event.outputs)
        points = []
        if carry in moved:
            points.append(('slew', (ch.SLEWS_NS[2], dict(middle))))
        if 'S' in moved and carry in moved:
            heaviest = model.max_capacitance[carry]
            for load in (ch.LEAST_LOAD_PF, heaviest - ch.JUMPER_UM * ch.WIRE_PF_PER_UM, heaviest):
                points.append(('sum', (ch.SLEWS_NS[1], {**middle, 'S': ch.LEAST_LOAD_PF, carry: load})))
        if not points:
            continue
        deck = ch.transient_deck(model.cell, netlist, corner, record, event, [p for _, p in points])
        runs.append(ch.Run(ch.event_folder('build/spot', corner, model.cell, 'spot', event), deck, netlist))
        owners.append((model, event, points))
ch.run_all(runs, %d)
found = {}
for run, (model, event, points) in zip(runs, owners):
    record = model.record
    for k, (kind, (slew, loads)) in enumerate(points):
        point = ch.measure(run.folder / f'point{k}.txt', event, slew, loads, corner.vdd)
        entry = found.setdefault(model.cell, {'slew': {}, 'sum': {}})
        edge = dict(event.outputs)[record.carry_out]
        if kind == 'slew':
            key = f'{event.pin}/{edge}'
            entry['slew'][key] = max(entry['slew'].get(key, 0.0), point.slews[record.carry_out])
        else:
            key = f'{event.pin}/{event.edge}/{"".join(f"{n}{v}" for n, v in event.side)}'
            entry['sum'].setdefault(key, []).append(point.delays['S'])
print(json.dumps(found))
"""


class SweepError(Exception):
    pass


def sizing(changes):
    return circuits.Sizing(**(BASE | changes))


def project_copy(folder):
    """The committed sources of the project, without its build."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["tar", "cf", "-", "--null", "-T", "-"], cwd=ROOT, input=files, check=True,
                   stdout=open(folder / "sources.tar", "wb"))
    subprocess.run(["tar", "xf", "sources.tar"], cwd=folder, check=True)
    (folder / "sources.tar").unlink()


def point(name, changes, out):
    size = sizing(changes)
    problems = FRAME.check(load_rules(), size)
    if problems:
        raise SweepError(f"{name}: " + "; ".join(problems))
    folder = out / name
    project_copy(folder)

    # the sizing record is the one edit the copy gets
    script = ("import sys; sys.path.insert(0, '.'); from sera import build, circuits; "
              f"circuits.SIZING = circuits.Sizing(**{BASE | changes!r}); "
              f"build.build({list(CELLS)!r}, 'build', publish='cells')")
    for command in ([sys.executable, "-c", script], ["signoff", "extract", "signoff/sera.toml", *CELLS]):
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if run.returncode != 0:
            raise SweepError(f"{name}: {' '.join(command[:3])} failed:\n{run.stdout}{run.stderr}")
    netlist = "".join((folder / "build" / "extracted" / f"{cell}.spice").read_text() for cell in CELLS)

    row = {"sizing": name, "width_um": build.default_pitch(size=size)}
    row |= spot_figures(folder, name)
    # a block that cannot be placed or timed at this sizing leaves its columns failed, and the run fails at the end
    try:
        row |= path_figures(folder, name)
    except SweepError as error:
        row |= {figure: None for figure in PATH_FIGURES} | {"failed": str(error).splitlines()[-1]}
    for label, corner in CORNERS.items():
        slices = {kind: cell for kind, cell in chain.SLICES.items() if cell in CELLS}
        figures = chain.measure(netlist, slices, corner, folder / "chain" / label)
        for figure in FIGURES:
            if figure not in figures:
                raise SweepError(f"{name}: the chain bench gave no {figure}")
            row[f"{label}_{figure}"] = figures[figure]
    return row


def path_figures(folder, name):
    """The block-timing bench at typ, on a typical Liberty and a routed block of the copy's own."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    steps = [[sys.executable, "-m", "sera", "characterise", *CELLS, "--corner", TYPICAL, "-j", str(SPOT_WORKERS),
              "--out", "build/char", "--lib", "lib/sera_{corner}.lib"],
             ["openroad", "-no_init", "-no_splash", "-exit", "blocks/routed/flow.tcl"],
             [sys.executable, "-m", "sera.blocktiming", "bench", "--corner", TYPICAL, "--folder", "build/block_timing"]]
    (folder / "build" / "block").mkdir(parents=True, exist_ok=True)
    for command in steps:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                             env=environment | {"BLOCK_DIR": "build/block"})
        if run.returncode != 0:
            raise SweepError(f"{name}: {' '.join(command[:4])} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return read_figures(run.stdout, PATH_FIGURES, name)


def read_figures(text, wanted, name="sizing"):
    found = {}
    for line in text.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key in wanted:
            try:
                found[key] = float(value)
            except ValueError:
                raise SweepError(f"{name}: cannot read '{line}'") from None
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SweepError(f"{name}: the block-timing bench gave no {missing[0]}")
    return found


def spot_figures(folder, name):
    """Carry-slew ratio and the S delay that the carry load adds, at the table's middle slew, typ."""
    run = subprocess.run([sys.executable, "-c", SPOT % (list(CELLS), SPOT_WORKERS, SPOT_WORKERS)], cwd=folder,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise SweepError(f"{name}: spot run failed:\n{run.stdout}{run.stderr}")
    try:
        found = json.loads(run.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError):
        raise SweepError(f"{name}: spot run printed no figures") from None
    return spot_summary(found, name)


def spot_summary(found, name="sizing"):
    """Greatest carry-slew ratio and greatest S growth over the slices."""
    ratios, growth, jumper = [], [0.0], [0.0]
    for cell in CELLS:
        if cell not in found:
            raise SweepError(f"{name}: no spot figures of {cell}")
        carry_in = "CIN" if "odd" in cell else "CI"
        slews = found[cell]["slew"]
        for edge in ("rise", "fall"):
            base = slews.get(f"{carry_in}/{edge}")
            if not base:
                raise SweepError(f"{name}: {cell} has no {carry_in} arc into its carry output ({edge})")
            others = [value for key, value in slews.items() if key.endswith(f"/{edge}") and not key.startswith(carry_in)]
            if not others:
                raise SweepError(f"{name}: {cell} has no operand arc into its carry output ({edge})")
            ratios.append(max(others) / base)
        for key, (light, unwired, heavy) in found[cell]["sum"].items():
            growth.append(100 * (heavy - light) / light)
            jumper.append(100 * (heavy - unwired) / unwired)
    return {"carry_slew_ratio": max(ratios), "s_carry_load_pct": max(growth), "s_jumper_pct": max(jumper)}


def table(rows):
    columns = (["sizing", "width_um"] + list(SPOT_FIGURES) + list(PATH_FIGURES)
               + [f"{label}_{figure}" for label in CORNERS for figure in FIGURES])
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        lines.append("| " + " | ".join(f"{row[c]:.4g}" if isinstance(row[c], float) else
                                       "failed" if row[c] is None else str(row[c]) for c in columns) + " |")
    return "\n".join(lines) + "\n"


def read_table(text):
    """Rows of a table that table() wrote."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise SweepError("no table")
    columns = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(columns):
            raise SweepError(f"{len(cells)} cells where {len(columns)} were expected: {line}")
        row = {}
        for column, cell in zip(columns, cells):
            try:
                row[column] = cell if column == "sizing" else None if cell == "failed" else float(cell)
            except ValueError:
                raise SweepError(f"cannot read '{cell}' in column {column}") from None
        rows.append(row)
    return rows


def devices(name):
    """Ripple, generate and sum widths of a sizing, as NMOS/PMOS per finger x fingers."""
    size = sizing(SIZINGS[name])
    generate = size.generate
    pair = lambda n, p, f=1: f"{n:g}/{p:g} x{f}"
    carry_inverter = size.carry_inverter
    return (pair(size.carry_n, size.carry_p, size.carry_fingers),
            "as ripple" if not size.split_carry else pair(*generate),
            pair(size.sum_n, size.sum_p) + ("" if not size.split_sum else f", pairs 6, 9, 12 {pair(*size.sum_carry)}"),
            pair(size.inverter_n, size.inverter_p) + (
                "" if carry_inverter == (size.inverter_n, size.inverter_p) else f", mirror pair 14 {pair(*carry_inverter)}"))


def rst(rows):
    """The table of doc/cells.rst."""
    header = ["Sizing", "Ripple pairs", "Generate pairs", "Sum stage", "Inverters", "Width (um)", "Carry-slew ratio",
              "S load growth, jumper (%)", "typ rise / fall (ps)", "slow rise / fall (ps)", "Energy ratio",
              "Operand to S7, typ rise / fall (ps)", "STA worst, routed (ps)", "STA over ngspice"]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(header)]
    for row in rows:
        cells = [row["sizing"], *devices(row["sizing"]), f"{row['width_um']:.2f}", f"{row['carry_slew_ratio']:.2f}",
                 f"{row['s_carry_load_pct']:.0f}, {row['s_jumper_pct']:.0f}",
                 f"{row['typ_alt8_stage_rise_max_ps']:.1f} / {row['typ_alt8_stage_fall_max_ps']:.1f}",
                 f"{row['slow_alt8_stage_rise_max_ps']:.1f} / {row['slow_alt8_stage_fall_max_ps']:.1f}",
                 f"{row['typ_alt8_energy_ratio']:.2f}",
                 f"{row['typ_alt8_operand_to_s7_rise_ps']:.0f} / {row['typ_alt8_operand_to_s7_fall_ps']:.0f}",
                 "failed" if row["alt8_sta_worst_ps"] is None else f"{row['alt8_sta_worst_ps']:.0f}",
                 "failed" if row["alt8_sta_over_sim_min"] is None else
                 f"{row['alt8_sta_over_sim_min']:.2f} to {row['alt8_sta_over_sim_max']:.2f}"]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/sweep_layout.py")
    parser.add_argument("--out", default="build/sweep_layout")
    parser.add_argument("--rst", nargs="+", metavar="TABLE", help="write the table of doc/cells.rst from the "
                        "table.md of earlier runs, in sizing order, and run nothing")
    parser.add_argument("names", nargs="*", help=f"sizings (default: all of {', '.join(SIZINGS)})")
    args = parser.parse_args(argv)
    if args.rst:
        try:
            found = {row["sizing"]: row for path in args.rst for row in read_table(Path(path).read_text())}
            unknown = sorted(set(found) - set(SIZINGS))
            if unknown:
                raise SweepError(f"unknown sizing {', '.join(unknown)} in the tables")
        except (SweepError, OSError) as error:
            print(f"sweep: {error}", file=sys.stderr)
            return 1
        print(rst([found[name] for name in SIZINGS if name in found]), end="")
        return 0
    out = Path(args.out).resolve()
    unknown = sorted(set(args.names) - set(SIZINGS))
    if unknown:
        print(f"sweep: unknown sizing {', '.join(unknown)}", file=sys.stderr)
        return 2
    # a sizing that fails is named and left out of the table, and the others still run
    rows, failed = [], []
    for name in args.names or SIZINGS:
        try:
            rows.append(point(name, SIZINGS[name], out))
        except (SweepError, chain.ChainError, spice.SpiceError, OSError) as error:
            print(f"sweep: {error}", file=sys.stderr)
            failed.append(name)
            continue
        if "failed" in rows[-1]:
            print(f"sweep: {name}: the block-timing bench failed: {rows[-1]['failed']}", file=sys.stderr)
            failed.append(name)
    out.mkdir(parents=True, exist_ok=True)
    text = table(rows)
    (out / "table.md").write_text(text)
    print(text, end="")
    if failed:
        print(f"sweep: {len(failed)} of {len(args.names or SIZINGS)} sizings failed: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
