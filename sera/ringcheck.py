import sys
from pathlib import Path

import klayout.db as db

from sera.frame import LAYERS, NMOSI

GDS_MAGIC = b"\x00\x06\x00\x02"  # HEADER record: length 6, type 0x00, data type 0x02


class RingCheckError(Exception):
    """The layout cannot be checked (missing or unreadable file, missing cell)."""


def read_gds(gds_path, failure=RingCheckError):
    path = Path(gds_path)
    if not path.is_file():
        raise failure(f"{path}: no such GDS file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_MAGIC))
    except OSError as error:
        raise failure(f"{path}: cannot read: {error}") from error
    if head != GDS_MAGIC:
        raise failure(f"{path}: not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError on broken streams
        raise failure(f"{path}: unreadable GDS: {error}") from error
    return layout


def top_cell(layout, cell_name, path, failure=RingCheckError):
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise failure(f"{path}: no cell named {cell_name!r}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise failure(f"{path}: expected one top cell, found {len(tops)} ({names}); name the cell")
    return tops[0]


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    if index is None or index < 0:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))  # flattened view of the cell
    region.merge()
    return region


def places(dbu):
    """Formatters of a length, a box's centre and a box's extent in um."""
    def um(value):
        return f"{value * dbu:.3f}"

    def at(box):
        centre = box.center()
        return f"({um(centre.x)}, {um(centre.y)})"

    def span(box):
        return f"({um(box.left)}, {um(box.bottom)})..({um(box.right)}, {um(box.top)})"

    return um, at, span


def check_layout(layout, cell, min_width=NMOSI["nmosi_d"]):
    """Check one cell of a loaded layout; returns a list of problems."""
    dbu = layout.dbu
    um, at, span = places(dbu)

    name = cell.name
    nwell = region(layout, cell, "NWell")
    nbl = region(layout, cell, "nBuLay")
    activ = region(layout, cell, "Activ")
    ring = nwell & nbl
    problems = []

    # 1. ring width, everywhere
    # euclidian metrics, because projection misses a ring narrowed only across a corner
    limit = round(min_width / dbu)
    ring_polygons = list(ring.each())
    for pair in ring.width_check(limit, False, db.Metrics.Euclidian).each():
        box = pair.bbox()
        owner = next((p for p in ring_polygons if p.bbox().contains(box.center())), None)
        where = f" in ring {span(owner.bbox())}" if owner is not None else ""
        problem = (
            f"{name}: nmosi.d: NWell over nBuLay ring is {um(pair.distance())} um wide "
            f"(< {min_width:.2f} um) at {at(box)}{where}"
        )
        if problem not in problems:
            problems.append(problem)

    # 2. every NWell hole holding Activ must be a hole of the ring, over nBuLay
    ring_holes = [db.Region(hole) for hole in ring.holes().each()]
    hole_outlines = db.Region()
    for hole in nwell.holes().each():
        outline = db.Region(hole)
        hole_outlines.insert(hole)
        area = outline - nwell  # without NWell islands inside the hole
        inside = activ & area
        if inside.is_empty():
            continue
        where = f"at {at(inside.bbox())} (hole {span(outline.bbox())})"
        if not (area - nbl).is_empty():
            problems.append(f"{name}: iso.nbl: iso Activ with no nBuLay under its NWell hole {where}")
        elif not any(
            other.bbox() == outline.bbox() and (other ^ outline).is_empty() for other in ring_holes
        ):
            problems.append(
                f"{name}: iso.nbl: iso Activ with no nBuLay under the NWell ring around its hole {where}"
            )

    # 3. Activ over nBuLay outside NWell must sit in an NWell hole (holes are judged above)
    loose = ((activ & nbl) - nwell).not_inside(hole_outlines)
    for piece in loose.each():
        problems.append(
            f"{name}: iso.gap: Activ over nBuLay outside NWell is not in a closed NWell ring "
            f"(gap in the ring?) at {at(piece.bbox())}"
        )
    # 4. Activ off nBuLay and outside NWell holes (substrate tie): nothing to check
    return problems


def checked(check, failure, gds_path, cell_name=None):
    """Name of the cell that check was run on, and its problems."""
    layout = read_gds(gds_path, failure)
    cell = top_cell(layout, cell_name, gds_path, failure)
    return cell.name, check(layout, cell)


def _check(gds_path, cell_name=None):
    return checked(check_layout, RingCheckError, gds_path, cell_name)


def check_rings(gds_path, cell_name=None):
    """Problems with the isolated-well rings of a GDS cell; [] means it passes.

    cell_name defaults to the single top cell.  Raises RingCheckError when
    the file is missing or unreadable or the cell does not exist.
    """
    return _check(gds_path, cell_name)[1]


def command(label, module, check, error, argv=None):
    """Command line of a layout check: exit 0 clean, 1 with problems, 2 when it cannot check."""
    args = sys.argv[1:] if argv is None else list(argv)
    if not 1 <= len(args) <= 2:
        print(f"usage: python3 -m sera.{module} FILE.gds [CELL]", file=sys.stderr)
        return 2
    try:
        name, problems = check(args[0], args[1] if len(args) > 1 else None)
    except error as failure:
        print(f"{label}: error: {failure}", file=sys.stderr)
        return 2
    if not problems:
        print(f"{label}: {name}: ok")
        return 0
    for problem in problems:
        print(f"{label}: {problem}")
    return 1


def main(argv=None):
    return command("ring check", "ringcheck", _check, RingCheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
