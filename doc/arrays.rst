Arrays
======

``sera_rca4``, ``sera_rca8`` and ``sera_rca16`` are ripple-carry adders of alternating slices, placed as macros. Bit 0 is a ``sera_fa_even_1``, bit 1 a ``sera_fa_odd_1``, and so on, so the carry leaves each even bit inverted and each odd bit true, as in the alternating scheme of the paper "Design of an N-Bit Extendable Ripple Carry Adder with Small Transistor Count Using Static CMOS Logic" (Section II). The width must be even so that the carry out of the last bit comes out true. The generator refuses an odd width.

``python3 -m sera build`` tiles each array from the slices of the same build (``sera/arrays.py``). A ``sera_endcap`` closes the left end, the slices follow at the slice pitch, and a mirrored end cap closes the right end. The slices and end caps stay references in the GDS. The carry jumpers, the bus lines, the pins and the outline are drawn in the array's own cell.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Shape
   * - ``A[k]``, ``B[k]``
     - input
     - Metal4 line, 0.20 um wide, from the bottom edge up to bit k's pin
   * - ``CI``
     - input
     - Metal4 line from bit 0's CI pin down to the bottom edge
   * - ``S[k]``
     - output
     - Metal4 line from bit k's pin to the top edge
   * - ``CO``
     - output
     - Metal4 line from the last bit's CO pin to the top edge
   * - ``VDD``, ``VSS``
     - inout
     - the row's Metal1 rails, full width
   * - ``VNW``
     - inout
     - the row's Metal3 strap, full width, shared by every slice and both end caps
   * - ``VPW[k]``
     - inout
     - bit k's own Metal4 strap, so that each slice can be biased on its own

The bus lines run on the slice's pin columns, so ``A[k]``, ``B[k]`` and ``S[k]`` repeat at the slice pitch (14.40 um) and lie on the kit's 0.48 um Metal4 tracks. ``A[0]`` is at x = 6.24 um, ``B[0]`` at 16.80 um and ``S[0]`` at 17.28 um.

Layout
------

Each bus line and jumper stands on a Via3 over the pin's own Metal3 on its pin column, where the slice's router has already taken that node for the pin's net (``SliceLayout.landings``). Inputs use the lowest such node and outputs the highest, so that lines going down and lines going up never cross. A carry jumper runs on Metal4 up or down the carry output's column to the height of the next slice's carry-in node, and then across to it. The run across ends flush with the carry-in stub, because an end that reaches 0.16 um past the via comes within M4.b of the next slice's VPW strap.

Guard bands of 3.78 um lie above and below the row. 3.2 um is the least that holds NBL.c, NBL.d and NW.b1 to a foreign cell, as for the end cap's outer side. The bands are raised to one kit row (3.78 um), so that the array is four kit rows high and a block of kit rows around it keeps its row grid. The bands hold no shapes but the bus lines.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - Array
     - Width (um)
     - Height (um)
     - Area (um2)
     - Row area (um2)
     - Area / row
   * - sera_rca4
     - 66.24
     - 15.12
     - 1001.5
     - 500.8
     - 2.00
   * - sera_rca8
     - 123.84
     - 15.12
     - 1872.5
     - 936.2
     - 2.00
   * - sera_rca16
     - 239.04
     - 15.12
     - 3614.3
     - 1807.1
     - 2.00

The row area is N slices of 108.86 um2 and two end caps of 32.66 um2, the area of the same cells abutted in a row. The guard bands double it. The figures are signoff's ``CELL.area_um2`` from ``signoff run signoff/sera.toml --only lvs``.

Netlists
--------

The CDL holds one instance a bit (``Xbit0`` to ``XbitN-1``) of the slice's subcircuit, with the nets taken from the slice records (``sera.arrays.cdl``). The carry out of bit k is net ``ck``, and bit N-1 drives ``CO``. The CDL is written from the records and never read from the layout. The Verilog model (``sera.arrays.verilog``) is ``{CO, S} = A + B + CI`` on vector ports.

Checks
------

The build runs the ring, tie and cut checks on each array, and the bias-net check (``sera.biascheck``), which traces every ``VPW[k]`` from its pin to its slice's strap and tie and refuses two ``VPW[k]`` pins joined in metal. The arrays are ``row = false`` cells of ``signoff/sera.toml``, so signoff checks them as blocks. On the build of this change, ``signoff run signoff/sera.toml --only drc,lvs,pex,lef,original`` gave:

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - Array
     - DRC
     - LVS devices
     - LVS ports
     - Wiring (pex)
   * - sera_rca4
     - no violation
     - 108
     - 21
     - 125.4 fF
   * - sera_rca8
     - no violation
     - 216
     - 37
     - 246.4 fF
   * - sera_rca16
     - no violation
     - 432
     - 69
     - 488.5 fF

``scripts/guard_trial.py`` lays kit cells (inv_1, decap_4, fill_1, tielo, nand2_1, dfrbp_1) edge to edge around ``sera_rca4``, a kit row above, a flipped kit row below and two kit rows on each side, and runs the kit's KLayout deck with its extra rules over the whole. ``make test`` runs it, and it fails on any marker. It found none. The same arrangement around a bare ``sera_fa_even_1`` gave 40 markers (NBL.b, NBL.e, NW.c, NW.d, NW.f and pSD.c), so the trial does see a missing guard.

The fault ``rca8_jumper_cut`` (``tests/faults/rca8_jumper_cut.patch``) leaves out the jumper from bit 3 to bit 4 of ``sera_rca8``, and ``lvs:sera_rca8`` must fail on it.

Timing model
------------

