import random
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from sera import arrays, biascheck, build as builder
from sera.frame import FRAME, LAYERS

PITCH = 14.4
CAP = FRAME.endcap_sites * FRAME.site_width


# records

@pytest.mark.parametrize("bits", [0, 3, 5])
def test_odd_or_empty_width_refused(bits):
    with pytest.raises(arrays.ArrayError, match="even"):
        arrays.Array(bits)


def test_unknown_name_refused():
    with pytest.raises(arrays.ArrayError):
        arrays.array("sera_rcaX")


def test_build_refuses_odd_array():
    with pytest.raises(builder.BuildError, match="even"):
        builder.cell_names(["sera_rca5"], 1)


def test_build_refuses_other_drive():
    with pytest.raises(builder.BuildError, match="drive-1 slices"):
        builder.cell_names(["sera_rca4"], 2)


def test_array_brings_its_slices():
    names = builder.cell_names(["sera_rca4"], 1)
    assert names[-1] == "sera_rca4"
    assert {"sera_fa_even_1", "sera_fa_odd_1", "sera_endcap"} <= set(names[:-1])


@pytest.mark.parametrize("bits", arrays.BITS)
def test_cdl_chains_alternating_slices(bits):
    text = arrays.cdl(arrays.Array(bits))
    instances = [line.split() for line in text.splitlines() if line.startswith("Xbit")]
    assert len(instances) == bits
    for bit, words in enumerate(instances):
        assert words[0] == f"Xbit{bit}"
        assert words[-1] == ("sera_fa_even_1" if bit % 2 == 0 else "sera_fa_odd_1")
        # A B carry-in S carry-out VDD VSS VNW VPW
        assert words[1:4] == [f"A[{bit}]", f"B[{bit}]", "CI" if bit == 0 else f"c{bit - 1}"]
        assert words[4:6] == [f"S[{bit}]", "CO" if bit == bits - 1 else f"c{bit}"]
        assert words[9] == f"VPW[{bit}]"
    header = text.splitlines()[1].split()
    assert header[1] == f"sera_rca{bits}"
    assert len(header) - 2 == 3 * bits + 2 + 3 + bits


# verilog model against a + b + ci

def test_verilog_adds(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    arr = arrays.Array(8)
    (tmp_path / "model.v").write_text(arrays.verilog(arr))
    draw = random.Random(20261220)
    vectors = [(0, 0, 0), (255, 255, 1), (255, 1, 0), (128, 128, 1)] + [
        (draw.randrange(256), draw.randrange(256), draw.randrange(2)) for _ in range(12)]
    lines = ["module bench;", "  reg [7:0] a, b; reg ci; wire [7:0] s; wire co;",
             "  sera_rca8 dut (.A(a), .B(b), .CI(ci), .S(s), .CO(co), .VDD(), .VSS(), .VNW(), .VPW());",
             "  initial begin"]
    for a, b, ci in vectors:
        lines += [f"    a = {a}; b = {b}; ci = {ci}; #1 $display(\"%0d %0d %0d %0d %0d\", a, b, ci, s, co);"]
    lines += ["  end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    seen = [tuple(map(int, line.split())) for line in result.stdout.splitlines() if re.fullmatch(r"[\d ]+", line)]
    assert len(seen) == len(vectors)
    for a, b, ci, s, co in seen:
        assert s + 256 * co == a + b + ci


# drawn arrays

def labels(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    found = {}
    for name in ("Metal1", "Metal3", "Metal4"):
        index = layout.find_layer(db.LayerInfo(*LAYERS[f"{name}.text"]))
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = (name, shape.text.x / 1000, shape.text.y / 1000)
    return layout, cell, found


def test_slices_kept_as_references(built_cells):
    layout, cell, _ = labels(built_cells / "gds" / "sera_rca8.gds", "sera_rca8")
    placed = sorted((instance.cell.name, instance.trans.disp.x / 1000) for instance in cell.each_inst())
    slices = [name for name, _ in placed if name.startswith("sera_fa_")]
    assert slices.count("sera_fa_even_1") == 4 and slices.count("sera_fa_odd_1") == 4
    assert [name for name, _ in placed].count("sera_endcap") == 2


def test_bus_pins_at_the_edge_on_the_pitch(built_cells):
    _, cell, found = labels(built_cells / "gds" / "sera_rca8.gds", "sera_rca8")
    height = cell.bbox().height() / 1000
    for port in ("A", "B", "S"):
        xs = []
        for bit in range(8):
            layout_name, x, _ = found[f"{port}[{bit}]"]
            assert layout_name == "Metal4"
            xs.append(x)
        assert all(abs(b - a - PITCH) < 1e-6 for a, b in zip(xs, xs[1:]))
    a0 = found["A[0]"][1]
    assert a0 == pytest.approx(CAP + FRAME.column_positions(PITCH)[2])
    assert height == pytest.approx(FRAME.height + 2 * arrays.GUARD)
    assert {f"VPW[{bit}]" for bit in range(8)} <= set(found)


def test_lef_is_a_block(built_cells):
    text = (built_cells / "cells" / "sera_rca4" / "sera_rca4.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert "SIZE 66.240 BY 15.120 ;" in text


def test_bias_check_passes_arrays(built_cells):
    for name in arrays.ARRAYS:
        assert biascheck.check_bias(built_cells / "gds" / f"{name}.gds") == []


def planted(built_cells, tmp_path, change):
    layout = db.Layout()
    layout.read(str(built_cells / "gds" / "sera_rca4.gds"))
    top = layout.cell("sera_rca4")
    change(layout, top)
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    return biascheck.check_bias(path, "sera_rca4")


def test_bias_check_finds_joined_vpw(built_cells, tmp_path):
    def short(layout, top):
        # a metal4 bar from slice 0's vpw strap to slice 1's
        x0 = CAP + FRAME.column_positions(PITCH)[1]
        y = arrays.GUARD + 3.0
        top.shapes(layout.layer(*LAYERS["Metal4"])).insert(db.Box(int(x0 * 1000), int(y * 1000),
                                                                  int((x0 + PITCH) * 1000), int((y + 0.3) * 1000)))
    problems = planted(built_cells, tmp_path, short)
    assert any("VPW[0] and VPW[1] are joined" in problem for problem in problems)


def test_bias_check_finds_unlabelled_vpw(built_cells, tmp_path):
    def unlabel(layout, top):
        for layer in ("Metal4.text", "Metal4.pin"):
            shapes = top.shapes(layout.layer(*LAYERS[layer]))
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text.string == "VPW[2]":
                    shapes.erase(shape)
    problems = planted(built_cells, tmp_path, unlabel)
    assert any("strap piece is not reached" in problem for problem in problems)


def test_bias_check_refuses_mixed_names(built_cells, tmp_path):
    def mix(layout, top):
        top.shapes(layout.layer(*LAYERS["Metal4.text"])).insert(db.Text("VPW", db.Trans(7000, 8000)))
    with pytest.raises(biascheck.BiasCheckError, match="both as one pin and as a bus"):
        planted(built_cells, tmp_path, mix)


def test_missing_landing_refused():
    with pytest.raises(arrays.ArrayError, match="no Metal3 landing"):
        arrays._landing({"A": []}, "A", True)


@pytest.mark.parametrize("lowest, expected", [(True, (1.0, 2.0)), (False, (1.0, 5.0))])
def test_landing_picks_the_end_in_both_orders(lowest, expected):
    for points in ([(1.0, 2.0), (1.0, 5.0)], [(1.0, 5.0), (1.0, 2.0)]):
        assert arrays._landing({"A": points}, "A", lowest) == expected
