import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^step (\w+): (\d+) s, ([\d.]+) core-minutes, exit (\d+)$", re.M)

# two processes that each burn a second of processor time and print what they used; the step prints minutes to 0.6 s
BURN = ("import resource, time\n"
        "end = time.process_time() + 1.0\n"
        "while time.process_time() < end: pass\n"
        "print(resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_stime)\n")


def run(*command):
    return subprocess.run(["bash", str(ROOT / "scripts" / "timed"), *command], capture_output=True, text=True)


def test_core_minutes_of_parallel_children():
    result = run("burn", "bash", "-c", f"python3 -c '{BURN}' & python3 -c '{BURN}' & wait")
    used = sum(float(value) for value in result.stdout.split()[:2])
    found = LINE.search(result.stdout)
    assert found and found[1] == "burn" and found[4] == "0"
    # the two children together, not the wall time of about one second
    assert abs(float(found[3]) * 60 - used) < 0.4
    assert used > 1.8


def test_exit_status_kept():
    result = run("fails", "bash", "-c", "exit 3")
    assert result.returncode == 3
    assert LINE.search(result.stdout)[4] == "3"
