import shutil
from pathlib import Path

import pytest

from sera import chain, kitcompare, spice
from sera.chain import ChainError, Corner, Timing
from sera.kitcompare import CompareError, RegisterPath
from sera.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "kitcompare" / "adder"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
ONE_BIT_INPUTS = {"a[0]": "a0", "b[0]": "b0", "ci": "c0"}
ONE_BIT_OUTPUTS = {"s[0]": "s0", "co": "c1"}


def one_bit():
    library = kitcompare.read_liberty(CASES / "cells.lib")
    netlist = kitcompare.read_verilog(CASES / "block.v")
    return library, netlist, kitcompare.adder_cells(netlist, library, ONE_BIT_INPUTS, ONE_BIT_OUTPUTS)


# energy

# energy.txt: 1.2 V, a 2 mA triangle 0.1 ns wide in the first add and 1 mA for 0.2 ns with 0.1 ns and 0.7 ns
# ramps in the second, so 0.7 pC and 0.84 pJ over two adds; the drivers draw 0.5 mA throughout
CASE_VECTORS = [(1, 2, 0), (255, 0, 1)]
CASE_TIMING = Timing(window_ns=1.0, period_ns=1.0)
SIDE = kitcompare.Side("case", [], {})


def test_energy_per_add_by_hand():
    adder, driver = kitcompare.energy_of(SIDE, CASE_VECTORS, CASES / "energy.txt", 2.5e-9, 1.2, CASE_TIMING)
    # charge in pC (mA ns): the triangle, then the two ramps and the flat part
    charge = 0.5 * 0.1 * 2.0 + (0.5 * 0.1 + 0.2 + 0.5 * 0.7) * 1.0
    assert adder * 1e15 == pytest.approx(1.2 * charge / 2 * 1e3, rel=1e-9)
    assert adder * 1e15 == pytest.approx(420.0, rel=1e-9)
    assert driver * 1e15 == pytest.approx(1.2 * 0.5 * 2.0 / 2 * 1e3, rel=1e-9)


def test_energy_refuses_a_wrong_sum(tmp_path):
    wrong = tmp_path / "energy.txt"
    lines = (CASES / "energy.txt").read_text().splitlines()
    # the last row's c8 at 0
    words = lines[-1].split()
    words[9] = "0.0"
    wrong.write_text("\n".join(lines[:-1] + [" ".join(words)]) + "\n")
    with pytest.raises(ChainError, match="carry out"):
        kitcompare.energy_of(SIDE, CASE_VECTORS, wrong, 2.5e-9, 1.2, CASE_TIMING)


def test_energy_refuses_a_short_or_garbled_waveform(tmp_path):
    lines = (CASES / "energy.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(SpiceError, match="ends at"):
        kitcompare.energy_of(SIDE, CASE_VECTORS, short, 2.5e-9, 1.2, CASE_TIMING)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:4] + [lines[4].replace("1.200000e+00", "1.2V", 1)] + lines[5:]) + "\n")
    with pytest.raises(SpiceError, match="not a number"):
        kitcompare.energy_of(SIDE, CASE_VECTORS, garbled, 2.5e-9, 1.2, CASE_TIMING)
    with pytest.raises(SpiceError, match="no waveform file"):
        kitcompare.energy_of(SIDE, CASE_VECTORS, tmp_path / "none.txt", 2.5e-9, 1.2, CASE_TIMING)


def test_vectors_are_the_chain_benchs_and_the_propagating_add():
    adds = kitcompare.vectors()
    assert adds[:32] == chain.random_vectors(8)
    assert adds[32:] == [(255, 0, 0), (255, 0, 1), (255, 0, 0)]


def test_deck_loads_every_output_and_drives_every_input(tmp_path):
    side = kitcompare.Side("case", ["xk0 s0 a0 b0 vdd 0 sg13g2_xor2_1"], {"s0": 1.5e-15, "n3": 0.25e-15, "c8": 0.0})
    deck, stop = kitcompare.energy_deck(side, CASE_VECTORS, TYPICAL, tmp_path, CASE_TIMING)
    text = deck.read_text()
    assert stop == pytest.approx(2.5e-9)
    assert "cl0 s0 0 1.5f" in text and "cl1 n3 0 0.25f" in text and " c8 0 " not in text
    drivers = [line for line in text.splitlines() if line.startswith("xd")]
    assert len(drivers) == 17
    assert "vadder vdd 0 1.2" in text and "vdriver driver 0 1.2" in text


# the kit adder's cells

