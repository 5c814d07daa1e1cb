import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sera import libread  # noqa: E402

KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# (our cell, output, input) against (kit cell, output, input); the kit chain takes its carry on B2 of a22oi
ARCS = [
    (("sera_fa_mirror_1", "S", "A"), ("sg13g2_xor2_1", "X", "A")),
    (("sera_fa_even_1", "S", "A"), ("sg13g2_xor2_1", "X", "A")),
    (("sera_fa_odd_1", "S", "A"), ("sg13g2_xor2_1", "X", "A")),
    (("sera_fa_mirror_1", "CO", "CI"), ("sg13g2_a22oi_1", "Y", "B2")),
    (("sera_fa_even_1", "CON", "CI"), ("sg13g2_a22oi_1", "Y", "B2")),
    (("sera_fa_odd_1", "CO", "CIN"), ("sg13g2_a22oi_1", "Y", "B2")),
]


def between(points, value):
    """Lower grid position and weight of value; values outside the index are refused."""
    if not points[0] - 1e-12 <= value <= points[-1] + 1e-12:
        raise ValueError(f"{value} lies outside the index {points[0]} to {points[-1]}")
    for k in range(len(points) - 1):
        if value <= points[k + 1] + 1e-12:
            return k, (value - points[k]) / (points[k + 1] - points[k])
    return len(points) - 2, 1.0


def interpolate(group, slew, load, carry=None):
    """Bilinear value of a two-dimensional table; a three-dimensional one is read at its carry point."""
    index, _ = libread.table(group)
    i, u = between(index[0], slew)
    j, v = between(index[1], load)
    extra = ()
    if len(index) == 3:
        if carry not in index[2]:
            raise ValueError(f"carry load {carry} is not a point of {index[2]}")
        extra = (index[2].index(carry),)
    corners = [libread.lookup(group, i + a, j + b, *extra) for a in (0, 1) for b in (0, 1)]
    return (corners[0] * (1 - u) * (1 - v) + corners[1] * (1 - u) * v + corners[2] * u * (1 - v)
            + corners[3] * u * v)


def own_arcs(library, cell, output, pin):
    """Every arc of a SERA cell from pin to output: one, or one of each sense."""
    group = library.one("cell", cell).one("pin", output)
    timing = [t for t in group.find("timing") if t.attributes.get("related_pin") == pin]
    if len(timing) not in (1, 2):
        raise ValueError(f"{cell}: {len(timing)} arcs from {pin} to {output}")
    return timing


def default_arc(library, cell, output, pin):
    group = library.one("cell", cell).one("pin", output)
    timing = [t for t in group.find("timing") if t.attributes.get("related_pin") == pin and "when" not in t.attributes]
    if len(timing) != 1:
        raise ValueError(f"{cell}: {len(timing)} arcs without a condition from {pin} to {output}")
    return timing[0]


# a cell beside the cells it stands for: (reference cells, [(output, input) against (cell, output, input)],
# {input: [(cell, pin)]}, load in pF or None for the kit's point); a reference cell not in the kit is read from
# the project's own Liberty, and the full adders are read at 10 fF, inside their carry output's 20 fF
CELLS = {
    "sera_ha_1": (("sg13g2_xor2_1", "sg13g2_and2_1"),
                  [(("S", "A"), ("sg13g2_xor2_1", "X", "A")), (("S", "B"), ("sg13g2_xor2_1", "X", "B")),
                   (("CO", "A"), ("sg13g2_and2_1", "X", "A")), (("CO", "B"), ("sg13g2_and2_1", "X", "B"))],
                  {"A": [("sg13g2_xor2_1", "A"), ("sg13g2_and2_1", "A")],
                   "B": [("sg13g2_xor2_1", "B"), ("sg13g2_and2_1", "B")]}, None),
    "sera_inv_1": (("sg13g2_inv_1",), [(("Y", "A"), ("sg13g2_inv_1", "Y", "A"))], {"A": [("sg13g2_inv_1", "A")]}, None),
    "sera_fa_mirror_2": (("sera_fa_mirror_1",),
                         [(("S", "A"), ("sera_fa_mirror_1", "S", "A")), (("CO", "CI"), ("sera_fa_mirror_1", "CO", "CI"))],
                         {pin: [("sera_fa_mirror_1", pin)] for pin in ("A", "B", "CI")}, 0.01),
    "sera_fa_minterm_1": (("sera_fa_mirror_1",),
                          [(("S", "A"), ("sera_fa_mirror_1", "S", "A")), (("CO", "CI"), ("sera_fa_mirror_1", "CO", "CI"))],
                          {pin: [("sera_fa_mirror_1", pin)] for pin in ("A", "B", "CI")}, 0.01),
}

