import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "adder8"
CASES = ROOT / "tests" / "cases" / "adder8"
spec = importlib.util.spec_from_file_location("adder8_equiv", ROOT / "scripts" / "adder8_equiv.py")
adder8_equiv = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adder8_equiv)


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


def equiv(tmp_path, netlist):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "adder8_equiv.py"), str(netlist), "--folder",
                           str(tmp_path / "equiv")], capture_output=True, text=True, timeout=600, cwd=ROOT)


def test_equiv_proves_the_flow_netlist(tmp_path):
    run = equiv(tmp_path, CASES / "synth_sera.v")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "at all 37 points" in run.stdout


def test_equiv_fails_two_swapped_operand_bits(tmp_path):
    text = (CASES / "synth_sera.v").read_text()
    pins = r"\a_q[1] , \a_q[0]  })"
    assert text.count(pins) == 1
    swapped = tmp_path / "synth_sera_swapped_a.v"
    swapped.write_text(text.replace(pins, r"\a_q[0] , \a_q[1]  })"))
    run = equiv(tmp_path, swapped)
    assert run.returncode == 1
    assert "unproven" in run.stdout


def test_equiv_fails_a_truncated_netlist(tmp_path):
    truncated = tmp_path / "synth_sera_truncated.v"
    truncated.write_text("\n".join((CASES / "synth_sera.v").read_text().splitlines()[:100]) + "\n")
    run = equiv(tmp_path, truncated)
    assert run.returncode == 2
    assert "yosys stopped" in run.stderr


def test_equiv_fails_a_missing_netlist(tmp_path):
    run = equiv(tmp_path, CASES / "missing.v")
    assert run.returncode == 2
    assert "no netlist" in run.stderr


def test_equiv_summary_read_both_ways():
    assert adder8_equiv.verdict("Of those cells 36 are proven and 1 are unproven.") == (36, 1)
    assert adder8_equiv.verdict("Of those cells 1 are proven and 36 are unproven.") == (1, 36)
    with pytest.raises(adder8_equiv.EquivError, match="no equivalence summary"):
        adder8_equiv.verdict("Found 37 $equiv cells in equiv:")
