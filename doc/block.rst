Routed block
============

The routed block ``sera_routed`` proves that the row cells place, abut, fill and route in a real flow. It holds SERA cells only, because a slice row never abuts a kit row rail to rail. Its netlist (``blocks/routed/routed.v``) is an 8-bit adder of alternating slices (``add0`` to ``add7``, even slices at the even bits), a 4-bit chain of mirror slices (``mirror0`` to ``mirror3``), one each of the drive-2 mirror slice (``mirror_drive2``), the minterm reference (``minterm``), the half adder (``half``) and the inverter (``inverter``), one spacer of each width (``spacer1``, ``spacer2`` and ``spacer4``) and one bias feed (``biasfeed``). OpenROAD places them on four rows of ``sera_slice`` sites, closes every row with end caps and fills the other gaps with spacers. Every row cell of the library is therefore used.

``make block`` (``blocks/routed/build.sh``) runs ``blocks/routed/flow.tcl`` in OpenROAD into ``build/block/``, and writes the GDS with ``python3 -m sera.blockgds``. ``make test`` runs it before the sign-off run, whose ``[routed]`` entry names ``build/block/sera_routed.odb`` and ``build/block/sera_routed.gds``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and edge
     - Function
   * - a[7:0], b[7:0]
     - input
     - Metal2, top or bottom
     - operands of the alternating adder
   * - ci
     - input
     - Metal2, top or bottom
     - carry into ``add0``
   * - s[7:0], co
     - output
     - Metal2, top or bottom
     - sum and carry out of ``add7``
   * - ma[3:0], mb[3:0], mci
     - input
     - Metal2, top or bottom
     - operands and carry of the mirror chain
   * - ms[3:0], mco
     - output
     - Metal2, top or bottom
     - sum and carry of the mirror chain
   * - m2a, m2b, m2ci / m2s, m2co
     - input / output
     - Metal2, top or bottom
     - the drive-2 mirror slice
   * - mta, mtb, mtci / mts, mtco
     - input / output
     - Metal2, top or bottom
     - the minterm reference
   * - ha, hb / hs, hco
     - input / output
     - Metal2, top or bottom
     - the half adder
   * - ia / iy
     - input / output
     - Metal2, top or bottom
     - the inverter
   * - VDD, VSS
     - inout
     - Metal4 ring, bottom and top
     - the rails
   * - VNW
     - inout
     - Metal4, bottom
     - PMOS well bias
   * - VPW
     - inout
     - TopMetal1, bottom
     - iso p-well bias of every slice and of the bias feed, one net in this block

Flow
----

The script reads the kit's technology LEF, the cell LEFs in ``cells/`` and the typical Liberty, and runs these steps.

1. The floorplan has four rows of 62 sites (89.28 um) with a margin of 10.08 um at the sides and 7.56 um at the top and bottom. The core origin is a multiple of the site, of the 0.48 um Metal2 pitch and of the 0.42 um Metal3 pitch, so every cell pin lies on a routing track. Metal2 and Metal4 tracks are 0.48 um apart and Metal3 and Metal5 tracks 0.42 um apart.
2. ``tapcell`` places ``sera_endcap`` at both ends of every row, and mirrors it at the right end, so the guard always faces outward.
3. The three spacers of the netlist are placed FIRM in the second row, against its left end cap, before global placement, so the block holds every spacer width whatever gaps the placer leaves (design review R21). The bias feed is placed FIRM in the top row against its left end cap in the same way. Global and detailed placement follow. ``filler_placement`` then fills every other gap with ``sera_spacer_4``, ``sera_spacer_2`` and ``sera_spacer_1``.
4. The power grid and the bias grids are added (next section).
5. The signal pins are placed on the top and bottom edges on Metal2, after the grids, because the supply and bias nets are special by then and take no signal slot.
6. The block is routed on Metal2 to Metal5 and written as ODB, DEF and Verilog. ``build.sh`` fails if the detailed router's last iteration leaves a violation.
7. ``python3 -m sera.blockgds`` reads the DEF with KLayout and takes every placed cell from its own GDS in ``build/gds/``, never from its LEF. A cell with no GDS stops the merge.
8. ``make block`` and ``make test`` then run the bias-net check (doc/biascheck.rst), which traces VNW and VPW through metal and vias from their pins to every strap piece and tie of the GDS, and a problem fails the run.

Supply and bias grids
---------------------

.. list-table::
   :header-rows: 1

   * - Net
     - In the cells
     - In the block
   * - VDD, VSS
     - Metal1 rails, shared by rows flipped about them
     - pdngen extends the rails to a ring of Metal3 and Metal4 (2.0 um wide, 1.0 um apart) 1.0 um outside the core, with vias at the rail ends
   * - VNW
     - Metal3 strap at 6.90 um in every cell, joined along the row by abutment
     - a Metal4 stripe, 0.6 um wide, over each column of end caps, with a Via3 onto the strap of every row but the fed row
   * - VPW
     - Metal4 strap in every slice, one per slice
     - a Metal5 stripe, 0.8 um wide, through the middle of every row but the fed row, with a Via4 onto the strap of every slice, and a TopMetal1 strap at x = 54.72 um with a TopVia1 onto every stripe

The VDD and VSS straps are kept outside the core. A via stack onto a rail inside the core put its Metal2 pad 0.115 um from the slices' own Metal2 next to the rail. That broke M2.b (0.21 um), which the first sign-off run found at two places. The ring joins the rails at the row ends, where no cell lies. No bias net touches a rail. The grids are drawn by ``blocks/routed/bias.tcl`` as special wires in the database, so the router keeps clear of them and the DEF and GDS hold them.

Fed row
~~~~~~~

The top row (row 3, flipped) takes both bias nets from Metal5 lines through the bias feed, in place of the grid above. The feed is the row's only way to either net in metal: the end caps of the row get no Via3 and its slices no Via4.

* VNW. A Via4 on the left VNW stripe, at the height of the feed's VNW Metal5 pin, starts a Metal5 line that ends on that pin. The feed's Via4 and Via3 take VNW down to its Metal3 strap, which joins the strap of the whole row by abutment.
* VPW. The row's Metal5 line runs from the feed's VPW Metal5 pin to the TopMetal1 strap, with the TopVia1 of the row at its end, and has no Via4 onto the slices under it. The feed's Via4 takes VPW down to its Metal4 strap, and a Metal4 line across the row meets that strap and the strap of every other cell of the row directly, between the two end caps. The row's cells therefore run on one VPW, which reaches them only through the feed.

