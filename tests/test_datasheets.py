import re
import shutil
import struct
from collections import namedtuple
from pathlib import Path

import pytest

from sera import build as builder
from sera import datasheets, libread
from sera.cells import CELLS, record
from sera.datasheets import DatasheetError, Point
from switchlevel import evaluate

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheets"
LIMITS = REPO / "signoff" / "sera.limits.toml"
TYP, SLOW, FAST = "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"
LOGIC = [name for name in CELLS if record(name).has_logic]

# 1 fF is the first point of every load index, the carry load of the S tables included
GRID = Point(0.0966, 0.001)
PNG_MOST_BYTES = 64 * 1024
PNG_MOST_PIXELS = 600

# half a unit of the last digit on the page
PS, FF, FJ = 0.051, 0.0051, 0.0051

Transistor = namedtuple("Transistor", "kind drain gate source")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    builder.build(None, out)
    return out / "gds"


def generate(out, gds, lib=REPO / "lib", names=None, point=Point()):
    return datasheets.write(names, lib, gds, REPO / "cells", out, LIMITS, point)


@pytest.fixture(scope="module")
def pages(tmp_path_factory, gds):
    out = tmp_path_factory.mktemp("pages")
    generate(out, gds)
    return out


@pytest.fixture(scope="module")
def grid_page(tmp_path_factory, gds):
    out = tmp_path_factory.mktemp("grid")
    generate(out, gds, names=["sera_fa_even_1"], point=GRID)
    return out / "sera_fa_even_1.rst"


# reading a page and its sources

def tables(path):
    """Simple tables of a page, each a list of {header: text} rows."""
    lines = path.read_text().splitlines()
    found, k = [], 0
    while k < len(lines):
        if not re.fullmatch(r"=+( +=+)*", lines[k]) or lines[k + 2:k + 3] != [lines[k]]:
            k += 1
            continue
        starts = [match.start() for match in re.finditer("=+", lines[k])]
        cut = lambda line: [line[a:b].strip() for a, b in zip(starts, starts[1:] + [None])]
        header = cut(lines[k + 1])
        end = next(n for n in range(k + 3, len(lines)) if lines[n] == lines[k])
        found.append([dict(zip(header, cut(line))) for line in lines[k + 3:end]])
        k = end + 1
    return found


def rows(path, column, **match):
    table = next(table for table in tables(path) if column in table[0])
    return [row for row in table if all(row[key] == value for key, value in match.items())]


def liberty_cell(corner, name):
    return libread.parse((REPO / "lib" / f"sera_{corner}.lib").read_text()).one("cell", name)


def liberty_table(corner, name, output, related, group, table):
    pin = liberty_cell(corner, name).one("pin", output)
    return next(g for g in pin.find(group) if g.attributes["related_pin"] == related).one(table)


def liberty_tables(corner, name, output, related, table):
    """The tables of every arc from related to output: one, or one of each sense."""
    pin = liberty_cell(corner, name).one("pin", output)
    return [g.one(table) for g in pin.find("timing") if g.attributes["related_pin"] == related]


def cdl_transistors(name):
    found = []
    for line in (REPO / "cells" / name / f"{name}.cdl").read_text().splitlines():
        if line.startswith("M"):
            _, drain, gate, source, _, model = line.split()[:6]
            found.append(Transistor("nmos" if "nmos" in model else "pmos", drain, gate, source))
    return found


# figures against their sources

def test_delay_and_transition_at_a_grid_point(grid_page):
    delays = liberty_tables(SLOW, "sera_fa_even_1", "S", "A", "cell_rise")
    assert len(delays) == 2
    index, _ = libread.table(delays[0])
    assert (index[0][1], index[1][0]) == (GRID.slew, GRID.load) and len(index[2]) == 1
    row, = rows(grid_page, "Rise delay (ps)", From="A", To="S", Corner=SLOW)
    latest = max(libread.lookup(delay, 1, 0, 0) for delay in delays)
    assert float(row["Rise delay (ps)"]) == pytest.approx(latest * 1e3, abs=PS)

    transition = liberty_table(FAST, "sera_fa_even_1", "CON", "B", "timing", "fall_transition")
    row, = rows(grid_page, "Fall transition (ps)", From="B", To="CON", Corner=FAST)
    assert float(row["Fall transition (ps)"]) == pytest.approx(libread.lookup(transition, 1, 0) * 1e3, abs=PS)


def test_interpolated_delay(pages):
    tables = liberty_tables(TYP, "sera_fa_even_1", "S", "A", "cell_rise")
    (slews, loads, carry_loads), _ = libread.table(tables[0])
    assert slews[1] == 0.0966 and loads[0] < 0.010 < loads[1] and len(carry_loads) == 1

    # 10 fF on S between the first two loads of each arc, the later arc shown; the one carry load is read
    # whatever CON drives
    load = (0.010 - loads[0]) / (loads[1] - loads[0])
    value = lambda table, j: libread.lookup(table, 1, j, 0)
    expected = max(value(table, 0) + load * (value(table, 1) - value(table, 0)) for table in tables) * 1e3

    row, = rows(pages / "sera_fa_even_1.rst", "Rise delay (ps)", From="A", To="S", Corner=TYP)
    assert float(row["Rise delay (ps)"]) == pytest.approx(expected, abs=PS)


