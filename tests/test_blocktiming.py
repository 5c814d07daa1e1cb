from pathlib import Path

import pytest

from sera import blocktiming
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