``blocks/routed/bias.tcl`` finds the feed's pins from its LEF and placement, and stops when the feed is missing or outside the fed row, or when the Metal4 line misses the strap of a cell of the row. It prints how many cells take VPW through a Via4 and how many through the feed (12 and 5 in this block: the feed, ``add0``, ``add4``, ``add7`` and ``half``). The constants are in ``blocks/routed/config.tcl``.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - ``feed_row``
     - 3
     - index of the fed row, from the bottom
   * - ``feed_instance``
     - biasfeed
     - instance of the bias feed, placed against the row's left end cap
   * - ``vnw_line_width``
     - 0.4 um
     - width of the VNW Metal5 line
   * - ``vpw_row_line_y``
     - 5.46 um
     - centre of the Metal4 VPW line above the row's lower edge (y = 2.10 um in the flipped cells, inside every VPW strap)
   * - ``vpw_row_line_width``
     - 0.4 um
     - width of the Metal4 VPW line

The Metal4 line lies away from the row's middle, so that a route which crosses the row on Metal4 can step over it on Metal5 outside the stretch of the Metal5 VPW line. It keeps 1.86 um from the VNW stripes, because it starts and ends at the inner edges of the end caps. The bias-net check traces both nets through the feed. With the feed's VPW Via4 removed it reports every VPW strap of the row, and with its VNW Via3 removed every VNW strap piece and tie of the row (``tests/cases/bias/fed_row_*.json``).

Results
-------

The figures are from the clean-clone ``.ci/run`` of the block with its bias feed: the placement and wiring from its ``build/block/flow.log``, the run time from its ``make test`` step ``block``, and the sign-off figures from the ``routed`` item of its ``signoff run signoff/sera.toml``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 109.44 x 45.36 um
   * - core
     - 89.28 x 30.24 um, four rows
   * - cell area in the core
     - 2047 um2 (76%), logic cells, end caps, the three fixed spacers and the bias feed
   * - logic cells
     - 4 even, 4 odd and 4 mirror slices, one drive-2 mirror slice, the minterm reference, the half adder and the inverter
   * - end caps
     - 8
   * - bias feed
     - 1, fixed in the top row
   * - spacers
     - 11 of four sites, 5 of two and 6 of one, one of each width fixed
   * - signal wiring
     - 1016 um, 745 um of it on Metal2
   * - run time
     - 11 s for ``build.sh`` (OpenROAD and the merge)
   * - sign-off ``routed``
     - every row cell used as drawn, KLayout DRC clean, LVS 406 devices matched

Timing
------

The block is timed by OpenSTA at the three corners of ``signoff/sera.limits.toml``, and its carry paths are compared with the delay run of the chain testbench (doc/chain.rst) on the same extracted slices. ``make block-timing`` builds the block and the extracted netlists again and then runs ``python3 -m sera.blocktiming``, which works in ``build/timing/``:

1. The alternating chain alt8 and a 4-bit mirror chain are simulated with ``sera.chain.delay_deck`` at every corner. The six ngspice runs go two at a time, with one thread each.
2. The 20% to 80% transition of the chain's carry-in driver (``sg13g2_inv_1`` from a 30 ps PWL edge, loaded by the first slice) is measured in the alt8 run of each corner.
3. ``blocks/routed/timing.tcl`` is run in OpenROAD with those transitions (``chain/`` and ``sta/`` hold the runs).
4. ``blocks/routed/timing.md`` is written. It is generated and committed.

``timing.tcl`` reads ``build/block/sera_routed.odb`` and the Liberty of each corner into one run with ``define_corners``. The routed parasitics are extracted by OpenRCX with the platform's ``rcx_patterns.rules`` (``extract_parasitics -ext_model_file``), written to ``sta/sera_routed.spef`` and read back for every corner. A driver left without parasitics stops the run. OpenRCX served the block without a warning, so no parasitics are estimated. The same SPEF is used at every corner, because the rules hold a single corner. Every input has the driver's transition of its corner (``set_input_transition -rise`` and ``-fall``) and every output a load of 2 fF (``set_load``), as in the chain testbench. The script writes ``sta/paths.txt`` with one line for each path end (corner, analysis, path, start and its edge, end and its edge, delay in ps), and the ``report_checks`` text of each corner in ``sta/CORNER.rpt``.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Parasitics
     - Inputs
     - Paths
   * - unwired
     - none
     - a = ma = 1 and b = mb = 0, the A and B arcs to the carry outputs disabled
     - ci to co, mci to mco
   * - held
     - SPEF
     - as unwired
     - ci to co, mci to mco
   * - free
     - SPEF
     - every input switching
     - ci to co, mci to mco, and the worst path to each output

The held analysis sets the side inputs of the testbench's delay run. OpenSTA keeps one slew at each pin, the largest over every arc into it. Under ``set_case_analysis`` alone the A to CON slews (220 to 310 ps at typ_1p20V_25C) were still merged into the carry pins, so the operand arcs to the carry outputs are also disabled with ``set_disable_timing``.

Every path is timed to a rising and a falling end. The chain testbench files ``cin_rise_to_cout_ps`` and ``cin_fall_to_cout_ps`` by the edge of its carry in. The even slice inverts the carry, so c[0], c[2], c[4] and c[6] carry its complement, and co has the edge of ci after eight inverting stages. The script pairs STA and simulation by both edges, and fails if the STA's worst path to an edge of co starts with the other edge of ci than the simulated one. It also fails when the held STA and the simulation of a row differ by more than 15%, which a lost corner, a swapped edge or a factor of 2 would exceed, while the routed wiring adds 1 to 5%. ``make test`` runs the same comparison into ``build/timing/`` after the block, and the committed ``blocks/routed/timing.md`` is not compared with it.

Results
~~~~~~~

