import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from sera import layout
from sera.frame import FRAME, LAYERS, UM

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "biasfeed_leakage.sp"
NAME = "sera_biasfeed"
WIDTH = 2 * 1.44
# least clearance of any pin or vpw shape from a side edge, um
EDGE = 0.48


def um(value):
    return round(value * UM)


@pytest.fixture(scope="module")
def drawn(built_cells):
    gds = db.Layout()
    gds.read(str(built_cells / "gds" / f"{NAME}.gds"))
    cell = gds.cell(NAME)

    def region(name):
        index = gds.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    def labelled(name, net):
        index = gds.find_layer(*LAYERS[f"{name}.text"])
        texts = db.Texts(cell.begin_shapes_rec(index)).with_text(net, False)
        return region(f"{name}.pin").interacting(texts)

    return region, labelled


# layout

def test_width_is_two_sites(drawn):
    region, _ = drawn
    assert region("prBoundary").bbox() == db.Box(0, 0, um(WIDTH), um(FRAME.height))


def test_one_site_cannot_hold_the_iso_well():
    with pytest.raises(layout.LayoutError, match="nmosi.b"):
        layout.biasfeed(NAME, 1.44)


def test_least_width_holds_the_tap_at_the_iso_margin():
    # tap Activ 1.29 to 1.59 um, so 1.59 + 1.24 um
    layout.biasfeed(NAME, 2.83)
    with pytest.raises(layout.LayoutError, match="nmosi.b"):
        layout.biasfeed(NAME, 2.825)


def test_vnw_stack_keeps_mn_b_from_the_vpw_strap():
    # strap edge 1.59 um, pad half 0.19 um, Mn.b 0.21 um
    layout.biasfeed(NAME, WIDTH, replace(FRAME, biasfeed_vnw_x=1.99))
    with pytest.raises(layout.LayoutError, match="Mn.b"):
        layout.biasfeed(NAME, WIDTH, replace(FRAME, biasfeed_vnw_x=1.985))


def test_vnw_stack_stays_inside_its_metal5_pin():
    # pin ends 2.40 um; via half 0.095 um and Vn.c1 0.05 um
    layout.biasfeed(NAME, WIDTH, replace(FRAME, biasfeed_vnw_x=2.255))
    with pytest.raises(layout.LayoutError, match="outside its Metal5 pin"):
        layout.biasfeed(NAME, WIDTH, replace(FRAME, biasfeed_vnw_x=2.26))


def test_metal5_pins(drawn):
    _, labelled = drawn
    vpw, vnw = labelled("Metal5", "VPW"), labelled("Metal5", "VNW")
    assert vpw.count() == 1 and vnw.count() == 1
    middle = um(FRAME.height / 2)
    assert vpw.bbox().center().y == middle
    assert vnw.bbox().center().y == um(FRAME.vnw_strap_y)
    # a flip about either rail keeps the vpw pin on the row's middle
    assert (vpw.transformed(db.Trans(db.Trans.M0, 0, um(FRAME.height))) ^ vpw).is_empty()


def test_only_rails_and_vnw_strap_reach_the_side_edges(drawn):
    region, labelled = drawn
    box = region("prBoundary").bbox()
    inner = box.enlarged(-um(EDGE), 0)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        metal = region(name) - labelled("Metal1", "VDD") - labelled("Metal1", "VSS") - labelled("Metal3", "VNW")
        assert (metal - db.Region(inner)).is_empty(), name


def test_vpw_shapes_clear_every_edge(drawn):
    region, labelled = drawn
    box = region("prBoundary").bbox()
    vpw = labelled("Metal4", "VPW") + labelled("Metal5", "VPW")
    assert vpw.bbox().left >= um(EDGE) and vpw.bbox().right <= box.right - um(EDGE)
    assert vpw.bbox().bottom >= um(FRAME.vpw_strap_bottom) and vpw.bbox().top <= box.top - um(0.5)


@pytest.mark.parametrize("net, metal", [("VPW", "Metal4"), ("VNW", "Metal3")])
def test_metal5_pin_stacks_down_to_its_strap(drawn, net, metal):
    region, labelled = drawn
    strap, pin = labelled(metal, net), labelled("Metal5", net)
    stack = ["Metal3", "Via3", "Metal4", "Via4", "Metal5"]
    reached = {name: region(name) & db.Region() for name in stack}
    reached[metal] = strap
    for _ in stack:
        for lower, upper in zip(stack, stack[1:]):
            reached[upper] += region(upper).overlapping(reached[lower])
            reached[lower] += region(lower).overlapping(reached[upper])
    assert not pin.overlapping(reached["Metal5"]).is_empty()
    other = "VNW" if net == "VPW" else "VPW"
    assert labelled("Metal5", other).overlapping(reached["Metal5"]).is_empty()


def test_lef_lists_metal5_pins(built_cells):
    text = (built_cells / "cells" / NAME / f"{NAME}.lef").read_text()
    for net in ("VPW", "VNW"):
        pin = text.split(f"  PIN {net}\n", 1)[1].split(f"  END {net}", 1)[0]
        assert "LAYER Metal5 ;" in pin, net
    assert "SHAPE ABUTMENT" not in text.split("  PIN VPW\n", 1)[1].split("  END VPW", 1)[0]


# leakage bench

FIGURE = re.compile(r"^(i_v[pn]w_na) = ([-+0-9.e]+)$", re.M)


def bench(tmp_path, cell):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.read_text().replace("{vdd}", "1.2").replace(".end\n", cell + ".end\n"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def stand_in(*elements):
    return ".subckt sera_biasfeed VDD VSS VNW VPW\n" + "\n".join(elements) + "\n.ends\n"


def test_bench_vpw_to_vss_is_largest_at_the_top_of_the_range(tmp_path):
    # 0.3 V over 1 MOhm
    _, figures = bench(tmp_path, stand_in("r1 VPW VSS 1meg"))
    assert figures["i_vpw_na"] == pytest.approx(300, rel=1e-3)
    assert figures["i_vnw_na"] == pytest.approx(0, abs=1e-3)


def test_bench_vnw_to_vpw_is_largest_at_the_bottom_of_the_range(tmp_path):
    # 1.2 V over 10 MOhm at VPW = 0, 0.9 V at +0.3 V
    _, figures = bench(tmp_path, stand_in("r1 VNW VPW 10meg"))
    assert figures["i_vpw_na"] == pytest.approx(120, rel=1e-3)
    assert figures["i_vnw_na"] == pytest.approx(120, rel=1e-3)


def test_bench_vnw_to_vss(tmp_path):
    _, figures = bench(tmp_path, stand_in("r1 VNW VSS 1g"))
    assert figures["i_vnw_na"] == pytest.approx(1.2, rel=1e-3)
    assert figures["i_vpw_na"] == pytest.approx(0, abs=1e-3)


def test_bench_without_the_cell_prints_no_figure(tmp_path):
    result, figures = bench(tmp_path, "")
    assert figures == {}
    assert "sera_biasfeed" in result.stdout + result.stderr
