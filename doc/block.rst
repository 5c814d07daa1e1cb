Routed block
============

The routed block ``sera_routed`` proves that the row cells place, abut, fill and route in a real flow. It holds SERA cells only, because a slice row never abuts a kit row rail to rail. Its netlist (``blocks/routed/routed.v``) is an 8-bit adder of alternating slices (``add0`` to ``add7``, even slices at the even bits) and a 4-bit chain of mirror slices (``mirror0`` to ``mirror3``). OpenROAD places them on three rows of ``sera_slice`` sites, closes every row with end caps and fills the gaps with spacers. Every row cell drawn so far is therefore used. The cells that are not drawn yet join the block when they are drawn, and until then they stand in ``signoff/pending`` (``sera:routed:CELL``).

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
     - iso p-well bias of every slice, one net in this block

Flow
----

The script reads the kit's technology LEF, the cell LEFs in ``cells/`` and the typical Liberty, and runs these steps.

1. The floorplan has three rows of 58 sites (83.52 um) with a margin of 10.08 um at the sides and 7.56 um at the top and bottom. The core origin is a multiple of the site, of the 0.48 um Metal2 pitch and of the 0.42 um Metal3 pitch, so every cell pin lies on a routing track. Metal2 and Metal4 tracks are 0.48 um apart and Metal3 and Metal5 tracks 0.42 um apart.
2. ``tapcell`` places ``sera_endcap`` at both ends of every row, and mirrors it at the right end, so the guard always faces outward.
3. Global and detailed placement follow. ``filler_placement`` then fills every gap with ``sera_spacer_4``, ``sera_spacer_2`` and ``sera_spacer_1``.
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
     - a Metal4 stripe, 0.6 um wide, over each column of end caps, with a Via3 onto the strap of every row
   * - VPW
     - Metal4 strap in every slice, one per slice
     - a Metal5 stripe, 0.8 um wide, through the middle of every row, with a Via4 onto the strap of every slice, and a TopMetal1 strap at x = 52 um with a TopVia1 onto every stripe

The VDD and VSS straps are kept outside the core. A via stack onto a rail inside the core put its Metal2 pad 0.115 um from the slices' own Metal2 next to the rail. That broke M2.b (0.21 um), which the first sign-off run found at two places. The ring joins the rails at the row ends, where no cell lies. No bias net touches a rail. The grids are drawn by ``blocks/routed/bias.tcl`` as special wires in the database, so the router keeps clear of them and the DEF and GDS hold them.

Results
-------

The figures are from ``make block`` on the committed tree, and the sign-off figures from ``signoff run signoff/sera.toml``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 103.68 x 37.80 um
   * - core
     - 83.52 x 22.68 um, three rows
   * - cell area in the core
     - 1502 um2 (79%), slices and end caps
   * - slices
     - 4 even, 4 odd and 4 mirror
   * - end caps
     - 6
   * - spacers
     - 5 of four sites, 6 of two and 4 of one
   * - signal wiring
     - 743 um, mostly Metal2
   * - run time
     - 5 s for ``build.sh`` (OpenROAD and the merge)
   * - sign-off ``routed``
     - every drawn row cell used as drawn, KLayout DRC clean, LVS 328 devices matched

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

Every path is timed to a rising and a falling end. The chain testbench files ``cin_rise_to_cout_ps`` and ``cin_fall_to_cout_ps`` by the edge of its carry in. The even slice inverts the carry, so c[0], c[2], c[4] and c[6] carry its complement, and co has the edge of ci after eight inverting stages. The script pairs STA and simulation by both edges, and fails if the STA's worst path to an edge of co starts with the other edge of ci than the simulated one. It also fails when the held STA and the simulation of a row differ by more than 15%, which a lost corner, a swapped edge or a factor of 2 would exceed, while the routed wiring adds 3 to 6%. ``make test`` runs the same comparison into ``build/timing/`` after the block, and the committed ``blocks/routed/timing.md`` is not compared with it.

Results
~~~~~~~

Figures of ``make block-timing`` on this tree, as in ``blocks/routed/timing.md``. The input transitions were 46.9 / 33.4 ps (rise / fall) at typ_1p20V_25C, 69.9 / 53.1 ps at slow_1p08V_125C and 31.5 / 23.6 ps at fast_1p32V_m40C. The difference is that of the held STA over the simulation.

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
     - 677.8
     - 635.7
     - 651.0
     - +26.8
     - +4.1
   * - typ_1p20V_25C
     - ci to co
     - fall
     - 692.3
     - 649.4
     - 663.0
     - +29.3
     - +4.4
   * - slow_1p08V_125C
     - ci to co
     - rise
     - 1068.7
     - 1001.9
     - 1038.6
     - +30.1
     - +2.9
   * - slow_1p08V_125C
     - ci to co
     - fall
     - 1086.8
     - 1018.7
     - 1056.5
     - +30.3
     - +2.9
   * - fast_1p32V_m40C
     - ci to co
     - rise
     - 451.8
     - 422.0
     - 428.7
     - +23.1
     - +5.4
   * - fast_1p32V_m40C
     - ci to co
     - fall
     - 457.3
     - 427.1
     - 435.8
     - +21.5
     - +4.9
   * - typ_1p20V_25C
     - mci to mco
     - rise
     - 389.9
     - 379.7
     - 391.3
     - -1.4
     - -0.4
   * - typ_1p20V_25C
     - mci to mco
     - fall
     - 467.0
     - 455.2
     - 451.2
     - +15.8
     - +3.5
   * - slow_1p08V_125C
     - mci to mco
     - rise
     - 624.5
     - 608.9
     - 628.1
     - -3.6
     - -0.6
   * - slow_1p08V_125C
     - mci to mco
     - fall
     - 747.4
     - 728.9
     - 724.3
     - +23.1
     - +3.2
   * - fast_1p32V_m40C
     - mci to mco
     - rise
     - 260.7
     - 253.5
     - 259.6
     - +1.1
     - +0.4
   * - fast_1p32V_m40C
     - mci to mco
     - fall
     - 298.9
     - 290.7
     - 291.6
     - +7.3
     - +2.5