Figures of ``make block-timing`` on the block with its bias feed, as in ``blocks/routed/timing.md``. The clean-clone ``.ci/run`` of the same block wrote the same figures to ``build/timing/timing.md``. The input transitions were 44.5 / 31.2 ps (rise / fall) at typ_1p20V_25C, 65.9 / 50.0 ps at slow_1p08V_125C and 29.8 / 22.5 ps at fast_1p32V_m40C. The difference is that of the held STA over the simulation.

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - Edge
     - STA held (ps)
     - STA unwired (ps)
     - Simulated (ps)
     - Difference (ps)
     - Difference (%)
   * - typ_1p20V_25C
     - ci to co
     - rise
     - 704.2
     - 678.3
     - 669.0
     - +35.2
     - +5.3
   * - typ_1p20V_25C
     - ci to co
     - fall
     - 722.4
     - 692.9
     - 686.5
     - +35.9
     - +5.2
   * - typ_1p20V_25C
     - mci to mco
     - rise
     - 403.1
     - 397.7
     - 397.4
     - +5.7
     - +1.4
   * - typ_1p20V_25C
     - mci to mco
     - fall
     - 485.9
     - 479.4
     - 463.5
     - +22.4
     - +4.8
   * - slow_1p08V_125C
     - ci to co
     - rise
     - 1111.2
     - 1068.8
     - 1065.9
     - +45.3
     - +4.3
   * - slow_1p08V_125C
     - ci to co
     - fall
     - 1136.0
     - 1089.0
     - 1091.3
     - +44.7
     - +4.1
   * - slow_1p08V_125C
     - mci to mco
     - rise
     - 645.2
     - 637.2
     - 639.2
     - +6.0
     - +0.9
   * - slow_1p08V_125C
     - mci to mco
     - fall
     - 775.3
     - 765.0
     - 741.7
     - +33.6
     - +4.5
   * - fast_1p32V_m40C
     - ci to co
     - rise
     - 471.9
     - 452.7
     - 440.5
     - +31.4
     - +7.1
   * - fast_1p32V_m40C
     - ci to co
     - fall
     - 478.8
     - 458.0
     - 453.0
     - +25.8
     - +5.7
   * - fast_1p32V_m40C
     - mci to mco
     - rise
     - 271.7
     - 267.7
     - 263.6
     - +8.1
     - +3.1
   * - fast_1p32V_m40C
     - mci to mco
     - fall
     - 310.8
     - 306.2
     - 299.7
     - +11.1
     - +3.7

Worst paths of the free analysis, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Path
     - From
     - To
     - Delay (ps)
   * - typ_1p20V_25C
     - ci to co
     - ci rise
     - co rise
     - 704.2
   * - typ_1p20V_25C
     - ci to co
     - ci fall
     - co fall
     - 723.9
   * - typ_1p20V_25C
     - mci to mco
     - mci rise
     - mco rise
     - 403.1
   * - typ_1p20V_25C
     - mci to mco
     - mci fall
     - mco fall
     - 485.9
   * - typ_1p20V_25C
     - block
     - a[0] fall
     - s[7] rise
     - 992.7
   * - typ_1p20V_25C
     - block
     - a[0] rise
     - s[6] fall
     - 946.5
   * - slow_1p08V_125C
     - ci to co
     - ci rise
     - co rise
     - 1111.9
   * - slow_1p08V_125C
     - ci to co
     - ci fall
     - co fall
     - 1136.0
   * - slow_1p08V_125C
     - mci to mco
     - mci rise
     - mco rise
     - 645.2
   * - slow_1p08V_125C
     - mci to mco
     - mci fall
     - mco fall
     - 775.3
   * - slow_1p08V_125C
     - block
     - b[0] fall
     - s[7] rise
     - 1578.4
   * - slow_1p08V_125C
     - block
     - a[0] rise
     - s[6] fall
     - 1509.4
   * - fast_1p32V_m40C
     - ci to co
     - ci rise
     - co rise
     - 472.1
   * - fast_1p32V_m40C
     - ci to co
     - ci fall
     - co fall
     - 478.8
   * - fast_1p32V_m40C
     - mci to mco
     - mci rise
     - mco rise
     - 271.7
   * - fast_1p32V_m40C
     - mci to mco
     - mci fall
     - mco fall
     - 310.8
   * - fast_1p32V_m40C
     - block
     - a[0] fall
     - s[7] rise
     - 649.2
   * - fast_1p32V_m40C
     - block
     - a[0] rise
     - s[6] fall
     - 623.9

``python3 -m sera.blocktiming`` took 11.4 s in that CI run on an 8-core machine.

Difference from the simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed carry path from ci to co is 4.1% to 7.1% slower in STA than in the chain testbench. Most of it is the routed wiring, because the testbench joins its slices without wire. The SPEF adds 26 to 30 ps at typ_1p20V_25C, 42 to 47 ps at slow_1p08V_125C and 19 to 21 ps at fast_1p32V_m40C. Without parasitics the STA is within -0.2% and +2.8% of the simulation. The differences that remain come from the linear interpolation of the tables, the straight ramp of the characterisation against the real waveform of each carry net, the slowest side state that every carry arc holds, and the table's load on every output of a slice where the testbench loads each S with 2 fF. This run does not separate them.

The mirror chain from mci to mco lies within +0.9% and +4.8% of its simulation. Its inner jumpers are short (0.24 to 0.26 fF), so the SPEF adds only 4 to 10 ps.

With every input switching, the ci to co path is at most 0.2% slower than held at typ_1p20V_25C (723.9 against 722.4 ps falling). Every arc into a carry output leaves an edge no slower than the carry-input arc (doc/characterisation.rst, Carry slew), so the one slew that OpenSTA keeps at a carry pin is the carry path's own. With generate pairs of 0.50/0.74 um the free analysis was 54% to 56% slower than the held one.

Adder timing bench
------------------

The signoff bench ``block_timing`` times the alternating adder (``add0`` to ``add7``) of the routed block with OpenSTA and sets the worst path to each of its nine outputs against an ngspice run of the same path on the extracted slices. Signoff runs it once for each corner with this entry of ``signoff/sera.toml``:

.. code-block:: toml

   [[bench]]
   name = "block_timing"
   command = ".venv/bin/python -m sera.blocktiming bench"
   cell = ["sera_fa_even_1", "sera_fa_odd_1", "sera_fa_mirror_1"]