def test_cells_between_registers_and_their_area():
    library, _, adder = one_bit()
    assert [cell.name for cell in adder.cells] == ["_1_", "rebuffer1", "_2_", "_3_", "_4_", "_5_"]
    # two xor2 at 11, one buf_1 at 5 and three nand2 at 4
    assert adder.area(library) == pytest.approx(2 * 11.0 + 5.0 + 3 * 4.0)


def test_cells_left_out_by_reason():
    _, _, adder = one_bit()
    names = {reason: [cell.name for cell in found] for reason, found in adder.excluded.items()}
    assert names["registers"] == ["a_q[0]$_DFF_P_", "b_q[0]$_DFF_P_", "ci_q$_DFF_P_", "s_q[0]$_DFF_P_",
                                  "co_q$_DFF_P_"]
    assert names["clock"] == ["clkbuf_0_clk", "clkload0"]
    assert names["ports"] == ["input1", "input2", "input3", "output4", "output5"]
    assert names["ties"] == [f"tie_{index}" for index in range(5)]
    assert names["fill"] == ["ANTENNA_1", "FILLER_0_1"]
    assert names["other"] == ["spare1"]


def test_ports_reach_the_adder_through_their_registers():
    _, _, adder = one_bit()
    assert adder.inputs == {"a0": "a_q[0]", "b0": "b_q[0]", "c0": "ci_q"}
    assert adder.outputs == {"s0": "sum[0]", "c1": "carry"}
    assert [register.name for register in adder.capture] == ["s_q[0]$_DFF_P_", "co_q$_DFF_P_"]


