from itertools import product

import pytest

from sera import build as builder
from sera.cells import KINDS, Kind, Port, Record, record
from sera.circuits import pair
from sera.frame import FRAME
from sera.layout import LayoutError
from switchlevel import evaluate

SUPPLIES = ["VDD", "VSS", "VNW", "VPW"]


# records of the library

@pytest.mark.parametrize("name, inputs, outputs, carry, related, columns", [
    ("sera_fa_mirror_1", ["A", "B", "CI"], ["S", "CO"], ("CI", "CO"), {},
     {"CI": 0, "A": 2, "B": -3, "S": -2, "CO": -1}),
    ("sera_fa_even_1", ["A", "B", "CI"], ["S", "CON"], ("CI", "CON"), {"S": "CON"},
     {"CI": 0, "A": 2, "B": -3, "S": -2, "CON": -1}),
    ("sera_fa_odd_2", ["A", "B", "CIN"], ["S", "CO"], ("CIN", "CO"), {"S": "CO"},
     {"CIN": 0, "A": 2, "B": -3, "S": -2, "CO": -1}),
])
def test_slice_records(name, inputs, outputs, carry, related, columns):
    cell = record(name)
    assert (cell.name, cell.kind, cell.drive) == (name, name[:-2], int(name[-1]))
    assert (cell.inputs, cell.outputs, cell.supplies) == (inputs, outputs, SUPPLIES)
    assert (cell.carry_in, cell.carry_out) == carry
    assert cell.related_output == related
    assert cell.columns == columns
    assert cell.bias == ("VNW", "VPW") and cell.has_logic
    assert cell.ports == ([Port(pin, "input", "signal") for pin in inputs]
                          + [Port(pin, "output", "signal") for pin in outputs]
                          + [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"),
                             Port("VNW", "inout", "power"), Port("VPW", "inout", "ground")])
    assert cell.circuit().name == name


def test_slice_functions():
    assert record("sera_fa_mirror_1").functions == {"S": "A ^ B ^ CI", "CO": "(A & B) | (CI & (A ^ B))"}
    assert record("sera_fa_even_1").functions == {"S": "A ^ B ^ CI", "CON": "~((A & B) | (CI & (A ^ B)))"}
    assert record("sera_fa_odd_1").functions == {"S": "A ^ B ^ ~CIN", "CO": "(A & B) | (~CIN & (A ^ B))"}


def test_endcap_record():
    cell = record("sera_endcap")
    assert (cell.name, cell.kind, cell.drive) == ("sera_endcap", "sera_endcap", 1)
    assert cell.inputs == cell.outputs == [] and cell.functions == {} and cell.columns == {}
    assert cell.supplies == ["VDD", "VSS", "VNW"] and cell.bias == ("VNW",)
    assert (cell.carry_in, cell.carry_out, cell.related_output) == (None, None, {})
    assert not cell.has_logic
    assert [port.use for port in cell.ports] == ["power", "ground", "power"]


@pytest.mark.parametrize("name", ["sera_fa_nokit_1", "sera_fa_even", "sera_fa_even_0", "sera_endcap_1"])
def test_unknown_name(name):
    with pytest.raises(ValueError, match="unknown cell"):
        record(name)


# definitions refused

def nand2(circuit, drive, fingers, size):
    n, p = size.inverter_n * drive, size.inverter_p * drive
    circuit.columns = [pair("1", "A", "Y", "n1", "Y", "VDD", n, p, drive),
                       pair("2", "B", "n1", "VSS", "Y", "VDD", n, p, drive)]
    circuit.order = [circuit.columns]


NAND2 = dict(name="sera_nand2", inputs=("A", "B"), outputs=("Y",), functions={"Y": "~(A & B)"},
             columns={"A": 0, "B": 2, "Y": -1}, circuit=nand2)


@pytest.mark.parametrize("changes, message", [
    (dict(functions={"Y": "~(A & C)"}), "Y uses C, which are not inputs"),
    (dict(functions={"Y": "~(A & VDD)"}), "Y uses VDD"),
    (dict(functions={}), "outputs are"),
    (dict(columns={"A": 0, "B": 2}), "pin columns"),
    (dict(columns={"A": 0, "B": 2, "Y": 2}), "share a column"),
    (dict(inputs=("A", "B", "A")), "appears twice"),
    (dict(carry_in="Y"), "not an input"),
    (dict(related_output={"Y": "Z"}), "not both outputs"),
    (dict(bias=("VBB",)), "not a supply"),
])
def test_definition_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        Kind(**(NAND2 | changes))


