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

The macro timing model of each array is written by OpenSTA (``write_timing_model``) from a netlist of the array in slices, one model at each corner (``cells/CELL/CELL_CORNER.lib``). ``python3 -m sera.macromodel [CELL ...]`` writes the netlist from the array's records (for ``sera_rca8``, ``Xbit0`` to ``Xbit7`` on carries ``c0`` to ``c6``, without supplies, which the Liberty holds as pg pins), runs ``sta`` at each corner, writes every table point again from the slices at that point's load, and repairs what it writes. Each slice of the netlist is the cell of its class in the context Liberty (below), ``sera_rca_even``, ``sera_rca_odd`` or ``sera_rca_last``. ``make liberty`` writes the context Liberty and the committed models after the slices' Liberty. ``make test`` writes both into ``build/macromodel/`` from ``build/lib/``, the fresh LEF and the extracted ``sera_rca4``, and signoff's ``rebuilt`` check compares them with the committed ones. The testbench below holds six arcs of each of the three models, both output edges, against ngspice at the register's D load, and three of them again at a heavier load.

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

The slices' own Liberty times S with the carry output at its 20.0 fF max_capacitance, and without the array's wiring. In an array the carry output of an inner slice drives the next slice's carry input (about 10 fF), that of the last slice drives CO with the register's D, and the array adds wire: S[7] carries 5.28 fF of extracted capacitance in ``sera_rca8`` against 4.00 fF in the slice alone, and CO 5.78 fF against 4.13 fF, 1.65 fF of it to S[7]. The slices therefore fall into three classes that see the same wiring and carry load in every array: the even slices, the inner odd slices and the last slice. Apart from bit 0, whose carry input is the port CI, every bit of a class in the three extracted arrays has the net capacitances of that class's bit in ``sera_rca4`` (below) within 4 aF.

The generator times each class in the extracted ``sera_rca4`` (bit 2 for the even slices, bit 1 for the inner odd ones, bit 3 for the last) at the model's input transitions, with S at each of the five points of its load index in the slice's Liberty and the register's D load on every other output. The carry load's share of the S delay changes with S's own load, so one difference for all loads does not hold. For each of A, B and the carry input, each S edge and each load point, it takes the slowest launch over every state of the other inputs (A and B from both edges of the port; the carry input from both edges of CI with the bits below propagating, timed from the carry net) and subtracts the slice's Liberty, read at the same input transition and load, slowest ``when`` group first. Each difference is added to that pin's S delay or transition table at its own load point, over every input transition, and nothing else, in a copy of the slice named for its class (``cells/sera_rca_context/sera_rca_context_CORNER.lib``, whose comments give each difference). The carry output's tables stay those of the slice. That is 360 launches a corner. At typ the delay differences run from -44.8 ps (last slice, A to S falling at 15.90 fF) to +37.9 ps (last slice, carry input to S rising at 15.90 fF).

An arc of the model gives the slowest of all paths through the slices, with the slices' worst side inputs, so that A[0] to S[7] holds the slower of the two A[0] edges for each S[7] edge. OpenSTA 3.1.0 builds every table of an output from the arrival at one load and the load dependence of the first arc into that output in the driving cell's Liberty, which for S[N-1] is A to S and not the carry input's arc on the path. The generator therefore sets each output to each point of its load index in turn and writes each delay point as OpenSTA's slowest arrival from the input on the slices, for that output edge, and each transition point as the output's slew. Each point of A[0] to S[7], A[7] to S[7], A[6] to S[6] and CI to S[1] of ``sera_rca8`` at typ, at points 2, 3 and 5, equals OpenSTA on the same slices within 0.05% (``tests/test_macromodel.py``).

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
   * - each table from the arrival at one load and the first arc into the output
     - each point from the slowest arrival at its own load, and the output's slew there
   * - templates numbered in the order of the outputs met, which differs between runs
     - templates numbered in the order of their load indices

OpenROAD reads the model and the LEF without a warning. It shows the ``VPW[k]`` pg pins with escaped brackets, which is harmless because supplies are connected by the LEF.

