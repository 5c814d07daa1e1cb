import re
import sys
from dataclasses import dataclass

import klayout.db as db

from sera.frame import LAYERS
from sera.ringcheck import checked, command, places, region
from sera.tiecheck import classify, labelled, trace

STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = [name for name in STACK if "Metal" in name]
WELLS = ["Activ", "GatPoly", "NWell", "nBuLay"]

# bias net: rule, strap layers; the bias feed also pins both nets on metal5
NETS = {"VNW": ("bias.vnw", ("Metal3", "Metal5")), "VPW": ("bias.vpw", ("Metal4", "Metal5"))}
RAILS = ["VDD", "VSS"]

# KLayout's DEF reader keeps the instance name in this GDS property
INSTANCE_NAME = 1


class BiasCheckError(Exception):
    """The layout cannot be checked (missing or unreadable file, missing cell or pin, unknown layers)."""


@dataclass
class Placement:
    name: str
    box: db.Box
    pieces: dict
    contacts: dict

    def holds(self, net):
        return not (all(piece.is_empty() for piece in self.pieces[net].values()) and self.contacts[net].is_empty())

    def meets(self, net, reached):
        """Box of this cell's strap pieces of net among the shapes reached, else of its tie contacts, or None."""
        hits = [pieces.overlapping(reached[metal]) for metal, pieces in self.pieces[net].items()]
        for hit in (*hits, self.contacts[net].overlapping(reached["Cont"])):
            if not hit.is_empty():
                return hit.bbox()
        return None


def label_layers(metal):
    return [f"{metal}.text", f"{metal}.pin"]


