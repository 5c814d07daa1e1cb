import re
from pathlib import Path

import pytest

from sera import devicecount
from sera.devicecount import Count, CountError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "devicecount"
SLICES = ("sera_fa_mirror_1", "sera_fa_mirror_2", "sera_fa_minterm_1", "sera_fa_even_1", "sera_fa_odd_1")


def read(name):
    return devicecount.parse((CASES / name).read_text(), name)


def committed():
    return devicecount.library(sorted(ROOT.glob("cells/*/*.cdl")))


# flattening

def test_two_level_hierarchy_is_flattened():
    # each pair holds slice_a (2 nmos fingers and 1 pmos, then 1 nmos) and slice_b (2): 5 devices, 6 fingers
    circuits = read("two_level.cdl")
    assert devicecount.count(circuits, "pair") == Count(5, 6)
    assert devicecount.count(circuits, "top") == Count(10, 12)


def test_inner_nets_of_two_instances_stay_apart():
    # both slice_a instances have an inner net n1 and the gate A on the top's nets; unprefixed, they would merge
    devices = devicecount.flatten(read("two_level.cdl"), "top")
    inner = sorted({item.drain for item in devices if item.drain.endswith("n1")})
    assert inner == ["xfirst/x1/n1", "xsecond/x1/n1"]


def test_ports_take_the_instance_nets():
    devices = devicecount.flatten(read("two_level.cdl"), "top")
    gates = {item.gate for item in devices}
    assert {"a", "link"} <= gates and "mid" not in gates


def test_four_bit_array_of_library_slices():
    # two even slices of 26 and two odd slices of 28, by hand 4 * 28 - 4
    circuits = committed() | read("rca4.cdl")
    assert devicecount.count(circuits, "rca4").devices == 108 == devicecount.expected("sera_rca4")


# fingers

def test_two_magic_fingers_are_one_device():
    circuits = read("fingers.spice")
    assert devicecount.count(circuits, "fingers") == Count(3, 4)


def test_fingers_of_another_length_stay_apart():
    text = (CASES / "fingers.spice").read_text().replace("X1 VSS A Y VSS sg13_lv_nmos ad=76f pd=0.78u as=76f "
                                                          "ps=0.78u w=0.4u l=0.13u",
                                                          "X1 VSS A Y VSS sg13_lv_nmos w=0.4u l=0.15u")
    assert devicecount.count(devicecount.parse(text), "fingers") == Count(4, 4)


def test_fingers_on_another_bulk_stay_apart():
    text = (CASES / "fingers.spice").read_text().replace("X1 VSS A Y VSS", "X1 VSS A Y VPW")
    assert devicecount.count(devicecount.parse(text), "fingers").devices == 4


@pytest.mark.parametrize("cell", SLICES)
def test_cdl_fingers_merge_to_its_device_lines(cell):
    # the committed cdl gives one line for each device, so merging must leave the line count
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    lines = len(re.findall(r"^M", text, re.MULTILINE))
    assert devicecount.count(committed(), cell).devices == lines == devicecount.expected(cell)


def test_drive_two_mirror_has_two_fingers_a_device():
    assert devicecount.count(committed(), "sera_fa_mirror_2") == Count(28, 56)


# expected counts

@pytest.mark.parametrize("cell, devices", [("sera_rca4", 108), ("sera_rca8", 216), ("sera_rca16", 432),
                                           ("sera_fa_minterm_1", 32), ("sera_fa_even_1", 26)])
def test_expected_counts(cell, devices):
    assert devicecount.expected(cell) == devices


@pytest.mark.parametrize("cell", ["sera_ha_1", "sera_rca", "sera_rcax"])
def test_no_expected_count(cell):
    with pytest.raises(CountError, match="no expected count"):
        devicecount.expected(cell)


@pytest.mark.parametrize("extra, misses", [(0, 0), (1, 1), (-1, 1)])
def test_count_just_past_the_expected(extra, misses):
    lines = [f"MN{k} y a{k} vss vss sg13_lv_nmos w=1u l=0.13u" for k in range(26 + extra)]
    text = ".subckt sera_fa_even_1 a y vss\n" + "\n".join(lines) + "\n.ends\n"
    circuits = devicecount.parse(text)
    figures = devicecount.study(["sera_fa_even_1"], circuits, circuits)
    assert figures["sera_fa_even_1_cdl_devices"] == 26 + extra
    assert figures["device_count_misses"] == 2 * misses


