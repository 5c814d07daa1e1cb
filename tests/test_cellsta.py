import subprocess
import sys
from pathlib import Path

import pytest

from sera import cellsta, cells, libread
from sera.arcs import CharacteriseError, Event
from sera.blocktiming import TimedPath
from sera.cellsta import CellstaError, read_sta, side_states, slowest
from sera.characterise import EXTRACTED, LIMITS, Point
from sera.spice import SpiceError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cellsta"
TYPICAL_LIBERTY = ROOT / "lib" / "sera_typ_1p20V_25C.lib"


# path lines

def test_worst_path_of_each_output_and_edge():
    found = read_sta(CASES / "paths.txt", "sera_ha_1", cells.record("sera_ha_1"), "typ_1p20V_25C")
    assert set(found) == {("S", "rise"), ("S", "fall"), ("CO", "rise"), ("CO", "fall")}
    assert (found[("S", "fall")].start, found[("S", "fall")].delay_ps) == ("A", 191.59)
    assert found[("CO", "rise")].start_edge == "rise"


def test_worst_path_in_the_other_order(tmp_path):
    lines = (CASES / "paths.txt").read_text().splitlines()
    (tmp_path / "paths.txt").write_text("\n".join([lines[2], lines[1], lines[0]] + lines[3:]) + "\n")
    found = read_sta(tmp_path / "paths.txt", "sera_ha_1", cells.record("sera_ha_1"), "typ_1p20V_25C")
    assert (found[("S", "fall")].start, found[("S", "fall")].delay_ps) == ("A", 191.59)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("path typ_1p20V_25C unwired CO B fall CO fall 144.13\n", ""), "no unwired path CO"),
    (lambda text: text.replace("191.59", "1g1.59"), "not a number"),
    (lambda text: text.replace("end\n", ""), "cut short"),
    (lambda text: "parasitics openrcx rules.rules\n" + text, "not a line of a path report"),
    (lambda text: text.replace("unwired S A rise S rise", "unwired S A rise CO rise"), "path ends at CO"),
])
def test_bad_path_lines_fail(tmp_path, change, message):
    (tmp_path / "paths.txt").write_text(change((CASES / "paths.txt").read_text()))
    with pytest.raises(CellstaError, match=message):
        read_sta(tmp_path / "paths.txt", "sera_ha_1", cells.record("sera_ha_1"), "typ_1p20V_25C")


def test_missing_path_lines_fail(tmp_path):
    with pytest.raises(CellstaError, match="no path report"):
        read_sta(tmp_path / "paths.txt", "sera_ha_1", cells.record("sera_ha_1"), "typ_1p20V_25C")


# side states

def path(start, start_edge, end, end_edge, delay_ps):
    return TimedPath("typ_1p20V_25C", "unwired", end, start, start_edge, end, end_edge, delay_ps)


def test_side_states_follow_the_start_edge():
    record = cells.record("sera_ha_1")
    assert side_states(record, path("A", "fall", "S", "rise", 190.0)) == [
        Event("A", "fall", (("B", 1),), (("S", "rise"), ("CO", "fall")))]
    mirror = cells.record("sera_fa_mirror_2")
    found = side_states(mirror, path("CI", "rise", "CO", "rise", 120.0))
    assert {event.side for event in found} == {(("A", 1), ("B", 0)), (("A", 0), ("B", 1))}


def test_start_edge_that_no_side_state_gives_fails():
    with pytest.raises(CellstaError, match="no side state"):
        side_states(cells.record("sera_inv_1"), path("A", "rise", "Y", "rise", 60.0))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("first, second", [(0.150, 0.120), (0.120, 0.150)])
def test_slowest_side_state_in_both_orders(edge, first, second):
    states = [Event("CI", edge, (("A", 1), ("B", 0)), (("CO", edge),)),
              Event("CI", edge, (("A", 0), ("B", 1)), (("CO", edge),))]
    measured = [(event, Point(0.0966, {"CO": 0.01}, {"CO": delay})) for event, delay in zip(states, (first, second))]
    event, delay = slowest(measured, "CO")
    assert event == states[0 if first > second else 1]
    assert delay == pytest.approx(150.0)


# opensta script

