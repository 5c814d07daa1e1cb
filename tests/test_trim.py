import json
import re
from pathlib import Path

import numpy as np
import pytest

from arraystandin import slice_array
from sera import pelgrom, spice, trim, trimstudy
from sera.chain import Corner
from sera.spice import Result, SpiceError
from sera.trim import BITS, Delays, Search, TrimError

CASES = Path(__file__).parent / "cases" / "trim"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = 1.2


# models

def header(path, section):
    return f"* test\n.lib {path} {section}\n.option seed=1\n.temp 25\n"


def test_mismatch_section_and_its_lines():
    section = trim.mismatch_section(header(CASES / "cornerMOSlv.lib", "mos_tt_mismatch"))
    assert (section.name, section.first, section.last) == ("mos_tt_mismatch", 8, 12)
    assert str(section) == "cornerMOSlv.lib section mos_tt_mismatch, lines 8 to 12"


def test_section_without_mismatch_fails():
    with pytest.raises(TrimError, match="the models hold no mismatch section: the netlist reads cornerMOSlv.lib "
                                        "section mos_tt, lines 2 to 5"):
        trim.mismatch_section(header(CASES / "cornerMOSlv.lib", "mos_tt"))


def test_section_named_mismatch_without_the_parameters_fails():
    with pytest.raises(TrimError, match="no mismatch section"):
        trim.mismatch_section(header(CASES / "cornerMOSlv.lib", "mos_ss_mismatch"))


def test_missing_section_fails():
    with pytest.raises(TrimError, match="has no section mos_ff_mismatch"):
        trim.mismatch_section(header(CASES / "cornerMOSlv.lib", "mos_ff_mismatch"))


def test_models_without_the_lv_library_fail():
    with pytest.raises(TrimError, match="read 0 sections of cornerMOSlv.lib"):
        trim.mismatch_section(header(CASES / "cornerMOShv.lib", "mos_tt_mismatch"))


def test_kit_section_is_named():
    section = trim.mismatch_section(trim.own_header(TYPICAL, 1))
    assert section.name == "mos_tt_mismatch" and section.mismatch


def test_nominal_header_drops_every_mismatch_section():
    text = trim.own_header(TYPICAL, 3) + ".lib /models/cornerRES.lib res_typ_mismatch\n"
    nominal = trim.nominal_header(text)
    assert " mos_tt\n" in nominal and " res_typ\n" in nominal and "_mismatch" not in nominal
    assert ".option seed=3" in nominal


def test_command_without_a_mismatch_section_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(trim, "SECTION", "mos_{process}")
    assert trim.main(["--seed", "1", "--models-only"]) == 1
    assert "the models hold no mismatch section" in capsys.readouterr().err


def test_command_without_a_seed_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert trim.main(["--models-only"]) == 1
    assert "no mismatch sample" in capsys.readouterr().err


# waveforms

def carry_crossings(rise, fall, windows):
    """Crossing times of c0 to c8 from stage delays, each window's edge 20 ps after its start."""
    times = []
    for delays, (start, _) in zip((rise, fall), windows.edges):
        times.append(list(start + 20e-12 + np.concatenate([[0], np.cumsum(delays)])))
    return times


def write_waves(path, rise, fall, windows, drop=None, flat=None):
    """Ramps of 10 ps through VDD/2 at each crossing; c0 rises in the first window, and every even slice
    inverts."""
    crossings = carry_crossings(rise, fall, windows)
    names = trim.carry_nets()
    points = sorted({0.0, windows.stop} | {t + d for window in crossings for t in window for d in (-5e-12, 5e-12)})
    columns = []
    for k, name in enumerate(names):
        high_first = k % 2 == 1
        values = []
        for time in points:
            level = high_first
            for window, rising in zip(crossings, (True, False)):
                edge_up = rising != (k % 2 == 1)
                if time >= window[k] + 5e-12:
                    level = edge_up
                elif time > window[k] - 5e-12:
                    level = (time - window[k] + 5e-12) / 10e-12 if edge_up else 1 - (time - window[k] + 5e-12) / 10e-12
            values.append(VDD * (0.0 if name == flat else float(level)))
        columns.append(values)
    kept = [k for k, name in enumerate(names) if name != drop]
    lines = ["time " + " ".join(f"v({names[k]})" for k in kept)]
    lines += [f"{time:.6e} " + " ".join(f"{columns[k][i]:.6e}" for k in kept) for i, time in enumerate(points)]
    path.write_text("\n".join(lines) + "\n")
    return path