def test_miss_in_one_netlist_only():
    schematic = committed()
    extracted = devicecount.parse((CASES / "fingers.spice").read_text().replace("fingers", "sera_fa_even_1"))
    figures = devicecount.study(["sera_fa_even_1"], schematic, extracted)
    assert (figures["sera_fa_even_1_cdl_devices"], figures["sera_fa_even_1_extracted_devices"]) == (26, 3)
    assert figures["device_count_misses"] == 1


# garbled netlists

@pytest.mark.parametrize("text, message", [
    (".subckt a x\nm1 x x 0 0 sg13_lv_nmos l=1u\n", "a has no .ends"),
    (".ends\n", ".ends outside a subcircuit"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", ".subckt inside a"),
    ("m1 x x 0 0 sg13_lv_nmos l=1u\n", "element m1 outside a subcircuit"),
    (".subckt a x\nq1 x x 0 npn\n.ends\n", "element q1 is neither"),
    (".subckt a x\nm1 x x 0 sg13_lv_nmos l=1u\n.ends\n", "needs drain, gate, source, bulk and model"),
    (".subckt a x\nm1 x x 0 0 sg13_lv_nmos w=1u\n.ends\n", "device m1 has no l"),
    (".subckt a x\nm1 x x 0 0 sg13_lv_nmos l=u13\n.ends\n", "'u13' is not a number"),
    (".subckt a x\nm1 x x 0 0 sg13_lv_nmos l=0.13u ng=0\n.ends\n", "has 0 fingers"),
    (".subckt a x\n.ends\n.subckt a x\n.ends\n", "a is defined twice"),
    ("+ x\n", "a continuation with no line before it"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(CountError, match=message):
        devicecount.parse(text, "case")


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nx1 a nosuch\n.ends\n", "no subcircuit nosuch for instance x1"),
    (".subckt top a\nx1 a b leaf\n.ends\n.subckt leaf a\n.ends\n", "instance x1 has 2 nets for the 1 ports of leaf"),
    (".subckt top a\nx1 a top\n.ends\n", "top instantiates itself"),
])
def test_broken_hierarchy_fails(text, message):
    with pytest.raises(CountError, match=message):
        devicecount.count(devicecount.parse(text), "top")


def test_missing_cell_fails():
    with pytest.raises(CountError, match="no subcircuit sera_fa_odd_1"):
        devicecount.count(read("two_level.cdl"), "sera_fa_odd_1")


def test_two_files_that_disagree_fail(tmp_path):
    (tmp_path / "one.cdl").write_text(".subckt a x\nm1 x x 0 0 sg13_lv_nmos l=0.13u\n.ends\n")
    (tmp_path / "two.cdl").write_text(".subckt a x\nm1 x x x 0 sg13_lv_nmos l=0.13u\n.ends\n")
    (tmp_path / "same.cdl").write_text(".subckt a x\nm1 x x 0 0 sg13_lv_nmos l=0.13u\n.ends\n")
    assert devicecount.library([tmp_path / "one.cdl", tmp_path / "same.cdl"])["a"].devices
    with pytest.raises(CountError, match="a differs from its definition"):
        devicecount.library([tmp_path / "one.cdl", tmp_path / "two.cdl"])


def test_command_fails_without_the_extracted_netlist(tmp_path, capsys):
    assert devicecount.main(["sera_fa_even_1", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "devicecount:" in capsys.readouterr().err


def test_command_prints_the_counts(capsys):
    netlist = str(CASES / "fingers.spice")
    assert devicecount.main(["sera_fa_even_1", "--netlist", netlist]) == 1
    assert "no subcircuit sera_fa_even_1" in capsys.readouterr().err
    cdl = [str(path) for path in ROOT.glob("cells/*/*.cdl")]
    assert devicecount.main(["sera_fa_even_1", "--cdl", *cdl, "--netlist", *cdl]) == 0
    printed = capsys.readouterr().out
    assert "sera_fa_even_1_cdl_devices = 26" in printed and "device_count_misses = 0" in printed


def test_table_for_the_documents(tmp_path, capsys):
    cdl = [str(path) for path in ROOT.glob("cells/*/*.cdl")]
    table = tmp_path / "counts.inc"
    assert devicecount.main(["sera_fa_mirror_2", "--cdl", *cdl, "--netlist", *cdl, "--table", str(table)]) == 0
    text = table.read_text()
    assert text.startswith(".. generated by python3 -m sera.devicecount sera_fa_mirror_2 --table FILE")
    assert "   * - ``sera_fa_mirror_2``\n     - 28\n     - 28\n     - 56\n     - 28\n     - 56\n" in text
