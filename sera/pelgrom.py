import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .circuits import SIZING

PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KINDS = ("nmos", "pmos")
NAMES = ("delvto", "factuo", "dw", "dl")
# alpha-power law at typ: velocity saturation exponent and gate overdrive VDD - |VT|; both are assumptions of
# the estimate, not kit parameters
ALPHA = 1.3
OVERDRIVE_V = 0.8
LENGTH_UM = 0.13


class PelgromError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    width_um: float
    length_um: float = LENGTH_UM


def read_parameters(path):
    """{(kind, name): value} from the kit's lines .param sg13g2_lv_KIND_NAME_mm = value, and the line numbers
    read."""
    found, lines = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = re.fullmatch(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1], match[2]] = float(match[3])
            except ValueError:
                raise PelgromError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            lines.append(number)
    missing = [f"{kind} {name}" for kind in KINDS for name in NAMES if (kind, name) not in found]
    if missing:
        raise PelgromError(f"{path} lacks the mismatch parameters {', '.join(missing)}")
    return found, (min(lines), max(lines))


def current_sigma(parameters, device, alpha=ALPHA, overdrive=OVERDRIVE_V):
    """Relative sigma of one device's drive current: threshold (delvto over the root of the area, scaled by
    alpha over the overdrive), mobility (factuo over the root of the area), width and length."""
    area = device.width_um * device.length_um
    threshold = parameters[device.kind, "delvto"] / math.sqrt(area) * alpha / overdrive
    mobility = parameters[device.kind, "factuo"] / math.sqrt(area)
    width = parameters[device.kind, "dw"] / (device.width_um * 1e-6)
    length = parameters[device.kind, "dl"] / (device.length_um * 1e-6)
    return math.sqrt(threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2)


def stage_sigma(parameters, delay, stack, alpha=ALPHA, overdrive=OVERDRIVE_V):
    """Sigma of one stage's delay, whose pull network is the series stack of devices; each of n devices in
    series carries 1/n of the stack's resistance."""
    share = 1 / len(stack)
    return delay * math.sqrt(sum((share * current_sigma(parameters, device, alpha, overdrive)) ** 2
                                 for device in stack))


def chain_sigma(parameters, stages, alpha=ALPHA, overdrive=OVERDRIVE_V):
    """Sigma of a chain of independent stages, each (delay, stack)."""
    return math.sqrt(sum(stage_sigma(parameters, delay, stack, alpha, overdrive) ** 2 for delay, stack in stages))


def carry_stacks(edge, bits=8):
    """Pull stacks of each carry stage with A = 1 and B = 0: the carry-in device and the on device of the
    A or B pair, both at the carry sizing. Stage k is pulled down by NMOS where k and the edge's parity
    agree (rise: even stages)."""
    nmos = [Device("nmos", SIZING.carry_n)] * 2
    pmos = [Device("pmos", SIZING.carry_p)] * 2
    down = 0 if edge == "rise" else 1
    return [nmos if k % 2 == down else pmos for k in range(bits)]


def estimate(parameters, delays_ps):
    """Sigma of the 8-bit carry delay by edge, from the stage delays {edge: [ps]}."""
    return {edge: chain_sigma(parameters, list(zip(delays, carry_stacks(edge, len(delays)))))
            for edge, delays in delays_ps.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sera.pelgrom")
    parser.add_argument("folder", help="output folder of the trim bench's samples, whose mean zero-bias stage "
                        "delays are used")
    args = parser.parse_args(argv)
    try:
        path = Path(spice.pdk_root()) / PARAMETERS
        parameters, (first, last) = read_parameters(path)
        samples = [json.loads(record.read_text())["zero"] for record in sorted(Path(args.folder).rglob("trim.json"))]
        if not samples:
            raise PelgromError(f"no trim.json under {args.folder}")
        means = {edge: [sum(sample[edge][k] for sample in samples) / len(samples) for k in range(len(samples[0][edge]))]
                 for edge in ("rise", "fall")}
        sigmas = estimate(parameters, means)
    except (PelgromError, spice.SpiceError, OSError, KeyError, ValueError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    print(f"pelgrom: {path.name}, lines {first} to {last}; mean stage delays of {len(samples)} samples",
          file=sys.stderr)
    for edge, sigma in sigmas.items():
        print(f"c8_{edge}_sigma_ps = {sigma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