def test_script_sets_one_transition_and_one_load_without_cases():
    record = cells.record("sera_fa_mirror_2")
    script = cellsta.sta_script("sera_fa_mirror_2", record, TYPICAL_LIBERTY, "typ_1p20V_25C")
    assert "set_input_transition 0.0966 [all_inputs]" in script
    assert "set_load 0.01 [all_outputs]" in script
    assert script.count("find_timing_paths -unconstrained -path_delay max") == 4
    assert "-rise_to [get_ports CO]" in script and "-fall_to [get_ports S]" in script and " -to " not in script
    assert "set_case_analysis" not in script and "set_disable_timing" not in script
    assert "  sera_fa_mirror_2 dut (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));" in cellsta.verilog("sera_fa_mirror_2", record)


# command

def test_missing_liberty_fails(tmp_path, capsys):
    assert cellsta.main(["--lib", str(tmp_path / "none_{corner}.lib"), "--folder", str(tmp_path)]) == 1
    assert "cellsta: no Liberty" in capsys.readouterr().err


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CellstaError, match="sta is not on PATH"):
        cellsta.bench(folder=tmp_path, liberty=str(ROOT / "lib/sera_{corner}.lib"), limits=ROOT / LIMITS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        cellsta.bench(folder=tmp_path, liberty=str(ROOT / "lib/sera_{corner}.lib"), limits=ROOT / LIMITS,
                      netlists=str(tmp_path / "{cell}.spice"))


def test_ngspice_error_fails(tmp_path):
    (tmp_path / "sera_inv_1.spice").write_text(".subckt sera_inv_1 A Y VDD VSS VNW VPW\n"
                                               "X0 VDD A Y VNW no_such_pmos w=2u l=0.13u\n.ends\n")
    with pytest.raises(SpiceError, match="ngspice failed"):
        cellsta.bench(folder=tmp_path / "bench", names=("sera_inv_1",), liberty=str(ROOT / "lib/sera_{corner}.lib"),
                      netlists=str(tmp_path / "{cell}.spice"), limits=ROOT / LIMITS)


# the inverter against ngspice

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """Rows of sera_inv_1 at typ_1p20V_25C by end edge, extracted as make test does where the netlist is missing."""
    netlist = ROOT / EXTRACTED.format(cell="sera_inv_1")
    if not netlist.is_file():
        logs = tmp_path_factory.mktemp("extract")
        subprocess.run([sys.executable, "-m", "sera", "build"], cwd=ROOT, check=True)
        subprocess.run(["signoff", "extract", "signoff/sera.toml", "sera_inv_1", "--out", str(logs)], cwd=ROOT, check=True)
    _, rows = cellsta.bench(folder=tmp_path_factory.mktemp("cellsta"), workers=2, names=("sera_inv_1",),
                            liberty=str(ROOT / "lib/sera_{corner}.lib"), netlists=str(ROOT / EXTRACTED),
                            limits=ROOT / LIMITS)
    return {row.path.end_edge: row for row in rows}


def test_inverter_sta_is_the_table_interpolated_by_hand(inverter):
    library = libread.parse(TYPICAL_LIBERTY.read_text())
    timing = library.one("cell", "sera_inv_1").one("pin", "Y").one("timing")
    for edge, row in inverter.items():
        table = timing.one(f"cell_{edge}")
        (slews, loads), _ = libread.table(table)
        assert slews[1] == 0.0966 and loads[0] < 0.01 < loads[1]
        t = (0.0966 - slews[1]) / (slews[2] - slews[1])
        u = (0.01 - loads[0]) / (loads[1] - loads[0])
        hand = ((1 - t) * (1 - u) * libread.lookup(table, 1, 0) + (1 - t) * u * libread.lookup(table, 1, 1)
                + t * (1 - u) * libread.lookup(table, 2, 0) + t * u * libread.lookup(table, 2, 1))
        assert row.path.delay_ps == pytest.approx(hand * 1e3, rel=0.01)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Y is interpolated linearly between the 1 fF and 23.4 fF loads of its table, where the "
                          "delay bends, and OpenSTA reads 58.1 ps against 64.1 ps in ngspice at 10 fF (0.906)")
def test_inverter_sta_against_ngspice(inverter):
    for row in inverter.values():
        assert 0.95 <= row.ratio <= 1.05, f"{row.name}: {row.ratio:.4f}"