WINDOWS = trim.Windows(1.0e-9)
RISE = [70e-12, 86e-12, 90e-12, 88e-12, 90e-12, 89e-12, 90e-12, 74e-12]
FALL = [81e-12, 85e-12, 91e-12, 85e-12, 91e-12, 85e-12, 91e-12, 73e-12]


def test_stage_delays_from_the_crossings(tmp_path):
    delays = trim.read_delays(write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS), WINDOWS, VDD)
    assert delays.rise == pytest.approx(RISE, abs=1e-15)
    assert delays.fall == pytest.approx(FALL, abs=1e-15)
    assert delays.rise_total == pytest.approx(sum(RISE))
    assert delays.to_node("fall")[2] == pytest.approx(FALL[0] + FALL[1] + FALL[2])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        trim.read_delays(tmp_path / "none.txt", WINDOWS, VDD)


def test_garbled_waveform_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError, match="not a number"):
        trim.read_delays(path, WINDOWS, VDD)


def test_missing_carry_column_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS, drop="xarray.c3")
    with pytest.raises(TrimError, match=r"no column v\(xarray.c3\)"):
        trim.read_delays(path, WINDOWS, VDD)


def test_carry_that_never_moves_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS, flat="xarray.c5")
    with pytest.raises(TrimError, match="xarray.c5 crosses 0 times"):
        trim.read_delays(path, WINDOWS, VDD)


def flip(path, net):
    lines = path.read_text().splitlines()
    column = lines[0].split().index(f"v({net})")
    flipped = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[column] = f"{VDD - float(values[column]):.6e}"
        flipped.append(" ".join(values))
    path.write_text("\n".join(flipped) + "\n")


def test_carry_in_of_the_wrong_edge_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS)
    flip(path, "ci")
    with pytest.raises(TrimError, match="the carry in goes fall then rise"):
        trim.read_delays(path, WINDOWS, VDD)


def test_carry_of_the_wrong_edge_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS)
    flip(path, "xarray.c2")
    with pytest.raises(TrimError, match="xarray.c2 goes rise then fall, where the chain gives fall then rise"):
        trim.read_delays(path, WINDOWS, VDD)


def test_waveform_short_of_the_stop_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", RISE, FALL, WINDOWS)
    with pytest.raises(SpiceError, match="before"):
        trim.read_delays(path, trim.Windows(1.2e-9), VDD)


# a made-up linear chain: each slice's NMOS-driven stage moves by SLOPE ps/V with its VPW, the PMOS-driven
# stages not at all

SLOPE = -40.0
NOMINAL_PS = 80.0


def linear(extra_rise=0.0, extra_fall=0.0, slope=SLOPE):
    """Delays of the chain at vpw; extra_* is added to every NMOS-driven stage of that direction."""
    def simulate(vpw):
        rise, fall = [], []
        for k in range(BITS):
            nmos = NOMINAL_PS + slope * (vpw[k] - trim.TARGET_VPW)
            rise.append((nmos + extra_rise if k % 2 == 0 else NOMINAL_PS) * 1e-12)
            # odd slices pull c(k+1) down with the carry in falling
            fall.append((nmos + extra_fall if k % 2 == 1 else NOMINAL_PS) * 1e-12)
        return Delays(rise, fall)
    return simulate


TARGET = linear()([trim.TARGET_VPW] * BITS)


def test_pair_errors_by_hand():
    delays = linear(extra_rise=2.0)([0.0] * BITS)
    # even NMOS stages at 80 + 40 * 0.15 + 2 = 88 ps, odd ones at 86 ps in the fall; the pairs' PMOS stages
    # are at nominal
    assert trim.pair_errors(delays, TARGET) == pytest.approx([8, 6, 8, 6, 8, 6, 8, 6])
    assert trim.misses(delays, TARGET) == pytest.approx((32, 24))
    assert trim.shares(delays, TARGET) == pytest.approx([8, 6, 8, 6, 8, 6, 8, 6])


def test_secant_step_by_hand():
    before, after = [0.0] * BITS, [0.25, 0.1875] * 4
    errors_before, errors_after = [8.0, 6.0] * 4, [-2.0, -1.5] * 4
    slopes = trim.secant([-32.0] * BITS, before, after, errors_before, errors_after)
    # (-2 - 8) / 0.25 and (-1.5 - 6) / 0.1875
    assert slopes == pytest.approx([-40.0] * BITS)


def test_secant_keeps_the_slope_of_a_slice_that_did_not_move_or_turned_positive():
    slopes = trim.secant([-32.0, -30.0, -31.0], [0.1, 0.1, 0.1], [0.1, 0.2, 0.2], [1.0, 1.0, 1.0],
                         [0.0, 2.0, -2.0])
    assert slopes == pytest.approx([-32.0, -30.0, -30.0])