Worst paths of the free analysis, from the same run:

.. list-table::
   :header-rows: 1

   * - Path
     - Edge at the end
     - typ_1p20V_25C (ps)
     - slow_1p08V_125C (ps)
     - fast_1p32V_m40C (ps)
   * - ci to co
     - rise
     - 1045.9
     - 1709.3
     - 660.6
   * - ci to co
     - fall
     - 1079.2
     - 1734.9
     - 673.3
   * - mci to mco
     - rise
     - 415.5
     - 666.5
     - 277.2
   * - mci to mco
     - fall
     - 499.3
     - 798.9
     - 318.0
   * - block, b[0] falling to s[7]
     - rise
     - 1506.4
     - 2409.7
     - 939.2
   * - block, b[0] falling to s[6] (s[7] at slow_1p08V_125C)
     - fall
     - 1385.7
     - 2220.1
     - 868.8

The run takes about 12 s for ``python3 -m sera.blocktiming`` and 22 s for the whole ``make block-timing`` on two cores.

Difference from the simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed carry path from ci to co is 2.9% to 5.4% (22 to 30 ps) slower in STA than in the chain testbench. The routed wiring accounts for more than all of it, because the testbench joins its slices without wire. Each carry jumper has 0.9 to 2.4 fF of wire and about 45 ohms, on a carry input of 10.5 to 11.7 fF, and the route to the co pin adds 2.2 fF to the 2 fF load. The SPEF adds 42 to 43 ps at typ_1p20V_25C, 67 to 68 ps at slow_1p08V_125C and 30 ps at fast_1p32V_m40C, almost all of it through the added capacitance (the RC delay of a jumper is at most 1.1 ps).

Without parasitics the STA is 1.6% to 3.6% below the simulation. These differences remain, and this run does not separate them:

- The Liberty tables are interpolated linearly. The carry arcs are read between 0.0186 and 0.0966 ns of input transition and between 4.4 and 12.23 fF of load, and the delay's slope in transition falls from one interval to the next (CI to CON rising at 12.23 fF, typ_1p20V_25C: 0.34 and then 0.28 ps per ps), so a straight line between points can lie below the curve.
- Each table point was characterised with a straight ramp at the input, while every carry net of the chain has the waveform of the stage before it. The carry-in driver's edge is likewise a ramp of the same 20% to 80% time in STA.
- Each carry arc holds the slowest side state at every point (A = 1 and B = 0, or A = 0 and B = 1), and OpenSTA loads a carry output with the upper end of the next slice's input capacitance range (11.6 fF for CI rising, against 10.5 fF on average). The testbench has A = 1 and B = 0 only. Both make STA slower, so the first two items outweigh them.
- In the Liberty every output of a slice carries the table's load, while the testbench loads each S with 2 fF.

The mirror chain from mci to mco lies within -0.6% and +3.5% of its simulation. Its inner jumpers are short (0.2 to 1.5 fF), so the SPEF adds only 7 to 19 ps.

With every input switching, the ci to co path is 54% to 56% slower than held at typ_1p20V_25C. The operand arcs of each slice give the carry pins a slew of 220 to 310 ps, and OpenSTA times the carry arcs with that slew, although a carry pin switched by the carry in has the carry arc's own slew of 60 to 90 ps. This is the graph-based pessimism of the free analysis, not a path of the circuit. The held figures are the ones to set against the chain testbench.

Faults
------

Two faults are planted in ``blocks/routed/bias.tcl``.

``vpw_row_open`` (``tests/faults/vpw_row_open.patch``) drops the TopVia1 of the lowest row's VPW stripe. The slices of that row then share a VPW apart from the block's pin, and ``routed`` fails in LVS (port VPW lacks 52 NMOS bodies).

``vnw_row_open`` (``tests/faults/vnw_row_open.patch``) leaves out the Via3s of the lowest row's end caps. That row's VNW strap then reaches the pin only through the NWell bands merged under the shared rail. Signoff's ``routed`` item passes on this block (LVS finds one VNW net), and the bias-net check fails it, naming every cell of the row (``bias.vnw``).