The corner comes from ``$SIGNOFF_CORNER`` and the other ``SIGNOFF_`` variables, the slices from ``$SIGNOFF_NETLIST`` and the models from ``$SIGNOFF_HEADER``. The Liberty is the one that ``signoff/sera.limits.toml`` gives for the corner. The bench reads ``build/block/sera_routed.odb``, so ``make block`` or ``make test`` must build the block first, and the bench fails without it. Outside signoff, ``python3 -m sera.blocktiming bench --corner NAME`` reads ``build/extracted/CELL.spice`` and works in ``build/block_timing``.

Constraints
~~~~~~~~~~~

``blocks/routed/adder.tcl`` runs once for each corner in OpenROAD. It reads the slices' Liberty and the kit's ``sg13g2_stdcell`` Liberty of the same corner, and sets the drivers and loads of the chain testbench.

.. list-table::
   :header-rows: 1

   * - Item
     - STA
     - Simulation
   * - input driver
     - ``set_driving_cell -lib_cell sg13g2_inv_1`` with an 18 ps input transition (20% to 80%)
     - ``sg13g2_inv_1`` from a straight PWL edge of 30 ps (18 ps from 20% to 80%)
   * - output load
     - ``set_load`` of 2 fF on s[7:0] and co
     - 2 fF on every S and on the last carry
   * - side inputs
     - every input switching, no case analysis and no disabled arc
     - held by the vector pair

Every delay runs from the input pin of the first slice on the path to the output, in STA and in the simulation alike. The driver's own delay is therefore in neither figure. The transition at that pin is measured in both and must agree within 25%. In the clean-clone CI run of the block with its bias feed the kit's Liberty gave it 10% to 18% slower than the simulation (62.1 against 52.6 ps at typ_1p20V_25C), which moves the first stage by a few ps.

The script writes ``sta/paths.txt`` (one line for each path end, as ``timing.tcl`` does, with the transition at the first slice pin after the delay) and the ``report_checks`` text in ``sta/CORNER.rpt``.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Parasitics
     - Paths
   * - unwired
     - none
     - the worst path to each output, rising and falling
   * - routed
     - OpenRCX, extracted and checked as in ``timing.tcl``
     - the same

Vector pairs
~~~~~~~~~~~~

The slowest unwired path to each output is simulated with a vector pair that differs only in the path's start input. At the start bit, both operands are equal after the edge. A rising a or b has the other operand at 1, so the bit generates, and a falling one has it at 0, so the bit kills. The carry into the start bit holds the value that the carry out had before the edge, so the carry out follows the start edge. The bits below the start bit have both operands at that value, and so does ci. Every bit between the start bit and the output bit propagates with a = 1 and b = 0, as in the delay run of the chain testbench. A path from ci propagates from bit 0.

The output bit propagates where its sum must have the other edge than the carry into it. Where the sum has the same edge, both operands of the output bit are set to the new carry value, so the sum follows the carry. OpenSTA reports such paths (b[0] falling to s[6] falling), because the carry-in to S arcs are non-unate. Where the start bit is also the output bit, the carry into it is set to the sum's value after the edge. The bits above the output bit have a = b = 0.

The pair is checked against the sum a + b + ci before it is simulated. A path that no pair moves with its edges (a carry out with the other edge than its start) fails the bench. ``tests/test_blocktiming.py`` works through the two-bit adder by hand.

Each pair is applied at 0.5 ns to the alt8 chain of the chain testbench (``sera.chain.alternating`` and ``write_deck``, with the start net probed as well), in a window of 3 ns with a time step of at most 10 ps. The nine runs of a corner go three at a time with one thread each. The start net and the output must each cross VDD/2 exactly once in the window, with the edges of the STA path, otherwise the bench fails.

Figures
~~~~~~~

Delays are in ps. OUT is s0 to s7 or co.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - alt8_sta_worst_ps
     - slowest routed path from any input to any of the nine outputs
   * - alt8_sta_over_sim_min
     - least ratio over the nine outputs of the unwired STA delay to the simulated delay
   * - alt8_sta_over_sim_max
     - greatest of the same ratios
   * - alt8_OUT_sta_ps
     - slowest unwired STA path to OUT
   * - alt8_OUT_sim_ps
     - simulated delay of that path
   * - alt8_OUT_sta_over_sim
     - the ratio of the two
   * - alt8_OUT_slew_sta_ps, alt8_OUT_slew_sim_ps
     - transition at the path's first slice pin (20% to 80%)

The bench also prints the routed worst path, and each output's path and vector pair, on its standard error (``command.log`` in the signoff run folder).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - adder8_sta_worst_typ
     - alt8_sta_worst_ps
     - at most 910 ps
     - typ_1p20V_25C
   * - adder8_sta_never_fast
     - alt8_sta_over_sim_min
     - at least 0.95
     - every corner
   * - adder8_sta_pessimism
     - alt8_sta_over_sim_max
     - at most 1.1
     - every corner

The simulated delays are checked against a second simulation by ``tests/test_blocktiming.py``. Carry in rising with a = 1 and b = 0 in every bit is the first window of the chain testbench's delay run, and the bench's run of that pair must give ``alt8_cin_rise_to_s7_ps`` within 1%, with S7 falling. The two runs agree to 0.1 ps at typ_1p20V_25C, while the falling carry in is 7% slower.

Results
~~~~~~~

Figures of the ``signoff run signoff/sera.toml`` of a clean-clone ``.ci/run`` on the block with its bias feed and the slices and Liberty of this release. ``adder8_sta_never_fast`` passes at every corner, and ``adder8_sta_pessimism`` at typ_1p20V_25C and slow_1p08V_125C. ``adder8_sta_worst_typ`` and ``adder8_sta_pessimism`` at fast_1p32V_m40C fail and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - alt8_sta_worst_ps (a[0] falling to s[7] rising, routed)
     - 1004.3
     - 1596.1
     - 657.5
   * - alt8_sta_over_sim_min (co)
     - 1.018
     - 1.005
     - 1.017
   * - alt8_sta_over_sim_max (s[1])
     - 1.098
     - 1.095
     - 1.110