One limit of the model is known. The last slice is timed with the register's D on CO, and a table of S[N-1]'s own load cannot follow the load on CO, so the model times S[N-1] fast for an array whose CO drives more than a register. The launches of the testbench's A[7] to S[7] in the extracted ``sera_rca8`` at typ, run once more with 4 fF added to CO, took 370.6 ps rising and 300.1 ps falling against 358.4 and 282.3 ps, 3.0 and 4.5 ps for each fF. With S[7] at 6.6 fF and CO at 6.1 fF, the loads of the macro block ``adder8`` (doc/block.rst), the same launches gave 482.9 ps rising and 358.0 ps falling against the model's 468.4 and 337.1 ps, 0.970 and 0.942, the second outside the 0.95 of the testbench's limit (``miss:macro_model_co_load`` in ``signoff/pending``), while A[0] to S[7] gave 1.000 rising and 0.989 falling.

The testbench ``macro_model`` (``python3 -m sera.macromodel bench``) writes each model afresh at each corner from ``lib/``, the committed context Liberty and the LEF, looks its arcs up at the load above, and runs ngspice on the extracted arrays with the same input transitions as straight ramps between 20% and 80% and the same load on every output. For an array of N bits it times CI to CO, A[0] and CI to S[N-1], and A to S of bits 1, N-2 and N-1, both output edges of each, the slowest launch of each edge being the one compared. It times A[1] to S[1], A[N-1] to S[N-1] and A[0] to S[N-1] once more with the timed S at the third point of its load index in the model (15.90 fF at typ, 9.55 fF at slow, 26.13 fF at fast) and every other output at the D load, where the model is read at that point:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Arc
     - Launches
   * - CI to CO
     - both CI edges, every bit propagating (A = 1, B = 0)
   * - A[0] to S[N-1]
     - both A[0] edges with B[0] equal to A[0] after the edge and CI unlike it, bits 1 to N-2 propagating, bit N-1 in each of its four states
   * - CI to S[N-1]
     - both CI edges, bits 0 to N-2 propagating, bit N-1 in each of its four states
   * - A[k] to S[k]
     - both A[k] edges with B[k] at 0 and 1 and the carry into bit k at 0 and 1 (CI and the bits below with A = B), the bits above propagating

That is 66 launches an array. The launches of an arc share one deck, each from its own DC state and stopped once the output has passed 95% of its swing, with a 10 ps step. Against 5 ps, the 10 ps step moved A[0] to S[7] falling by 0.05%. The A to S arcs of bits 1, 2 and 3 of ``sera_rca4`` are launches from which their classes were timed, at the third load point as well, so those rows are not independent of the model, and the same arcs of the other arrays lie on bits whose wiring matches them within 4 aF. The arcs from A[0] and CI are timed through the carry chain. ``python3 -m sera.macromodel bench --corner CORNER``, run at each corner on the arrays that ``signoff extract`` gave from this tree, printed these figures, model over ngspice, against limits of 0.95 and 1.05, and the signoff run of the clean-clone CI at aa0d789 gave the same 162 ratios:

.. list-table::
   :header-rows: 1
   :widths: 12 24 13 13 12 12 12

   * - Array
     - Arc and output edge
     - ngspice, typ (ps)
     - model, typ (ps)
     - typ ratio
     - slow ratio
     - fast ratio
   * - sera_rca4
     - CI to CO, rise
     - 320.2
     - 330.5
     - 1.032
     - 1.021
     - 1.038
   * - sera_rca4
     - CI to CO, fall
     - 337.7
     - 341.0
     - 1.010
     - 0.992
     - 1.005
   * - sera_rca4
     - A[0] to S[3], rise
     - 560.7
     - 571.6
     - 1.019
     - 1.014
     - 1.023
   * - sera_rca4
     - A[0] to S[3], fall
     - 472.1
     - 482.2
     - 1.021
     - 1.017
     - 1.029
   * - sera_rca4
     - CI to S[3], rise
     - 553.7
     - 565.1
     - 1.020
     - 1.015
     - 1.024
   * - sera_rca4
     - CI to S[3], fall
     - 462.7
     - 475.3
     - 1.027
     - 1.022
     - 1.035
   * - sera_rca4
     - A[1] to S[1], rise
     - 332.7
     - 332.4
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca4
     - A[1] to S[1], fall
     - 288.0
     - 287.6
     - 0.999
     - 1.000
     - 0.999
   * - sera_rca4
     - A[2] to S[2], rise
     - 283.2
     - 282.4
     - 0.997
     - 0.997
     - 0.997
   * - sera_rca4
     - A[2] to S[2], fall
     - 383.8
     - 382.7
     - 0.997
     - 0.998
     - 0.997
   * - sera_rca4
     - A[3] to S[3], rise
     - 358.4
     - 358.0
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca4
     - A[3] to S[3], fall
     - 282.3
     - 282.1
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca4
     - A[1] to S[1], point 3, rise
     - 634.7
     - 634.7
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca4
     - A[1] to S[1], point 3, fall
     - 442.0
     - 442.1
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca4
     - A[3] to S[3], point 3, rise
     - 664.2
     - 664.2
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca4
     - A[3] to S[3], point 3, fall
     - 435.0
     - 434.9
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca4
     - A[0] to S[3], point 3, rise
     - 847.1
     - 858.3
     - 1.013
     - 1.026
     - 1.015
   * - sera_rca4
     - A[0] to S[3], point 3, fall
     - 605.4
     - 615.3
     - 1.016
     - 1.015
     - 1.012
   * - sera_rca8
     - CI to CO, rise
     - 678.8
     - 691.2
     - 1.018
     - 1.008
     - 1.030
   * - sera_rca8
     - CI to CO, fall
     - 697.6
     - 704.2
     - 1.009
     - 0.995
     - 1.009
   * - sera_rca8
     - A[0] to S[7], rise
     - 920.6
     - 934.7
     - 1.015
     - 1.008
     - 1.019
   * - sera_rca8
     - A[0] to S[7], fall
     - 830.7
     - 842.9
     - 1.015
     - 1.008
     - 1.026
   * - sera_rca8
     - CI to S[7], rise
     - 913.6
     - 928.2
     - 1.016
     - 1.008
     - 1.020
   * - sera_rca8
     - CI to S[7], fall
     - 821.3
     - 836.0
     - 1.018
     - 1.011
     - 1.029
   * - sera_rca8
     - A[1] to S[1], rise
     - 332.7
     - 332.4
     - 0.999
     - 0.999
     - 0.998
   * - sera_rca8
     - A[1] to S[1], fall
     - 288.0
     - 287.6
     - 0.999
     - 0.999
     - 0.999
   * - sera_rca8
     - A[6] to S[6], rise
     - 283.2
     - 282.4
     - 0.997
     - 0.997
     - 0.997
   * - sera_rca8
     - A[6] to S[6], fall
     - 383.8
     - 382.7
     - 0.997
     - 0.998
     - 0.997
   * - sera_rca8
     - A[7] to S[7], rise
     - 358.4
     - 358.0
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca8
     - A[7] to S[7], fall
     - 282.3
     - 282.1
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca8
     - A[1] to S[1], point 3, rise
     - 634.7
     - 634.7
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca8
     - A[1] to S[1], point 3, fall
     - 442.0
     - 442.1
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca8
     - A[7] to S[7], point 3, rise
     - 664.2
     - 664.2
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca8
     - A[7] to S[7], point 3, fall
     - 435.0
     - 434.9
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca8
     - A[0] to S[7], point 3, rise
     - 1205.7
     - 1219.0
     - 1.011
     - 1.017
     - 1.017
   * - sera_rca8
     - A[0] to S[7], point 3, fall
     - 965.3
     - 976.0
     - 1.011
     - 1.008
     - 1.012
   * - sera_rca16
     - CI to CO, rise
     - 1396.1
     - 1412.5
     - 1.012
     - 1.003
     - 1.026
   * - sera_rca16
     - CI to CO, fall
     - 1417.4
     - 1430.5
     - 1.009
     - 0.997
     - 1.011
   * - sera_rca16
     - A[0] to S[15], rise
     - 1640.3
     - 1661.0
     - 1.013
     - 1.004
     - 1.017
   * - sera_rca16
     - A[0] to S[15], fall
     - 1547.9
     - 1564.3
     - 1.011
     - 1.003
     - 1.024
   * - sera_rca16
     - CI to S[15], rise
     - 1633.5
     - 1654.5
     - 1.013
     - 1.004
     - 1.017
   * - sera_rca16
     - CI to S[15], fall
     - 1538.5
     - 1557.3
     - 1.012
     - 1.005
     - 1.026
   * - sera_rca16
     - A[1] to S[1], rise
     - 332.7
     - 332.4
     - 0.999
     - 0.999
     - 0.998
   * - sera_rca16
     - A[1] to S[1], fall
     - 288.0
     - 287.6
     - 0.999
     - 0.999
     - 0.999
   * - sera_rca16
     - A[14] to S[14], rise
     - 283.2
     - 282.4
     - 0.997
     - 0.997
     - 0.997
   * - sera_rca16
     - A[14] to S[14], fall
     - 383.8
     - 382.7
     - 0.997
     - 0.998
     - 0.997
   * - sera_rca16
     - A[15] to S[15], rise
     - 358.4
     - 358.0
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca16
     - A[15] to S[15], fall
     - 282.3
     - 282.1
     - 0.999
     - 1.000
     - 0.998
   * - sera_rca16
     - A[1] to S[1], point 3, rise
     - 634.7
     - 634.7
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca16
     - A[1] to S[1], point 3, fall
     - 442.0
     - 442.1
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca16
     - A[15] to S[15], point 3, rise
     - 664.2
     - 664.2
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca16
     - A[15] to S[15], point 3, fall
     - 435.0
     - 434.9
     - 1.000
     - 1.000
     - 1.000
   * - sera_rca16
     - A[0] to S[15], point 3, rise
     - 1922.9
     - 1940.3
     - 1.009
     - 1.009
     - 1.018
   * - sera_rca16
     - A[0] to S[15], point 3, fall
     - 1685.1
     - 1697.4
     - 1.007
     - 1.003
     - 1.012