The macro timing model of each array is written by OpenSTA (``write_timing_model``) from the slices' Liberty in ``lib/`` and a netlist of the array in slices, one model at each corner (``cells/CELL/CELL_CORNER.lib``). ``python3 -m sera.macromodel [CELL ...]`` writes the netlist from the array's records (for ``sera_rca8``, ``Xbit0`` to ``Xbit7`` on carries ``c0`` to ``c6``, without supplies, which the slices' Liberty holds as pg pins), runs ``sta`` once at each corner and repairs what it writes. ``make liberty`` writes the committed models after the slices' Liberty. ``make test`` writes them into ``build/macromodel/CELL/`` from ``build/lib/`` and the fresh LEF, and signoff's ``rebuilt`` check compares the two. The testbench below holds the arcs of ``sera_rca8`` against ngspice. The models of ``sera_rca4`` and ``sera_rca16`` come from the same generator and are not simulated.

Each arc of the model is a table of the output load alone, timed at one input transition, which is therefore chosen. The array is meant to sit between kit registers, so every input has the transition of the Q output of ``sg13g2_dfrbp_1`` driving the largest input pin of the two slices (A of ``sera_fa_even_1``, 16.5 to 17.6 fF over the corners), taken from the kit's Liberty at the same corner with CLK at 96.6 ps. Q's transition changes by at most 1.1% over the kit's whole CLK index. The testbench loads every output with the capacitance of the register's D input.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Corner
     - Input rise (ps)
     - Input fall (ps)
     - Output load (fF)
   * - typ_1p20V_25C
     - 79.7
     - 61.1
     - 1.550
   * - slow_1p08V_125C
     - 120.2
     - 97.7
     - 1.463
   * - fast_1p32V_m40C
     - 53.0
     - 43.1
     - 1.652

An arc of the model gives the slowest of all paths through the slices, with the slices' worst side inputs, so that A[0] to S[7] holds the slower of the two A[0] edges for each S[7] edge.

What OpenSTA 3.1.0 writes is changed as follows, and the generator then checks that the model reads, has the LEF's area and the LEF's signal pins with their directions, and gives a limit on every pin.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Written by OpenSTA
     - In the model
   * - ``area : 870.912`` with no semicolon, the slices' summed area
     - the LEF's 123.84 x 15.12 um (1872.4608 um2)
   * - no operating conditions
     - ``operating_conditions`` of the corner, as the default
   * - no supply pins
     - ``voltage_map`` entries and pg pins VDD, VSS, VNW (nwell) and ``VPW[0]`` to ``VPW[7]`` (pwell), and VDD and VSS as every pin's related supplies
   * - no limits
     - ``default_max_transition`` and ``max_transition`` of the inputs from the slices' Liberty, ``max_capacitance`` of each output from the slice that drives it (300 fF on the even bits' S, 73.6 fF on the odd bits' S, 20.0 fF on CO)
   * - templates numbered in the order of the outputs met, which differs between runs
     - templates numbered in the order of their load indices

OpenROAD reads the model and the LEF without a warning. It shows the ``VPW[k]`` pg pins with escaped brackets, which is harmless because supplies are connected by the LEF.

Two limits of the model are known. OpenSTA builds the load axis of each output's tables from the first arc into that output in the driving slice's Liberty, not from the arc on the path. For S[7] that is A to S of ``sera_fa_odd_1`` at A's input transition, so the model's S[7] delay rises faster with load than the path's. At zero load the model equals OpenSTA on the slices within 0.01%, and at the testbench's load CI to CO agrees within 0.06%, but A[0] to S[7] reads 1.1% high rising and 0.5% high falling. Further, the odd slice's S tables hold CO at its 20.0 fF max_capacitance, and a table of S[7]'s own load cannot follow the load on CO. S[7] falls 9.8% later in ngspice with CO at 20.0 fF than with CO at 1.55 fF, so the model is pessimistic for an array whose CO drives a register alone.

The testbench ``macro_model`` (``python3 -m sera.macromodel bench``) writes the model afresh at each corner, looks its arcs up at the load above, and runs ngspice on the extracted array with the same input transitions as straight ramps between 20% and 80% and the same load on every output. CI to CO is timed with every bit propagating (A = 1, B = 0) for both edges. A[0] to S[7] is timed from both A[0] edges for each S[7] edge, with B[0] unlike the carry in so that A[0] moves the carry out of bit 0, bits 1 to 6 propagating (A = 1, B = 0), and bit 7 propagating for an S[7] edge opposite to the A[0] edge or with A[7] = B[7] otherwise. The slower launch of each S[7] edge is the one compared. Moving the propagating bits to A = 0, B = 1 changed the S[7] fall by less than 0.1%. ``signoff sim signoff/sera.toml macro_model --corner CORNER`` gave these ratios of the model's delay over ngspice's, against limits of 0.95 and 1.05:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Arc and output edge
     - typ (ps)
     - typ ratio
     - slow (ps)
     - slow ratio
     - fast (ps)
     - fast ratio
   * - CI to CO, rise
     - 678.3
     - 1.019
     - 1079.5
     - 1.009
     - 447.2
     - 1.031
   * - CI to CO, fall
     - 697.3
     - 1.010
     - 1108.3
     - 0.996
     - 460.4
     - 1.010
   * - A[0] to S[7], rise
     - 920.2
     - 1.030
     - 1471.0
     - 1.019
     - 595.7
     - 1.046
   * - A[0] to S[7], fall
     - 830.3
     - 1.067
     - 1332.8
     - 1.057
     - 547.0
     - 1.074

The delays are those of ngspice. A[0] to S[7] falling misses the limit at every corner for the reasons above, and stands as an open item.
