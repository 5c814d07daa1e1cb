import sys
from functools import partial

from sera.frame import RuleError, load_rules
from sera.ringcheck import checked, command, places, region

# cut layer: rule, rule value
CUTS = {
    "Cont": ("Cnt.a", "Cnt_a"),
    "Via1": ("V1.a", "V1_a"),
    "Via2": ("V2.a", "Vn_a"),
    "Via3": ("V3.a", "Vn_a"),
    "Via4": ("V4.a", "Vn_a"),
    "TopVia1": ("TV1.a", "TV1_a"),
}


class CutCheckError(Exception):
    """The layout cannot be checked (missing or unreadable file, missing cell, no rule values)."""


def cut_sizes(rules=None):
    """Side of each cut layer's square, um, from the kit's rule values."""
    if rules is None:
        try:
            rules = load_rules()
        except RuleError as error:
            raise CutCheckError(str(error)) from error
    try:
        return {layer: rules[key] for layer, (_, key) in CUTS.items()}
    except KeyError as error:
        raise CutCheckError(f"no rule value {error.args[0]}") from None


def check_layout(layout, cell, sizes):
    """Check one cell of a loaded layout; returns a list of problems."""
    um, at, _ = places(layout.dbu)
    problems = []
    for layer, (rule, _) in CUTS.items():
        size = sizes[layer]
        side = round(size / layout.dbu)
        # merged, so cuts that touch or overlap are judged as the one shape the mask will hold
        for polygon in region(layout, cell, layer).each():
            box = polygon.bbox()
            extent = f"{um(box.width())} x {um(box.height())} um"
            if not polygon.is_box():
                problems.append(f"{cell.name}: cut.size: {layer} is not a rectangle ({polygon.num_points()} points, "
                                f"{extent} across) at {at(box)}, not {size:g} um square ({rule})")
            elif box.width() != side or box.height() != side:
                problems.append(f"{cell.name}: cut.size: {layer} is {extent} at {at(box)}, "
                                f"not {size:g} um square ({rule})")
    return problems


def _check(gds_path, cell_name=None, rules=None):
    sizes = cut_sizes(rules)
    return checked(partial(check_layout, sizes=sizes), CutCheckError, gds_path, cell_name)


def check_cuts(gds_path, cell_name=None, rules=None):
    """Problems with the size of the contacts and vias of a GDS cell; [] means it passes.

    cell_name defaults to the single top cell, and rules to the kit's rule values.  Raises
    CutCheckError when the file is missing or unreadable, the cell does not exist or the
    rule values cannot be read.
    """
    return _check(gds_path, cell_name, rules)[1]


def main(argv=None):
    return command("cut check", "cutcheck", _check, CutCheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
