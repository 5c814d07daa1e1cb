from pathlib import Path

import pytest

from sera import blocktiming, chain
from sera.blocktiming import TimedPath, TimingError
from sera.chain import ChainError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "blocktiming"
TYPICAL = "typ_1p20V_25C"


def carry_path(analysis, start_edge, end_edge, delay_ps, name="ci-co", corner=TYPICAL):
    start, end = name.split("-")
    return TimedPath(corner, analysis, name, start, start_edge, end, end_edge, delay_ps)


def both_analyses(start_edge, end_edge, delay_ps, name="ci-co"):
    return [carry_path("held", start_edge, end_edge, delay_ps, name),
            carry_path("unwired", start_edge, end_edge, delay_ps - 40, name)]


# path report

def test_report_case_is_read():
    rules, paths = blocktiming.read_paths(CASES / "paths.txt")
    assert rules == "rcx_patterns.rules"
    assert len(paths) == 40
    assert paths[0] == TimedPath(TYPICAL, "unwired", "ci-co", "ci", "rise", "co", "rise", 635.7)
    assert blocktiming.worst(paths, TYPICAL, "held", "ci-co", "fall").delay_ps == 692.3
    block = blocktiming.worst(paths, TYPICAL, "free", "block", "rise")
    assert (block.start, block.start_edge, block.end, block.delay_ps) == ("b[0]", "fall", "s[7]", 1506.4)


def test_missing_report_fails(tmp_path):
    with pytest.raises(TimingError, match="no path report"):
        blocktiming.read_paths(tmp_path / "paths.txt")