The delays are unwired STA / simulated in ps, and the last column is the ratio at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Where the corners took different paths to an output, each is given.

.. list-table::
   :header-rows: 1

   * - Output
     - Path
     - a, b before and after the edge, ci
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - Ratio
   * - s[0]
     - a[0] rise, s[0] fall
     - 00000000 to 00000001, 00000001 to 00000001, ci 0
     - 412.2 / 387.5
     - 668.1 / 626.3
     - 266.3 / 248.1
     - 1.064 / 1.067 / 1.073
   * - s[1]
     - a[0] fall, s[1] rise
     - 00000011 to 00000010, 00000000 to 00000000, ci 1
     - 399.8 / 364.3
     - 643.3 / 587.5
     - 256.6 / 231.1
     - 1.098 / 1.095 / 1.110
   * - s[2]
     - a[0] rise, s[2] fall
     - 00000110 to 00000111, 00000001 to 00000001, ci 0
     - 573.5 / 536.5
     - 920.4 / 860.4
     - 372.9 / 347.4
     - 1.069 / 1.070 / 1.073
   * - s[3]
     - a[0] fall, s[3] rise
     - 00001111 to 00001110, 00000000 to 00000000, ci 1
     - 581.3 / 541.9
     - 928.5 / 869.6
     - 377.3 / 348.8
     - 1.073 / 1.068 / 1.082
   * - s[4]
     - a[0] rise, s[4] fall
     - 00011110 to 00011111, 00000001 to 00000001, ci 0
     - 753.9 / 714.3
     - 1204.6 / 1143.3
     - 493.7 / 464.3
     - 1.055 / 1.054 / 1.063
   * - s[5]
     - a[0] fall, s[5] rise
     - 00111111 to 00111110, 00000000 to 00000000, ci 1
     - 762.9 / 719.6
     - 1213.7 / 1151.8
     - 498.1 / 466.6
     - 1.060 / 1.054 / 1.067
   * - s[6]
     - a[0] rise, s[6] fall
     - 01111110 to 01111111, 00000001 to 00000001, ci 0
     - 934.2 / 892.1
     - 1488.8 / 1426.1
     - 614.4 / 581.4
     - 1.047 / 1.044 / 1.057
   * - s[7]
     - a[0] fall, s[7] rise
     - 11111111 to 11111110, 00000000 to 00000000, ci 1
     - 944.4 / 872.1
     - 1498.8 / 1395.2
     - 619.0 / 565.3
     - 1.083 / 1.074 / 1.095
   * - co
     - a[0] fall, co fall
     - 11111111 to 11111110, 00000000 to 00000000, ci 1
     - 711.6 / 698.8
     - 1115.8 / 1110.3
     - 469.7 / 462.1
     - 1.018 / 1.005 / 1.017

The routed worst path at typ_1p20V_25C is 1004.3 ps in the block with its bias feed (1005.7 ps in the block of four rows before the feed joined it, 1033.0 ps in the earlier block of three rows), of which the unwired STA path to s[7] is 944.4 ps and the simulation of that path 872.1 ps. The slices themselves are therefore short of the 910 ps target before OpenSTA's pessimism and the wiring are added. The path is made of the kill at bit 0, six carry stages of about 90 ps and the last odd slice's carry-in to S arc. In the sizing sweep (doc/cells.rst) only a two-finger carry stage at 1.71 times the kit chain's energy met the target.

The greatest ratio is s[1] at every corner, a carry-in to S arc of the odd slice at bit 1 behind the kill at bit 0. Its table holds CO at the carry output's max_capacitance of 20.0 fF, a 50 um jumper and the largest carry input, while in the unwired adder bit 1's CO drives only bit 2's 9.8 fF carry input (doc/characterisation.rst). The carry paths do not grow pessimistic with their length (co at 1.005 to 1.018), because every arc into a carry output leaves an edge no slower than the carry-input arc, so the one slew that OpenSTA keeps at each carry pin is that of the carry path itself.

The first sized slices gave 1513.1 ps routed, 0.775 (s[0]) and 1.323 (s[7]) at typ with the same bench, when the carry arcs were looked up at the operand arcs' slew, the S tables had a carry index from 1 fF and the S arcs were not split by sense. On the slices of this release with merged S arcs, the fast corner's greatest ratio was 1.226 at s[1], against 1.110 with the split arcs.

Faults
------

Two faults are planted in ``blocks/routed/bias.tcl``.

``vpw_row_open`` (``tests/faults/vpw_row_open.patch``) drops the TopVia1 of the lowest row's VPW stripe. The slices of that row then share a VPW apart from the block's pin, and ``routed`` fails in LVS (port VPW lacks 56 NMOS bodies). The fed row is the top row, so neither fault touches it.

``vnw_row_open`` (``tests/faults/vnw_row_open.patch``) leaves out the Via3s of the lowest row's end caps. That row's VNW strap then reaches the pin only through the NWell bands merged under the shared rail. Signoff's ``routed`` item passes on this block (LVS finds one VNW net), and the bias-net check fails it, naming every cell of the row (``bias.vnw``).

Macro block
===========

The macro block ``adder8`` registers two 8-bit operands and a carry in, adds them in ``sera_rca8`` placed as a hard macro, and registers the sum and the carry out. Its twin synthesises the same adder from ``sg13g2_stdcell`` gates and is the comparison point for the array. Both go through the OpenROAD flow scripts of the ihp-sg13g2 platform (``$FLOW_HOME``), and each is signed off with ``signoff/adder8.toml``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - clock, 4.0 ns
   * - ``a[7:0]``, ``b[7:0]``, ``ci``
     - input
     - operands and carry in, registered at every rising edge
   * - ``s[7:0]``, ``co``
     - output
     - registered sum and carry out of the operands of the previous edge
   * - ``VDD``, ``VSS``
     - supply
     - the platform's TopMetal1 and TopMetal2 ring
   * - ``VNW``
     - supply
     - the array's n-well bias, Metal3 pin on the left edge (sera variant only)
   * - ``VPW``
     - supply
     - the p-body bias of all eight bits, Metal5 pin on the right edge (sera variant only)

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Register
     - Width
     - Loads
   * - ``a_q``, ``b_q``
     - 8 each
     - ``a``, ``b``
   * - ``ci_q``
     - 1
     - ``ci``
   * - ``s_q``, ``co_q``
     - 8, 1
     - the adder's sum and carry out