@pytest.mark.parametrize("name", CELLS)
def test_size_against_the_lef(pages, name):
    lef = (REPO / "cells" / name / f"{name}.lef").read_text()
    width, height = map(float, re.search(r"^\s*SIZE (\S+) BY (\S+) ;", lef, re.M).groups())
    row, = rows(pages / f"{name}.rst", "Area (um2)")
    assert (float(row["Width (um)"]), float(row["Height (um)"])) == (width, height)
    assert float(row["Area (um2)"]) == pytest.approx(width * height, abs=0.0005)


def test_pin_capacitance(pages):
    pin = liberty_cell(TYP, "sera_fa_even_1").one("pin", "B")
    row, = rows(pages / "sera_fa_even_1.rst", "Input capacitance (fF)", Port="B")
    assert float(row["Input capacitance (fF)"]) == pytest.approx(float(pin.attributes["capacitance"]) * 1e3, abs=FF)
    supplies = rows(pages / "sera_fa_even_1.rst", "Input capacitance (fF)", Use="power")
    assert supplies and all(row["Input capacitance (fF)"] == "" for row in supplies)


def test_leakage(pages):
    leakage = float(liberty_cell(SLOW, "sera_fa_even_1").attributes["cell_leakage_power"])
    row, = rows(pages / "sera_fa_even_1.rst", "Leakage (pW)", Corner=SLOW)
    assert float(row["Leakage (pW)"]) == pytest.approx(leakage, abs=0.051)


def test_energy(grid_page):
    table = liberty_table(TYP, "sera_fa_even_1", "CON", "A", "internal_power", "rise_power")
    row, = rows(grid_page, "Rise energy (fJ)", From="A", To="CON")
    assert float(row["Rise energy (fJ)"]) == pytest.approx(libread.lookup(table, 1, 0) * 1e3, abs=FJ)


@pytest.mark.parametrize("name", LOGIC)
def test_truth_table_against_the_circuit(pages, name):
    cell = record(name)
    table = rows(pages / f"{name}.rst", cell.outputs[0])
    assert len({tuple(row[pin] for pin in cell.inputs) for row in table}) == len(table) == 2 ** len(cell.inputs)
    transistors = cdl_transistors(name)
    for row in table:
        settled = evaluate(transistors, {pin: int(row[pin]) for pin in cell.inputs})
        assert {output: int(row[output]) for output in cell.outputs} == {output: settled[output]
                                                                        for output in cell.outputs}, row


def test_cell_without_logic(pages):
    text = (pages / "sera_endcap.rst").read_text()
    assert "It is not in the Liberty and carries no timing or power figures." in text
    assert "Timing" not in text and "Leakage" not in text


# pictures and index

@pytest.mark.parametrize("name", CELLS)
def test_picture(pages, name):
    path = pages / f"{name}.png"
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    width, height = struct.unpack(">II", data[16:24])
    assert 0 < width <= PNG_MOST_PIXELS and 0 < height <= PNG_MOST_PIXELS
    assert len(data) < PNG_MOST_BYTES
    assert f".. figure:: {name}.png" in (pages / f"{name}.rst").read_text()


def test_index_and_first_line(pages):
    index = (pages / "index.rst").read_text()
    assert [line.strip() for line in index.splitlines() if line.startswith("   sera_")] == list(CELLS)
    first = (pages / "sera_fa_even_1.rst").read_text().splitlines()[0]
    assert first.startswith(".. generated by python3 -m sera datasheets from sera/cells.py, sera_fa_even_1.lef")
    assert first.endswith("sera_fast_1p32V_m40C.lib; do not edit")


# inputs that fail

def liberty_folder(tmp_path, replace=None, drop=None):
    folder = tmp_path / "lib"
    folder.mkdir()
    for path in (REPO / "lib").glob("*.lib"):
        if path.name != drop:
            shutil.copy(path, folder / path.name)
    for name, case in (replace or {}).items():
        shutil.copy(CASES / case, folder / name)
    return folder


@pytest.mark.parametrize("lib, gds_folder, message", [
    (dict(drop="sera_slow_1p08V_125C.lib"), None, "no Liberty file .*sera_slow_1p08V_125C.lib"),
    (dict(replace={"sera_typ_1p20V_25C.lib": "garbled.lib"}), None, "sera_typ_1p20V_25C.lib: Liberty ends inside"),
    (dict(replace={"sera_fast_1p32V_m40C.lib": "no_cells.lib"}), None,
     "sera_fast_1p32V_m40C.lib: no cell sera_fa_even_1"),
    ({}, "empty", "no GDS file .*sera_fa_even_1.gds"),
], ids=["missing_liberty", "garbled_liberty", "cell_not_in_liberty", "missing_gds"])
def test_bad_input_fails(tmp_path, capsys, monkeypatch, gds, lib, gds_folder, message):
    monkeypatch.chdir(REPO)
    folder = liberty_folder(tmp_path, **lib)
    if gds_folder:
        gds = tmp_path / gds_folder
        gds.mkdir()
    out = tmp_path / "out"
    argv = ["sera_fa_even_1", "--lib", str(folder), "--gds", str(gds), "--lef", str(REPO / "cells"), "--out", str(out)]
    assert datasheets.main(argv) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists() or not any(out.iterdir())
    with pytest.raises(DatasheetError, match=message):
        generate(out, gds, folder, ["sera_fa_even_1"])