def test_secant_takes_a_move_of_10_mv_and_not_less():
    # 0.3 ps over 10 mV is -30 ps/V; the same over 9.9 mV is kept out
    slopes = trim.secant([-32.0, -32.0], [0.1, 0.1], [0.11, 0.1099], [1.0, 1.0], [0.7, 0.7])
    assert slopes == pytest.approx([-30.0, -32.0])


def test_search_on_a_linear_chain_by_hand():
    calls = []
    chain = linear(extra_rise=2.0)
    search = Search(lambda vpw: calls.append(vpw) or chain(vpw), TARGET, budget=4)
    vpw, ending = search.run()

    # zero bias gives shares of 8 ps (even) and 6 ps (odd), and slopes of 8 / 0.15 and 6 / 0.15 ps/V, both
    # steeper than 32, send the first step to 0.15 V; there the even stages are 2 ps slow, a secant slope of
    # (2 - 8) / 0.15 = -40 ps/V, so the even slices go on by 2 / 40 = 0.05 V and the odd ones stay
    assert calls == [[0.0] * BITS, [0.15] * BITS, [0.2, 0.15] * 4]
    assert ending == "met"
    assert vpw == pytest.approx([0.2, 0.15] * 4)
    assert trim.unmet(vpw, chain(vpw), TARGET) == 0


def test_first_slopes_take_the_steeper():
    # 6 / 0.15 = 40 and 4.8 / 0.15 = 32 against 32; 3 / 0.15 = 20 is shallower
    slopes = trim.first_slopes([6.0, -1.0, 0.0, 3.0, 4.8], [-32.0] * 5)
    assert slopes == pytest.approx([-40.0, -32.0, -32.0, -32.0, -32.0])
    assert trim.first_slopes([3.0], [-10.0]) == pytest.approx([-20.0])


def test_search_that_ends_on_a_bound_is_unmet():
    # 16 ps slower a stage needs 0.15 + 16 / 40 = 0.55 V on every even slice
    chain = linear(extra_rise=16.0)
    vpw, ending = Search(chain, TARGET, budget=4).run()
    assert vpw[0] == pytest.approx(trim.HIGH)
    assert trim.unmet(vpw, chain(vpw), TARGET) == 1


def test_target_met_with_a_vpw_on_a_bound_is_still_unmet():
    chain = linear(extra_rise=6.0)
    vpw = [0.3, 0.15] * 4
    assert trim.met(chain(vpw), TARGET)
    assert trim.unmet(vpw, chain(vpw), TARGET) == 1
    assert trim.unmet([0.2999 - trim.ON_BOUND_V, 0.15] * 4, chain(vpw), TARGET) == 0


def test_tolerance_of_the_target():
    at = linear(extra_rise=trim.TOLERANCE_PS / 4)([trim.TARGET_VPW] * BITS)
    past = linear(extra_fall=(trim.TOLERANCE_PS + 0.01) / 4)([trim.TARGET_VPW] * BITS)
    assert trim.unmet([0.15] * BITS, at, TARGET) == 0
    assert trim.unmet([0.15] * BITS, past, TARGET) == 1


def noisy(chain):
    """chain with 1.5 ps more and less on stage 0 of the rise by turns, so that no run meets the target."""
    calls = []

    def simulate(vpw):
        calls.append(vpw)
        delays = chain(vpw)
        delays.rise[0] += (1.5e-12 if len(calls) % 2 else -1.5e-12)
        return delays
    return simulate, calls


def test_cap_is_a_count_of_runs():
    simulate, calls = noisy(linear(extra_rise=2.0))
    _, ending = Search(simulate, TARGET, budget=3).run()
    assert len(calls) == 3 and ending == "cap"


def test_best_point_in_both_orders():
    near = linear(extra_rise=0.2)([0.15] * BITS)
    far = linear(extra_fall=1.0)([0.15] * BITS)
    for points in ([("far", far), ("near", near)], [("near", near), ("far", far)]):
        assert trim.best(points, TARGET)[0] == "near"


# a whole sample with a fake simulator: the decks are read back for their VPW values

def fake_runs(monkeypatch, chain, final_shift=0.0):
    def run(deck):
        return Result(Path(deck), "", 1.0)

    def read_delays(path, windows, vdd):
        text = Path(path).with_suffix(".sp").read_text()
        vpw = [float(value) for value in re.findall(r"(?m)^vpw\d \S+ 0 (\S+)$", text)]
        if "nominal" in Path(path).name:
            return TARGET
        delays = chain(vpw)
        if Path(path).stem == "final":
            delays = Delays([value + final_shift for value in delays.rise], delays.fall)
        return delays

    monkeypatch.setattr(trim.spice, "run", run)
    monkeypatch.setattr(trim, "read_delays", read_delays)