The registers load at every edge and have no reset, because a datapath register holds nothing that outlives two cycles. Synthesis maps them to ``sg13g2_dfrbpq_1`` with the reset input tied high. A result therefore appears two rising edges after its operands.

Sources
-------

``blocks/adder8/adder8.v`` holds the top and its registers. The adder is the module ``adder8_core``, and one of two files supplies it: ``core_sera.v`` instantiates ``sera_rca8`` with its signal ports alone, and ``core_kit.v`` is ``assign {co, s} = a + b + ci``. The array's supply and bias pins are left out of the RTL and joined by the flow, as below. The design JSON of each variant (``blocks/adder8/sera.json``, ``kit.json``) names the files, and ``signoff/adder8.toml`` takes the variant from ``[vars]`` (``-D variant=kit`` for the twin). The array's own view, lib and model are listed in ``signoff/adder8_sera.toml``. Its drc and lvs rest on the library's passing run (``build/signoff/sera/report.json``).

The testbench ``blocks/adder8/adder8_tb.sv`` drives 1,098 vectors and checks both outputs at every falling edge against ``a + b + ci`` of the vectors two edges earlier. The vectors are the full carry propagate in both directions, a carry started at ``ci`` or generated at each bit and propagated over every length that fits, each followed by the same operands without the start so that the chain also discharges, and 1,000 vectors of a seeded xorshift generator. The run ``+test=workload`` prints ``FIGURE cycles 1100`` for the energy figures. ``tests/test_adder8.py`` runs the bench on the kit core and on a core that is wrong only where the carry in ripples through all eight bits (``tests/cases/adder8/``), which it must fail.

Flow
----

``bash blocks/adder8/build.sh sera kit`` (``make adder8``) runs both flows side by side, with their work folders in ``build/adder8/sera`` and ``build/adder8/kit``, and copies ``1_2_yosys.v``, ``6_final.odb`` and ``6_final.gds`` to ``build/adder8/VARIANT/final/``. It stops on a flow error, a missing result or a detailed route with violations. ``blocks/adder8/common.mk`` holds the settings that both variants share, ``sera.mk`` and ``kit.mk`` the rest.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Reason
   * - ``CORNERS = slow fast``
     - repair at both corners, with the array's slow and fast Liberty beside the kit's
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - ``post_cts.tcl`` reads the SDC again once the tree is built, because the port budgets count from the mean clock arrival, and then repairs timing
   * - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 100``
     - the kit's fanout limit of 8 holds on the clock too
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' pins and the array's bus lines, and a layer adjustment of 0.3
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, because decap cells break M1.b
   * - ``PDN_TCL``
     - ``grid.tcl``, the platform's grid without its TopMetal2 stripes, whose 75.6 um pitch does not fit a core 49 um high

The period is 4.0 ns. The worst register-to-register path of the sera variant at slow_1p08V_125C is ``a_q[0]`` to ``s_q[7]`` through the array, whose A[0] to S[7] arc takes 1.76 ns with the 5% derate. The data arrive 2.50 ns after the clock edge, against which the capture register's setup time (0.40 ns) and the uncertainty (0.20 ns) count. A period of 4.0 ns leaves 1.25 ns of slack, a third of the period, for the array's model and for the kit adder, and both port budgets of 2.0 ns are half the period. The kit adder meets the same period with about the same slack.

Floorplan
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - 
     - sera
     - kit
   * - Die (um)
     - 168.00 x 86.94
     - 107.63 x 107.63
   * - Core (um)
     - 133.44 x 49.14 at (17.28, 18.90)
     - 72.00 x 68.04, from ``CORE_UTILIZATION = 40``
   * - Kit rows
     - 4 below the array, 2 above
     - 18

The core of the sera variant holds 13 kit rows. The array is placed FIRM at R0 by ``macro.tcl`` at (22.08, 41.58), on the 0.48 um tracks and the kit rows, so its lower guard band faces the rows below and its upper one the rows above. Its halo is 4.80 um on each side, two kit rows (7.56 um) below and one (3.78 um) above. The core is exactly as wide as the array and its side halos, so no kit row runs beside the array, and ``tapcell.tcl`` removes the seven rows under the array and its halos whole. The lower halo gives the 17 input lines room to reach the array's pins, and it is a row deeper than the upper one so that the kit rail at its lower edge is VSS and the one at the upper halo's top edge is VDD. The side halos hold the supply straps below.

``antenna.tcl`` places an ``sg13g2_antennanp`` diode beside each of the array's 17 inputs and beside each of the 9 gates that its outputs drive before global routing, 26 in all, because the array's LEF has no antenna figures and OpenROAD's antenna check cannot see the gates and drivers behind them.

Supplies and bias
~~~~~~~~~~~~~~~~~

The platform's grid reaches the kit rows only, because rows are removed under the array and its halo, and a via stack onto the rails inside the array would cut through its Metal2 to Metal4 wiring. ``supplies.tcl`` runs after ``pdngen`` (``POST_PDN_TCL``) and draws these special wires:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Net
     - Wires
   * - ``VSS``
     - the array's Metal1 rail (y = 45.36 um) continued out of both side edges, and a Metal2 strap 0.80 um wide at 1.44 um from each edge down to the VSS rail of the top kit row below (y = 34.02 um), with two Via1 cuts at each end
   * - ``VDD``
     - the same for the array's VDD rail (y = 52.92 um), up to the VDD rail of the lowest kit row above (y = 60.48 um)
   * - ``VNW``
     - the array's Metal3 strap (y = 52.08 to 52.44 um) continued to the left edge of the die, where it is the block pin
   * - ``VPW``
     - a Metal5 line 0.40 um wide at the array's mid-height (y = 49.14 um), with a Via4 onto each ``VPW[k]`` strap, continued to the right edge of the die, where it is the block pin

``pdn.tcl`` creates the nets VNW (power) and VPW (ground) with their block pins, and joins the array's ``VNW`` and every ``VPW[k]`` to them. VNW and VPW never meet VDD or VSS in metal. The script stops when a strap finds no kit rail of its net, or when the VPW line misses a bit's strap.

