# SERA

SERA generates pitch-matched full-adder bit slices for IHP SG13G2. Every slice has its NMOS in an isolated p-well, so the p-body (VPW) and the n-well (VNW) of each slice are ports of their own and can be biased apart from VSS and VDD. Slices abut left to right at a fixed pitch, and the generator tiles them into 4-, 8- and 16-bit ripple-carry arrays (sera_rca4, sera_rca8, sera_rca16) that are placed as macros in OpenROAD blocks.

A team that places an array or slices in its own OpenROAD block starts with doc/usage.rst.

## Commands

Build the library (creates the virtual environment `.venv`, installs the package with `klayout`, `scipy` and `pytest` from PyPI, and writes every layout, netlist and view under `build/`):

    make library

Pass the tests (unit tests, build, extraction, characterisation at every corner and the whole sign-off run):

    make test

`bash .ci/run` installs the missing Debian packages (make, patch, python3-venv), checks the tools and runs the second command, as CI does.

Every Python command runs in `.venv`, which make creates with the first `python3` on PATH (another can be given as `PYTHON3=python3.12`). A venv of the project's own is used because a distribution's Python (Debian's, for one) refuses packages that pip installs, so the two commands work alike on every machine. If `.venv/bin/python` cannot import `klayout` or `pytest`, a target stops with a message that names the missing module. `rm -rf .venv` followed by `make library` makes a new one.

Commands in `signoff/sera.toml` (fault builds, bench commands) must call the interpreter by its path from the project root, as in `.venv/bin/python -m sera build`. Signoff runs them from the root of the project or of a copy of it, and every copy holds its own copy of `.venv` whose installed package points into that copy. A bare `python3` is whatever comes first on PATH, which need not have `klayout`.

## Required tools

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, benches, rebuilt views and faults |
| Python 3.11 or newer, with `venv` | creates `.venv` (on Debian, the python3-venv package) |
| Magic 8.3 | the kit's device generators |
| KLayout | the kit's DRC deck (the layouts are drawn with the `klayout` module in `.venv`) |
| ngspice | the characteriser, and `signoff` |
| netgen | used by `signoff` |
| OpenROAD | places and routes the routed block (`make block`), and is used by `signoff` |
| Icarus Verilog (`iverilog`, `vvp`) | used by `signoff` to run the Verilog models |
| OpenSTA (`sta`) | writes the timing models of the arrays (`write_timing_model`) |
| Yosys | synthesis in the OpenROAD flow scripts, and the equivalence proof of the macro block |
| Verilator | used by `signoff` to run the macro block's testbench |
| OpenROAD flow scripts (`FLOW_HOME`) | place and route the macro block `adder8` in both variants |

`PDK_ROOT` must be set to the folder that contains the ihp-sg13g2 kit (devices, rules and models). `FLOW_HOME` must name OpenROAD-flow-scripts' `flow` folder, whose ihp-sg13g2 platform gives the OpenRCX rules that time the routed block and the flow that builds the macro block.

Only a run of `signoff run signoff/sera.toml` or `signoff run signoff/adder8.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is a row of `signoff/pending`, which lists with its reason everything of release one that is not built or not met yet. CI prints that list at the end of each run.

## Generator

    .venv/bin/python -m sera build [CELL ...] [--pitch UM] [--drive N] [--fingers N] [--out build] [--publish cells]

| Option | Meaning | Default |
| --- | --- | --- |
| CELL | sera_fa_mirror_1, sera_fa_mirror_2, sera_fa_minterm_1, sera_fa_even_1, sera_fa_odd_1, sera_ha_1, sera_inv_1, sera_endcap, sera_spacer_1, sera_spacer_2, sera_spacer_4, sera_biasfeed, and the arrays sera_rca4, sera_rca8 and sera_rca16, which bring their slices and end caps into the build | all |
| --pitch | slice pitch, a multiple of the 1.44 um site | least pitch that fits the mirror, even and odd slices (14.40 um at drive 1) |
| --drive | drive strength of the cells named at drive 1; a cell's name ends in it (sera_fa_even_2 at drive 2), and a cell named at another drive keeps it at drive 1 | 1 |
| --fingers | fingers of the carry-stage devices | the drive |
| --out | folder of every output, device cache included | build |
| --publish | copy the views into this folder as well | none |

A value out of range stops the build with a message that names the least legal value, and nothing is written. Devices are cached in `build/devices`.

| Output | Path |
| --- | --- |
| layout | build/gds/CELL.gds |
| CDL, LEF, Verilog | build/cells/CELL/ |
| site LEF | build/cells/sera_slice.lef |
| extracted netlist | build/extracted/CELL.spice (`signoff extract`) |

The sizing sweep that chose the device sizes is `.venv/bin/python scripts/sweep_layout.py [SIZING ...]`, which builds and extracts each sizing in a copy of the project under build/sweep_layout, measures its carry-slew ratio and the S delay that the carry load adds, characterises it at typ, routes the block and runs the block-timing bench and the chain bench on it (doc/cells.rst). A sizing takes about 3 minutes on 8 cores.

The views in `cells/` are generated by `make views` and compared with fresh ones by the sign-off run. GDS, extraction output and waveforms are never committed.

## Characterisation

    .venv/bin/python -m sera characterise [CELL ...] [--corner NAME] [-j N] [--out build/char] [--lib build/lib/sera_{corner}.lib]

| Option | Meaning | Default |
| --- | --- | --- |
| CELL | cells to characterise | the seven logic cells |
| --corner | a corner of `signoff/sera.limits.toml`; may be repeated | every corner |
| -j | ngspice processes at once, one thread each | the number of cores |
| --out | run folders, one for each input edge and side state, and report.json | build/char |
| --lib | Liberty written for each corner | build/lib/sera_{corner}.lib |

It reads the extracted netlists from `build/extracted/`, so `signoff extract` runs first. `make liberty` builds, extracts, characterises, copies the Liberty into `lib/`, where it is committed (generated by `python3 -m sera characterise`), and rewrites the views in `cells/`, whose Verilog `specify` delays come from the typical Liberty. `make test` characterises into `build/lib/`, and the sign-off run compares that with `lib/`. The method, the tables and the hand checks are in doc/characterisation.rst.

`make datasheets` runs `.venv/bin/python -m sera datasheets [CELL ...] [--lib lib] [--gds build/gds] [--lef cells] [--out doc/datasheets]`, which writes a page and a layout picture for each cell into doc/datasheets/ from the cell's record, LEF and GDS and the Liberty of every corner. `make liberty` ends with it, and `make test` writes build/datasheets/ from the same committed Liberty and the fresh GDS and LEF, for the sign-off run to compare with the committed pages.

## Routed block

`make block` places and routes `sera_routed`, a block of every row cell drawn so far, with OpenROAD (`blocks/routed/flow.tcl`) into `build/block/`, and merges its GDS from the cells' own layouts with `.venv/bin/python -m sera.blockgds`. `make test` builds it before the sign-off run, whose `routed` item judges it. The flow, the grids and the results are in doc/block.rst.

`.venv/bin/python -m sera.macromodel [CELL ...] [--liberty lib] [--views cells] [--out build/macromodel] [--context cells/sera_rca_context]` writes the timing model of each array at every corner with OpenSTA's `write_timing_model` and repairs what it writes. Its slices are those of the context Liberty, whose sum tables the generator times in the extracted `sera_rca4` (`build/extracted/sera_rca4.spice`) at every point of their load index unless `--context` names a committed one, and each table point of the model is OpenSTA's slowest arrival on those slices at that point's load. `make liberty` writes the committed models and context Liberty into cells/, and `make test` writes fresh ones for the sign-off run to compare. The signoff bench `macro_model` (`.venv/bin/python -m sera.macromodel bench`) holds six arcs of each model, both edges, against ngspice on the extracted arrays at the register's D load, and the odd slices' three sum arcs again at the third point of the output's load index; `--points K ...` times every arc at those points of the index instead (doc/arrays.rst, Timing model).

`make adder8` builds the macro block `adder8` in two variants with the OpenROAD flow scripts of FLOW_HOME (`bash blocks/adder8/build.sh sera kit`): `sera_rca8` placed as a macro among kit rows, and the same adder synthesised from `sg13g2_stdcell` gates, into build/adder8/. `signoff run signoff/adder8.toml` signs off the first and `signoff run signoff/adder8.toml -D variant=kit` the second, and `make test` runs both after the library's run. The floorplan, the supply and bias wiring and the results are in doc/block.rst, Macro block.

`.venv/bin/python -m sera.kitcompare [--sera DIR] [--kit DIR] [--corner NAME] [--no-wires]` compares the two variants of `adder8`: the adder's cell area, the worst register-to-register path in OpenSTA and the energy per add in ngspice on the extracted array and on the kit adder's cells, as ratios of SERA over kit. The signoff bench `kit_comparison` runs it, so `make test` builds both variants before the library's sign-off run (doc/block.rst, Comparison with the kit adder).

`make block-timing` times the block with OpenSTA at every corner, on parasitics extracted by OpenRCX, and sets its carry paths against the chain testbench's simulation of the same extracted slices (`.venv/bin/python -m sera.blocktiming [--folder build/timing] [--report blocks/routed/timing.md] [-j 2]`). It writes the generated blocks/routed/timing.md. FLOW_HOME must name the OpenROAD-flow-scripts folder whose platforms/ihp-sg13g2 holds rcx_patterns.rules.

The signoff bench `block_timing` (`.venv/bin/python -m sera.blocktiming bench`) times the block's 8-bit alternating adder with OpenSTA at each corner and simulates the worst path to each of its nine outputs on the extracted slices with ngspice. It reads `build/block/sera_routed.odb`, so `make block` or `make test` builds the block before the sign-off run. Outside signoff, `.venv/bin/python -m sera.blocktiming bench [--corner NAME] [--folder build/block_timing]` runs one corner. The method and the figures are in doc/block.rst.

`.venv/bin/python -m sera.carryslew [--lib lib/sera_{corner}.lib] [--corner NAME] [--netlist FILE]` prints the carry-slew ratio of each slice from the Liberty, the output transition of the slowest A or B arc into the carry output over that of the carry-input arc at the tables' middle point. With a netlist it simulates the same point again. The signoff bench `carry_slew` runs it at every corner (doc/characterisation.rst).

`.venv/bin/python -m sera.arraybench --netlist FILE ... [--bits 4 8 16] [--corner NAME] [--folder build/arraybench] [-j N]` runs the 4-, 8- and 16-bit arrays through a fixed list of vectors with every carry-propagate length, checks every sum against a + b + ci, and prints the worst delay for each length, its ratio to the chain testbench's alternating chain of the same slices and the energy per add. The signoff bench `array` runs it at typ and slow in place of the arrays' logic and arcs checks (doc/arraybench.rst).

`.venv/bin/python -m sera.chainfit --netlist FILE ... [--corner NAME] [--folder build/chainfit] [-j N] [--search-all]` fits t_D = (N-1) t_carry + t_sum over the extracted 4-, 8- and 16-bit arrays for each edge, from the worst input to the last sum, and compares t_carry with one even and one odd slice between real neighbours. The signoff bench `chain_fit` runs it at every corner (doc/studies.rst, Carry chain).

`.venv/bin/python -m sera.cellsta [--corner NAME] [--report FILE]` times each of the drive-2 mirror slice, the minterm reference, the half adder and the inverter alone in OpenSTA, every input switching, and holds each output's worst path against ngspice of the same edges on the extracted netlist (doc/characterisation.rst).

`scripts/kit_compare.py` prints the delays of A to S and carry in to carry out at a grid point beside those of the kit's sg13g2_xor2_1 and sg13g2_a22oi_1. With `--cells` it prints the area, leakage, pin capacitance and delays of the half adder beside sg13g2_xor2_1 and sg13g2_and2_1, of the inverter beside sg13g2_inv_1, and of the drive-2 mirror and the minterm reference beside sera_fa_mirror_1, at one point of the kit's grid (doc/cells.rst).

## Studies

`.venv/bin/python -m sera.truthtables [CELL ...] [--table FILE]` simulates every input vector of the adders on their extracted netlists and checks S, the carry, P and G against the lecture's tables in `tests/fixtures/lecture`, which `scripts/lecture_tables.py SOURCE tests/fixtures/lecture` copied from the lecture's transcript. `.venv/bin/python -m sera.devicecount CELL ... [--table FILE]` counts the devices of each cell in its CDL and its extracted netlist, with fingers merged. Both run as signoff benches (`truth_tables`, `device_counts`), and `--table` writes the result tables included by doc/studies.rst.

## Documents

| Document | Contents |
| --- | --- |
| doc/usage.rst | using the library in an OpenROAD block: views, arrays as macros, slices in rows, supplies and bias |
| doc/frame.rst | the slice frame: site, rails, pins, straps and wells, and the cut check of every layout |
| doc/cells.rst | circuits and device sizes |
| doc/arrays.rst | the 4-, 8- and 16-bit arrays: tiling, ports, guard bands and checks |
| doc/chain.rst | the chain testbench: carry delay, the operand path from B0 and energy per add against a kit-gate adder |
| doc/arraybench.rst | the array testbench: results, delay for each carry-propagate length and energy per add of the arrays |
| doc/studies.rst | truth tables, P and G against the lecture's tables, and device counts |
| doc/characterisation.rst | the Liberty: method, tables, figures and hand checks |
| doc/block.rst | the routed block: flow, supply and bias grids, results, timing; the macro block adder8 and its comparison with the kit adder |
| doc/biascheck.rst | the bias-net check of the blocks and arrays |
| doc/datasheets/ | one page per cell, generated |
| doc/design_review.rst | the review findings and the test or run that covers each |
| doc/index.rst | the table of contents of the manual |
