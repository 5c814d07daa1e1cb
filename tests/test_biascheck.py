import json
import random
from pathlib import Path

import klayout.db as db
import pytest

from casegds import check_command, points
from sera.biascheck import BiasCheckError, check_bias, main
from sera.cells import CELLS
from sera.frame import LAYERS, UM
from sera.tiecheck import labelled

CASES = Path(__file__).parent / "cases" / "bias"
ROW = 7.56
VIA = 0.19
TOP_VIA = 0.42
# the routed block's fed row: metal4 vpw line above the row's lower edge, line widths
VPW_ROW_LINE = 5.46
LINE = 0.4


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def dbu(value):
    return round(value * UM)


def box(x1, y1, x2, y2):
    return db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strap(layout, cell, net, metal=None):
    metal = metal or {"VNW": "Metal3", "VPW": "Metal4"}[net]
    return labelled(layout, cell, metal, f"{metal}.text", net)


def block(case, cells, path):
    """GDS of a placed block: the case's rows of real cells, the bias grids, the pins and the faults."""
    layout = db.Layout()
    layout.dbu = 1 / UM
    for name in {entry.split("/")[0] for row in case["rows"] for entry in row}:
        layout.read(str(cells / "gds" / f"{name}.gds"))
    top = layout.create_cell("BLOCK")
    faults = case.get("faults", [])

    def fault(**match):
        return next((f for f in faults if match.items() <= f.items()), None)

    def draw(name, shape):
        top.shapes(layout.layer(*LAYERS[name])).insert(shape)

    def label(name, text, x, y):
        draw(name, db.Text(text, db.Trans(dbu(x), dbu(y))))

    for extra in faults:
        if extra["kind"] == "no_strap":
            cell = layout.cell(extra["cell"])
            for name in ["Metal3", "Metal3.pin", "Metal3.text"]:
                cell.shapes(layout.layer(*LAYERS[name])).clear()
        elif extra["kind"] == "feed_cut":
            shapes = layout.cell("sera_biasfeed").shapes(layout.layer(*LAYERS[extra["layer"]]))
            for shape in list(shapes.each()):
                if shape.bbox().center().y == dbu(extra["y"]):
                    shapes.erase(shape)
    fed = case.get("fed")

    # rows alternate R0 and MX about the shared rails; the vnw stripes of the bottom row join on metal5 below it
    for r, row in enumerate(case["rows"]):
        bottom, x = r * ROW, 0.0
        middle = bottom + ROW / 2
        caps = []
        for c, entry in enumerate(row):
            name, *mirror = entry.split("/")
            cell = layout.cell(name)
            size = cell.bbox().width() / UM
            rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                        (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(r % 2 == 1, bool(mirror))]
            trans = db.Trans(rotation, dbu(x + size if mirror else x), dbu(bottom + ROW if r % 2 else bottom))
            instance = top.insert(db.CellInstArray(cell.cell_index(), trans))
            instance.set_property(1, f"r{r}c{c}")

            # vnw stripe over each end cap, via3 onto the row's strap but in the fed row
            if name == "sera_endcap":
                centre = x + size / 2
                caps.append((x, x + size, centre))
                draw("Metal4", box(centre - 0.66, bottom, centre + 0.66, bottom + ROW))
                if r == 0:
                    draw("Metal4", box(centre - 0.66, -1.5, centre + 0.66, 0))
                    draw("Via4", square(centre, -1.0, VIA))
                piece = strap(layout, cell, "VNW").transformed(trans).bbox()
                overlap = fault(kind="via3_overlap", row=r)
                if overlap is not None:
                    low = piece.top / UM - overlap["overlap"]
                    draw("Via3", box(centre - VIA / 2, low, centre + VIA / 2, low + VIA))
                elif not fault(kind="leave_out", layer="Via3", row=r) and r != fed:
                    draw("Via3", square(centre, piece.center().y / UM, VIA))
                if fault(kind="short", row=r) and c == 0:
                    draw("Via4", square(centre, middle, VIA))
                rail = fault(kind="rail", row=r)
                if rail is not None and c == 0:
                    level = bottom + ROW if (rail["rail"] == "VDD") == (r % 2 == 0) else bottom
                    for layer, side in [("Via1", VIA), ("Metal2", 0.5), ("Via2", VIA), ("Metal3", 0.5), ("Via3", VIA)]:
                        draw(layer, square(centre, level, side))

            if name == "sera_biasfeed":
                feed = {net: strap(layout, cell, net, "Metal5").transformed(trans).bbox() for net in ("VPW", "VNW")}

            # via4 from the row's vpw stripe onto each slice's strap
            piece = strap(layout, cell, "VPW")
            if not piece.is_empty() and not fault(kind="leave_out", layer="Via4", row=r, column=c) and r != fed:
                draw("Via4", square(piece.transformed(trans).bbox().center().x / UM, middle, VIA))
            x += size
        if r == fed:
            # vnw on metal5 from the left stripe to the feed, vpw on metal5 from the topmetal1 stripe to the feed
            # and on metal4 across the straps between the end caps
            y = feed["VNW"].center().y / UM
            draw("Metal5", box(caps[0][2] - 0.66, y - LINE / 2, feed["VNW"].right / UM, y + LINE / 2))
            draw("Via4", square(caps[0][2], y, VIA))
            draw("Metal5", box(feed["VPW"].left / UM, middle - 0.5, max(6.64, feed["VPW"].right / UM), middle + 0.5))
            y = bottom + VPW_ROW_LINE
            draw("Metal4", box(caps[0][1], y - LINE / 2, caps[-1][0], y + LINE / 2))
        else:
            draw("Metal5", box(0, middle - 0.5, x, middle + 0.5))
        if r == 0:
            draw("Metal5", box(0, -1.5, x, -0.5))

    # vpw on topmetal1 over the first slice column, joined to every row's metal5
    rows = len(case["rows"])
    draw("TopMetal1", box(5.0, 0, 6.64, rows * ROW))
    for r in range(rows):
        draw("TopVia1", square(5.82, r * ROW + ROW / 2, TOP_VIA))

    # pins
    if not fault(kind="no_pin", net="VNW"):
        draw("Metal4.pin", box(1.5, 0, 2.82, ROW))
        label("Metal4.text", "VNW", 2.16, ROW / 2)
    if not fault(kind="no_pin", net="VPW"):
        draw("TopMetal1.pin", box(5.0, 0, 6.64, rows * ROW))
        label("TopMetal1.text", "VPW", 5.82, rows * ROW / 2)
    for extra in faults:
        if extra["kind"] == "pin":
            x1, y1, x2, y2 = extra["box"]
            draw(extra["layer"], box(x1, y1, x2, y2))
            label(f"{extra['layer']}.text", extra["net"], (x1 + x2) / 2, (y1 + y2) / 2)
        elif extra["kind"] == "text":
            label(extra["layer"], extra["net"], *extra["at"])
        elif extra["kind"] == "tie":
            draw("Activ", square(*extra["at"], 0.3))
            draw("Cont", square(*extra["at"], 0.16))
        elif extra["kind"] == "metal":
            draw(extra["layer"], box(*extra["box"]))
    layout.write(str(path))
    return path