@pytest.mark.parametrize("old, new, message", [
    ("ci rise co rise 635.7", "ci rise co rise 63x.7", "'63x.7' is not a number"),
    ("ci rise co rise 635.7", "ci rise co rise -635.7", "not a positive number"),
    ("ci rise co rise 635.7", "ci up co rise 635.7", "unknown edge up"),
    ("ci rise co rise 635.7", "ci rise co 635.7", "not a line of a path report"),
    ("typ_1p20V_25C unwired ci-co", "typ_1p20V_25C wired ci-co", "unknown analysis wired"),
    ("\nend\n", "\n", "cut short"),
    ("\nend\n", "\nend\npath x\n", "text after the end line"),
    ("parasitics openrcx rcx_patterns.rules\n", "", "no parasitics line"),
    ("parasitics openrcx", "parasitics estimated", "not a line of a path report"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    text = (CASES / "paths.txt").read_text()
    assert old in text
    path = tmp_path / "paths.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TimingError, match=message):
        blocktiming.read_paths(path)


# worst path

@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_worst_path_is_the_largest_in_either_order(order):
    paths = [carry_path("free", "rise", "rise", 500.0), carry_path("free", "fall", "rise", 700.0),
             carry_path("free", "fall", "fall", 900.0)][::order]
    found = blocktiming.worst(paths, TYPICAL, "free", "ci-co", "rise")
    assert (found.start_edge, found.delay_ps) == ("fall", 700.0)


def test_missing_path_fails():
    with pytest.raises(TimingError, match="no held path ci-co ending with a fall"):
        blocktiming.worst([carry_path("held", "rise", "rise", 500.0)], TYPICAL, "held", "ci-co", "fall")


# pairing of STA and simulation by edge

def simulated(ci_co, mci_co):
    return {TYPICAL: {"ci-co": ci_co, "mci-mco": mci_co}}


@pytest.mark.parametrize("order", [1, -1], ids=["rise first", "fall first"])
def test_rows_pair_the_same_edges(order):
    # eight inverting stages: the carry out switches the same way as the carry in
    paths = both_analyses("rise", "rise", 680.0) + both_analyses("fall", "fall", 690.0)
    paths += both_analyses("rise", "rise", 390.0, "mci-mco") + both_analyses("fall", "fall", 470.0, "mci-mco")
    sim = simulated([("rise", "rise", 650.0), ("fall", "fall", 660.0)][::order],
                    [("rise", "rise", 391.0), ("fall", "fall", 450.0)][::order])
    rows = blocktiming.compare(paths[::order], sim)
    assert [(row.path, row.edge, row.sta_ps, row.unwired_ps, row.simulated_ps) for row in rows] == [
        ("ci-co", "rise", 680.0, 640.0, 650.0), ("ci-co", "fall", 690.0, 650.0, 660.0),
        ("mci-mco", "rise", 390.0, 350.0, 391.0), ("mci-mco", "fall", 470.0, 430.0, 450.0)]
    assert rows[0].difference_ps == pytest.approx(30.0)
    assert rows[0].difference_pct == pytest.approx(100 * 30 / 650)


@pytest.mark.parametrize("held, passes", [(650 * 1.149, True), (650 * 1.151, False), (650 * 0.851, True),
                                          (650 * 0.849, False)])
def test_sta_and_simulation_must_agree(held, passes):
    paths = both_analyses("rise", "rise", held) + both_analyses("fall", "fall", 660.0)
    paths += both_analyses("rise", "rise", 390.0, "mci-mco") + both_analyses("fall", "fall", 450.0, "mci-mco")
    sim = simulated([("rise", "rise", 650.0), ("fall", "fall", 660.0)],
                    [("rise", "rise", 390.0), ("fall", "fall", 450.0)])
    if passes:
        assert blocktiming.compare(paths, sim)[0].sta_ps == held
    else:
        with pytest.raises(TimingError, match="more than 15%"):
            blocktiming.compare(paths, sim)


def test_opposite_start_edge_fails():
    # an STA path whose carry in has the other edge must not be set against the simulated one
    paths = both_analyses("fall", "rise", 680.0) + both_analyses("rise", "fall", 690.0)
    paths += both_analyses("rise", "rise", 390.0, "mci-mco") + both_analyses("fall", "fall", 470.0, "mci-mco")
    sim = simulated([("rise", "rise", 650.0), ("fall", "fall", 660.0)],
                    [("rise", "rise", 391.0), ("fall", "fall", 450.0)])
    with pytest.raises(TimingError, match="ending with a rise starts with a fall"):
        blocktiming.compare(paths, sim)


# carry in transition

def ramp(start, width, rising, vdd=1.2):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(start, low), (start + width, high)]


def waveform(points):
    times = [0.0] + [time for time, _ in points] + [20.0]
    values = [points[0][1]] + [value for _, value in points] + [points[-1][1]]
    return times, values


def test_transitions_of_straight_ramps():
    times, values = waveform(ramp(2, 1.0, True) + ramp(12, 0.5, False))
    found = blocktiming.transitions(times, values, 1.2, [(0, 10), (10, 20)])
    assert found == pytest.approx({"rise": 0.6, "fall": 0.3})


def test_transition_of_a_net_that_stays_put_fails():
    times, values = waveform(ramp(2, 1.0, True))
    with pytest.raises(ChainError, match="crosses 0 times"):
        blocktiming.transitions(times, values, 1.2, [(0, 10), (10, 20)])


# corners and report

def test_corners_of_the_limits_file():
    found = blocktiming.corners(REPO / "signoff" / "sera.limits.toml")
    assert [corner.name for corner, _ in found] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert all((REPO / liberty).is_file() for _, liberty in found)


def test_report_names_its_generator():
    _, paths = blocktiming.read_paths(CASES / "paths.txt")
    sim = simulated([("rise", "rise", 651.0), ("fall", "fall", 663.0)],
                    [("rise", "rise", 391.3), ("fall", "fall", 451.2)])
    sim[TYPICAL]["transition"] = {"rise": 46.9e-12, "fall": 33.4e-12}
    corner = blocktiming.Corner(TYPICAL, "tt", 1.2, 25)
    text = blocktiming.report(blocktiming.compare(paths, sim), paths, "rcx_patterns.rules",
                              [(corner, "lib/sera_typ_1p20V_25C.lib")], sim)
    assert "Generated by `make block-timing`" in text
    assert "| typ_1p20V_25C | ci-co | rise | 677.8 | 635.7 | 651.0 | +26.8 | +4.1 |" in text
    assert "| typ_1p20V_25C | block | b[0] fall | s[7] rise | 1506.4 |" in text


# adder bench: path to vector pair

# Two-bit adder, worked by hand. The start bit's operands are equal after the edge, the bits between pass the
# carry on with a = 1 and b = 0, and the bits below the start hold the carry into it. The output bit propagates
# where its sum has the other edge than the carry, and has equal operands where it has the same edge.
#
#   path                   a before, after   b before, after   ci before, after   end before, after
#   b[0] fall to s[1] fall    00, 00            01, 00            1, 1               s1 1, 0
#   b[0] rise to s[1] rise    11, 11            10, 11            0, 0               s1 0, 1
#   a[0] rise to s[0] rise    00, 01            01, 01            1, 1               s0 0, 1
#   a[1] rise to co rise      00, 10            10, 10            0, 0               co 0, 1
#   ci rise to co rise        11, 11            00, 00            0, 1               co 0, 1
#   ci rise to s[1] fall      11, 11            00, 00            0, 1               s1 1, 0
#   ci fall to s[0] fall      00, 00            00, 00            1, 0               s0 1, 0
@pytest.mark.parametrize("start, start_edge, end, end_edge, before, after", [
    ("b[0]", "fall", "s[1]", "fall", (0b00, 0b01, 1), (0b00, 0b00, 1)),
    ("b[0]", "rise", "s[1]", "rise", (0b11, 0b10, 0), (0b11, 0b11, 0)),
    ("a[0]", "rise", "s[0]", "rise", (0b00, 0b01, 1), (0b01, 0b01, 1)),
    ("a[1]", "rise", "co", "rise", (0b00, 0b10, 0), (0b10, 0b10, 0)),
    ("ci", "rise", "co", "rise", (0b11, 0b00, 0), (0b11, 0b00, 1)),
    ("ci", "rise", "s[1]", "fall", (0b11, 0b00, 0), (0b11, 0b00, 1)),
    ("ci", "fall", "s[0]", "fall", (0b00, 0b00, 1), (0b00, 0b00, 0)),
])
def test_vector_pairs_of_a_two_bit_adder(start, start_edge, end, end_edge, before, after):
    pair = blocktiming.vector_pair(start, start_edge, end, end_edge, bits=2)
    assert (pair.before, pair.after) == (before, after)


def test_vector_pair_of_the_worst_sum_path():
    pair = blocktiming.vector_pair("b[0]", "fall", "s[6]", "fall")
    assert blocktiming.describe(pair) == "a 00111110 to 00111110, b 00000001 to 00000000, ci 1 to 1"


@pytest.mark.parametrize("start, start_edge, end, end_edge, message", [
    ("a[0]", "rise", "co", "fall", "no vector pair moves co with a fall"),
    ("b[1]", "fall", "co", "rise", "no vector pair moves co with a rise"),
    ("a[1]", "rise", "s[0]", "rise", "no path of the adder leads from a"),
    ("a[2]", "rise", "co", "rise", "not a bit of a 2-bit adder"),
    ("x[0]", "rise", "co", "rise", "not one of the adder's ports"),
    ("ci", "rise", "s", "rise", "not one of the adder's ports"),
])
def test_path_the_adder_cannot_take_fails(start, start_edge, end, end_edge, message):
    with pytest.raises(TimingError, match=message):
        blocktiming.vector_pair(start, start_edge, end, end_edge, bits=2)


# adder bench: path report

def adder_path(analysis, end, end_edge, delay_ps, start="b[0]", start_edge="fall", slew_ps=56.2):
    return TimedPath(TYPICAL, analysis, "alt8", start, start_edge, end, end_edge, delay_ps, slew_ps)


def test_adder_report_case_is_read():
    rules, paths = blocktiming.read_paths(CASES / "adder_paths.txt", blocktiming.BENCH_ANALYSES, slews=True)
    assert rules == "rcx_patterns.rules"
    assert len(paths) == 36
    assert paths[0] == adder_path("unwired", "s[7]", "rise", 1390.9)
    routed = blocktiming.slowest(paths, TYPICAL, "routed", blocktiming.OUTPUTS)
    assert (routed.start, routed.start_edge, routed.end, routed.end_edge, routed.delay_ps) == (
        "b[0]", "fall", "s[7]", "rise", 1513.1)


def test_missing_adder_report_fails(tmp_path):
    with pytest.raises(TimingError, match="no path report"):
        blocktiming.read_paths(tmp_path / "paths.txt", blocktiming.BENCH_ANALYSES, slews=True)


@pytest.mark.parametrize("old, new, message", [
    ("s[7] rise 1390.9 56.2", "s[7] rise 1390.9", "not a line of a path report"),
    ("s[7] rise 1390.9 56.2", "s[7] rise 1390.9 56.2 0", "not a line of a path report"),
    ("s[7] rise 1390.9 56.2", "s[7] rise 1390.9 5x.2", "'5x.2' is not a number"),
    ("s[7] rise 1390.9 56.2", "s[7] rise 1390.9 0", "not a positive number"),
    ("typ_1p20V_25C unwired", "typ_1p20V_25C held", "unknown analysis held"),
    ("path typ_1p20V_25C routed", "slack typ_1p20V_25C routed", "not a line of a path report"),
    ("\nend\n", "\n", "cut short"),
])
def test_garbled_adder_report_fails(tmp_path, old, new, message):
    text = (CASES / "adder_paths.txt").read_text()
    assert old in text
    path = tmp_path / "paths.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TimingError, match=message):
        blocktiming.read_paths(path, blocktiming.BENCH_ANALYSES, slews=True)


# adder bench: picks

@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_slowest_path_in_either_order(order):
    paths = [adder_path("unwired", "s[6]", "rise", 1199.7), adder_path("unwired", "s[6]", "fall", 1324.7),
             adder_path("unwired", "s[7]", "fall", 1292.1), adder_path("routed", "s[6]", "fall", 1392.5)][::order]
    assert blocktiming.slowest(paths, TYPICAL, "unwired", ["s[6]"]).delay_ps == 1324.7
    assert blocktiming.slowest(paths, TYPICAL, "unwired", ["s[6]", "s[7]"]).delay_ps == 1324.7


def test_output_without_a_path_fails():
    with pytest.raises(TimingError, match="no unwired path to co"):
        blocktiming.slowest([adder_path("unwired", "s[6]", "fall", 1324.7)], TYPICAL, "unwired", ["s[6]", "co"])


@pytest.mark.parametrize("order", [1, -1], ids=["rising order", "falling order"])
def test_least_and_greatest_ratio_in_either_order(order):
    ratios = dict(list({"s[0]": 0.77, "s[3]": 1.15, "co": 1.32, "s[1]": 1.01}.items())[::order])
    assert blocktiming.extremes(ratios) == ("s[0]", "co")


def test_no_ratio_fails():
    with pytest.raises(TimingError, match="no ratio"):
        blocktiming.extremes({})


# adder bench: sta against simulation

def simulated_path(start_edge="fall", end_edge="fall", delay_ps=1000.0, slew_ps=50.0):
    return blocktiming.SimulatedPath(start_edge, end_edge, delay_ps, slew_ps)


def test_ratio_of_matching_edges():
    ratio = blocktiming.ratio(adder_path("unwired", "s[6]", "fall", 1324.7), simulated_path(delay_ps=1076.9))
    assert ratio == pytest.approx(1324.7 / 1076.9)


@pytest.mark.parametrize("start_edge, end_edge", [("rise", "fall"), ("fall", "rise"), ("rise", "rise")])
def test_ratio_with_an_edge_mismatch_fails(start_edge, end_edge):
    with pytest.raises(TimingError, match="STA times a fall to a fall, the simulation moved"):
        blocktiming.ratio(adder_path("unwired", "s[6]", "fall", 1324.7), simulated_path(start_edge, end_edge))


@pytest.mark.parametrize("slew_ps, passes", [(62.4, True), (62.6, False), (37.6, True), (37.4, False)])
def test_start_slews_must_agree(slew_ps, passes):
    path = adder_path("unwired", "s[6]", "fall", 1324.7, slew_ps=slew_ps)
    if passes:
        blocktiming.ratio(path, simulated_path())
    else:
        with pytest.raises(TimingError, match="more than 25% apart"):
            blocktiming.ratio(path, simulated_path())


RAMPS = {"time": [0.0, 2.0, 3.0, 5.0, 5.5, 20.0], "v(b0)": [1.2, 1.2, 0.0, 0.0, 0.0, 0.0],
         "v(s1)": [0.0, 0.0, 0.0, 0.0, 1.2, 1.2]}


def test_path_delay_of_straight_ramps():
    found = blocktiming.path_delay(RAMPS, "b0", "s1", 1.2, (0, 10))
    assert (found.start_edge, found.end_edge) == ("fall", "rise")
    assert found.delay_ps == pytest.approx(2.75e12)
    assert found.slew_ps == pytest.approx(0.6e12)


def test_path_delay_of_an_output_that_stays_put_fails():
    waves = dict(RAMPS, **{"v(s1)": [0.0] * 6})
    with pytest.raises(ChainError, match="s1 at 50% of vdd crosses 0 times"):
        blocktiming.path_delay(waves, "b0", "s1", 1.2, (0, 10))


def test_path_delay_of_an_output_ahead_of_its_start_fails():
    with pytest.raises(TimingError, match="b0 switches before s1"):
        blocktiming.path_delay(RAMPS, "s1", "b0", 1.2, (0, 10))


def test_path_delay_without_the_start_net_fails():
    waves = {name: values for name, values in RAMPS.items() if name != "v(b0)"}
    with pytest.raises(TimingError, match="lack v\\(b0\\)"):
        blocktiming.path_delay(waves, "b0", "s1", 1.2, (0, 10))


# adder bench: simulation against the chain bench

def test_pair_simulation_matches_the_chain_bench(tmp_path, extracted):
    # ci rising with a = 1 and b = 0 in every bit is the chain bench's first delay window, so the two runs must
    # agree. Its fall is 7% slower at typ, so a swapped edge would also show.
    corner = blocktiming.Corner(TYPICAL, "tt", 1.2, 25)
    chain.prepare(tmp_path / "chain", corner, netlist=extracted)
    alt8 = chain.alternating("alt8", 8, extracted)
    figures = chain.simulate([(alt8, chain.DELAY)], corner, tmp_path / "chain")["alt8"]
    pair = blocktiming.vector_pair("ci", "rise", "s[7]", "fall")
    assert pair == blocktiming.VectorPair((0xFF, 0, 0), (0xFF, 0, 1))
    found = blocktiming.simulate_pairs({"s[7]": ("ci", "s[7]", pair)}, extracted, corner, tmp_path / "pairs")["s[7]"]
    assert (found.start_edge, found.end_edge) == ("rise", "fall")
    assert found.delay_ps == pytest.approx(figures["cin_rise_to_s7_ps"], rel=0.01)


def test_pair_deck_probes_the_start_operand(tmp_path, extracted):
    corner = blocktiming.Corner(TYPICAL, "tt", 1.2, 25)
    alt8 = chain.alternating("alt8", 8, extracted)
    pair = blocktiming.vector_pair("b[0]", "fall", "s[6]", "fall")
    deck, window = blocktiming.pair_deck(alt8, "alt8_s6", "b0", pair, corner, tmp_path)
    text = deck.read_text()
    assert " v(b0) " in [line for line in text.splitlines() if line.startswith("wrdata")][0]
    assert "vdb0 nb0 0 pwl(0 0 5e-10 0 5.3e-10 1.2)" in text
    assert window == pytest.approx((0.5e-9, 3.5e-9))


# adder bench: command

def test_bench_without_the_routed_block_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocktiming, "DATABASE", str(tmp_path / "sera_routed.odb"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    assert blocktiming.bench_main(["--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    assert "sera_routed.odb (make block)" in capsys.readouterr().err


def test_bench_at_an_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    assert blocktiming.bench_main(["--corner", "tt", "--folder", str(tmp_path)]) == 1
    assert "tt is not a corner" in capsys.readouterr().err


def test_paths_without_wires_name_no_rules(tmp_path):
    (tmp_path / "paths.txt").write_text("path typ_1p20V_25C unwired Y A fall Y rise 58.05\nend\n")
    rules, paths = blocktiming.read_paths(tmp_path / "paths.txt", ("unwired",), wired=False)
    assert rules is None and paths[0].delay_ps == 58.05
    with pytest.raises(blocktiming.TimingError, match="no parasitics line"):
        blocktiming.read_paths(tmp_path / "paths.txt", ("unwired",))
