import argparse
import json
import re
import statistics
import sys
from pathlib import Path

from . import spice, trim
from .chain import ChainError
from .spice import SpiceError
from .trim import BITS, Delays, TrimError


def records(folder):
    """trim.json of every sample under folder, by seed."""
    found = {}
    for path in sorted(Path(folder).rglob("trim.json")):
        record = json.loads(path.read_text())
        record["folder"] = path.parent
        found[record["seed"]] = record
    if len(found) < 2:
        raise TrimError(f"{folder} holds {len(found)} samples, where a sigma needs two or more")
    return dict(sorted(found.items()))


def delays(record, key):
    return Delays([value * 1e-12 for value in record[key]["rise"]], [value * 1e-12 for value in record[key]["fall"]])


def sigma(values):
    return statistics.stdev(values)


def node_sigmas(samples, key):
    """Sigma in ps of the delay from c0 to each of c1 to c8, by edge."""
    result = {}
    for edge in ("rise", "fall"):
        nodes = [delays(record, key).to_node(edge) for record in samples.values()]
        result[edge] = [sigma([node[k] * 1e12 for node in nodes]) for k in range(BITS)]
    return result


def rounded_runs(samples, step_mv, processes):
    """8-bit delays of each sample again, with every VPW rounded to step_mv; the decks are the final runs'."""
    decks = []
    for record in samples.values():
        folder = record["folder"]
        text = (folder / "final.sp").read_text()
        values = [round(value * 1000 / step_mv) * step_mv / 1000 for value in record["vpw"]]
        for bit, value in enumerate(values):
            text = re.sub(rf"(?m)^vpw{bit} vpw{bit} 0 \S+$", f"vpw{bit} vpw{bit} 0 {value:.4f}", text)
        text = text.replace("final.txt", "rounded.txt")
        deck = folder / "rounded.sp"
        deck.write_text(text)
        decks.append(deck)
    spice.run_all(decks, processes)
    result = {}
    for seed, record in samples.items():
        windows = trim.ripple_windows(delays(record, "target"))
        result[seed] = trim.read_delays(record["folder"] / "rounded.txt", windows, vdd_of(record["folder"] / "final.sp"))
    return result


def vdd_of(deck):
    found = re.search(r"(?m)^varray vdd 0 (\S+)$", Path(deck).read_text())
    if not found:
        raise TrimError(f"{deck} has no array supply")
    return float(found[1])


def summary(samples):
    zero = [delays(record, "zero") for record in samples.values()]
    final = [delays(record, "final") for record in samples.values()]
    target = delays(next(iter(samples.values())), "target")
    rows = {
        "zero": (sigma([d.rise_total * 1e12 for d in zero]), sigma([d.fall_total * 1e12 for d in zero])),
        "trimmed": (sigma([d.rise_total * 1e12 for d in final]), sigma([d.fall_total * 1e12 for d in final])),
        "zero_mean": (statistics.fmean([d.rise_total * 1e12 for d in zero]),
                      statistics.fmean([d.fall_total * 1e12 for d in zero])),
        "target": (target.rise_total * 1e12, target.fall_total * 1e12),
    }
    runs = [record["runs"] for record in samples.values()]
    even = [value for record in samples.values() for value in record["vpw"][0::2]]
    odd = [value for record in samples.values() for value in record["vpw"][1::2]]
    missed = [trim.misses(delays(record, "final"), target) for record in samples.values()]
    return {"rows": rows, "unmet": sum(record["unmet"] for record in samples.values()), "samples": len(samples),
            "runs": (min(runs), max(runs), sum(runs)), "core_minutes": sum(r["seconds"] for r in samples.values()) / 60,
            "even": (min(even), max(even)), "odd": (min(odd), max(odd)),
            "worst_miss": (max(abs(rise) for rise, _ in missed), max(abs(fall) for _, fall in missed)),
            "endings": {ending: [record["ending"] for record in samples.values()].count(ending)
                        for ending in ("met", "cap", "scipy")},
            "run_counts": {count: runs.count(count) for count in sorted(set(runs))},
            "section": next(iter(samples.values()))["section"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.trimstudy")
    parser.add_argument("folder", help="output folder of signoff sim ... trim --samples N, or of trim runs")
    parser.add_argument("--rounded-mv", type=float, help="also simulate every sample with its VPW rounded to "
                        "this step")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        samples = records(args.folder)
        found = summary(samples)
        nodes = {"zero": node_sigmas(samples, "zero"), "trimmed": node_sigmas(samples, "final")}
        rounded = rounded_runs(samples, args.rounded_mv, args.jobs) if args.rounded_mv else None
    except (TrimError, ChainError, SpiceError, OSError, KeyError, ValueError) as error:
        print(f"trimstudy: {error}", file=sys.stderr)
        return 1

    rows = found["rows"]
    print(f"models: {found['section']}; {found['samples']} samples, {found['unmet']} unmet")
    print(f"target (nominal at VPW = {trim.TARGET_VPW} V): rise {rows['target'][0]:.2f} ps, fall "
          f"{rows['target'][1]:.2f} ps; zero-bias mean rise {rows['zero_mean'][0]:.2f}, fall {rows['zero_mean'][1]:.2f}")
    for name in ("zero", "trimmed"):
        print(f"sigma {name}: rise {rows[name][0]:.3f} ps, fall {rows[name][1]:.3f} ps")
    print(f"reduction: rise {rows['trimmed'][0] / rows['zero'][0]:.4f}, fall {rows['trimmed'][1] / rows['zero'][1]:.4f}")
    low, high, total = found["runs"]
    print(f"chain runs a sample {low} to {high}, {total} in all; ngspice {found['core_minutes']:.2f} core-minutes")
    print(f"runs a sample: {found['run_counts']}; search ended by {found['endings']}")
    print(f"VPW even {found['even'][0]:.4f} to {found['even'][1]:.4f} V, odd {found['odd'][0]:.4f} to "
          f"{found['odd'][1]:.4f} V; worst final miss rise {found['worst_miss'][0]:.3f} ps, fall "
          f"{found['worst_miss'][1]:.3f} ps")
    for k in range(BITS):
        print(f"c{k + 1}: zero {nodes['zero']['rise'][k]:.3f} {nodes['zero']['fall'][k]:.3f}  trimmed "
              f"{nodes['trimmed']['rise'][k]:.3f} {nodes['trimmed']['fall'][k]:.3f}")
    if rounded:
        rise = [d.rise_total * 1e12 for d in rounded.values()]
        fall = [d.fall_total * 1e12 for d in rounded.values()]
        print(f"rounded to {args.rounded_mv:g} mV: sigma rise {sigma(rise):.3f} ps, fall {sigma(fall):.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
