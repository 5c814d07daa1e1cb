Comparison with the kit adder
=============================

The adder8 block is built twice by the same flow: once around the ``sera_rca8`` macro (variant sera) and once with ``{co, s} = a + b + ci`` synthesised from ``sg13g2_stdcell`` (variant kit). Both variants register a, b and ci at the adder's inputs and s and co at its outputs in kit flip-flops. The comparison sets the SERA adder against the kit adder in cell area, in the worst register-to-register path at each corner and in energy per add. Every ratio is the SERA figure over the kit figure, so a ratio below 1.0 favours SERA.

The comparison is ``sera/kitcompare.py`` and runs as the signoff bench ``kit_comparison`` at the typical corner, or by hand::

    python3 -m sera.kitcompare --corner slow_1p08V_125C --process ss --vdd 1.08 --temp 125

It reads each block from the flow's results folder, ``build/adder8/VARIANT/results/ihp-sg13g2/adder8_VARIANT/base`` (``--sera`` and ``--kit``), where ``blocks/adder8/build.sh VARIANT`` leaves ``6_final.v``, ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef``. The macro's Liberty is ``cells/sera_rca8/sera_rca8_{corner}.lib`` (``--macro-liberty``).

The kit adder
-------------

The kit adder is the set of combinational cells of the kit block's final netlist that take an input from a register's output and drive, through other such cells, a register's data input. Buffers that the flow puts inside the adder are part of it. The cells left out are counted by reason:

.. list-table::
   :header-rows: 1

   * - Reason
     - Cells
     - Count in the kit block
   * - registers
     - every cell with an ``ff`` or ``latch`` group in its Liberty
     - 26
   * - clock
     - cells with a pin on the clock network (clock buffers and the tree's dummy loads)
     - 7
   * - ports
     - the buffers between the ports and the registers
     - 26
   * - ties
     - cells with no input (the registers' reset ties)
     - 26
   * - fill
     - cells with no output connected (fill, decap and antenna cells)
     - 0
   * - other
     - logic on no register-to-register path
     - 0

The ports are traced through buffers to their registers, which gives the adder's input nets (the Q nets of the a, b and ci registers) and output nets (the D nets of the s and co registers).

Area
----

The SERA adder's area is the macro's LEF size, 123.84 um by 15.12 um (1872.46 um2), which holds the end caps and the guard bands above and below the row (doc/arrays.rst). The kit adder's area is the sum of the Liberty areas of its 77 cells. The core areas of both blocks come from their final databases and are given for reference.

Register-to-register paths
--------------------------

OpenSTA (in ``openroad``, script ``blocks/kitcompare/paths.tcl``) reads each block's ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef``, with the kit's ``sg13g2_stdcell_{corner}.lib`` and, for the sera block, the macro's Liberty of the same corner. Clocks are propagated. The paths are taken from ``[all_registers -clock_pins]`` to ``[all_registers -data_pins]``, and each is given as the data arrival at the capture register's D minus the launch clock edge, plus the capture register's setup time. The launch clock's network delay is thus included and the capture clock's is not. The constraints' late derate of 1.05 applies to both blocks. The SPEF is the flow's own extraction (OpenRCX), and the same SPEF is used at every corner. The worst path is printed again by ``report_checks``, and the bench fails when the two accounts differ by more than 0.5 ps.

Energy per add
--------------

Both adders are simulated in ngspice at transistor level: the extracted ``sera_rca8`` (``$SIGNOFF_NETLIST`` in the bench, otherwise ``build/extracted/sera_rca8.spice``) and the kit adder's cells as instances of the kit's ``sg13g2_stdcell.spice``. Each adder has a supply of its own, and the energy per add is the integral of the supply's voltage times its current over all vectors, divided by their number. Every sum and carry out is checked at the end of its period, and a wrong result fails the run.

The vectors and the drivers are those of the chain testbench (doc/chain.rst). The 32 random adds of seed 20261219 are followed by three adds with A = 255 and B = 0, whose carry in rises and falls, so the carry ripples through all eight bits in both directions. One vector is applied every 3 ns from 0.5 ns, and each input is driven by ``sg13g2_inv_1`` on a separate driver supply from a 30 ps ramp. The array's VNW is on the adder's supply and every VPW is at 0 V.

Each output (s0 to s7 and co) is loaded with the D capacitance of the capture register in the kit's Liberty at the corner (``sg13g2_dfrbpq_1``, 1.42 fF at typical). Each net is also loaded with its total wire capacitance from the block's SPEF: every net of the kit adder, and the A, B, CI, S and CO nets of the macro in the sera block. ``--no-wires`` leaves the wires out.

The adder's energy includes its own gates, the wires and pins that they drive and the leakage over the window. The registers, the clock tree and the port buffers are not counted in either adder. The charge into the adders' input pins and input wires comes from the driver supply, and is printed apart as ``sera_driver_energy_fj`` and ``kit_driver_energy_fj``.

As a second account of the kit adder's energy, the kit block's final netlist is simulated in Icarus Verilog with the kit's cell models through the same vectors, and OpenSTA (``blocks/kitcompare/power.tcl``) reads the VCD and gives the power of the same cells. That power times the 3 ns period is ``kit_sta_energy_fj``. It is 0.878 of the ngspice figure at the typical corner, 0.870 at slow and 0.894 at fast, and 0.882 without wires. The kit's cell models have zero delay, so the gate-level simulation counts no glitches on the carry and sum nets, whose charge the transistor-level simulation does draw. OpenSTA's internal power also comes from Liberty tables rather than from the transistors. How the difference splits between the two was not measured. The bench fails when the ratio lies outside 0.75 to 1.05, and ``tests/test_kitcompare.py`` holds the same comparison without wires on a netlist of its own to between 0.80 and 0.95.

Results
-------

The figures come from ``python3 -m sera.kitcompare`` at each corner, with ``--sera`` and ``--kit`` set to copies of the two blocks of one run of ``blocks/adder8/build.sh sera kit`` and ``--macro-liberty`` set to the Liberty written by ``python3 -m sera.macromodel``. The row without wires comes from the same command with ``--no-wires``. Energy is in fJ per add, paths in ps and areas in um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - SERA
     - Kit
     - SERA over kit
   * - adder cell area
     -
     - 1872.46
     - 805.59
     - 2.324
   * - block core area
     -
     - 6557.24
     - 4898.88
     - 1.339
   * - worst register-to-register path
     - typ_1p20V_25C
     - 1813.1
     - 1367.6
     - 1.326
   * - worst register-to-register path
     - slow_1p08V_125C
     - 2922.9
     - 2161.1
     - 1.352
   * - worst register-to-register path
     - fast_1p32V_m40C
     - 1171.4
     - 895.2
     - 1.308
   * - energy per add
     - typ_1p20V_25C
     - 194.4
     - 376.6
     - 0.516
   * - energy per add
     - slow_1p08V_125C
     - 155.2
     - 296.8
     - 0.523
   * - energy per add
     - fast_1p32V_m40C
     - 241.9
     - 472.4
     - 0.512
   * - energy per add, no wires
     - typ_1p20V_25C
     - 187.2
     - 325.8
     - 0.575
   * - driver energy per add
     - typ_1p20V_25C
     - 100.9
     - 146.0
     - 0.691

The worst path of both blocks at typical runs from a[0]'s register to s[7]'s register. In the sera block it holds 1122.6 ps of macro arc, and the capture register's setup time is 221.8 ps against 123.4 ps in the kit block, because the macro's S7 reaches it with a 369 ps transition against 67 ps from the kit adder's last gate.

The core areas agree with the rows of each block's ``6_final.def``: 13 rows of 3.78 um by 133.44 um (the array and its two side halos of 4.80 um) in the sera block, and 18 rows by 150 sites of 0.48 um in the kit block.

Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Corners
   * - kit_area_ratio
     - ``kit_comparison.area_ratio``
     - at most 1.0
     - typ_1p20V_25C
   * - kit_path_ratio
     - ``kit_comparison.path_ratio``
     - at most 1.0
     - typ_1p20V_25C
   * - kit_path_ratio_slow, kit_path_ratio_fast (stretch)
     - ``kit_comparison.path_ratio``
     - at most 1.0
     - slow_1p08V_125C, fast_1p32V_m40C
   * - kit_energy_ratio
     - ``kit_comparison.energy_ratio``
     - at most 1.0
     - typ_1p20V_25C

The energy ratio is met. The area ratio (2.324) and the path ratio (1.326 at typical) are not, and stand in ``signoff/pending``.