def sample(tmp_path, budget=trim.RUNS):
    slices = (CASES / "slices.spice").read_text()
    netlist = slices + slice_array(8, slices)
    return trim.measure(netlist, TYPICAL, 1, tmp_path, trim.own_header(TYPICAL, 1), budget, log=lambda text: None)


def test_whole_sample_holds_to_its_run_budget(monkeypatch, tmp_path):
    # the chain needs zero bias, 0.15 V and 0.2 V; four runs leave the search two after the nominal run and
    # before the final run
    fake_runs(monkeypatch, linear(extra_rise=2.0))
    result = sample(tmp_path, budget=4)
    assert (result.runs, result.ending, result.unmet) == (4, "cap", 1)
    assert sorted(path.stem for path in tmp_path.glob("*.sp")) == ["final", "nominal", "step1", "zero"]
    assert trim.RUNS == 6


def test_whole_sample_of_a_linear_chain(monkeypatch, tmp_path):
    fake_runs(monkeypatch, linear(extra_rise=2.0))
    result = sample(tmp_path)
    assert (result.runs, result.unmet, result.ending) == (5, 0, "met")
    figures = trim.figures(result)
    assert figures["c8_rise_zero_ps"] == pytest.approx(8 * 80 + 4 * 8)
    assert figures["c8_fall_zero_ps"] == pytest.approx(8 * 80 + 4 * 6)
    assert figures["c8_rise_trimmed_ps"] == pytest.approx(640)


def test_final_run_that_differs_from_the_search_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, linear(extra_rise=2.0), final_shift=0.3e-12)
    with pytest.raises(TrimError, match="final run differs"):
        sample(tmp_path)


def test_ports_are_taken_by_name():
    netlist = (CASES / "slices.spice").read_text() + slice_array(8, (CASES / "slices.spice").read_text())
    line = trim.array_instance(netlist)
    assert line.split()[1:4] == ["vdd", "vdd", "vdd"]
    assert line.split()[-9:] == [f"vpw{bit}" for bit in range(8)] + ["sera_rca8"]


def test_unknown_port_fails():
    with pytest.raises(TrimError, match="does not know"):
        trim.array_instance(".subckt sera_rca8 A[0] X\n.ends\n")


# ngspice on the extracted slices

def run_sample(tmp_path, netlist, seed, name):
    folder = tmp_path / name
    folder.mkdir()
    spice.write_spiceinit(folder)
    (folder / "models.spice").write_text(trim.own_header(TYPICAL, seed))
    (folder / "trim_cells.spice").write_text(netlist)
    (folder / "trim_driver.spice").write_text(trim.kit_driver())
    deck = trim.write_deck(name, "models.spice", seed, [0.0] * BITS, WINDOWS, TYPICAL, folder,
                           trim.array_instance(netlist))
    spice.run(deck)
    return deck, trim.read_delays(deck.with_suffix(".txt"), WINDOWS, VDD)


@pytest.fixture(scope="module")
def array(extracted):
    return extracted + slice_array(8, extracted)


def test_one_seed_repeats_and_two_seeds_differ(tmp_path, array):
    _, first = run_sample(tmp_path, array, 1, "first")
    _, again = run_sample(tmp_path, array, 1, "again")
    _, other = run_sample(tmp_path, array, 2, "other")
    assert first.rise + first.fall == again.rise + again.fall
    assert max(abs(a - b) for a, b in zip(first.rise + first.fall, other.rise + other.fall)) > 0.1e-12


def test_delay_matches_an_ngspice_measure(tmp_path, array):
    deck, delays = run_sample(tmp_path, array, 1, "sample")

    # the same sample measured by ngspice, with trapezoidal steps of at most 2 ps
    measures = ["meas tran launch_rise when v(ci)=0.6 rise=1", "meas tran arrive_rise when v(co)=0.6 rise=1",
                "meas tran launch_fall when v(ci)=0.6 fall=1", "meas tran arrive_fall when v(co)=0.6 fall=1"]
    text = deck.read_text().replace(trim.ANALYSIS + "\n", "")
    text = re.sub(r"(?m)^tran .*$", f"tran 2p {WINDOWS.stop:.6g} 0 2p", text)
    text = re.sub(r"(?m)^wrdata .*$", "\n".join(measures), text)
    second = deck.with_name("measured.sp")
    second.write_text(text)
    log = spice.run(second).log
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)}

    assert delays.rise_total == pytest.approx(found["arrive_rise"] - found["launch_rise"], rel=0.01)
    assert delays.fall_total == pytest.approx(found["arrive_fall"] - found["launch_fall"], rel=0.01)
    assert 300e-12 < delays.rise_total < 1.5e-9


