import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ("blocks/adder8/adder8.v", "blocks/adder8/core_sera.v")
ARRAY_MODEL = "cells/sera_rca8/sera_rca8.v"
KIT_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class EquivError(Exception):
    pass


def script(netlist, kit_lib):
    """Yosys proof of the RTL against a netlist. Both sides take the array's behavioural model, so the proof
    holds the registers and the array's connections, and not the array itself."""
    rtl = " ".join(str(ROOT / path) for path in RTL)
    model = ROOT / ARRAY_MODEL
    return "\n".join([
        f"read_verilog {model}",
        f"read_verilog {rtl}",
        "hierarchy -top adder8",
        "proc; flatten; opt_clean",
        "rename adder8 gold",
        "design -stash gold",
        f"read_liberty -ignore_miss_func {kit_lib}",
        f"read_verilog {model}",
        f"read_verilog {netlist}",
        "hierarchy -top adder8",
        "flatten; async2sync; opt_clean",
        "rename adder8 gate",
        "design -stash gate",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "equiv_make gold gate equiv",
        "hierarchy -top equiv",
        "equiv_simple -seq 2",
        "equiv_induct",
        "equiv_status",
    ]) + "\n"


def verdict(log):
    """(proven, unproven) from equiv_status; a log without its summary fails."""
    found = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", log)
    if not found:
        raise EquivError("yosys printed no equivalence summary")
    return int(found[1]), int(found[2])


def prove(netlist, folder, kit_lib):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise EquivError(f"no netlist {netlist}")
    if not Path(kit_lib).is_file():
        raise EquivError(f"no kit Liberty {kit_lib}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "equiv.ys").write_text(script(netlist.resolve(), kit_lib))
    run = subprocess.run(["yosys", "-q", "-l", str(folder / "equiv.log"), "-s", str(folder / "equiv.ys")],
                         capture_output=True, text=True, timeout=600)
    log = (folder / "equiv.log").read_text() if (folder / "equiv.log").is_file() else ""
    if run.returncode != 0:
        raise EquivError(f"yosys stopped: {(run.stderr or log).strip().splitlines()[-1:]}")
    return verdict(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/adder8_equiv.py")
    parser.add_argument("netlist", nargs="?", default="build/adder8/sera/final/1_2_yosys.v")
    parser.add_argument("--folder", default="build/adder8/equiv")
    args = parser.parse_args(argv)
    kit_lib = Path(os.environ.get("FLOW_HOME", "")) / KIT_LIB
    try:
        proven, unproven = prove(args.netlist, Path(args.folder), kit_lib)
    except EquivError as error:
        print(f"adder8 equiv: {error}", file=sys.stderr)
        return 2
    if unproven or not proven:
        print(f"adder8 equiv: {unproven} of {proven + unproven} points unproven, log in {args.folder}/equiv.log")
        return 1
    print(f"adder8 equiv: the netlist equals the RTL at all {proven} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