def rows_of(problems):
    return sorted({int(y // ROW) for _, y in points(problems)})


@pytest.mark.parametrize("name", [p.stem for p in sorted(CASES.glob("*.json"))])
def test_case(built_cells, name, tmp_path):
    case = load(name)
    expect = case["expect"]
    path = block(case, built_cells, tmp_path / "block.gds")
    if "error" in expect:
        with pytest.raises(BiasCheckError, match=expect["error"]):
            check_bias(path)
        return
    problems = check_bias(path)
    assert sorted({p.split(": ")[1] for p in problems}) == expect["rules"], problems
    assert all(p.startswith("BLOCK: ") for p in problems)
    assert len(points(problems)) == len(problems)
    if "rows" in expect:
        assert rows_of(problems) == expect["rows"], problems
    if "lines" in expect:
        assert len(problems) == expect["lines"], problems
    for name in expect.get("names", []):
        assert any(f": {name} (" in p for p in problems), (name, problems)
    if "text" in expect:
        assert any(expect["text"] in p for p in problems), problems


@pytest.mark.parametrize("name", CELLS)
def test_drawn_cell_passes_on_its_own(built_cells, name):
    assert check_bias(built_cells / "gds" / f"{name}.gds", name) == []


@pytest.fixture
def good(built_cells, tmp_path):
    return block(load("block"), built_cells, tmp_path / "good.gds")


def test_missing_file(tmp_path):
    with pytest.raises(BiasCheckError, match="no such"):
        check_bias(tmp_path / "none.gds")


def test_garbled_file(good, tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(BiasCheckError):
        check_bias(junk)
    data = good.read_bytes()
    junk.write_bytes(data[: len(data) // 2])
    with pytest.raises(BiasCheckError):
        check_bias(junk)


def test_missing_cell(good):
    with pytest.raises(BiasCheckError, match="NOPE"):
        check_bias(good, "NOPE")


def test_label_on_an_unknown_layer(good):
    layout = db.Layout()
    layout.read(str(good))
    top = layout.cell("BLOCK")
    top.shapes(layout.layer(126, 1)).insert(db.Text("VPW", db.Trans(dbu(5.82), dbu(3.78))))
    layout.write(str(good))
    with pytest.raises(BiasCheckError, match="126/1"):
        check_bias(good)


def test_layout_without_bias_nets(tmp_path):
    layout = db.Layout()
    layout.dbu = 1 / UM
    top = layout.create_cell("BLOCK")
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(box(0, 0, 10, 1))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(BiasCheckError, match="layer setup"):
        check_bias(tmp_path / "plain.gds")


def test_cli_exit_codes(built_cells, good, tmp_path, capsys):
    bad = block(load("row_floating"), built_cells, tmp_path / "bad.gds")
    check_command(main, "biascheck", good, bad, "BLOCK", "bias.vnw", capsys)
