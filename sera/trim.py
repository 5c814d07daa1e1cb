import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import chain, spice
from .chain import ChainError, Corner, LOAD_FF, driver_wave, single_crossing, stage_delays
from .spice import SpiceError, crossings, read_waveforms, subckt_ports

BITS = 8
CELL = "sera_rca8"
LOW, HIGH = 0.0, 0.3
TARGET_VPW = 0.15
# every chain run of a sample counts, the nominal target and the final run among them
RUNS = 6
TOLERANCE_PS = 0.5
START_NS = 0.1
# trapezoidal steps under a tight charge tolerance: a sample's delays came within 0.4 ps (rise) and 1.4 ps
# (fall) of steps of at most 2 ps, at a fifth of the iterations
ANALYSIS = "option method=trap trtol=1 chgtol=1e-15"
# the nominal run is given STAGE_NS a stage and each edge; the sample runs 1.3 times its ripple
STAGE_NS = 0.25
RIPPLE_ROOM = 1.3
DRIVER_NS = 0.05
FIRST_STEP_PS = 10.0
MOST_STEP_PS = 50.0
# slope of a slice's pair delay over its VPW at typ, from the nominal array at VPW = 0 and 0.3 V (-33 ps/V for
# the even slices, -30 ps/V for the odd); the first step may take a steeper one (first_slopes)
SENSITIVITY_PS_PER_V = -32.0
# a VPW within this of a bound is taken to be on it
ON_BOUND_V = 1e-4
# a secant slope is taken only over a move of at least 10 mV: the delays move by about 0.1 ps from one step to
# another with the time steps alone, which a move of 1 mV (0.03 ps a pair) would take for the slope
SECANT_MOVE_V = 0.01
# decks carry each VPW to 0.1 mV, so one value is one deck
VPW_DIGITS = 4
MODELS_FILE = "cornerMOSlv.lib"
SECTION = "mos_{process}_mismatch"
STDCELL = chain.STDCELL
DRIVER = "sg13g2_inv_1"


class TrimError(Exception):
    pass


class Capped(Exception):
    pass


class Met(Exception):
    pass


# models

@dataclass(frozen=True)
class Section:
    path: Path
    name: str
    first: int
    last: int
    mismatch: bool

    def __str__(self):
        return f"{self.path.name} section {self.name}, lines {self.first} to {self.last}"


def lib_lines(header):
    """(path, section) of every .lib line."""
    found = []
    for line in header.splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if len(words) == 3 and words[0].lower() == ".lib":
            found.append((Path(words[1]), words[2]))
    return found


def find_section(path, name):
    """Line range of section name in a model library, and whether it draws mismatch."""
    if not path.is_file():
        raise TrimError(f"no model file {path}")
    lines = path.read_text(errors="replace").splitlines()
    first = last = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[1].lower() == name.lower():
            if words[0].lower() == ".lib" and first is None:
                first = number
            elif words[0].lower() == ".endl" and first is not None:
                last = number
                break
    if first is None or last is None:
        raise TrimError(f"{path.name} has no section {name}")
    body = "\n".join(lines[first:last - 1])
    mismatch = bool(re.search(r"(?im)^\s*\.include\s+\S*mismatch\S*", body))
    return Section(path, name, first, last, mismatch)


def mismatch_section(header):
    """The low-voltage MOS section that a header reads; one without mismatch is an error."""
    sections = [(path, name) for path, name in lib_lines(header) if path.name == MODELS_FILE]
    if len(sections) != 1:
        raise TrimError(f"the models read {len(sections)} sections of {MODELS_FILE}, where one was expected")
    section = find_section(*sections[0])
    if not section.mismatch:
        raise TrimError(f"the models hold no mismatch section: the netlist reads {section}, which draws no "
                        "mismatch")
    return section


def nominal_header(header):
    """The same models without mismatch."""
    text = re.sub(r"(?im)^(\.lib[ \t]+\S+[ \t]+\w+?)_mismatch[ \t]*$", r"\1", header)
    sections = [(path, name) for path, name in lib_lines(text) if path.name == MODELS_FILE]
    if len(sections) != 1 or find_section(*sections[0]).mismatch:
        raise TrimError("no nominal section to go with the mismatch section")
    return text