VPW and VNW are supplied by the team that uses the block, and VNW must come up no later than VDD and go down no earlier (doc/usage.rst, Supplies and bias). The array's Liberty, and therefore every timing figure of the block, holds at zero body bias, VPW = 0 V and VNW = VDD, and the block is signed off there. The trim in doc/studies.rst moves VPW from 0 to +0.3 V, and at typ_1p20V_25C its trimmed samples ended between 0.031 and 0.290 V. With every bit on the one VPW pin of this block the trim can only move all eight bits together. A team that trims each bit must bring each ``VPW[k]`` to a pin of its own.

Verdict
~~~~~~~

The array was timed by its macro model (``cells/sera_rca8/sera_rca8_CORNER.lib``, doc/arrays.rst) as committed at aa0d789, and the figures below are those of the clean-clone CI at aa0d789. ``signoff run signoff/adder8.toml -D variant=kit`` ended SIGNOFF PASS. ``signoff run signoff/adder8.toml`` ended SIGNOFF OPEN with one item open, ``rtl``, which did not run: signoff writes a Verilog stub of the array from its Liberty, and names the stub's ports after the pg_pins ``VPW[0]`` to ``VPW[7]`` as they stand, which Yosys cannot read (``adder8:rtl`` in ``signoff/pending``). ``scripts/adder8_equiv.py``, which ``make test`` runs after the flows, stands in: Yosys proves ``files.synth`` equal to the RTL at all 37 points, with the array's behavioural model on both sides, so that the proof holds the registers and the array's connections. Signoff's ``equiv`` holds the final netlist to ``files.synth``. ``tests/test_adder8.py`` shows that two swapped operand bits at the array fail the proof. Every other item of both runs passed, and ``runs/signoff.csv`` holds the figures of both. The fault ``vpw_bit3_via`` (``tests/faults/adder8_vpw_via.patch``, in ``signoff/adder8_sera.toml``) draws the VPW line without its Via4 onto the strap of bit 3 and builds the sera variant again from an empty work folder, and signoff's lvs then reports VPW in two pieces, the smaller with ``VPW[3]`` of the array (``signoff run signoff/adder8.toml --only faults``, 105 s).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - slow_1p08V_125C
     - typ_1p20V_25C
     - fast_1p32V_m40C
   * - Setup slack, sera (ns)
     - 1.297
     - 1.522
     - 1.618
   * - Setup slack, kit (ns)
     - 1.319
     - 1.503
     - 1.608
   * - Hold slack, sera (ns)
     - 0.138
     - 0.110
     - 0.090
   * - Hold slack, kit (ns)
     - 0.128
     - 0.105
     - 0.087

At slow the worst setup path of the sera variant runs through the array, and at typ and fast it is an output port's budget. The kit variant's worst setup path is an output port's budget at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - sera
     - kit
   * - Logic cells of the netlist
     - 26 and the array
     - 101
   * - Placed cells (no fill)
     - 111
     - 162
   * - Cell area (um2)
     - 1876.1
     - 2540.2
   * - Power of the workload at typ (mW)
     - 0.640, of which the array 0.004
     - 0.731
   * - Static drop (mV)
     - 1.18
     - 0.58

The array's share of the power is only what its Liberty states, which is its leakage. The power of its switching is left out, so the two variants' power does not compare the adders.

Run time
~~~~~~~~

Both flows run with one thread (``NUM_CORES = 1``). ``/usr/bin/time -v bash blocks/adder8/build.sh sera kit`` from empty work folders took 2 min 24 s and 4.37 core-minutes (219.2 s user, 42.8 s system) for both flows side by side, with the array timed by a model of the same form written in a run folder. The sera flow alone, from an empty work folder with the committed model, took 2.03 core-minutes. Summed over the flow steps' own reports, the sera flow took 1.01 core-minutes and the kit flow 1.64. The whole ``signoff run`` took 3.87 core-minutes for the sera variant and 3.98 for the kit variant. The machine had a load average of about 7 on 8 cores during these runs, other work included. With eight threads a step, the two flows had taken 9.33 core-minutes, most of it in global placement. The flows, the rtl proof and both runs together come to 12.3 core-minutes, against the 15 that the SERA architecture (Budgets) gives the two blocks and their sign-off. In the clean-clone ``.ci/run`` at 7484dfb, with nothing else running, the step ``adder8-flows`` took 98 s and 2.99 core-minutes, and the two sign-off runs 166 s and 38 s, 5.69 core-minutes for the sera variant with its fault and 3.23 for the kit variant, 11.91 core-minutes in all.

Signoff's drc holds the array as a black box, since the library's run has passed it, and keeps its metal and NWell within 3 um of the rest of the layout. The kit's own deck with its extra rules (``run_drc.py --no_density``) also ran once on the whole of ``build/adder8/sera/final/6_final.gds``, the array's inside included, and found no marker. Together with ``scripts/guard_trial.py``, which abuts kit cells on all four sides of ``sera_rca4``, this closes design review R8.

Comparison with the kit adder
-----------------------------

The adder8 block is built twice by the same flow: once around the ``sera_rca8`` macro (variant sera) and once with ``{co, s} = a + b + ci`` synthesised from ``sg13g2_stdcell`` (variant kit). Both variants register a, b and ci at the adder's inputs and s and co at its outputs in kit flip-flops. The comparison sets the SERA adder against the kit adder in cell area, in the worst register-to-register path at each corner and in energy per add. Every ratio is the SERA figure over the kit figure, so a ratio below 1.0 favours SERA.

The comparison is ``sera/kitcompare.py`` and runs as the signoff bench ``kit_comparison`` at the typical corner, or by hand::

    python3 -m sera.kitcompare --corner slow_1p08V_125C --process ss --vdd 1.08 --temp 125

It reads each block from the flow's results folder, ``build/adder8/VARIANT/results/ihp-sg13g2/adder8_VARIANT/base`` (``--sera`` and ``--kit``), where ``blocks/adder8/build.sh VARIANT`` leaves ``6_final.v``, ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef``. The macro's Liberty is ``cells/sera_rca8/sera_rca8_{corner}.lib`` (``--macro-liberty``).