# one point of the kit's own grid
KIT_SLEW_NS = 0.3294
KIT_LOAD_PF = 0.0234


def number(group, name):
    try:
        return float(group.attributes[name])
    except (KeyError, ValueError):
        raise ValueError(f"{group.kind} {' '.join(group.args)} has no number {name}") from None


def latest(arcs, name, slew, load):
    """Delay of the later of an output's arcs at one point; a three-dimensional table at its one carry load."""
    found = []
    for arc in arcs:
        index, _ = libread.table(arc.one(name))
        found.append(interpolate(arc.one(name), slew, load, index[2][0] if len(index) == 3 else None))
    return max(found)


def cell_rows(ours, kit, cell, slew=KIT_SLEW_NS, load=None):
    """[(item, ours, reference)] of one cell against the cells that it stands for."""
    references, arcs, pins, own_load = CELLS[cell]
    load = load or own_load or KIT_LOAD_PF
    library = lambda name: ours if name.startswith("sera_") else kit
    mine = ours.one("cell", cell)
    rows = [("area (um2)", number(mine, "area"), sum(number(library(name).one("cell", name), "area") for name in references)),
            ("leakage (pW)", number(mine, "cell_leakage_power"),
             sum(number(library(name).one("cell", name), "cell_leakage_power") for name in references))]
    for pin, others in pins.items():
        rows.append((f"{pin} capacitance (fF)", number(mine.one("pin", pin), "capacitance") * 1e3,
                     sum(number(library(name).one("cell", name).one("pin", other), "capacitance") for name, other in others) * 1e3))
    for (output, pin), (name, other_output, other_pin) in arcs:
        own = own_arcs(ours, cell, output, pin)
        if name.startswith("sera_"):
            reference = own_arcs(ours, name, other_output, other_pin)
        else:
            reference = [default_arc(kit, name, other_output, other_pin)]
        for table in ("cell_rise", "cell_fall"):
            edge = table.split("_")[1]
            rows.append((f"{pin} to {output} {edge} (ps)", latest(own, table, slew, load) * 1e3,
                         latest(reference, table, slew, load) * 1e3))
    return rows


def print_cells(ours, kit, slew, load):
    for cell, (references, _, _, own_load) in CELLS.items():
        try:
            ours.one("cell", cell)
        except libread.LibertyError:
            print(f"kit_compare: {cell} is not in the Liberty", file=sys.stderr)
            return 1
        at = load or own_load or KIT_LOAD_PF
        print(f"{cell} against {' + '.join(references)}, {slew:g} ns and {at * 1e3:g} fF")
        print()
        print("| item | ours | reference | ratio |")
        print("| --- | --- | --- | --- |")
        for item, mine, reference in cell_rows(ours, kit, cell, slew, load):
            print(f"| {item} | {mine:.4g} | {reference:.4g} | {mine / reference:.3f} |")
        print()
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/kit_compare.py")
    parser.add_argument("--lib", default="lib/sera_{corner}.lib")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--slew", type=float, default=0.3294, help="input transition, ns")
    parser.add_argument("--cells", action="store_true", help="area, capacitance, leakage and delays of the cells "
                        "beside the cells they stand for, at one point of the kit's grid")
    parser.add_argument("--load", type=float, help="load for --cells, pF (default: each cell's own)")
    args = parser.parse_args(argv)
    ours = libread.parse(Path(args.lib.format(corner=args.corner)).read_text())
    kit = libread.parse((Path(os.environ["PDK_ROOT"]) / KIT.format(corner=args.corner)).read_text())
    if args.cells:
        return print_cells(ours, kit, args.slew, args.load)
    print("| arc | kit arc | load (fF) | rise (ps) | kit rise (ps) | fall (ps) | kit fall (ps) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for (cell, output, pin), (kit_cell, kit_output, kit_pin) in ARCS:
        arcs = own_arcs(ours, cell, output, pin)
        index, _ = libread.table(arcs[0].one("cell_rise"))
        load = index[1][2]
        kit_arc = default_arc(kit, kit_cell, kit_output, kit_pin)
        row = [f"{cell} {pin} to {output}", f"{kit_cell} {kit_pin} to {kit_output}", f"{load * 1e3:.1f}"]
        for name in ("cell_rise", "cell_fall"):
            row.append(f"{latest(arcs, name, args.slew, load) * 1e3:.1f}")
            row.append(f"{interpolate(kit_arc.one(name), args.slew, load) * 1e3:.1f}")
        print("| " + " | ".join(row) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