def test_kit_instances_name_the_bench_nets():
    _, netlist, adder = one_bit()
    ports = {"sg13g2_xor2_1": ["X", "A", "B", "VDD", "VSS"], "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
             "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
    lines, names = kitcompare.kit_instances(adder, netlist, ports)
    assert lines[0] == "xk0 n5 a0 b0 vdd 0 sg13g2_xor2_1"
    assert lines[2] == "xk2 s0 n6 c0 vdd 0 sg13g2_xor2_1"
    assert lines[5] == f"xk5 c1 {names['g_n']} {names['t_n']} vdd 0 sg13g2_nand2_1"
    with pytest.raises(CompareError, match="no subcircuit sg13g2_nand2_1"):
        kitcompare.kit_instances(adder, netlist, {key: value for key, value in ports.items()
                                                  if key != "sg13g2_nand2_1"})


def test_block_without_registers_or_cell_fails(tmp_path):
    library = kitcompare.read_liberty(CASES / "cells.lib")
    flat = tmp_path / "flat.v"
    flat.write_text("module flat (a, y);\n input a;\n output y;\n sg13g2_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(CompareError, match="no registers"):
        kitcompare.adder_cells(kitcompare.read_verilog(flat), library, {"a": "a0"}, {})
    text = (CASES / "block.v").read_text().replace("sg13g2_tiehi tie_0", "sg13g2_tielo tie_0")
    unknown = tmp_path / "unknown.v"
    unknown.write_text(text)
    with pytest.raises(CompareError, match="sg13g2_tielo, which the Liberty does not hold"):
        kitcompare.adder_cells(kitcompare.read_verilog(unknown), library, ONE_BIT_INPUTS, ONE_BIT_OUTPUTS)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(CompareError, match="no Liberty"):
        kitcompare.read_liberty(tmp_path / "none.lib")
    text = (CASES / "cells.lib").read_text()
    unitless = text.replace("  capacitive_load_unit (1,pf);\n", "")
    for name, changed, message in (("unit", unitless, "capacitive_load_unit"),
                                   ("area", text.replace("area : 11.0;", "area : eleven;"), "sg13g2_xor2_1 lacks"),
                                   ("cut", text[:len(text) // 2], "ends inside")):
        broken = tmp_path / f"{name}.lib"
        broken.write_text(changed)
        with pytest.raises(CompareError, match=message):
            kitcompare.read_liberty(broken)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="no netlist"):
        kitcompare.read_verilog(tmp_path / "none.v")
    text = (CASES / "block.v").read_text()
    cut = tmp_path / "cut.v"
    cut.write_text(text[:text.index(" sg13g2_nand2_1 _4_") + 30])
    with pytest.raises(CompareError, match="ends inside"):
        kitcompare.read_verilog(cut)
    broken = tmp_path / "broken.v"
    broken.write_text(text.replace(".B(ci_q),\n    .Y(t_n));", ".B(ci_q) .Y(t_n));"))
    with pytest.raises(CompareError, match="'.' where , was expected"):
        kitcompare.read_verilog(broken)


def test_concatenated_bus_pins_name_each_bit(tmp_path):
    macro = tmp_path / "macro.v"
    bits = ", ".join(f"n{bit}" for bit in reversed(range(8)))
    macro.write_text("module top (x);\n input x;\n wire [7:0] s;\n"
                     f" sera_rca8 \\core.array  (.A({{{bits}}}), .B(s), .CI(x), .S(s), .CO(co));\nendmodule\n")
    netlist = kitcompare.read_verilog(macro)
    pins = netlist.instances[0].pins
    assert pins["A[0]"] == "n0" and pins["A[7]"] == "n7" and pins["B[7]"] == "s[7]" and pins["CI"] == "x"
    nets = kitcompare.macro_nets(netlist)
    assert nets["a3"] == "n3" and nets["c0"] == "x" and nets["c8"] == "co" and nets["s7"] == "s[7]"


# parasitics

def test_spef_totals_by_net():
    totals = kitcompare.read_spef(CASES / "block.spef")
    assert totals["p"] == pytest.approx(1.25e-15)
    assert totals["sum[0]"] == pytest.approx(2.0e-15)
    assert totals["co"] == pytest.approx(3.0e-15)
    wires = kitcompare.wire_capacitance(totals, ["a_q[0]", "carry"])
    assert wires == {"a_q[0]": pytest.approx(0.75e-15), "carry": pytest.approx(1.0e-15)}
    with pytest.raises(CompareError, match="no net t_n"):
        kitcompare.wire_capacitance(totals, ["p", "t_n"])


def test_missing_or_garbled_spef_fails(tmp_path):
    with pytest.raises(CompareError, match="no SPEF"):
        kitcompare.read_spef(tmp_path / "none.spef")
    text = (CASES / "block.spef").read_text()
    for name, changed, message in (("unit", text.replace("*C_UNIT 1 PF\n", ""), "ahead of \\*C_UNIT"),
                                   ("value", text.replace("*D_NET *2 0.0005", "*D_NET *2 half"), "net line"),
                                   ("scale", text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "capacitance unit")):
        broken = tmp_path / f"{name}.spef"
        broken.write_text(changed)
        with pytest.raises(CompareError, match=message):
            kitcompare.read_spef(broken)


def test_femtofarad_spef_scales(tmp_path):
    spef = tmp_path / "ff.spef"
    spef.write_text((CASES / "block.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert kitcompare.read_spef(spef)["p"] == pytest.approx(1.25e-18)


# area

def test_macro_area_from_its_lef():
    assert kitcompare.lef_area(Path(__file__).parents[1] / kitcompare.MACRO_LEF) == pytest.approx(123.84 * 15.12)


def test_lef_without_the_macro_fails(tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n")
    with pytest.raises(CompareError, match="no macro sera_rca8"):
        kitcompare.lef_area(lef)


def test_ratio_just_inside_and_just_outside_one():
    assert kitcompare.ratio(999.0, 1000.0, "case") == pytest.approx(0.999) and kitcompare.ratio(999.0, 1000.0,
                                                                                                 "case") < 1.0
    assert kitcompare.ratio(1001.0, 1000.0, "case") == pytest.approx(1.001)
    with pytest.raises(CompareError, match="no ratio"):
        kitcompare.ratio(1.0, 0.0, "case")


# paths

def test_worst_path_counts_the_setup_time():
    core, paths = kitcompare.read_paths(CASES / "paths.txt")
    assert core == pytest.approx(4866.2208)
    # 1300 + 190 beats 1358.21 + 125.86, although its arrival is earlier
    assert kitcompare.worst_path(paths).end == "s[6]$_DFF_P_/D"
    assert kitcompare.worst_path(paths).total_ps == pytest.approx(1490.0)


def test_worst_path_in_either_order():
    early = RegisterPath("a", "x", 100.0, 20.0)
    late = RegisterPath("b", "y", 101.0, 20.0)
    assert kitcompare.worst_path([early, late]) is late
    assert kitcompare.worst_path([late, early]) is late


def test_path_figure_against_report_checks_by_hand():
    # report_checks: data arrival 1.3582 ns from the rise edge at 0, library setup time 0.1259 ns
    arrival, setup = kitcompare.read_check(CASES / "check.rpt")
    assert arrival == pytest.approx(1358.2) and setup == pytest.approx(125.9)
    worst = RegisterPath("a_q[0]$_DFF_P_/Q", "s[7]$_DFF_P_/D", 1358.21, 125.86)
    assert kitcompare.check_worst([worst], (arrival, setup)) is worst
    with pytest.raises(CompareError, match="report_checks gives"):
        kitcompare.check_worst([RegisterPath("a", "b", 1358.21 * 2, 125.86)], (arrival, setup))
    # 0.5 ps either way
    near = RegisterPath("a", "b", 1358.2 + 0.45, 125.9 - 0.45)
    assert kitcompare.check_worst([near], (arrival, setup)) is near
    for arrival_ps, setup_ps in ((1358.2 + 0.55, 125.9), (1358.2, 125.9 - 0.55)):
        with pytest.raises(CompareError, match="report_checks gives"):
            kitcompare.check_worst([RegisterPath("a", "b", arrival_ps, setup_ps)], (arrival, setup))


def test_missing_or_garbled_path_report_fails(tmp_path):
    with pytest.raises(CompareError, match="no path report"):
        kitcompare.read_paths(tmp_path / "none.txt")
    text = (CASES / "paths.txt").read_text()
    for name, changed, message in (("cut", text.replace("end\n", ""), "cut short"),
                                   ("garbled", text.replace("1242.93", "1242.9.3"), "not a line"),
                                   ("empty", "core 1.0\nend\n", "no core line or no path"),
                                   ("after", text + "path a b 1 2\n", "after the end")):
        broken = tmp_path / f"{name}.txt"
        broken.write_text(changed)
        with pytest.raises(CompareError, match=message):
            kitcompare.read_paths(broken)
    check = tmp_path / "check.rpt"
    check.write_text((CASES / "check.rpt").read_text().replace("library setup time", "setup"))
    with pytest.raises(CompareError, match="library setup"):
        kitcompare.read_check(check)


def test_missing_or_garbled_power_report_fails(tmp_path):
    good = tmp_path / "power.txt"
    good.write_text("power _1_ 1e-6 2e-6 1e-10 3.0001e-6\npower _2_ 1e-6 0 0 1e-6\nend\n")
    assert kitcompare.read_power(good) == {"_1_": pytest.approx(3.0001e-6), "_2_": pytest.approx(1e-6)}
    for name, text, message in (("cut", "power _1_ 1 2 3 6\n", "cut short"),
                                ("garbled", "power _1_ 1 2 3\nend\n", "not a line"),
                                ("nan", "power _1_ 1 2 3 x\nend\n", "not a line")):
        broken = tmp_path / f"{name}.txt"
        broken.write_text(text)
        with pytest.raises(CompareError, match=message):
            kitcompare.read_power(broken)
    with pytest.raises(CompareError, match="no power report"):
        kitcompare.read_power(tmp_path / "none.txt")


def test_openroad_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CompareError, match="openroad is not on PATH"):
        kitcompare.run_paths(tmp_path / "a.odb", tmp_path / "a.sdc", None, [], tmp_path, "kit")


def test_command_fails_without_the_blocks(tmp_path, capsys):
    code = kitcompare.main(["--sera", str(tmp_path / "sera"), "--kit", str(tmp_path / "kit"),
                            "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "kitcompare: no netlist" in capsys.readouterr().err


# the kit adder against opensta's power

def test_agreement_just_inside_and_outside_its_bounds():
    low, high = kitcompare.STA_AGREEMENT
    assert kitcompare.agreement(low * 1.001e-13, 1e-13) == pytest.approx(low * 1.001)
    assert kitcompare.agreement(high * 0.999e-13, 1e-13) == pytest.approx(high * 0.999)
    for estimated in (low * 0.999e-13, high * 1.001e-13, 2e-13, 0.5e-13):
        with pytest.raises(CompareError, match="ratio outside"):
            kitcompare.agreement(estimated, 1e-13)



def test_kit_energy_against_opensta_power(tmp_path):
    """The same netlist and vectors, without wires, at typ; opensta's activity comes from a zero-delay
    simulation, which has no glitches, so it reads lower than ngspice."""
    missing = [tool for tool in ("ngspice", "iverilog", "vvp", "sta") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {', '.join(missing)}")
    root = Path(spice.pdk_root())
    liberty = root / kitcompare.KIT_LIBERTY.format(corner=TYPICAL.name)
    library = kitcompare.read_liberty(liberty)
    netlist = kitcompare.read_verilog(CASES / "adder8_kit.v")
    adder = kitcompare.adder_cells(netlist, library)
    lines, _ = kitcompare.kit_instances(adder, netlist, kitcompare.spice_ports((root / chain.STDCELL).read_text()))
    load = library[adder.capture[0].cell].capacitance["D"]
    side = kitcompare.Side("kit", lines, {net: load for net in kitcompare.OUTPUTS.values()})
    simulated = kitcompare.measure_energy([side], TYPICAL, tmp_path / "spice", processes=1)["kit"][0]
    files = {"v": CASES / "adder8_kit.v", "sdc": CASES / "adder8_kit.sdc", "spef": None}
    estimated = kitcompare.sta_energy(files, netlist, adder, liberty, tmp_path / "sta")
    assert 0.80 < estimated / simulated < 0.95