The kit adder
~~~~~~~~~~~~~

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
~~~~

The SERA adder's area is the macro's LEF size, 123.84 um by 15.12 um (1872.46 um2), which holds the end caps and the guard bands above and below the row (doc/arrays.rst). The kit adder's area is the sum of the Liberty areas of its 77 cells. The core areas of both blocks come from their final databases and are given for reference. The guard bands take half of the macro's height and the end caps 8.64 um of its width, so the eight slices alone cover 115.20 um by 7.56 um (870.91 um2, the slices' summed Liberty area), 1.081 times the kit adder's cells. The guard bands are the price of the isolated p-well beside kit rows (design review R8), and slice rows in a region of their own need them only at the region's edge.

Register-to-register paths
~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA (in ``openroad``, script ``blocks/kitcompare/paths.tcl``) reads each block's ``6_final.odb``, ``6_final.sdc`` and ``6_final.spef``, with the kit's ``sg13g2_stdcell_{corner}.lib`` and, for the sera block, the macro's Liberty of the same corner. Clocks are propagated. The paths are taken from ``[all_registers -clock_pins]`` to ``[all_registers -data_pins]``, and each is given as the data arrival at the capture register's D minus the launch clock edge, plus the capture register's setup time. The launch clock's network delay is thus included and the capture clock's is not. The constraints' late derate of 1.05 applies to both blocks. The SPEF is the flow's own extraction (OpenRCX), and the same SPEF is used at every corner. The worst path is printed again by ``report_checks``, and the bench fails when the two accounts differ by more than 0.5 ps.

Energy per add
~~~~~~~~~~~~~~

Both adders are simulated in ngspice at transistor level: the extracted ``sera_rca8`` (``$SIGNOFF_NETLIST`` in the bench, otherwise ``build/extracted/sera_rca8.spice``) and the kit adder's cells as instances of the kit's ``sg13g2_stdcell.spice``. Each adder has a supply of its own, and the energy per add is the integral of the supply's voltage times its current over all vectors, divided by their number. Every sum and carry out is checked at the end of its period, and a wrong result fails the run.

The vectors and the drivers are those of the chain testbench (doc/chain.rst). The 32 random adds of seed 20261219 are followed by three adds with A = 255 and B = 0, whose carry in rises and falls, so the carry ripples through all eight bits in both directions. One vector is applied every 3 ns from 0.5 ns, and each input is driven by ``sg13g2_inv_1`` on a separate driver supply from a 30 ps ramp. The array's VNW is on the adder's supply and every VPW is at 0 V.

Each output (s0 to s7 and co) is loaded with the D capacitance of the capture register in the kit's Liberty at the corner (``sg13g2_dfrbpq_1``, 1.42 fF at typical). Each net is also loaded with its total wire capacitance from the block's SPEF: every net of the kit adder, and the A, B, CI, S and CO nets of the macro in the sera block. ``--no-wires`` leaves the wires out.

The adder's energy includes its own gates, the wires and pins that they drive and the leakage over the window. The registers, the clock tree and the port buffers are not counted in either adder. The charge into the adders' input pins and input wires comes from the driver supply, and is printed apart as ``sera_driver_energy_fj`` and ``kit_driver_energy_fj``.

As a second account of the kit adder's energy, the kit block's final netlist is simulated in Icarus Verilog with the kit's cell models through the same vectors, and OpenSTA (``blocks/kitcompare/power.tcl``) reads the VCD and gives the power of the same cells. That power times the 3 ns period is ``kit_sta_energy_fj``. It is 0.878 of the ngspice figure at the typical corner, 0.870 at slow and 0.894 at fast, and 0.882 without wires. The kit's cell models have zero delay, so the gate-level simulation counts no glitches on the carry and sum nets, whose charge the transistor-level simulation does draw. OpenSTA's internal power also comes from Liberty tables rather than from the transistors. How the difference splits between the two was not measured. The bench fails when the ratio lies outside 0.75 to 1.05, and ``tests/test_kitcompare.py`` holds the same comparison without wires on a netlist of its own to between 0.80 and 0.95.

Results
~~~~~~~

The figures are those of the bench ``kit_comparison`` in the signoff run of the clean-clone CI at aa0d789, which runs ``python3 -m sera.kitcompare`` at each corner on the two blocks of that run's ``blocks/adder8/build.sh sera kit`` and the committed macro Liberty. The row without wires comes from an earlier run of the same command with ``--no-wires``; it depends on neither the routing nor the macro model. Energy is in fJ per add, paths in ps and areas in um2.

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
     - 1770.9
     - 1367.6
     - 1.295
   * - worst register-to-register path
     - slow_1p08V_125C
     - 2871.3
     - 2161.1
     - 1.329
   * - worst register-to-register path
     - fast_1p32V_m40C
     - 1145.6
     - 895.2
     - 1.280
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

The worst path of both blocks at typical runs from a[0]'s register to s[7]'s register. In the sera block it holds 1076.6 ps of macro arc, A[0] rising to S[7] rising with the flow's late derate of 1.05 on the model's 1025.3 ps at S[7]'s 6.6 fF, and the capture register's setup time is 224.0 ps against 123.4 ps in the kit block, because the macro's S7 reaches it with a 376 ps transition against 67 ps from the kit adder's last gate. CO carries 4.2 to 6.1 fF in this block, where the model's last slice is timed with the register's 1.55 fF, so the model's arcs into S[7] are fast on that account (doc/arrays.rst, Timing model). The launches of the bench's A[0] to S[7] in the extracted ``sera_rca8`` at typ, run once with S[7] at 6.6 fF and CO at 6.1 fF, gave 1024.1 ps rising and 900.3 ps falling against the model's 1024.6 and 890.7 ps (1.000 and 0.989), so the worst path's own edge is timed right before the derate.

The core areas agree with the rows of each block's ``6_final.def``: 13 rows of 3.78 um by 133.44 um (the array and its two side halos of 4.80 um) in the sera block, and 18 rows by 150 sites of 0.48 um in the kit block.

Specification rows
~~~~~~~~~~~~~~~~~~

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

The energy ratio is met. The area ratio (2.324) and the path ratio (1.295 at typical) are not, and stand in ``signoff/pending``.