Every arc meets the limit at every corner. The closest is CI to CO rising of ``sera_rca4`` at fast_1p32V_m40C (1.038), where the carry chain's own pessimism is the largest share of a short path. The register's D load lies between the first two points of each sum output's index (1.0 and 5.74 fF on the odd bits' S, 1.0 and 23.4 fF on the even bits'), so there the model reads the straight line between two timed points: the own-bit arcs of the even slices come out 0.3% fast and those of the odd slices up to 0.1% fast. OpenSTA, reading the model of ``sera_rca8`` at typ with every input switching, gave the same delays as the table lookup to 0.1 ps, A[0] to S[7] 934.7 ps rising and 842.9 ps falling at the D load, and 1219.0 and 976.0 ps at 15.90 fF.

With ``--points 1 2 3 4 5`` the testbench times each of its arcs with the timed output at every point of its load index in the model, the others at the D load, 252 launches an array. Run once at each corner on the same extracted arrays, it printed these ranges of model over ngspice over the six arcs, both edges and five points (60 figures an array and corner):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Array
     - typ
     - slow
     - fast
   * - sera_rca4
     - 0.996 to 1.032
     - 0.988 to 1.027
     - 1.000 to 1.038
   * - sera_rca8
     - 1.000 to 1.018
     - 0.993 to 1.017
     - 1.000 to 1.031
   * - sera_rca16
     - 1.000 to 1.013
     - 0.995 to 1.009
     - 1.000 to 1.026

The lowest of each slow row is CI to CO falling at the fifth point, 20.0 fF on CO. The run took 79 ngspice core-minutes, and signoff runs only the bench's default arcs.
