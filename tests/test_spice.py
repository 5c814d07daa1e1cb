import math
from pathlib import Path

import pytest

from sera import spice
from sera.spice import SpiceError

CASES = Path(__file__).parent / "cases" / "chain"

# 1 kohm into 1 pF after a step at 1 ns: the output crosses half the step RC ln 2 later
STEP = """* rc step
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata {name}.txt v(in) v(out)
.endc
.end
"""
UNKNOWN_CELL = "* unknown cell\nx1 a b nosuchcell\n.control\ntran 1p 1n\n.endc\n.end\n"
UNKNOWN_VECTOR = "* unknown vector\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n"
QUIT = "* quits with 3\nr1 a 0 1k\n.control\nquit 3\n.endc\n.end\n"


def deck(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text.format(name=name))
    return path


# runs

def test_step_deck_runs_and_times_right(tmp_path):
    result = spice.run(deck(tmp_path, "step", STEP))
    assert result.deck == tmp_path / "step.sp"
    assert "No. of Data Rows" in result.log
    assert (tmp_path / "step.log").read_text() == result.log
    assert result.seconds >= 0
    waves = spice.read_waveforms(tmp_path / "step.txt", 5e-9)
    (start, edge), = spice.crossings(waves["time"], waves["v(in)"], 0.5)
    (stop, output_edge), = spice.crossings(waves["time"], waves["v(out)"], 0.5)
    assert edge == output_edge == "rise"
    assert stop - start == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02)


def test_spiceinit_is_the_kit_one_on_one_thread(tmp_path):
    spice.write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    kit = (Path(spice.pdk_root()) / spice.SPICEINIT).read_text()
    assert text.startswith(kit)
    assert text.rstrip().endswith("set num_threads=1")


def test_failed_deck_gives_the_error_line_of_its_log(tmp_path):
    with pytest.raises(SpiceError, match=r"broken.sp \(Error: unknown subckt: x1 a b nosuchcell, see .*broken.log\)"):
        spice.run(deck(tmp_path, "broken", UNKNOWN_CELL))


def test_error_line_fails_a_run_that_exits_zero(tmp_path):
    with pytest.raises(SpiceError, match="Error: no such vector nowhere"):
        spice.run(deck(tmp_path, "vector", UNKNOWN_VECTOR))


def test_exit_status_fails_a_run_without_an_error_line(tmp_path):
    with pytest.raises(SpiceError, match=r"quit.sp \(exit 3,"):
        spice.run(deck(tmp_path, "quit", QUIT))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="no deck"):
        spice.run(tmp_path / "absent.sp")


@pytest.mark.parametrize("call", [spice.run, lambda path: spice.run_all([path])], ids=["run", "run_all"])
def test_missing_ngspice_fails(tmp_path, monkeypatch, call):
    path = deck(tmp_path, "step", STEP)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        call(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="PDK_ROOT does not hold ihp-sg13g2"):
        spice.write_spiceinit(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.pdk_root()


def test_run_all_keeps_the_order_of_the_decks(tmp_path):
    decks = [deck(tmp_path, f"step{k}", STEP) for k in range(3)]
    results = spice.run_all(decks, processes=2)
    assert [result.deck for result in results] == decks
    assert all((tmp_path / f"step{k}.txt").is_file() for k in range(3))


def test_run_all_names_every_failed_deck_and_runs_the_rest(tmp_path):
    decks = [deck(tmp_path, "first", UNKNOWN_CELL), deck(tmp_path, "good", STEP), deck(tmp_path, "last", QUIT)]
    with pytest.raises(SpiceError) as error:
        spice.run_all(decks, processes=1)
    assert "first.sp (Error: unknown subckt" in str(error.value)
    assert "last.sp (exit 3" in str(error.value)
    assert "good.sp" not in str(error.value)
    assert (tmp_path / "good.txt").is_file()


@pytest.mark.parametrize("processes", [0, -1])
def test_run_all_refuses_fewer_than_one_process(tmp_path, processes):
    with pytest.raises(SpiceError, match=f"{processes} ngspice processes"):
        spice.run_all([deck(tmp_path, "step", STEP)], processes)


def test_log_scan_finds_error_and_abort_lines():
    text = ("Note: No compatibility mode selected!\nWarning: trtol error estimate\n"
            "Error: no such vector v(x)\nerror on line 4\n"
            "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
    assert spice.log_errors(text) == ["Error: no such vector v(x)", "error on line 4", "tran simulation(s) aborted"]
    assert spice.log_errors("Note: Simulation executed from .control section\n") == []


# netlists

def test_subckt_ports_follow_continuations_and_skip_parameters():
    netlist = ".subckt other X Y\n.ends\n.SUBCKT cell A B\n+ S VDD w=1\n.ends\n"
    assert spice.subckt_ports(netlist, "cell") == ["A", "B", "S", "VDD"]
    with pytest.raises(SpiceError, match="no subcircuit missing"):
        spice.subckt_ports(netlist, "missing")


# waveform files

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        spice.read_waveforms(tmp_path / "alt8_delay.txt")


def test_garbled_line_fails():
    with pytest.raises(SpiceError, match="garbled.txt:3: not a number"):
        spice.read_waveforms(CASES / "garbled.txt")


@pytest.mark.parametrize("text, message", [
    (" time v(c0)\n 0 0\n 1e-11\n", "short.txt:3: 1 values where 2"),
    ("", "no header line"),
    (" v(c0) time\n 0 0\n", "no header line"),
    (" time v(c0)\n 0 0\n 1e-11 nan\n", "short.txt:3: value not finite"),
    (" time v(c0)\n 0 0\n 2e-11 0\n 1e-11 0\n", "short.txt:4: time goes back"),
    (" time v(c0)\n 0 0\n", "fewer than two time points"),
], ids=["short line", "empty", "no time column", "not finite", "time back", "one point"])
def test_damaged_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "short.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_waveforms(path)


def test_early_end_fails(tmp_path):
    path = tmp_path / "early.txt"
    path.write_text(" time v(c0)\n 0 0\n 1e-9 1.2\n")
    with pytest.raises(SpiceError, match="before"):
        spice.read_waveforms(path, stop=2e-9)
    assert spice.read_waveforms(path, stop=1e-9)["v(c0)"] == [0.0, 1.2]


# crossings

def test_crossings_are_interpolated_with_their_edge():
    found = spice.crossings([0, 1, 2, 3], [0, 1.0, 1.0, 0.2], 0.6)
    assert [edge for _, edge in found] == ["rise", "fall"]
    assert found[0][0] == pytest.approx(0.6)
    assert found[1][0] == pytest.approx(2.5)