def test_port_direction_refused():
    with pytest.raises(ValueError, match="direction"):
        Port("A", "in")


@pytest.mark.parametrize("column", [1, 5])
def test_pin_off_the_free_end_columns_refused(tmp_path, column):
    cell = Record(Kind(**(NAND2 | dict(columns={"A": column, "B": 2, "Y": -1}))))
    with pytest.raises(LayoutError, match=f"pin A on column {column}"):
        cell.draw(cell.circuit(), 7.2, tmp_path)


# cells added in a test alone

def half_adder(circuit, drive, fingers, size):
    """S = not (A B + not (A + B)), and CO = not (S + not (A + B))."""
    n, p = size.inverter_n * drive, size.inverter_p * drive
    nor = [pair("1", "A", "N", "VSS", "p1", "VDD", n, p, drive),
           pair("2", "B", "N", "VSS", "N", "p1", n, p, drive)]
    aoi = [pair("3", "A", "S", "n3", "p3", "VDD", n, p, drive),
           pair("4", "B", "n3", "VSS", "p3", "VDD", n, p, drive),
           pair("5", "N", "S", "VSS", "S", "p3", n, p, drive)]
    carry = [pair("6", "S", "CO", "VSS", "p6", "VDD", n, p, drive),
             pair("7", "N", "CO", "VSS", "CO", "p6", n, p, drive)]
    circuit.columns = nor + aoi + carry
    circuit.order = [nor, aoi, carry]


HALF_ADDER = dict(name="sera_ha", inputs=("A", "B"), outputs=("S", "CO"), functions={"S": "A ^ B", "CO": "A & B"},
                  columns={"A": 2, "B": -3, "S": -2, "CO": -1}, circuit=half_adder, carry_out="CO")


def lef_pins(text):
    """{pin: (direction, use, [(x1, y1, x2, y2)])} of a cell LEF."""
    pins, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            pins[name] = [None, None, []]
        elif name and words[:1] == ["DIRECTION"]:
            pins[name][0] = words[1]
        elif name and words[:1] == ["USE"]:
            pins[name][1] = words[1]
        elif name and words[:1] == ["RECT"]:
            pins[name][2].append(tuple(float(value) for value in words[1:5]))
        elif words[:1] == ["END"] and words[1:] == [name]:
            name = None
    return {pin: tuple(values) for pin, values in pins.items()}


@pytest.mark.parametrize("definition", [NAND2, HALF_ADDER], ids=["nand2", "half_adder"])
def test_cell_from_its_record_alone(tmp_path, monkeypatch, definition):
    kind = Kind(**definition)
    monkeypatch.setitem(KINDS, kind.name, kind)
    cell = record(f"{kind.name}_1")
    circuit = cell.circuit()

    # switch-level logic against the record's functions
    for values in product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, values))
        settled = evaluate(circuit.transistors(), inputs)
        for output, expression in cell.functions.items():
            assert settled[output] == eval(expression, {}, dict(inputs)) & 1, (output, inputs)

    pitch = builder.least_width(circuit)
    builder.build([cell.name], tmp_path, pitch=pitch)
    assert (tmp_path / "gds" / f"{cell.name}.gds").is_file()
    views = tmp_path / "cells" / cell.name

    cdl = (views / f"{cell.name}.cdl").read_text().splitlines()
    ports = " ".join(cell.inputs + cell.outputs + SUPPLIES)
    assert f".SUBCKT {cell.name} {ports}" in cdl

    pins = lef_pins((views / f"{cell.name}.lef").read_text())
    assert list(pins) == cell.inputs + cell.outputs + SUPPLIES
    positions = FRAME.column_positions(pitch)
    for port in cell.ports[:len(cell.inputs + cell.outputs)]:
        direction, use, rectangles = pins[port.name]
        assert (direction, use) == (port.direction.upper(), "SIGNAL")
        x = positions[cell.columns[port.name]]
        assert any(abs((x1 + x2) / 2 - x) < 1e-6 for x1, _, x2, _ in rectangles), (port.name, rectangles)

    verilog = (views / f"{cell.name}.v").read_text()
    assert f"module {cell.name} ({ports.replace(' ', ', ')});" in verilog
    for output, expression in cell.functions.items():
        assert f"  assign {output} = {expression};" in verilog
