Chain testbench
===============

The chain testbench measures ripple chains of extracted slices beside a ripple adder of kit gates, in the same run and at every corner. The kit-gate chain is the reference that the slices must beat, so every figure of a slice chain is also given as a ratio to the kit-gate figure of the same name. The testbench is ``sera/chain.py`` and runs as the signoff bench ``chain``.

Chains
------

.. list-table::
   :header-rows: 1

   * - Prefix
     - Chain
     - Bit 0, bit 1, ...
     - Carry nets c1, c2, ...
   * - alt4
     - 4-bit alternating chain
     - sera_fa_even_1, sera_fa_odd_1 in turn
     - inverted, true in turn
   * - alt8
     - 8-bit alternating chain
     - sera_fa_even_1, sera_fa_odd_1 in turn
     - inverted, true in turn
   * - mirror8
     - 8-bit mirror chain
     - sera_fa_mirror_1
     - true
   * - minterm8
     - 8-bit chain of the 32-transistor reference
     - sera_fa_minterm_1
     - true
   * - kit8
     - 8-bit ripple adder of ``sg13g2_stdcell`` gates
     - even and odd kit-gate bits in turn
     - inverted, true in turn

The carry in (c0) is true in every chain, and so is the last carry of every chain here. Slice instances are connected by the port names of their subcircuits, so a netlist with another port order needs no change to the testbench.

Every kit-gate bit forms P = xor2(A, B). An even bit takes the true carry C and gives CN = not (A B + C P) from ``sg13g2_a22oi_1``, with its sum from xor2(P, C). An odd bit takes CN and gives C = not ((CN + PN) GN) from ``sg13g2_o21ai_1``, with PN = xnor2(A, B), GN = nand2(A, B) and its sum from xnor2(P, CN). The carry is placed on the input next to the output node (B2 of the a22oi and A2 of the o21ai), which is the faster input of each gate.

Testbench circuit
-----------------

Every A, B and carry-in input is driven by ``sg13g2_inv_1`` from an ideal PWL source with 30 ps edges. The driver inverters have a supply of their own (``vdriver``), so their energy is not counted. Every S and the last carry are loaded with 2 fF, and every inner carry net is loaded only by the next stage. Each chain is simulated in a deck of its own with its own supply source (``vchain``), which also biases VNW. VPW and VSS are at 0 V.

Delay run
---------

A is 1 and B is 0 in every bit, so the carry ripples through the whole chain. The carry in rises at 0.5 ns and falls at 3.5 ns, and each edge has a window of 3 ns. The time step is at most 10 ps, which gave the same figures within 0.1 ps as a 2 ps step on alt8 at typ.

Each stage is timed from its own input crossing to its own output crossing at VDD/2, and the delay is filed under the edge of the output. In the alternating chains a falling carry is pulled down by NMOS and a rising one pulled up by PMOS, so the two edges differ and are reported apart. The first stage (driven by a driver inverter) and the last stage (loaded by 2 fF) are left out of the stage figures. Every carry net and the last S must cross VDD/2 exactly once in each window, otherwise the run fails.

Operand run
-----------

The operand run times a carry that is generated in bit 0 instead of one that enters at the carry in. It is made for alt8, mirror8, minterm8 and kit8, in the windows and with the time step of the delay run. A is 1 in every bit, every B bit other than B0 is 0 and the carry in is 0. B0 rises at 0.5 ns, so A + B = 256, the carry generated in bit 0 ripples to the top, S7 falls and the last carry rises. B0 falls at 3.5 ns, which kills the carry, and S7 rises again.

The path is timed from the crossing of b0 (the output of its driver inverter) at VDD/2 to that of S7, and the delay is filed under the edge of B0. B0 and S7 must each cross VDD/2 exactly once in each window. At 1 ps before the end of each window, every S and the last carry must be within 10% of a rail and hold A + B + carry in, otherwise the run fails.

Energy run
----------

The energy run applies 32 random vectors from ``random.Random(20261219)``: for each vector, A and B from ``getrandbits(8)`` and the carry in from ``getrandbits(1)``, in that order. All inputs start at 0, and a new vector is applied every 3 ns from 0.5 ns on. The period covers the slowest path of the slow corner (2.61 ns, mirror8 with the carry in rising to S7). The energy per add is the energy drawn from ``vchain`` over the 32 periods, divided by 32.