def own_region(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None or index < 0:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def texts(layout, cell, name, string, own=False):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None or index < 0:
        return db.Texts()
    shapes = cell.shapes(index) if own else cell.begin_shapes_rec(index)
    return db.Texts(shapes).with_text(string, False)


def cell_view(layout, cell):
    """Strap pieces and tie contacts of one cell, in its own coordinates."""
    layers = {name: region(layout, cell, name) for name in [*WELLS, "Cont"]}
    _, kinds, _ = classify(layers)
    pieces, contacts = {}, {}
    for net, (_, metals) in NETS.items():
        pieces[net] = {}
        for metal in metals:
            first, second = (labelled(layout, cell, metal, name, net) for name in label_layers(metal))
            pieces[net][metal] = first | second
        contacts[net] = layers["Cont"].overlapping(kinds[net])
    return pieces, contacts


def placements(layout, top, flat):
    views = {}
    placed = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.cell_index() not in views:
            views[cell.cell_index()] = cell_view(layout, cell)
        pieces, contacts = views[cell.cell_index()]
        name = instance.property(INSTANCE_NAME)
        name = f"{name} ({cell.name})" if name is not None else cell.name
        members = list(instance.cell_inst.each_cplx_trans())
        for index, trans in enumerate(members):
            placed.append(Placement(
                f"{name}[{index}]" if len(members) > 1 else name,
                cell.bbox().transformed(trans),
                {net: {metal: region.transformed(trans) for metal, region in layers.items()}
                 for net, layers in pieces.items()},
                {net: region.transformed(trans) for net, region in contacts.items()},
            ))
    placed = [place for place in placed if any(place.holds(net) for net in NETS)]
    placed.sort(key=lambda place: (place.box.bottom, place.box.left))

    # ties drawn in the top cell itself, sorted by well in the whole block
    _, kinds, _ = classify(flat)
    leftover = {}
    for net in NETS:
        covered = db.Region()
        for place in placed:
            covered += place.contacts[net]
        leftover[net] = flat["Cont"].overlapping(kinds[net]).not_overlapping(covered)
    if any(not contacts.is_empty() for contacts in leftover.values()):
        placed.append(Placement(top.name, top.bbox(), {net: {metal: db.Region() for metal in NETS[net][1]}
                                                       for net in NETS}, leftover))
    return placed


def refuse_unknown_labels(layout, top):
    known = {LAYERS[name] for metal in METALS for name in label_layers(metal)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known:
            continue
        for net in NETS:
            found = db.Texts(top.begin_shapes_rec(index)).with_text(net, False)
            if not found.is_empty():
                raise BiasCheckError(
                    f"{top.name}: a {net} label lies on layer {info.layer}/{info.datatype}, which is not a "
                    f"metal's text or pin layer in sera.frame.LAYERS, so its pin cannot be read")


def pins(layout, top, flat, net):
    """Seeds of the net's block pins as (box, metal, region), and the boxes of labels on no metal."""
    found, stray = [], []
    for metal in METALS:
        shapes = own_region(layout, top, metal) | own_region(layout, top, f"{metal}.pin")
        labels = db.Texts()
        for name in label_layers(metal):
            labels += texts(layout, top, name, net, own=True)
        if labels.is_empty():
            continue
        for polygon in shapes.interacting(labels).each():
            place = labels.interacting(db.Region(polygon)).bbox()
            seed = flat[metal].overlapping(db.Region(polygon))
            if seed.is_empty():
                stray.append(place)
            else:
                found.append((place, metal, seed))
        stray.extend(text.bbox() for text in labels.not_interacting(shapes).each())
    found.sort(key=lambda pin: (pin[0].bottom, pin[0].left))
    return found, stray


def pin_names(layout, top, net):
    """Names of the net's pins in the top cell: the net itself, or the members of its bus (VPW[0], VPW[1], ...)."""
    member = re.compile(rf"^{net}\[(\d+)\]$")
    names = set()
    for metal in METALS:
        for name in label_layers(metal):
            index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
            if index is None or index < 0:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text.string
                if text == net or member.match(text):
                    names.add(text)
    if net in names and len(names) > 1:
        raise BiasCheckError(f"{top.name}: {net} is labelled both as one pin and as a bus "
                             f"({', '.join(sorted(names - {net}))})")
    return sorted(names, key=lambda text: int(member.match(text)[1]) if member.match(text) else -1) or [net]


def trace_pins(flat, found):
    """Everything joined to the pins, and the pins not joined to the first one."""
    reached, apart = None, []
    for box, metal, seed in found:
        if reached is not None and not seed.overlapping(reached[metal]).is_empty():
            continue
        net = trace(flat, {metal: seed}, STACK)
        if reached is None:
            reached = net
        else:
            apart.append(box)
            reached = {name: reached[name] | net[name] for name in STACK}
    return reached, apart


def bus_trace(layout, top, flat, names, problems, where, at):
    """Union of the nets of a bias bus, each member traced from its own pins; members joined in metal are problems."""
    traced = []
    for member in names:
        found, _ = pins(layout, top, flat, member)
        if not found:
            raise BiasCheckError(f"{top.name}: no metal under the {member} label")
        reached, apart = trace_pins(flat, found)
        for box in apart:
            problems.append(f"{where}: {member} pin at {at(box)} is not joined in metal to the {member} pin "
                            f"at {at(found[0][0])}")
        traced.append((member, found, reached))
    for index, (member, _, reached) in enumerate(traced):
        for other, found, _ in traced[index + 1:]:
            if any(not seed.overlapping(reached[metal]).is_empty() for _, metal, seed in found):
                problems.append(f"{where}: {member} and {other} are joined in metal")
    union = {layer: db.Region() for layer in STACK}
    for _, _, reached in traced:
        union = {layer: union[layer] | reached[layer] for layer in STACK}
    return union


def trace_rail(layout, top, flat, rail):
    seeds = {}
    for metal in METALS:
        labels = db.Texts()
        for name in label_layers(metal):
            labels += texts(layout, top, name, rail)
        seeds[metal] = flat[metal].interacting(labels)
    if all(seed.is_empty() for seed in seeds.values()):
        raise BiasCheckError(f"{top.name}: no metal shape is labelled {rail}, so the rails cannot be traced")
    return trace(flat, seeds, STACK)


def check_layout(layout, top):
    """Check one block or array of a loaded layout; returns a list of problems."""
    _, at, _ = places(layout.dbu)
    name = top.name

    refuse_unknown_labels(layout, top)
    flat = {key: region(layout, top, key) for key in [*WELLS, *STACK]}
    placed = placements(layout, top, flat)
    members = {net: pin_names(layout, top, net) for net in NETS}
    pinned = {}
    for net in NETS:
        found, stray = [], []
        for member in members[net]:
            more, loose = pins(layout, top, flat, member)
            found += more
            stray += loose
        pinned[net] = (found, stray)

    # every net in use needs a pin
    used = [net for net in NETS if any(pinned[net]) or any(place.holds(net) for place in placed)]
    if not used:
        raise BiasCheckError(f"{name}: no VNW or VPW strap, tie or pin is found, so the layer setup is not "
                             f"the one of sera.frame.LAYERS")
    for net in used:
        if not pinned[net][0]:
            metals = ", ".join(METALS)
            raise BiasCheckError(f"{name}: no {net} pin: no shape of {name} itself on {metals} "
                                 f"carries a {net} label on its text or pin layer")

    problems = []
    reached = {}
    for net in used:
        rule, _ = NETS[net]
        found, stray = pinned[net]
        for box in stray:
            problems.append(f"{name}: {rule}: {net} label of {name} sits on no metal at {at(box)}")
        if len(members[net]) == 1:
            reached[net], apart = trace_pins(flat, found)
            for box in apart:
                problems.append(f"{name}: {rule}: {net} pin at {at(box)} is not joined in metal to the {net} pin "
                                f"at {at(found[0][0])}")
        else:
            reached[net] = bus_trace(layout, top, flat, members[net], problems, f"{name}: {rule}", at)

        # straps, feed pins and ties the pins do not reach
        for place in placed:
            for metal, pieces in place.pieces[net].items():
                for polygon in pieces.not_overlapping(reached[net][metal]).each():
                    problems.append(f"{name}: {rule}: {place.name}: {net} {metal} strap piece is not reached "
                                    f"from the {net} pin through metal and vias at {at(polygon.bbox())}")
            missed = place.contacts[net].not_overlapping(reached[net]["Cont"])
            if not missed.is_empty():
                problems.append(f"{name}: {rule}: {place.name}: {missed.count()} of "
                                f"{place.contacts[net].count()} {net} tie contacts are not reached from the "
                                f"{net} pin at {at(missed.bbox())}")

    # bias nets that meet each other
    for net in used:
        rule, _ = NETS[net]
        for other in NETS:
            if other == net:
                continue
            hits = [(place, box) for place in placed if (box := place.meets(other, reached[net]))]
            if hits:
                place, box = hits[0]
                problems.append(f"{name}: {rule}: {other} straps or ties of {len(hits)} placed cells are "
                                f"reached from the {net} pin, so {net} and {other} meet in metal; first "
                                f"{place.name} at {at(box)}")

    # bias straps and ties on a rail, reached from the pin or not
    for rail in RAILS:
        joined = trace_rail(layout, top, flat, rail)
        for net in NETS:
            rule, _ = NETS[net]
            hits = [(place, box) for place in placed if (box := place.meets(net, joined))]
            if hits:
                place, box = hits[0]
                problems.append(f"{name}: {rule}: {net} straps or ties of {len(hits)} placed cells meet the "
                                f"{rail} rail in metal; first {place.name} at {at(box)}")
    return problems


def _check(gds_path, cell_name=None):
    return checked(check_layout, BiasCheckError, gds_path, cell_name)


def check_bias(gds_path, cell_name=None):
    """Problems with the VNW and VPW nets of a placed block; [] means it passes.

    cell_name defaults to the single top cell.  Raises BiasCheckError when
    the file is missing or unreadable, the cell does not exist, a net in
    use has no pin, or the layers are not the ones the check knows.
    """
    return _check(gds_path, cell_name)[1]


def main(argv=None):
    return command("bias check", "biascheck", _check, BiasCheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
