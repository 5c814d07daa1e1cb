import argparse
import os
import sys
from pathlib import Path

from . import cells, libread
from .arcs import CharacteriseError, events
from .characterise import Corner, Run, event_folder, measure, run_all, transient_deck
from .spice import SpiceError

SLEW_AT = 2
LOAD_AT = 2
# the minterm reference is not tuned for speed and stays out
SLICES = ("sera_fa_mirror_1", "sera_fa_even_1", "sera_fa_odd_1", "sera_fa_mirror_2")
EDGES = {"rise": "rise_transition", "fall": "fall_transition"}


class SlewError(Exception):
    pass


# liberty

def table_point(library, cell):
    """(slew ns, load pF) of the middle point of the carry output's tables."""
    record = cells.record(cell)
    timing = carry_timings(library, cell, record)
    index, _ = libread.table(timing[record.carry_in].one("rise_transition"))
    return index[0][SLEW_AT], index[1][LOAD_AT]


def carry_timings(library, cell, record):
    if not record.carry_out:
        raise SlewError(f"{cell} has no carry output")
    try:
        pin = library.one("cell", cell).one("pin", record.carry_out)
    except libread.LibertyError as error:
        raise SlewError(str(error)) from None
    found = {}
    for timing in pin.find("timing"):
        related = timing.attributes.get("related_pin")
        if related in found:
            raise SlewError(f"{cell}: two arcs from {related} to {record.carry_out}")
        found[related] = timing
    if record.carry_in not in found:
        raise SlewError(f"{cell}: no arc from {record.carry_in} to {record.carry_out}")
    if len(found) < 2:
        raise SlewError(f"{cell}: no operand arc into {record.carry_out}")
    return found


def liberty_slews(library, cell):
    """Output transition of every arc into the carry output at the middle point, ns: {(pin, edge): value}."""
    record = cells.record(cell)
    slews = {}
    for pin, timing in carry_timings(library, cell, record).items():
        for edge, name in EDGES.items():
            try:
                table = timing.one(name)
                index, _ = libread.table(table)
                if len(index) != 2:
                    raise SlewError(f"{cell}: {name} of {pin} to {record.carry_out} has {len(index)} indices")
                slews[(pin, edge)] = libread.lookup(table, SLEW_AT, LOAD_AT)
            except libread.LibertyError as error:
                raise SlewError(f"{cell}: {pin} to {record.carry_out}: {error}") from None
    return slews


def ratios(slews, carry_in):
    """Greatest operand-arc transition over the carry-input arc's, for each output edge."""
    result = {}
    for edge in EDGES:
        base = slews.get((carry_in, edge))
        if not base or base <= 0:
            raise SlewError(f"no {edge} transition from {carry_in}")
        others = [value for (pin, other), value in slews.items() if other == edge and pin != carry_in]
        if not others:
            raise SlewError(f"no operand arc with a {edge} transition")
        result[edge] = max(others) / base
    return result


# second simulation

def simulated_slews(cell, netlist, corner, slew, load, folder, workers):
    """Output transition of the carry output at one point, the largest over the side states: {(pin, edge): ns}.
    Every other output takes the same load."""
    record = cells.record(cell)
    loads = {output: load for output in record.outputs}
    runs, owners = [], []
    for event in events(record):
        moved = dict(event.outputs)
        if record.carry_out not in moved:
            continue
        deck = transient_deck(cell, netlist, corner, record, event, [(slew, loads)])
        runs.append(Run(event_folder(folder, corner, cell, "carryslew", event), deck, netlist))
        owners.append(event)
    run_all(runs, workers)
    slews = {}
    for run, event in zip(runs, owners):
        point = measure(run.folder / "point0.txt", event, slew, loads, corner.vdd)
        key = (event.pin, dict(event.outputs)[record.carry_out])
        slews[key] = max(slews.get(key, 0.0), point.slews[record.carry_out])
    return slews


def figures(library, netlist=None, corner=None, folder=None, workers=1, names=SLICES):
    result = {}
    worst_table, worst_simulated = 0.0, 0.0
    for cell in names:
        record = cells.record(cell)
        table = ratios(liberty_slews(library, cell), record.carry_in)
        prefix = cell.removeprefix("sera_fa_").removesuffix("_1")
        for edge, value in table.items():
            result[f"{prefix}_{edge}_ratio"] = value
        worst_table = max(worst_table, *table.values())
        if netlist is not None:
            slew, load = table_point(library, cell)
            simulated = ratios(simulated_slews(cell, netlist, corner, slew, load, folder, workers), record.carry_in)
            worst_simulated = max(worst_simulated, *simulated.values())
    result["carry_slew_ratio"] = worst_table
    if netlist is not None:
        result["carry_slew_simulated_ratio"] = worst_simulated
        result["carry_slew_check"] = worst_table / worst_simulated
    return result


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.carryslew")
    parser.add_argument("--lib", default="lib/sera_{corner}.lib")
    parser.add_argument("--corner", default=environment.get("SIGNOFF_CORNER", "typ_1p20V_25C"))
    parser.add_argument("--netlist", default=environment.get("SIGNOFF_NETLIST"),
                        help="slices' netlist for a second simulation of the middle point")
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/carryslew"))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        library = libread.parse(Path(args.lib.format(corner=args.corner)).read_text())
        netlist = corner = None
        if args.netlist:
            netlist = Path(args.netlist).read_text()
            corner = Corner(args.corner, environment.get("SIGNOFF_PROCESS", "tt"),
                            float(environment.get("SIGNOFF_VDD", 1.2)), float(environment.get("SIGNOFF_TEMP", 25)))
        found = figures(library, netlist, corner, args.folder, args.jobs)
    except (SlewError, CharacteriseError, SpiceError, libread.LibertyError, OSError, ValueError) as error:
        print(f"carryslew: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