# Pelgrom estimate

def test_pelgrom_parameters_and_their_lines():
    parameters, lines = pelgrom.read_parameters(CASES / "mismatch.lib")
    assert parameters["nmos", "delvto"] == 0.004 and parameters["pmos", "dl"] == 2e-9
    assert lines == (2, 10)


def test_pelgrom_file_without_a_parameter_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text("\n".join(line for line in (CASES / "mismatch.lib").read_text().splitlines()
                              if "pmos_dw" not in line))
    with pytest.raises(pelgrom.PelgromError, match="pmos dw"):
        pelgrom.read_parameters(path)


def test_pelgrom_estimate_by_hand():
    parameters, _ = pelgrom.read_parameters(CASES / "mismatch.lib")
    device = pelgrom.Device("nmos", 1.0, 1.0)
    # 1 um2: 4 mV times 1 / 0.8 V is 0.5%, and 0.5% of mobility; the root of the sum of squares is 0.707%
    assert pelgrom.current_sigma(parameters, device, alpha=1.0, overdrive=0.8) == pytest.approx(0.0070711, rel=1e-4)
    # one device of 100 ps: 0.707 ps; two in series carry half each: 100 * 0.5 * 0.707% * root 2 = 0.5 ps
    assert pelgrom.stage_sigma(parameters, 100.0, [device], 1.0, 0.8) == pytest.approx(0.70711, rel=1e-4)
    assert pelgrom.stage_sigma(parameters, 100.0, [device] * 2, 1.0, 0.8) == pytest.approx(0.5, rel=1e-4)
    # four such stages: 0.5 * root 4 = 1 ps
    assert pelgrom.chain_sigma(parameters, [(100.0, [device] * 2)] * 4, 1.0, 0.8) == pytest.approx(1.0, rel=1e-4)
    # a PMOS of 2 x 0.2 um with dw and dl: 2 mV / 0.632 * 1.25, 0.3% / 0.632, 4 nm / 2 um and 2 nm / 0.2 um
    pmos = pelgrom.Device("pmos", 2.0, 0.2)
    wanted = (0.0039528 ** 2 + 0.0047434 ** 2 + 0.002 ** 2 + 0.01 ** 2) ** 0.5
    assert pelgrom.current_sigma(parameters, pmos, 1.0, 0.8) == pytest.approx(wanted, rel=1e-4)


def test_carry_stacks_follow_the_edge():
    rise, fall = pelgrom.carry_stacks("rise"), pelgrom.carry_stacks("fall")
    assert [stack[0].kind for stack in rise] == ["nmos", "pmos"] * 4
    assert [stack[0].kind for stack in fall] == ["pmos", "nmos"] * 4


# study tables

def study_record(folder, seed, extra):
    folder.mkdir()
    stages = {"rise": [80.0] * BITS, "fall": [80.0] * BITS}
    final = {"rise": [80.0 + extra] + [80.0] * (BITS - 1), "fall": [80.0] * BITS}
    record = {"seed": seed, "corner": "typ", "section": "cornerMOSlv.lib section mos_tt_mismatch, lines 1 to 2",
              "vpw": [0.15] * BITS, "ending": "met", "unmet": 0, "runs": 5, "seconds": 15.0,
              "zero": final, "target": stages, "final": final}
    (folder / "trim.json").write_text(json.dumps(record))


def test_study_sigma_at_each_node_by_hand(tmp_path):
    study_record(tmp_path / "a", 1, 1.0)
    study_record(tmp_path / "b", 2, 3.0)
    samples = trimstudy.records(tmp_path)
    nodes = trimstudy.node_sigmas(samples, "final")
    # 81 and 83 ps at every node from c1 on: a sample sigma of root 2
    assert nodes["rise"] == pytest.approx([2 ** 0.5] * BITS)
    assert nodes["fall"] == pytest.approx([0.0] * BITS)
    found = trimstudy.summary(samples)
    assert found["runs"] == (5, 5, 10) and found["core_minutes"] == pytest.approx(0.5)


def test_study_of_one_sample_fails(tmp_path):
    study_record(tmp_path / "a", 1, 1.0)
    with pytest.raises(TrimError, match="holds 1 samples"):
        trimstudy.records(tmp_path)