def own_header(corner, seed):
    root = Path(spice.pdk_root())
    return "\n".join([f".lib {root / spice.MODELS} {SECTION.format(process=corner.process)}",
                      f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n"


# decks

def kit_driver():
    """The kit inverter's subcircuit alone, because reading the whole kit library costs about half a second a
    run."""
    path = Path(spice.pdk_root()) / STDCELL
    if not path.is_file():
        raise TrimError(f"no kit library {path}")
    found = re.search(rf"(?ims)^\.subckt\s+{DRIVER}\s.*?^\.ends\b.*?$", path.read_text())
    if not found:
        raise TrimError(f"{path.name} has no subcircuit {DRIVER}")
    return found[0] + "\n"


def array_instance(netlist):
    """The array with A at VDD, B at VSS and each VPW[k] on its own net vpwk."""
    wanted = {f"A{bit}": "vdd" for bit in range(BITS)} | {f"B{bit}": "0" for bit in range(BITS)}
    wanted |= {f"S{bit}": f"s{bit}" for bit in range(BITS)} | {f"VPW{bit}": f"vpw{bit}" for bit in range(BITS)}
    wanted |= {"CI": "ci", "CO": "co", "VDD": "vdd", "VSS": "0", "VNW": "vdd"}
    nets, seen = [], set()
    for port in subckt_ports(netlist, CELL):
        match = re.fullmatch(r"([A-Za-z]+)(?:\[(\d+)\]|<(\d+)>)?", port)
        key = match and match[1].upper() + (match[2] or match[3] or "")
        if key not in wanted or key in seen:
            raise TrimError(f"{CELL} has a port {port} that the bench does not know or has seen already")
        seen.add(key)
        nets.append(wanted[key])
    if missing := sorted(wanted.keys() - seen):
        raise TrimError(f"{CELL} lacks the ports {' '.join(missing)}")
    return f"xarray {' '.join(nets)} {CELL}"


def carry_nets():
    """Carry nets c0 to c8 as probed: the carry in, the array's inner carries and CO."""
    return ["ci"] + [f"xarray.c{bit}" for bit in range(BITS - 1)] + ["co"]


@dataclass(frozen=True)
class Windows:
    """Carry in rising at START_NS and falling one window later; half is the window in s."""
    half: float

    @property
    def edges(self):
        start = START_NS * 1e-9
        return [(start, start + self.half), (start + self.half, start + 2 * self.half)]

    @property
    def stop(self):
        return START_NS * 1e-9 + 2 * self.half


def ripple_windows(target):
    """Windows of the sample runs, cut to the nominal ripple with room for mismatch and bias."""
    half = DRIVER_NS * 1e-9 + RIPPLE_ROOM * max(target.rise_total, target.fall_total)
    # whole picoseconds, so that the stop time is written out exactly
    return Windows(math.ceil(half * 1e12) * 1e-12)


def rounded(vpw):
    return [round(float(value), VPW_DIGITS) + 0.0 for value in vpw]


def write_deck(name, header, seed, vpw, windows, corner, folder, instance):
    (rise, _), (fall, _) = windows.edges
    lines = [f"* {CELL} trim bench, {name}, {corner.name}, seed {seed}",
             f".include {header}",
             f".option seed={seed}",
             ".include trim_cells.spice",
             ".include trim_driver.spice",
             f"varray vdd 0 {corner.vdd:g}",
             f"vdriver driver 0 {corner.vdd:g}",
             instance]
    lines += [f"vpw{bit} vpw{bit} 0 {value:.{VPW_DIGITS}f}" for bit, value in enumerate(rounded(vpw))]
    lines += ["xdci ci nci driver 0 sg13g2_inv_1",
              f"vdci nci 0 {driver_wave(0, [(rise, 1), (fall, 0)], corner.vdd)}"]
    lines += [f"cs{bit} s{bit} 0 {LOAD_FF:g}f" for bit in range(BITS)] + [f"cco co 0 {LOAD_FF:g}f"]

    # the levels before the first edge; without them the operating point takes four times the iterations
    levels = [0.0] + [corner.vdd * (1 - k % 2) for k in range(BITS - 1)] + [0.0]
    settled = [f"v({net})={level:g}" for net, level in zip(carry_nets(), levels)]
    lines.append(".nodeset " + " ".join(settled + [f"v(s{bit})={corner.vdd:g}" for bit in range(BITS)]))
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              ANALYSIS,
              f"save {' '.join(f'v({net})' for net in carry_nets())}",
              f"tran {FIRST_STEP_PS:g}p {windows.stop:.6g} 0 {MOST_STEP_PS:g}p",
              f"wrdata {name}.txt {' '.join(f'v({net})' for net in carry_nets())}",
              ".endc",
              ".end"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# waveforms

@dataclass
class Delays:
    """Stage delays in s, c0 to c1 first, with the carry in rising and falling."""
    rise: list
    fall: list

    @property
    def rise_total(self):
        return sum(self.rise)

    @property
    def fall_total(self):
        return sum(self.fall)

    def to_node(self, edge):
        """Delay from c0 to every carry node c1 to c8."""
        return list(np.cumsum(self.rise if edge == "rise" else self.fall))


def read_delays(path, windows, vdd):
    """Stage delays of one run; every carry node must cross once in each window with the edge that the
    alternating chain gives it."""
    waves = read_waveforms(path, windows.stop)
    names = carry_nets()
    for name in ["time"] + [f"v({net})" for net in names]:
        if name not in waves:
            raise TrimError(f"{Path(path).name}: no column {name}")
    carries = [crossings(waves["time"], waves[f"v({net})"], vdd / 2) for net in names]
    try:
        stages = stage_delays(carries, windows.edges, names)
    except ChainError as error:
        raise TrimError(f"{Path(path).name}: {error}") from None
    launched = [single_crossing(carries[0], window, names[0])[1] for window in windows.edges]
    if launched != ["rise", "fall"]:
        raise TrimError(f"{Path(path).name}: the carry in goes {' then '.join(launched)}, where it should rise "
                        "then fall")
    for k, stage in enumerate(stages):
        # an even slice inverts, so c1 falls where the carry in rises
        wanted = ["fall", "rise"] if k % 2 == 0 else ["rise", "fall"]
        got = [edge for edge, _ in stage]
        if got != wanted:
            raise TrimError(f"{Path(path).name}: {names[k + 1]} goes {' then '.join(got)}, where the chain gives "
                            f"{' then '.join(wanted)}")
    return Delays([stage[0][1] for stage in stages], [stage[1][1] for stage in stages])


# search

def pair_errors(delays, target):
    """Error of each slice's pair in ps: the stage that its NMOS drives and the stage after it in the same
    direction. An even slice's NMOS pulls c(k+1) down with the carry in rising, so its pair is stages k and
    k + 1 of the rise; an odd slice's NMOS pulls down with the carry in falling, and its pair is stages k - 1
    and k of the fall. The pairs of each direction cover its eight stages once."""
    errors = []
    for k in range(BITS):
        if k % 2 == 0:
            stages, got, wanted = (k, k + 1), delays.rise, target.rise
        else:
            stages, got, wanted = (k - 1, k), delays.fall, target.fall
        errors.append(sum(got[j] - wanted[j] for j in stages) * 1e12)
    return np.array(errors)


def misses(delays, target):
    """8-bit delay errors, rise and fall, in ps."""
    return ((delays.rise_total - target.rise_total) * 1e12, (delays.fall_total - target.fall_total) * 1e12)


def shares(delays, target):
    """Each slice's share of its direction's 8-bit error in ps: a quarter of the rise for an even slice, a
    quarter of the fall for an odd one."""
    rise, fall = misses(delays, target)
    return np.array([rise / (BITS // 2) if k % 2 == 0 else fall / (BITS // 2) for k in range(BITS)])


def secant(slopes, before, after, errors_before, errors_after, least_move=SECANT_MOVE_V):
    """Diagonal secant update: each slice's slope from its own pair, kept where its VPW moved less than
    least_move or the new slope has the wrong sign."""
    slopes = np.array(slopes, dtype=float)
    for k in range(len(slopes)):
        moved = after[k] - before[k]
        # rounding aside, so that exactly least_move counts
        if abs(moved) < least_move - 1e-9:
            continue
        slope = (errors_after[k] - errors_before[k]) / moved
        if slope < 0:
            slopes[k] = slope
    return slopes


def first_slopes(shares_ps, slopes):
    """Slopes of the first step: the given slope, or the share over TARGET_VPW where that is steeper. A sample
    without mismatch loses its zero-bias share at TARGET_VPW, so the steeper slope keeps a corner whose body
    effect is stronger than typ's from overshooting. A step that overshoots makes least_squares shrink its
    trust region, which a search of three steps cannot afford."""
    slopes = np.array(slopes, dtype=float)
    for k, share in enumerate(shares_ps):
        slopes[k] = min(slopes[k], -share / TARGET_VPW)
    return slopes


def on_bound(vpw, low=LOW, high=HIGH):
    return [k for k, value in enumerate(vpw) if value - low < ON_BOUND_V or high - value < ON_BOUND_V]


def best(points, target):
    """The point (vpw, delays, ...) whose worse 8-bit miss is least; the first of equals."""
    return min(points, key=lambda point: max(map(abs, misses(point[1], target))))


def met(delays, target, tolerance_ps=TOLERANCE_PS):
    return max(abs(miss) for miss in misses(delays, target)) <= tolerance_ps


def unmet(vpw, delays, target, tolerance_ps=TOLERANCE_PS):
    """1 where the final run misses either 8-bit target or a VPW ended on a bound, else 0."""
    return int(not met(delays, target, tolerance_ps) or bool(on_bound(vpw)))


@dataclass
class Search:
    """The trim of one sample. simulate(vpw) runs the chain and gives its Delays; budget is the number of
    runs that the search may make, the zero-bias run among them.

    least_squares holds each VPW to the trim range. Its residuals are the slices' shares of the 8-bit errors
    and its Jacobian is diagonal, each slice's slope from its own pair, so a step moves every slice of one
    direction by its share over its own slope and the four shares add up to the whole error."""
    simulate: object
    target: Delays
    budget: int
    tolerance_ps: float = TOLERANCE_PS
    slopes: np.ndarray = None
    points: list = field(default_factory=list)

    def __post_init__(self):
        if self.slopes is None:
            self.slopes = np.full(BITS, SENSITIVITY_PS_PER_V)

    def delays(self, vpw):
        key = tuple(rounded(vpw))
        for point, delays, _ in self.points:
            if point == key:
                return delays
        if len(self.points) >= self.budget:
            raise Capped()
        delays = self.simulate(list(key))
        errors = pair_errors(delays, self.target)
        if self.points:
            before, _, errors_before = self.points[-1]
            self.slopes = secant(self.slopes, before, key, errors_before, errors)
        else:
            self.slopes = first_slopes(shares(delays, self.target), self.slopes)
        self.points.append((key, delays, errors))
        return delays

    def residuals(self, vpw):
        delays = self.delays(vpw)
        if met(delays, self.target, self.tolerance_ps):
            raise Met()
        return shares(delays, self.target)

    def jacobian(self, vpw):
        return np.diag(self.slopes)

    def run(self):
        """Final VPW values, the best run of the search, and how the search ended (met, cap or scipy)."""
        try:
            least_squares(self.residuals, np.zeros(BITS), jac=self.jacobian, bounds=(LOW, HIGH),
                          method="dogbox", x_scale=1.0, max_nfev=10 * self.budget)
            ending = "scipy"
        except Met:
            ending = "met"
        except Capped:
            ending = "cap"
        return list(best(self.points, self.target)[0]), ending


# runs

@dataclass
class Sample:
    zero: Delays
    target: Delays
    final: Delays
    vpw: list
    ending: str
    unmet: int
    runs: int
    seconds: float
    section: Section


def measure(netlist, corner, seed, folder, header_text, budget=RUNS, log=print):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    section = mismatch_section(header_text)
    log(f"models: {section}")
    spice.write_spiceinit(folder)
    (folder / "trim_mismatch.spice").write_text(header_text)
    (folder / "trim_nominal.spice").write_text(nominal_header(header_text))
    (folder / "trim_cells.spice").write_text(netlist)
    (folder / "trim_driver.spice").write_text(kit_driver())
    instance = array_instance(netlist)
    windows = Windows(BITS * STAGE_NS * 1e-9)
    count, seconds = 0, 0.0

    def run(name, header, vpw):
        nonlocal count, seconds
        if count >= budget:
            raise Capped()
        count += 1
        deck = write_deck(name, header, seed, vpw, windows, corner, folder, instance)
        result = spice.run(deck)
        seconds += result.seconds
        return read_delays(deck.with_suffix(".txt"), windows, corner.vdd)

    target = run("nominal", "trim_nominal.spice", [TARGET_VPW] * BITS)
    windows = ripple_windows(target)
    steps = iter(range(1, budget))

    def sample(vpw):
        index = next(steps)
        return run("zero" if index == 1 else f"step{index - 1}", "trim_mismatch.spice", vpw)

    # the nominal run and the final run come out of the budget
    search = Search(sample, target, budget - 2)
    vpw, ending = search.run()
    zero = search.points[0][1]
    final = run("final", "trim_mismatch.spice", vpw)
    kept = next(delays for point, delays, _ in search.points if list(point) == rounded(vpw))
    if max(abs(a - b) for a, b in zip(final.rise + final.fall, kept.rise + kept.fall)) > 1e-14:
        raise TrimError("the final run differs from the search's run at the same VPW, so the sample's mismatch "
                        "was not drawn alike in both")
    return Sample(zero, target, final, vpw, ending, unmet(vpw, final, target), count, seconds, section)


def figures(sample):
    return {"c8_rise_zero_ps": sample.zero.rise_total * 1e12, "c8_fall_zero_ps": sample.zero.fall_total * 1e12,
            "c8_rise_trimmed_ps": sample.final.rise_total * 1e12,
            "c8_fall_trimmed_ps": sample.final.fall_total * 1e12, "unmet": sample.unmet}


def record(sample, seed, corner):
    """Everything that the study tables are made from, in ps and V."""
    stages = lambda delays: {"rise": [value * 1e12 for value in delays.rise],
                             "fall": [value * 1e12 for value in delays.fall]}
    return {"seed": seed, "corner": corner.name, "section": str(sample.section), "vpw": sample.vpw,
            "ending": sample.ending, "unmet": sample.unmet, "runs": sample.runs, "seconds": sample.seconds,
            "zero": stages(sample.zero), "target": stages(sample.target), "final": stages(sample.final)}


def netlist_path(given=None):
    if given:
        return given
    if os.environ.get("SIGNOFF_NETLIST"):
        return os.environ["SIGNOFF_NETLIST"]
    return f"build/extracted/{CELL}.spice"


def main(argv=None):
    environment = os.environ
    parser = argparse.ArgumentParser(prog="python3 -m sera.trim")
    parser.add_argument("--netlist", help=f"the extracted array (default: $SIGNOFF_NETLIST, else "
                        f"build/extracted/{CELL}.spice)")
    parser.add_argument("--seed", type=int, default=int(environment.get("SIGNOFF_SEED", 0) or 0),
                        help="mismatch sample (default: $SIGNOFF_SEED)")
    chain.add_corner_arguments(parser, environment)
    parser.add_argument("--folder", default=environment.get("SIGNOFF_DIR", "build/trim"))
    parser.add_argument("--models-only", action="store_true", help="name the model section and stop")
    args = parser.parse_args(argv)

    corner = chain.corner_of(args)
    log = lambda text: print(f"trim: {text}", file=sys.stderr)
    try:
        if args.seed < 1:
            raise TrimError("no mismatch sample: give --seed or set SIGNOFF_SEED to 1 or more")
        header = environment.get("SIGNOFF_HEADER")
        header_text = Path(header).read_text() if header else own_header(corner, args.seed)
        if args.models_only:
            log(f"models: {mismatch_section(header_text)}")
            return 0
        netlist = Path(netlist_path(args.netlist)).read_text()
        sample = measure(netlist, corner, args.seed, args.folder, header_text, log=log)
    except (TrimError, ChainError, SpiceError, OSError) as error:
        log(str(error))
        return 1
    # the study tables are made from these
    (Path(args.folder) / "trim.json").write_text(json.dumps(record(sample, args.seed, corner), indent=1) + "\n")
    for name, value in figures(sample).items():
        print(f"{name} = {value:.6g}")
    log(f"seed {args.seed}, VPW {' '.join(f'{value:.4f}' for value in sample.vpw)} V, search ended by "
        f"{sample.ending}")
    log(f"{corner.name}, {sample.runs} chain runs, ngspice {sample.seconds:.1f} core-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
