import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "adder8"
CASES = ROOT / "tests" / "cases" / "adder8"


def bench(tmp_path, core, plusargs):
    program = tmp_path / "obj"
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "adder8_tb", "-Mdir",
                            str(program), str(BLOCK / "adder8_tb.sv"), str(BLOCK / "adder8.v"), str(core)],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([str(program / "Vadder8_tb"), *plusargs], capture_output=True, text=True, timeout=60)
    return [line for line in run.stdout.splitlines() if not line.startswith("- ")]


def test_bench_passes_the_kit_core(tmp_path):
    lines = bench(tmp_path, BLOCK / "core_kit.v", ["+test=workload", "+period_ns=4"])
    assert lines[-1] == "BENCH PASS"
    assert "FIGURE cycles 1100" in lines


def test_bench_fails_a_core_wrong_only_at_full_propagate(tmp_path):
    lines = bench(tmp_path, CASES / "core_full_propagate_drops_ci.v", ["+test=check", "+seed=2", "+period_ns=4"])
    assert lines[-1].startswith("BENCH FAIL")


@pytest.mark.parametrize("arguments, message", [(["nokit"], "no variant nokit"), ([], "usage")])
def test_build_refuses_an_unknown_variant(arguments, message):
    run = subprocess.run(["bash", str(BLOCK / "build.sh"), *arguments], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


def test_build_needs_the_flow(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    run = subprocess.run(["bash", str(BLOCK / "build.sh"), "kit"], capture_output=True, text=True, timeout=60,
                         env=environment)
    assert run.returncode != 0
    assert "FLOW_HOME is not set" in run.stdout + run.stderr
