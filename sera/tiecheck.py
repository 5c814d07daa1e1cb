import sys

import klayout.db as db

from sera.frame import LAYERS
from sera.ringcheck import checked, command, places, region

STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]

# tie kind: rule, strap layer, label layer, net
STRAPS = {
    "VNW": ("tie.vnw", "Metal3", "Metal3.text", "VNW"),
    "VPW": ("tie.vpw", "Metal4", "Metal4.text", "VPW"),
    "substrate": ("tie.sub", "Metal1", "Metal1.text", "VSS"),
}


class TieCheckError(Exception):
    """The layout cannot be checked (missing or unreadable file, missing cell)."""


def labelled(layout, cell, metal, label_layer, net):
    """Shapes of one metal that carry the label net."""
    index = layout.find_layer(db.LayerInfo(*LAYERS[label_layer]))
    if index is None or index < 0:
        return db.Region()
    texts = db.Texts(cell.begin_shapes_rec(index)).with_text(net, False)
    return region(layout, cell, metal).interacting(texts)


def trace(layers, seeds, stack=STACK):
    """Shapes of each layer of the stack joined to the seeds through metal and vias only."""
    net = {name: db.Region() for name in stack}
    net.update(seeds)
    links = list(zip(stack, stack[1:]))
    steps = [*links, *((upper, lower) for lower, upper in reversed(links))]
    grown = True
    while grown:
        grown = False
        for source, target in steps:
            if net[source].is_empty():
                continue
            # shapes that only touch are not joined, because a via must overlap its metal
            reached = net[target] | layers[target].overlapping(net[source])
            if reached.area() > net[target].area():
                net[target] = reached
                grown = True
    return net


def contacts_of(layers, metal, strap):
    """Contacts joined to the strap through metal and vias only."""
    return trace(layers, {metal: strap})["Cont"]


def classify(layers):
    """Tie Activ by well (VNW, VPW, substrate), and the iso p-wells; Activ crossed by GatPoly is a device."""
    nwell, nbl = layers["NWell"], layers["nBuLay"]
    iso_wells = nwell.holes().overlapping(nbl)
    ties = layers["Activ"].not_overlapping(layers["GatPoly"])
    kinds = {
        "VNW": ties.inside(nwell),
        "VPW": ties.inside(iso_wells & nbl),
        "substrate": ties.not_overlapping(nwell).not_overlapping(nbl),
    }
    return ties, kinds, iso_wells


def check_layout(layout, cell):
    """Check one cell of a loaded layout; returns a list of problems."""
    dbu = layout.dbu
    _, at, span = places(dbu)

    name = cell.name
    layers = {key: region(layout, cell, key) for key in ["Activ", "GatPoly", "pSD", "NWell", "nBuLay", *STACK]}
    nwell, psd = layers["NWell"], layers["pSD"]
    ties, kinds, iso_wells = classify(layers)
    problems = []

    for piece in (ties - kinds["VNW"] - kinds["VPW"] - kinds["substrate"]).each():
        problems.append(f"{name}: tie.well: tie Activ lies across a well edge at {at(piece.bbox())}")

    # implant
    for kind, (rule, _, _, _) in STRAPS.items():
        for polygon in kinds[kind].each():
            tie = db.Region(polygon)
            if kind == "VNW" and not (tie & psd).is_empty():
                problems.append(f"{name}: {rule}: Activ in NWell has pSD over it (p+, not a VNW tie) "
                                f"at {at(polygon.bbox())}")
            if kind != "VNW" and not (tie - psd).is_empty():
                problems.append(f"{name}: {rule}: {kind} tie is not fully covered by pSD (n+ Activ) "
                                f"at {at(polygon.bbox())}")

    # each tie up to its own strap
    for kind, (rule, metal, label_layer, net) in STRAPS.items():
        if kinds[kind].is_empty():
            continue
        strap = labelled(layout, cell, metal, label_layer, net)
        missing = "" if not strap.is_empty() else f" (no {metal} shape is labelled {net})"
        joined = contacts_of(layers, metal, strap)
        for polygon in kinds[kind].not_overlapping(joined).each():
            problems.append(f"{name}: {rule}: {kind} tie does not reach the {metal} {net} strap through metal "
                            f"and vias at {at(polygon.bbox())}{missing}")

    # every well has its tie
    if not nwell.is_empty() and kinds["VNW"].is_empty():
        problems.append(f"{name}: tie.vnw: NWell {span(nwell.bbox())} has no VNW tie, at {at(nwell.bbox())}")
    for hole in iso_wells.each():
        if kinds["VPW"].inside(db.Region(hole)).is_empty():
            problems.append(f"{name}: tie.vpw: iso p-well {span(hole.bbox())} has no VPW tie, at {at(hole.bbox())}")
    return problems


def _check(gds_path, cell_name=None):
    return checked(check_layout, TieCheckError, gds_path, cell_name)


def check_ties(gds_path, cell_name=None):
    """Problems with the well and substrate ties of a GDS cell; [] means it passes.

    cell_name defaults to the single top cell.  Raises TieCheckError when
    the file is missing or unreadable or the cell does not exist.
    """
    return _check(gds_path, cell_name)[1]


def main(argv=None):
    return command("tie check", "tiecheck", _check, TieCheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
