from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from sera import build as builder
from sera import layout
from sera.cells import CELLS, SLICES, record
from sera.frame import FRAME, UM

WIDTH = 14.4
HEIGHT = 7.56
ENDCAP_WIDTH = 3 * 1.44
# 20 device tracks in four diffusion runs
MINTERM_WIDTH = 11 * 1.44
SPACERS = ("sera_spacer_1", "sera_spacer_2", "sera_spacer_4")
PIN_EDGE = 0.3
VPW_EDGE = 0.5
NBL_D = 2.2
NBL_F = 0.5
REPO_DEVICES = Path(__file__).resolve().parents[1] / "build" / "devices"


def um(value):
    return round(value * UM)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    builder.build(None, out)
    return out / "gds"


@pytest.fixture
def read(gds):
    def load(name):
        layout = db.Layout()
        layout.read(str(gds / f"{name}.gds"))
        cell = layout.cell(name)
        assert cell is not None

        def region(layer, datatype):
            index = layout.find_layer(layer, datatype)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).merged()

        return region
    return load


def outline(region):
    boundary = region(189, 4)
    assert not boundary.is_empty()
    return boundary.bbox()


@pytest.mark.parametrize("name, width", [(name, WIDTH) for name in SLICES] + [("sera_endcap", ENDCAP_WIDTH)]
                         + [("sera_fa_minterm_1", MINTERM_WIDTH)]
                         + [(f"sera_spacer_{sites}", sites * 1.44) for sites in (1, 2, 4)])
def test_outline(read, name, width):
    assert outline(read(name)) == db.Box(0, 0, um(width), um(HEIGHT))


@pytest.mark.parametrize("name", SLICES)
def test_metal2_pins_clear_the_side_edges(read, name):
    region = read(name)
    box = outline(region)
    pins = list(region(10, 2).each())
    assert pins
    for pin in pins:
        assert pin.bbox().left >= box.left + um(PIN_EDGE), pin
        assert pin.bbox().right <= box.right - um(PIN_EDGE), pin


@pytest.mark.parametrize("name", SLICES)
def test_vpw_pin_clears_the_rails(read, name):
    region = read(name)
    box = outline(region)
    vpw = region(50, 2)
    assert not vpw.is_empty()
    assert vpw.bbox().bottom >= box.bottom + um(VPW_EDGE)
    assert vpw.bbox().top <= box.top - um(VPW_EDGE)


@pytest.mark.parametrize("name", SLICES + SPACERS)
def test_nbulay_covers_the_slice(read, name):
    region = read(name)
    assert (db.Region(outline(region)) - region(32, 0)).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_vnw_pin_spans_the_width(read, name):
    region = read(name)
    box = outline(region)
    spans = [pin.bbox() for pin in region(30, 2).each()]
    assert any(pin.left <= box.left and pin.right >= box.right for pin in spans), spans


@pytest.mark.parametrize("name", SPACERS)
def test_spacer_is_nwell_edge_to_edge(read, name):
    region = read(name)
    assert (db.Region(outline(region)) - region(31, 0)).is_empty()
    assert region(5, 0).is_empty()


@pytest.mark.parametrize("name", SPACERS)
def test_spacer_metal_clears_the_side_edges(read, name):
    region = read(name)
    box = outline(region)
    inner = (region(8, 0) - region(8, 2)) + region(10, 0)
    assert not inner.is_empty()
    assert inner.bbox().left >= box.left + um(PIN_EDGE)
    assert inner.bbox().right <= box.right - um(PIN_EDGE)


def test_spacer_below_nbl_a_is_refused():
    with pytest.raises(layout.LayoutError, match="NBL.a"):
        layout.spacer("narrow", 0.96)


def test_spacer_tie_too_close_to_the_rail_is_refused():
    with pytest.raises(layout.LayoutError, match="M1.b"):
        layout.spacer("high", 1.44, replace(FRAME, vnw_strap_y=7.05))


def test_endcap_wells_clear_the_outer_edge(read):
    region = read("sera_endcap")
    left = outline(region).left
    for layer in ((32, 0), (31, 0)):
        assert not region(*layer).is_empty()
        assert region(*layer).bbox().left - left >= um(NBL_D), layer


def test_endcap_substrate_tie_clears_the_nbulay(read):
    region = read("sera_endcap")
    nbulay = region(32, 0)
    tie = region(1, 0).not_interacting(nbulay)
    assert not tie.is_empty()
    assert tie.separation_check(nbulay, um(NBL_F)).is_empty()


@pytest.mark.parametrize("name, carry", [("sera_fa_even_1", "CON"), ("sera_fa_odd_1", "CO"), ("sera_fa_mirror_1", "COB")])
def test_carry_output_strips_join_on_one_column(name, carry):
    from sera.layout import SliceLayout
    cell = record(name)
    drawn = SliceLayout(cell, cell.circuit(), WIDTH, REPO_DEVICES)
    drawn.draw()
    assert drawn.ahead == []
    assert carry in drawn.carry_nets and drawn.carry_nets[0] in ("CI", "CIN")
    assert len(drawn.pieces) == 1
    columns = {column for _, column, _ in drawn.pieces[0]}
    assert len(columns) == 1
    column = columns.pop()
    assert {kind for kind, (net, _, _) in drawn.tracks[column].items() if net == carry} == {"nmos", "pmos"}
    for gate in drawn.gate_terminals:
        assert gate[1] == carry or not gate[6] & drawn.pieces[0]
