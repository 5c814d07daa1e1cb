import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class SpiceError(Exception):
    pass


@dataclass
class Result:
    deck: Path
    log: str
    seconds: float  # user and system time of the ngspice process


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise SpiceError("PDK_ROOT does not hold ihp-sg13g2")
    return root


def write_spiceinit(folder):
    """The kit's .spiceinit, held to one thread, so that runs in parallel do not share cores."""
    init = (Path(pdk_root()) / SPICEINIT).read_text()
    (Path(folder) / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def subckt_ports(netlist, cell):
    text = netlist.replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SpiceError(f"no subcircuit {cell} in the netlist")


# runs

def log_errors(text):
    return [line.strip() for line in text.splitlines()
            if line.lower().startswith("error") or "simulation(s) aborted" in line]


def run(deck):
    """ngspice -b on one deck in its own folder, writing DECK.log beside it."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"no deck {deck}")
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                   stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives this child's own usage, where getrusage would sum every child so far
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if process.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {process.returncode}"
        raise SpiceError(f"ngspice failed on {deck} ({reason}, see {log})")
    return Result(deck, text, usage.ru_utime + usage.ru_stime)


def run_all(decks, processes=None):
    """Every deck, at most processes at once (default: one for each core); every failed deck is named."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    limit = (os.cpu_count() or 1) if processes is None else processes
    if limit < 1:
        raise SpiceError(f"{limit} ngspice processes")

    def attempt(deck):
        try:
            return run(deck), None
        except SpiceError as error:
            return None, error

    with ThreadPoolExecutor(max_workers=limit) as pool:
        outcomes = list(pool.map(attempt, decks))
    failed = [str(error) for _, error in outcomes if error is not None]
    if failed:
        raise SpiceError("; ".join(failed))
    return [result for result, _ in outcomes]


# waveforms

def read_waveforms(path, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "time":
        raise SpiceError(f"{path}: no header line")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} values where {len(names)} were expected")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: value not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise SpiceError(f"{path}:{number}: time goes back")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SpiceError(f"{path}: fewer than two time points")
    if stop is not None and columns[0][-1] < stop * (1 - 1e-6):
        raise SpiceError(f"{path}: ends at {columns[0][-1]:.4g} s, before {stop:.4g} s")
    return dict(zip(names, columns))


def crossings(times, values, level):
    """(time, edge) of every crossing of level, interpolated linearly."""
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1], values[k]
        if (before < level) != (after < level):
            time = times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (after - before)
            found.append((time, "rise" if after > before else "fall"))
    return found