Every S and the last carry are sampled 1 ps before the end of each period. Each must be within 10% of a rail and hold the right sum, otherwise the run fails. The time step is at most 200 ps. Against a 50 ps step the energy per add changed by less than 0.5% at typ, and the energy ratio by less than 0.1%.

Figures
-------

Delays are in ps and energies in fJ. PREFIX is a chain of the table above, EDGE is ``rise`` or ``fall`` and N is the last bit (3 or 7).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - PREFIX_stage_EDGE_max_ps
     - largest inner-stage carry delay whose output edge is EDGE
   * - PREFIX_stage_EDGE_mean_ps
     - mean of the same inner-stage delays
   * - PREFIX_cin_EDGE_to_sN_ps
     - carry in switching with EDGE to S of the last bit
   * - PREFIX_cin_EDGE_to_cout_ps
     - carry in switching with EDGE to the last carry
   * - PREFIX_carry_to_sN_EDGE_ps
     - carry into the last bit to its S, by the edge of S
   * - PREFIX_operand_to_s7_EDGE_ps
     - B0 switching with EDGE to S7 in the operand run (alt8, mirror8, minterm8 and kit8)
   * - PREFIX_energy_fj
     - energy per add (alt8, mirror8, minterm8 and kit8)
   * - PREFIX_NAME_ratio
     - PREFIX_NAME over kit8_NAME (alt8, mirror8 and minterm8, and alt4 for the stage figures)

Specification rows
------------------

The rows are in ``signoff/sera.limits.toml``. The slices of this release meet every gating row (see Results below).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - chain_stage_rise_typ, chain_stage_fall_typ
     - alt8_stage_rise_max_ps, alt8_stage_fall_max_ps
     - at most 90 ps
     - typ_1p20V_25C
   * - chain_stage_rise_slow, chain_stage_fall_slow
     - alt8_stage_rise_max_ps, alt8_stage_fall_max_ps
     - at most 145 ps
     - slow_1p08V_125C
   * - chain_energy_ratio
     - alt8_energy_ratio
     - at most 1.2
     - typ_1p20V_25C
   * - chain_energy_ratio_corners (stretch)
     - alt8_energy_ratio
     - at most 1.2
     - every corner

The stretch row gates nothing. Signoff runs a bench only at the corners of its rows, and this row keeps the fast corner in every run.

Running
-------

Signoff runs the bench once for each corner with this entry of ``signoff/sera.toml``:

.. code-block:: toml

   [[bench]]
   name = "chain"
   command = "python3 -m sera.chain"
   cell = ["sera_fa_even_1", "sera_fa_odd_1", "sera_fa_mirror_1", "sera_fa_minterm_1"]

The four extracted netlists reach the bench in ``$SIGNOFF_NETLIST`` and the models in ``$SIGNOFF_HEADER``. The decks, logs and waveform files are written to ``$SIGNOFF_DIR``. ``signoff sim signoff/sera.toml chain`` prints every figure. The thirteen ngspice runs of a corner (five delay runs, four energy runs and four operand runs) take about 35 core-seconds at typ_1p20V_25C. Each run uses one thread, and as many runs go at once as there are cores. The energy runs are the longest, so they are started ahead of the operand runs.

Outside signoff, ``python3 -m sera.chain --corner NAME --process ss --vdd 1.08 --temp 125`` reads ``build/extracted/CELL.spice`` (or the files given with ``--netlist``) and writes its runs to ``build/chain``. ``-j N`` limits the runs that go at once. A sizing sweep can call ``sera.chain.measure(netlist, cells, corner, folder)`` with the subcircuit text, the cell names by kind (``even``, ``odd``, ``mirror`` and, where minterm8 is wanted, ``minterm``) and a ``Corner``, and gets the figures back by name. The kit's MOS devices are subcircuits, so a netlist taken from the CDL views must call them as ``X`` instances.

Tests
-----

``tests/test_chain.py`` checks the measurement with these cases. Its inputs are in ``tests/cases/chain``.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - crossing lists, rise first and fall first
     - stage delays are filed by output edge, and the largest and mean values are those of the inner stages, with unequal values in both orders
   * - a carry net that never switches, or switches twice
     - the measurement fails
   * - an ngspice error, or a netlist without the slices
     - the run fails with the error line of the log, and the command exits non-zero
   * - five ``sg13g2_nor2_1`` stages with B low
     - each edge within 3% of a single stage driven by one such stage and loaded by one, where rise and fall differ by more than twice that
   * - 100 fF charged four times through a switch
     - energy within 2% of 4 C V^2
   * - a kit-gate bit pair over all 32 input vectors
     - every sum and carry is right, and a wrong sum gate fails
   * - alt8 against a 4-slice run (even, odd, even, odd) whose middle pair is timed
     - the stage means of each edge agree within 10% (R15)
   * - operand waveforms with unequal B0 rise and fall delays, B0 rising first and falling first
     - each delay is filed under the edge of B0, and vectors given in the other order fail the level check
   * - S7 that never switches or switches twice, S7 ending at 11% of VDD (9% passes), a last carry that stays low
     - the measurement fails
   * - a missing, garbled or truncated operand waveform file, or one without b0
     - the measurement fails
   * - B0 into one ``sg13g2_nor2_1`` with its other input low, and into two inverters for the last carry
     - each edge within 3% of the same circuit written by hand and measured with ``.meas``, where rise and fall differ by more than twice that

The ngspice runs, the log scan and the waveform reader are shared with the characteriser and the hand checks in ``sera/spice.py``. Their cases are in ``tests/test_spice.py``: a deck that fails or ends with an error line, a missing deck or ngspice, a step into an RC load timed against RC ln 2, and a missing, garbled, short or truncated waveform file. Each failure must stop the run.

Results
-------

Figures of a whole ``signoff run signoff/sera.toml`` on the slices of this release (14.40 um, the carry stage in one run at 1.48/2.60 um, the sum pairs on the carry nets at 0.30 um), each as typ_1p20V_25C / slow_1p08V_125C / fast_1p32V_m40C. The ratio is the figure over the kit-gate chain's.

.. list-table::
   :header-rows: 1

   * - Figure
     - alt8
     - mirror8
     - kit8
     - alt8 ratio
   * - stage_rise_max_ps
     - 89.7 / 142.4 / 58.6
     - 101.6 / 163.2 / 67.7
     - 142.9 / 219.8 / 95.8
     - 0.63 / 0.65 / 0.61
   * - stage_fall_max_ps
     - 89.6 / 142.3 / 59.6
     - 120.0 / 191.6 / 77.8
     - 110.5 / 171.8 / 75.7
     - 0.81 / 0.83 / 0.79
   * - cin_rise_to_s7_ps
     - 785 / 1261 / 515
     - 1040 / 1674 / 683
     - 946 / 1474 / 639
     - 0.83 / 0.86 / 0.81
   * - cin_fall_to_s7_ps
     - 835 / 1329 / 547
     - 1065 / 1714 / 690
     - 860 / 1367 / 565
     - 0.97 / 0.97 / 0.97
   * - cin_rise_to_cout_ps
     - 669 / 1066 / 441
     - 803 / 1291 / 534
     - 936 / 1452 / 633
     - 0.71 / 0.73 / 0.70
   * - cin_fall_to_cout_ps
     - 686 / 1091 / 453
     - 943 / 1508 / 611
     - 822 / 1308 / 539
     - 0.84 / 0.83 / 0.84
   * - carry_to_s7_rise_ps
     - 221 / 354 / 142
     - 226 / 373 / 146
     - 114 / 183 / 74
     - 1.95 / 1.93 / 1.93
   * - carry_to_s7_fall_ps
     - 185 / 306 / 119
     - 323 / 523 / 206
     - 115 / 187 / 75
     - 1.61 / 1.64 / 1.58
   * - operand_to_s7_rise_ps
     - 803 / 1291 / 526
     - 1058 / 1704 / 694
     - 952 / 1486 / 643
     - 0.84 / 0.87 / 0.82
   * - operand_to_s7_fall_ps
     - 851 / 1356 / 557
     - 1081 / 1741 / 699
     - 861 / 1369 / 565
     - 0.99 / 0.99 / 0.98
   * - energy_fj
     - 183 / 145 / 227
     - 178 / 139 / 224
     - 167 / 133 / 209
     - 1.09 / 1.09 / 1.08

The alternating chain ripples its carry about 37% faster than the kit-gate chain on the rising carry and 19% faster on the falling one, and its energy per add is 8 to 9% higher. The last bit's carry-to-S delay is 1.6 to 1.9 times the kit's xor2, because the sum pairs on the carry nets are kept at the least finger to unload them. The generate pairs have the ripple pairs' size, so a rising B0 reaches S7 13 to 18% sooner than in the kit-gate chain. A falling B0 kills the carry, and S7 rises about as late as in the kit-gate chain. The delay and operand runs drive these two patterns only, so the worst paths are those of these patterns and edges.
