Cells
=====

The library holds four full-adder slices (the mirror slice at drives 1 and 2, and the even and odd slices of the alternating chain), the 32-transistor reference adder, a half adder, an inverter, an end cap, three spacers and a bias feed in this release. The slices are built around one 24-transistor mirror core and differ only in the inverters placed around it. Each cell is defined once, by its record in ``sera/cells.py``, and its CDL, layout, LEF and Verilog are all written from that record. The device generators that the slices share (the mirror core, the inverters and the sizing record) are in ``sera/circuits.py``.

Mirror core
-----------

The core is the mirror adder of 24 transistors. Its carry stage (5N + 5P) gives the inverted carry, and its sum stage (7N + 7P) gives the inverted sum from the inputs and the inverted carry.

* COB = not (A B + C (A + B))
* SB = not (A B C + COB (A + B + C))

Each NMOS is paired with the PMOS on the same gate. The pairs are numbered as in the CDL (MN1 and MP1 to MN12 and MP12).

.. list-table::
   :header-rows: 1

   * - Pair
     - Gate
     - Stage
     - NMOS, drain to source
     - PMOS, drain to source
   * - 1
     - A
     - carry
     - COB to nc1
     - COB to pc1
   * - 2
     - B
     - carry
     - nc1 to VSS
     - pc1 to VDD
   * - 3
     - C
     - carry
     - COB to nc2
     - COB to pc2
   * - 4, 5
     - A, B
     - carry
     - nc2 to VSS
     - pc2 to VDD
   * - 6
     - C
     - sum
     - SB to ns1
     - SB to ps1
   * - 7
     - B
     - sum
     - ns1 to ns2
     - ps1 to ps2
   * - 8
     - A
     - sum
     - ns2 to VSS
     - ps2 to VDD
   * - 9
     - COB
     - sum
     - SB to ns3
     - SB to ps3
   * - 10, 11, 12
     - A, B, C
     - sum
     - ns3 to VSS
     - ps3 to VDD

Slices
------

``sera_fa_mirror_1`` is the core with two output inverters (pair 13 on SB, pair 14 on COB), which restore S and CO. It has 28 transistors.

``sera_fa_even_1`` is the core with one inverter on the sum (pair 13). Its carry leaves inverted, as CON, straight from the carry stage. It has 26 transistors.

``sera_fa_odd_1`` has inverters on A and B (pairs 13 and 14) and takes the inverted carry CIN. Because S and Cout are self-dual, the core fed with inverted A, B and carry gives S and CO in true form on its own output nodes. It has 28 transistors.

``sera_fa_mirror_2`` is the mirror slice with every device twice as wide, as two fingers of the drive-1 width. It has 28 transistors. Its 26 device columns do not fit the 14.40 um pitch, so the cell takes two pitches (doc/frame.rst), and its spare columns are spread between its diffusion runs.

An alternating chain places even and odd slices in turn. CON of an even slice drives CIN of the next odd slice, and CO of an odd slice drives CI of the next even slice. An N-bit chain therefore has N*28-N transistors (108 for 4 bits). The arrays are not tiled yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Outputs
     - Function
     - Transistors
   * - sera_fa_mirror_1
     - A, B, CI
     - S, CO
     - S = A xor B xor CI, CO = A B + CI (A xor B)
     - 28
   * - sera_fa_even_1
     - A, B, CI
     - S, CON
     - S = A xor B xor CI, CON = not (A B + CI (A xor B))
     - 26
   * - sera_fa_odd_1
     - A, B, CIN
     - S, CO
     - S = A xor B xor not CIN, CO = A B + not CIN (A xor B)
     - 28
   * - sera_fa_mirror_2
     - A, B, CI
     - S, CO
     - as sera_fa_mirror_1
     - 28
   * - sera_fa_minterm_1
     - A, B, CI
     - S, CO
     - as sera_fa_mirror_1
     - 32
   * - sera_ha_1
     - A, B
     - S, CO
     - S = A xor B, CO = A B
     - 16
   * - sera_inv_1
     - A
     - Y
     - Y = not A
     - 2
   * - sera_endcap
     - none
     - none
     - none
     - 0
   * - sera_spacer_1, sera_spacer_2, sera_spacer_4
     - none
     - none
     - none
     - 0
   * - sera_biasfeed
     - none
     - none
     - none
     - 0

Reference adder
---------------

``sera_fa_minterm_1`` is the 32-transistor full adder of the lecture on the 1-bit adder (*Design and Analysis of VLSI Subsystems*, Lecture 85, slides at 11:47 and 15:32), kept as the reference that the mirror slice improves on. Three input inverters (pairs 14, 15 and 16) give AN, BN and CN. The carry gate (pairs 1 to 5, 5N + 5P) is the mirror carry stage fed with the inverted inputs, so its output is CO in true form. The sum tree (pairs 6 to 13, 8N + 8P) holds the four minterms of S = 0 in its pull-down, with CI and CN at the output, B and BN in the middle and AN and A at the rail, and the same tree in its pull-up, so its output is S in true form. Neither output has an inverter. The lecture gives no device widths, so every device takes one unit width, 0.74/1.12 um, and the cell is not tuned for speed. It has 32 transistors.

.. list-table::
   :header-rows: 1

   * - Pair
     - Gate
     - NMOS, drain to source
     - PMOS, drain to source
   * - 1, 3
     - AN, CN
     - CO to nc1, CO to nc2
     - CO to pc1, CO to pc2
   * - 2
     - BN
     - nc1 to VSS
     - pc1 to VDD
   * - 4, 5
     - AN, BN
     - nc2 to VSS
     - pc2 to VDD
   * - 6, 7
     - CI, CN
     - S to nx1, S to nx2
     - S to px1, S to px2
   * - 8, 9
     - BN, B
     - nx2 to np, nx2 to nq
     - px2 to pp, px2 to pq
   * - 10, 11
     - B, BN
     - nx1 to np, nx1 to nq
     - px1 to pp, px1 to pq
   * - 12, 13
     - AN, A
     - np to VSS, nq to VSS
     - pp to VDD, pq to VDD
   * - 14, 15, 16
     - A, B, CI
     - AN, BN, CN to VSS
     - AN, BN, CN to VDD

The chain testbench (doc/chain.rst) runs an 8-bit chain of the reference, minterm8, beside mirror8 in the same run. Figures of the ``chain`` bench in the ``signoff run`` of ``make test`` on this release, typ_1p20V_25C / slow_1p08V_125C / fast_1p32V_m40C:

.. list-table::
   :header-rows: 1

   * - Figure
     - mirror8
     - minterm8
     - minterm8 over mirror8
   * - largest inner stage, carry rising (ps)
     - 101.6 / 163.2 / 67.7
     - 196.6 / 315.1 / 124.6
     - 1.94 / 1.93 / 1.84
   * - largest inner stage, carry falling (ps)
     - 120.0 / 191.6 / 77.8
     - 168.0 / 273.1 / 111.5
     - 1.40 / 1.43 / 1.43
   * - carry in to S7, rise / fall (ps), typ
     - 1040.0 / 1065.1
     - 1445.5 / 1253.2
     - 1.39 / 1.18
   * - energy per add (fJ)
     - 178.2 / 139.3 / 224.0
     - 282.8 / 227.8 / 350.0
     - 1.59 / 1.64 / 1.56
   * - area (um2)
     - 108.86
     - 119.75
     - 1.10
   * - transistors
     - 28
     - 32
     - 1.14

The mirror slice improves on the reference in every figure but its input capacitance (the table above). Both ripple the carry through two gates a stage, the mirror slice through its carry stage and carry inverter, and the reference through its CI inverter and its carry gate. The reference's devices are all at the unit width, against 1.48/2.60 um in the mirror slice's carry stage, and its CN also drives a gate of the S tree, so each of its stages is 1.4 to 1.9 times slower.

Half adder
----------

``sera_ha_1`` has 16 transistors and gives S = A xor B and CO = A B.

.. list-table::
   :header-rows: 1

   * - Pairs
     - Gate
     - Output
     - NMOS, drain to source
     - PMOS, drain to source
     - Width N/P (um)
   * - 1, 2
     - NOR2 of A, B
     - N1
     - N1 to VSS (both)
     - N1 to pn1 (A), pn1 to VDD (B)
     - 0.40/0.80
   * - 3, 4, 5
     - AOI21 of A, B and N1
     - S
     - S to ns1 (A), ns1 to VSS (B), S to VSS (N1)
     - ps1 to VDD (A, B), S to ps1 (N1)
     - 1.00/2.00
   * - 6, 7
     - NAND2 of A, B
     - CON
     - CON to na1 (A), na1 to VSS (B)
     - CON to VDD (both)
     - 1.00/1.00
   * - 8
     - inverter of CON
     - CO
     - CO to VSS
     - CO to VDD
     - 0.50/1.00

The sum is the static complementary XOR of a NOR2 and an AOI21, S = not (A B + not (A + B)). It needs no inverted inputs, so A and B see three gate pairs each and no input inverter adds a stage. Every output is restored by a complementary gate with full swing whatever the body bias, which a pass-transistor or transmission-gate XOR would not give: its NMOS pass devices sit on VPW, so their threshold, and with it the output level and drive, would move as VPW is trimmed. The carry is a NAND2 and an inverter rather than a NOR2 of N1 and S, which would save two transistors but put CO behind the whole XOR. Both outputs pull down and up as a 0.50/1.00 um inverter does at their worst input state.

Inverter
--------

``sera_inv_1`` is one 1.00/2.00 um pair, the library's inverter size. It has 2 transistors. It is 4.32 um (three sites) wide, the least that the iso well allows: nmosi.b keeps every iso-well Activ 1.24 um from both side edges, and the VPW tap, the space to the NMOS and the NMOS itself need at least 0.83 um between them, so two sites (2.88 um) cannot hold any iso-well device. To reach three sites the inverter has no end columns on its right: A is on column 0 and Y on column 2, and the device strips run up to 1.24 um plus the strip's own overhang from the right edge.

Bias feed
---------

The bias feed (``sera_biasfeed``) has no devices. It carries the frame's ring around an iso well that holds only the VPW tap, the VNW tap, and a Metal5 pin for each bias net with a via stack down to that net's strap. A block whose rows run all their slices on one VPW places a bias feed in such a row and brings both nets to it on Metal5 lines. VNW then drops through the feed to the row's Metal3 strap, and VPW drops to the feed's Metal4 strap, from which the block joins the row's other VPW straps. The routed block feeds its top row this way (doc/block.rst). The geometry is given in doc/frame.rst.

The feed is built by ``sera.layout.biasfeed`` and takes no circuit builder, so its CDL holds the four ports and nothing else. It passes the ring, tie and cut checks of the build, signoff's ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef`` and ``original`` items, and the routed block. Because it has no logic, the ``biasfeed_leakage`` bench (``benches/biasfeed_leakage.sp``) stands in for ``logic`` and ``arcs``. It holds VNW at vdd, sweeps VPW from 0 to +0.3 V (the trim range) in steps of 50 mV, and prints the largest current through each bias source on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - biasfeed_vpw_leakage
     - biasfeed_leakage.i_vpw_na
     - at most 1 nA
   * - biasfeed_vnw_leakage
     - biasfeed_leakage.i_vnw_na
     - at most 1 nA

The rows are held at every corner. The extraction has no device and no resistor on VPW or VNW, only coupling capacitors, so both figures are 0 nA at every corner (``signoff sim signoff/sera.toml biasfeed_leakage``). A row fails when a resistive path joins VPW or VNW to VSS, to VDD or to each other. ``tests/test_biasfeed.py`` runs the deck on stand-in cells against hand figures: 1 MOhm from VPW to VSS gives 300 nA at the top of the sweep, 10 MOhm from VNW to VPW gives 120 nA at its bottom, and 1 GOhm from VNW to VSS gives 1.2 nA.

Against the kit's cells
-----------------------

The half adder and the inverter are set beside the kit cells that do the same work, from the committed typical Liberty (typ_1p20V_25C) at one point of the kit's grid, an input transition of 0.3294 ns and a load of 23.4 fF (``scripts/kit_compare.py --cells``). The half adder is compared with ``sg13g2_xor2_1`` and ``sg13g2_and2_1`` together: their areas and leakages are added, and each pin's capacitance is the sum of its two gates. Delays take the later of a cell's two S arcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - sera_ha_1
     - xor2_1 + and2_1
     - sera_inv_1
     - inv_1
   * - area (um2)
     - 87.09
     - 23.59
     - 32.66
     - 5.44
   * - leakage (pW)
     - 353.7
     - 322.4
     - 92.5
     - 63.0
   * - A capacitance (fF)
     - 11.33
     - 8.29
     - 5.51
     - 2.87
   * - B capacitance (fF)
     - 12.67
     - 7.67
     -
     -
   * - A to S, rise / fall (ps)
     - 302.7 / 300.4
     - 300.7 / 262.0
     -
     -
   * - B to S, rise / fall (ps)
     - 304.6 / 288.3
     - 290.4 / 271.7
     -
     -
   * - A to CO, rise / fall (ps)
     - 217.4 / 247.9
     - 223.0 / 202.7
     -
     -
   * - B to CO, rise / fall (ps)
     - 222.8 / 262.4
     - 226.6 / 216.7
     -
     -
   * - A to Y, rise / fall (ps)
     -
     -
     - 158.8 / 172.2
     - 213.1 / 202.8

The area is set by the frame, not by the devices. Every SERA cell is 7.56 um high, twice the kit's 3.78 um, and carries its iso-well ring, the nmosi.b margin of 1.24 um on each side and its own VPW and VNW taps, so the inverter is six times the kit's and the half adder 3.7 times the two kit cells. The half adder matches the two kit cells within 6% on S rising and on CO rising, and is 15% and 21% slower on the falling edges, where its AOI21 and NAND2 pull down through two NMOS in series. The inverter is larger than the kit's (1.00/2.00 against 0.74/1.12 um), so it is 25% and 15% faster at this load, with about twice the input capacitance. Leakage is 10% and 47% higher. In the typical leakage runs VNW draws less than 0.5 pA in every input state of either cell, so the difference comes from the devices (the inverter's are wider) and not from the iso well.

The drive-2 mirror slice and the minterm reference are set against ``sera_fa_mirror_1`` in the same way, at 10 fF, inside the carry output's max_capacitance of 20.00 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - sera_fa_mirror_1
     - sera_fa_mirror_2
     - sera_fa_minterm_1
   * - area (um2)
     - 108.86
     - 217.73
     - 119.75
   * - transistors
     - 28
     - 28
     - 32
   * - leakage (pW)
     - 606
     - 1212
     - 578
   * - A, B, CI capacitance (fF)
     - 17.13, 16.95, 9.82
     - 32.62, 34.13, 18.34
     - 8.35, 14.16, 9.01
   * - A to S, rise / fall (ps)
     - 362.2 / 477.5
     - 324.3 / 441.6
     - 436.5 / 377.5
   * - CI to CO, rise / fall (ps)
     - 188.5 / 204.8
     - 179.4 / 197.6
     - 266.1 / 251.9

The supply ports are the same for every slice. The end cap and the spacers have VDD, VSS and VNW, and no VPW because they have no iso well. The bias feed has all four, and it also pins VNW and VPW on Metal5 (doc/frame.rst).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - LEF use
     - Bias in signoff runs
   * - VDD
     - Metal1 rail
     - POWER
     - VDD
   * - VSS
     - Metal1 rail
     - GROUND
     - 0 V
   * - VNW
     - Metal3 strap
     - POWER
     - VDD
   * - VPW
     - Metal4 strap
     - GROUND
     - 0 V

Cell records
------------

A cell kind is defined by a ``Kind`` in ``sera/cells.py``, which holds its ports, its logic functions, the Metal2 column of each signal pin, its carry pins and its circuit and layout builders. Every drive of a kind shares that definition. ``record(name)`` gives the record of one cell (``record("sera_fa_even_1")``), and raises ValueError for a name that is not a known kind at a legal drive. The names of the slices end in their drive, and the end cap has no drive.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - name, kind, drive
     - sera_fa_even_1, sera_fa_even, 1
   * - inputs, outputs
     - signal pins in port order
   * - supplies
     - VDD, VSS, VNW and VPW (the end cap VDD, VSS and VNW)
   * - ports
     - ``Port(name, direction, use)`` in CDL and Verilog order: inputs, outputs, supplies. The direction is input, output or inout, and the use is signal, power or ground.
   * - functions
     - Verilog expression of each output over the inputs
   * - columns
     - Metal2 pin column of each signal pin, negative values counted from the right edge
   * - carry_in, carry_out
     - carry pins, None in a cell without a carry chain
   * - related_output
     - the outputs whose delay depends on the load of another output: S on CON in the even slice and S on CO in the odd slice. The mirror slice buffers its carry output and has none.
   * - bias
     - VNW and VPW (the end cap VNW)
   * - has_logic
     - false for the end cap
   * - circuit(fingers, size)
     - the circuit at the record's drive; fingers sets the carry stage's finger count and size the device sizes (``circuits.SIZING`` when not given)
   * - pitched
     - true for the mirror, even and odd slices, which take whole slice pitches; the other cells take their least width in sites
   * - right_columns
     - end columns at the right edge, 3 but for the inverter, which has none
   * - shield_carry, spread
     - whether the router keeps Metal3 rows free beside the carry nets (not in the minterm reference), and whether spare columns go between the runs (mirror slice)

A definition is checked when it is made. It is refused when an output has no function, a function reads a name that is not an input, a signal pin has no column, two pins share a column, the carry in is not an input or the carry out not an output, or a bias pin is not a supply. The layout refuses a pin column that is not a free end column, because column 1 carries the VPW and VNW taps.

A new cell is added in ``sera/cells.py`` alone. Its circuit builder fills the devices of a ``Circuit`` (``columns``, ``order`` and, for a carry chain, ``carry_stage``), and it is drawn in the slice frame unless it names a layout builder of its own. The kind is entered in ``KINDS``, and it is built by default only if its name is also in ``CELLS``. The tests define a two-input NAND and a half adder this way (``tests/test_cells.py``) and build their CDL, layout, LEF and Verilog without adding them to ``CELLS``.

Device sizes
------------

All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um. The sizes are held in the sizing record (``Sizing`` in ``sera/circuits.py``) as widths per finger. The carry path sets the worth of a slice. When A and B differ, the carry ripples through pair 3 (gate C) in series with pair 4 or 5. When A and B are equal, pairs 1 and 2 generate or kill it. All five carry pairs have one width, so the carry stage is one diffusion run and pairs 1 and 3 share the drain strip of the carry output. OpenSTA keeps one slew for each pin and edge, the slowest of all arcs that reach it, so an A or B arc into the carry output that is slower than the carry-input arc sets the input transition of every carry arc after it. With the generate pairs as large as the ripple pairs, those arcs are no slower than the carry-input arc (the carry-slew ratio below). Three gates of the sum stage (pairs 6, 9 and 12) load the carry nets, so these pairs are at the least finger, and the other four sum pairs are a little wider, which speeds the sum stage and makes S less sensitive to the carry output's load. The inverters are all 1.00/2.00 um, so the mirror slice's two output inverters share one run and the slice keeps the 14.40 um pitch. Pair 14 of the mirror slice drives the next slice's carry in.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS W per finger (um)
     - PMOS W per finger (um)
     - Fingers at drive 1
   * - carry stage (pairs 1 to 5)
     - 1.48
     - 2.60
     - 1
   * - sum stage on the carry nets (pairs 6, 9, 12)
     - 0.30
     - 0.30
     - 1
   * - sum stage on A and B (pairs 7, 8, 10, 11)
     - 0.40
     - 0.50
     - 1
   * - inverters (pairs 13 and 14)
     - 1.00
     - 2.00
     - 1

A drive of N multiplies the finger count of the carry stage and of the inverters by N, and the cell takes the drive in its name (``python3 -m sera build --drive 2`` writes ``sera_fa_mirror_2``). ``--fingers`` sets the finger count of the ripple and generate pairs alone. The sum stage keeps one finger at every drive. Only the drive-1 cells are built by default and signed off in this release.

The frame bounds a finger. The NMOS Activ starts at 1.24 um (nmosi.b) and must stay clear of the lower gate contact row, and the PMOS Activ starts above the upper gate contact row and its strips must keep M1.b from the VDD rail. The frame exports the largest fingers (``Frame.finger_limits``), 1.48 um NMOS and 3.65 um PMOS, and ``Frame.check`` refuses a sizing past them or below the least finger of 0.30 um (one contact and its Activ enclosure).

The sizes were chosen by ``scripts/sweep_layout.py``. For each sizing it builds a copy of the project, extracts it with ``signoff extract``, measures the carry-slew ratio (doc/characterisation.rst) and the S delay that the carry load adds on the extracted slices at typ, characterises the three slices at typ, places and routes the routed block with them and runs the block-timing bench on it (doc/block.rst), and runs the chain bench (doc/chain.rst) at the typical and slow corners. Widths are NMOS/PMOS per finger in um, with the finger count after x. The delays are the largest inner stage of the 8-bit alternating chain by output edge, and the energy ratio is against the kit-gate chain of the same run at typ. The S load growth is the largest increase of an S delay of the even and odd slices, at 0.0966 ns and 1 fF on S, from 1 fF to the carry output's max_capacitance, and then from the max_capacitance less the 50 um jumper to the max_capacitance. The operand path is the chain bench's b0 to S7 in ngspice, and the last two columns are the bench's ``alt8_sta_worst_ps`` and the range of its STA over ngspice ratios at typ.

The table was written by ``.venv/bin/python scripts/sweep_layout.py --rst TABLE ...`` from the tables of the runs that made it, which were ``.venv/bin/python scripts/sweep_layout.py --out FOLDER SIZING ...`` over all the sizings in six processes on one 8-core machine. Where the block-timing bench failed, its columns say so. The bench stopped on ``light_generate``, ``least_generate`` and ``one_finger`` because the transition at bit 1's B pin was 35 to 36% slower in STA than in ngspice, past the 25% that it allows, and on ``two_fingers_shared_thin`` because a 17.28 um slice left two of the adder's slices unplaced in the block's rows.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Ripple pairs
     - Generate pairs
     - Sum stage
     - Inverters
     - Width (um)
     - Carry-slew ratio
     - S load growth, jumper (%)
     - typ rise / fall (ps)
     - slow rise / fall (ps)
     - Energy ratio
     - Operand to S7, typ rise / fall (ps)
     - STA worst, routed (ps)
     - STA over ngspice
   * - first
     - 1/2 x1
     - as ripple
     - 0.74/1.48 x1
     - 0.74/1.12 x1
     - 12.96
     - 0.92
     - 66, 20
     - 124.0 / 130.2
     - 196.5 / 206.3
     - 1.23
     - 1048 / 1051
     - 1165
     - 0.96 to 1.72
   * - small_sum
     - 1/2 x1
     - as ripple
     - 0.5/0.5 x1
     - 0.74/1.12 x1
     - 12.96
     - 0.92
     - 63, 22
     - 105.2 / 113.7
     - 167.3 / 181.0
     - 0.99
     - 924 / 972
     - 1137
     - 0.99 to 1.24
   * - wide_carry
     - 1.48/2.96 x1
     - as ripple
     - 0.74/1.48 x1, pairs 6, 9, 12 0.5/0.5 x1
     - 0.74/1.12 x1
     - 14.40
     - 0.93
     - 55, 17
     - 90.0 / 95.3
     - 142.9 / 151.0
     - 1.23
     - 800 / 817
     - 962
     - 1.01 to 1.39
   * - two_fingers
     - 1.48/2.96 x2
     - as ripple
     - 0.5/0.74 x1
     - 0.74/1.12 x1
     - 15.84
     - 0.83
     - 39, 9
     - 79.2 / 84.2
     - 126.0 / 134.3
     - 1.71
     - 741 / 747
     - 866
     - 1.03 to 1.14
   * - two_fingers_narrow
     - 1.2/2.4 x2
     - as ripple
     - 0.5/0.74 x1
     - 0.74/1.12 x1
     - 15.84
     - 0.83
     - 41, 11
     - 85.6 / 90.9
     - 136.3 / 145.3
     - 1.55
     - 789 / 795
     - 911
     - 1.02 to 1.19
   * - light_generate
     - 1.48/2.96 x2
     - 0.74/1.48 x1
     - 0.5/0.74 x1
     - 0.74/1.12 x1
     - 15.84
     - 2.05
     - 59, 13
     - 63.0 / 64.8
     - 100.1 / 102.8
     - 1.48
     - 790 / 587
     - failed
     - failed
   * - least_generate
     - 1.48/2.96 x2
     - 0.5/0.74 x1
     - 0.5/0.74 x1
     - 0.74/1.12 x1
     - 15.84
     - 3.49
     - 71, 15
     - 61.6 / 62.9
     - 97.9 / 99.7
     - 1.48
     - 907 / 571
     - failed
     - failed
   * - two_light_fingers
     - 1/1.8 x2
     - 0.5/0.74 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1
     - 15.84
     - 2.43
     - 70, 18
     - 73.3 / 74.3
     - 116.3 / 118.5
     - 1.20
     - 887 / 693
     - 1544
     - 1.09 to 3.47
   * - two_lighter_fingers
     - 0.9/1.6 x2
     - 0.5/0.74 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1
     - 15.84
     - 2.23
     - 70, 19
     - 78.0 / 79.2
     - 123.8 / 126.4
     - 1.16
     - 903 / 733
     - 1545
     - 1.09 to 3.16
   * - one_finger
     - 1.48/2.96 x1
     - 0.5/0.74 x1
     - 0.5/0.74 x1
     - 0.74/1.12 x1
     - 14.40
     - 2.12
     - 67, 20
     - 85.3 / 87.3
     - 135.9 / 138.9
     - 1.27
     - 949 / 767
     - failed
     - failed
   * - one_finger_small_sum
     - 1.48/2.96 x1
     - 0.5/0.74 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1
     - 14.40
     - 2.10
     - 67, 20
     - 83.0 / 85.6
     - 132.2 / 136.3
     - 1.22
     - 926 / 783
     - 1573
     - 1.09 to 3.11
   * - one_finger_pmos_2p4
     - 1.48/2.4 x1
     - 0.5/0.74 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1
     - 14.40
     - 1.89
     - 67, 21
     - 90.5 / 86.5
     - 143.7 / 137.7
     - 1.12
     - 934 / 807
     - 1523
     - 1.09 to 3.04
   * - one_finger_pmos_2p6_generate_0p74
     - 1.48/2.6 x1
     - 0.74/1.12 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.46
     - 58, 19
     - 90.0 / 88.8
     - 143.4 / 141.5
     - 1.14
     - 866 / 821
     - 1283
     - 1.06 to 2.36
   * - one_finger_pmos_2p6
     - 1.48/2.6 x1
     - 0.5/0.74 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.97
     - 67, 21
     - 87.5 / 86.0
     - 139.1 / 136.9
     - 1.14
     - 930 / 798
     - 1540
     - 1.09 to 3.08
   * - generate_1p0
     - 1.48/2.6 x1
     - 1/1.7 x1
     - 0.5/0.5 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.15
     - 55, 18
     - 93.6 / 92.8
     - 149.2 / 147.9
     - 1.14
     - 850 / 854
     - 1132
     - 1.08 to 1.15
   * - generate_two_fingers
     - 1.48/2.6 x1
     - 0.5/0.85 x2
     - 0.5/0.5 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 15.84
     - 1.13
     - 56, 17
     - 98.3 / 97.9
     - 156.3 / 155.9
     - 1.21
     - 908 / 898
     - 1164
     - 1.08 to 1.14
   * - generate_1p0_thin_sum
     - 1.48/2.6 x1
     - 1/1.7 x1
     - 0.5/0.5 x1, pairs 6, 9, 12 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 15.84
     - 1.14
     - 50, 17
     - 91.0 / 89.8
     - 145.3 / 143.7
     - 1.10
     - 850 / 861
     - 1165
     - 1.08 to 1.16
   * - generate_0p9_thin_sum
     - 1.48/2.6 x1
     - 0.9/1.5 x1
     - 0.5/0.5 x1, pairs 6, 9, 12 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 15.84
     - 1.22
     - 50, 17
     - 89.6 / 88.3
     - 143.0 / 141.1
     - 1.09
     - 852 / 848
     - 1200
     - 1.09 to 1.18
   * - shared_carry
     - 1.48/2.6 x1
     - as ripple
     - 0.5/0.5 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 0.90
     - 55, 18
     - 93.7 / 93.9
     - 148.5 / 148.7
     - 1.14
     - 810 / 862
     - 1016
     - 1.01 to 1.15
   * - shared_carry_light
     - 1.3/2.3 x1
     - as ripple
     - 0.5/0.5 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 0.90
     - 59, 20
     - 98.5 / 99.5
     - 156.1 / 158.0
     - 1.07
     - 845 / 894
     - 1053
     - 1.00 to 1.16
   * - generate_1p0_thin_all
     - 1.48/2.6 x1
     - 1/1.7 x1
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.14
     - 49, 17
     - 89.2 / 88.1
     - 142.4 / 140.9
     - 1.06
     - 840 / 862
     - 1177
     - 1.06 to 1.16
   * - generate_1p0_sum_0p4
     - 1.48/2.6 x1
     - 1/1.7 x1
     - 0.4/0.4 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.15
     - 53, 18
     - 91.4 / 90.4
     - 145.8 / 144.3
     - 1.10
     - 843 / 853
     - 1143
     - 1.08 to 1.15
   * - generate_1p0_sum_0p3_0p4
     - 1.48/2.6 x1
     - 1/1.7 x1
     - 0.3/0.4 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.14
     - 49, 17
     - 90.2 / 88.8
     - 144.0 / 142.0
     - 1.07
     - 850 / 836
     - 1126
     - 1.08 to 1.56
   * - generate_1p1_thin_all
     - 1.48/2.6 x1
     - 1.1/1.9 x1
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.07
     - 49, 17
     - 90.2 / 89.5
     - 144.2 / 143.2
     - 1.06
     - 838 / 873
     - 1147
     - 1.08 to 1.13
   * - generate_1p0_thin_pmos_2p4
     - 1.48/2.4 x1
     - 1/1.7 x1
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.13
     - 51, 18
     - 92.3 / 88.5
     - 147.2 / 141.7
     - 1.04
     - 850 / 876
     - 1177
     - 1.09 to 1.15
   * - shared_carry_thin_all
     - 1.48/2.6 x1
     - as ripple
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 0.90
     - 50, 17
     - 89.4 / 89.2
     - 141.7 / 141.6
     - 1.06
     - 803 / 871
     - 1078
     - 1.02 to 1.20
   * - shared_carry_thin_pmos_2p4
     - 1.48/2.4 x1
     - as ripple
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 0.89
     - 51, 18
     - 92.4 / 88.8
     - 146.3 / 141.2
     - 1.04
     - 810 / 881
     - 1092
     - 1.02 to 1.21
   * - generate_1p2_thin_all
     - 1.48/2.6 x1
     - 1.2/2.1 x1
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 14.40
     - 1.02
     - 49, 17
     - 91.7 / 91.2
     - 146.5 / 145.8
     - 1.07
     - 841 / 886
     - 1126
     - 1.06 to 1.14
   * - two_fingers_generate_1p0_thin
     - 1/1.8 x2
     - 1/1.7 x1
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 15.84
     - 1.37
     - 47, 14
     - 74.8 / 76.1
     - 119.0 / 121.7
     - 1.13
     - 765 / 747
     - 1146
     - 1.03 to 1.24
   * - two_fingers_shared_thin
     - 1/1.8 x2
     - as ripple
     - 0.3/0.3 x1
     - 0.74/1.12 x1, mirror pair 14 1/2 x1
     - 17.28
     - 0.84
     - 37, 12
     - 90.1 / 93.6
     - 144.3 / 150.2
     - 1.32
     - 854 / 933
     - failed
     - failed
   * - shared_split_sum
     - 1.48/2.6 x1
     - as ripple
     - 0.5/0.5 x1, pairs 6, 9, 12 0.3/0.3 x1
     - 0.74/1.12 x1
     - 14.40
     - 0.92
     - 53, 18
     - 90.0 / 89.8
     - 142.9 / 142.7
     - 1.07
     - 792 / 838
     - 1031
     - 1.03 to 1.10
   * - shared_split_sum_0p4
     - 1.48/2.6 x1
     - as ripple
     - 0.4/0.5 x1, pairs 6, 9, 12 0.3/0.3 x1
     - 0.74/1.12 x1
     - 14.40
     - 0.92
     - 51, 18
     - 90.0 / 89.7
     - 142.8 / 142.6
     - 1.06
     - 796 / 840
     - 1027
     - 1.03 to 1.10
   * - shared_split_sum_wide_inverters
     - 1.48/2.6 x1
     - as ripple
     - 0.4/0.5 x1, pairs 6, 9, 12 0.3/0.3 x1
     - 1/2 x1
     - 14.40
     - 0.90
     - 49, 17
     - 89.7 / 89.6
     - 142.4 / 142.3
     - 1.09
     - 803 / 851
     - 1033
     - 1.02 to 1.10
   * - shared_split_sum_inverters_0p74_1p5
     - 1.48/2.6 x1
     - as ripple
     - 0.4/0.5 x1, pairs 6, 9, 12 0.3/0.3 x1
     - 0.74/1.5 x1
     - 14.40
     - 0.90
     - 51, 17
     - 89.9 / 89.8
     - 142.6 / 142.6
     - 1.08
     - 797 / 840
     - 1024
     - 1.02 to 1.10

The chosen sizing is ``shared_split_sum_wide_inverters``. Every STA column of the table was taken on a Liberty whose S arcs were not yet split by sense (doc/characterisation.rst). The committed Liberty splits them, and the block-timing figures of the chosen sizing on it are in doc/block.rst.

The rows read as follows. With generate pairs of 0.50/0.74 um, as in the previous sizing ``one_finger_pmos_2p6``, an A or B arc into the carry output left an edge 1.9 to 3.5 times slower than the carry-input arc, and OpenSTA timed every later carry arc with it. The block's worst path then came out at 1.52 to 1.57 ns, and the STA over ngspice ratio reached 3.0 to 3.5. The merged non-unate S arcs (doc/characterisation.rst) account for the largest of these ratios. Generate pairs of 1.0/1.7 um bring the ratio to 1.14 but cost 6 to 7 ps a stage, so they meet 90 ps only with a sum stage of 0.30 um. Generate pairs as large as the ripple pairs share the carry output's drain strip with pair 3 in one run, bring the ratio to 0.90 and shorten the operand path, and with the sum pairs on the carry nets at 0.30 um they meet every chain row. Wider sum pairs on A and B (0.40/0.50 um) then lower the greatest STA over ngspice ratio at typ from 1.20 to 1.10 for 0.3 to 0.6 ps a stage, and inverters of 1.00/2.00 um keep the mirror slice's carry inverter in one run with its S inverter within the 14.40 um pitch.

Only the two-finger sizings with the generate pairs at the ripple pairs' size meet the 910 ps of ``adder8_sta_worst_typ`` (866 ps) or come within 1 ps of it (911 ps), at 15.84 um and with 1.71 and 1.55 times the kit chain's energy against the 1.2 of ``chain_energy_ratio``. No sizing tried meets both.

Layout
------

The NMOS devices form the lower row, in the iso p-well, and the PMOS devices the upper row, in the NWell. Each NMOS sits below the PMOS that shares its gate. A device of several fingers is drawn as legs of one finger, and the legs of each run are ordered so that every leg shares its end strip with the next in both rows. The run's own order is kept where it chains. Otherwise, as for an even finger count, whose two outer strips carry one net, the generator searches for an order that does (``sera.layout.chain``). A run of k legs takes k + 1 Metal2 columns, and the legs of one run have equal widths.

.. list-table::
   :header-rows: 1

   * - Run
     - Pairs, left to right, at drive 1
   * - carry stage
     - 2, 1, 3, 4, 5 (gates B A C A B)
   * - sum stage
     - 8, 7 (gates A B), then 6, 9, 12 (gates C COB C), then 10, 11 (gates A B)
   * - inverters
     - 13, 14 in one run (mirror and odd slices), 13 alone (even slice)
   * - minterm reference
     - 11, 10, 8, 9, 13, 14, then 12, 15, then 6, 7, then 16, 5, 4, 2, 1, 3
   * - half adder
     - 1, 2, then 3, 4, 5, then 6, 7, then 8
   * - inverter
     - 1

Pairs of other widths cannot share diffusion. The carry stage is one run because its five pairs have one width, and a sizing whose generate pairs differ from the ripple pairs splits it in two (2, 1 and 3, 4, 5). The sum stage forms three runs because its pairs on the carry nets are narrower than the others, and the middle run holds the three gates on the carry nets (6, 9 and 12) side by side. A sizing with one sum width makes it one run (8, 7, 6, 9, 12, 11, 10). The mirror slice places the carry run, the sum runs and the inverters from left to right, the even slice the same with its one inverter, and the odd slice its input inverters first. At drive 2 every leg of the mirror slice is one finger of the drive-1 width, and the slice spreads the spare columns of its two pitches evenly between its runs. The minterm reference has the least number of runs that its networks allow, four for 20 device columns, because its n network has eight nodes of odd degree. Most orders of such runs leave the router short of a track at 15.84 um, and the one in the table routes at the first attempt with the carry nets first.

Every device is drawn by the kit's Magic device generator, without gate contacts and without vias, and neighbouring legs of a run overlap on their shared strip. The layout joins each NMOS gate to its PMOS gate in poly across the well edge and puts one poly contact on it at the height of Metal3 row 7 or 8, in turn along the row, with Metal1 to a Via1 on one of the two columns beside the gate. Source and drain strips are on Metal1. A strip on VSS or VDD runs on Metal1 straight to its rail, and every other strip reaches a Metal2 column through a Via1. The signal nets are then wired on Metal2 columns and Metal3 rows by the generator's grid router (``sera/router.py``), which keeps one free node between two nets on a track.

The carry nets are wired first and kept short. They are the carry in and the carry out of the cell's record and, in the mirror slice, the carry stage's output COB. A cell without carry pins has fewer of them. The carry stage's NMOS and PMOS strips of its output are joined on one Metal2 column that no gate contact uses, so the output leaves the carry run as one wire. No net routed after a carry net may take a Metal3 node directly above or below it, which keeps A, B and the other carry net one track away. The router keeps the carry nets ahead of every other net for the first half of its retries. Only after that may it route a failed net before them, and the build then names that net in a note, because the carry nets are not shielded from it. The cells of the library route without such a note, ``sera_fa_mirror_2`` because its runs are spread over two pitches (packed to the left, its nc1 net was routed ahead). Builds of the even and odd slices at drive 2 and 3 and at other finger counts still print one. The minterm reference routes its carry nets first but does not keep rows free beside them, because it is not tuned for speed and its 15.84 um have no track to spare. On the extracted netlists of the even slice the wiring capacitance of the carry nets (the sum of the wiring capacitors on each net in the netlist of ``signoff extract``) was 7.7 fF (CON) and 4.6 fF (CI) at the first layout, 4.7 fF and 3.3 fF with the two carry runs, and is 4.23 fF and 3.51 fF with the one carry run of this release.

Every layout that the build writes passes the ring check (``sera/ringcheck.py``), the tie check (``sera/tiecheck.py``) and the cut check (``sera/cutcheck.py``, doc/frame.rst) before it takes its name.

Cell sizes
----------

Measured from ``python3 -m sera build`` at the default pitch.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Sites
   * - sera_fa_mirror_1, sera_fa_even_1, sera_fa_odd_1
     - 14.40
     - 7.56
     - 108.86
     - 10
   * - sera_fa_mirror_2
     - 28.80
     - 7.56
     - 217.73
     - 20
   * - sera_fa_minterm_1
     - 15.84
     - 7.56
     - 119.75
     - 11
   * - sera_ha_1
     - 11.52
     - 7.56
     - 87.09
     - 8
   * - sera_inv_1, sera_endcap
     - 4.32
     - 7.56
     - 32.66
     - 3
   * - sera_spacer_1, sera_spacer_2, sera_spacer_4
     - 1.44, 2.88, 5.76
     - 7.56
     - 10.89, 21.77, 43.55
     - 1, 2, 4
   * - sera_biasfeed
     - 2.88
     - 7.56
     - 21.77
     - 2

Carry load on the sum
---------------------

In the even and odd slices the carry output is the inverted carry node of the core itself, and the same node drives the gates of pair 9 in the sum stage. The load on CON (or CO) therefore slows the sum stage, and the delay to S depends on the carry load (second review of the architecture, case 1). In the mirror slice the output inverter keeps the carry load off that node. Note also that S of the odd slice is driven by the sum stage itself, with no output inverter. The Liberty holds S at the carry output's max_capacitance (doc/characterisation.rst). The bench ``even_s_carry_load`` (``benches/even_s_carry_load.sp``) measures the S delay that 100 fF rather than 1 fF on CON adds in the even slice (A rises, B = 1, CI = 0). Its figure is the spec row ``even_s_delay_carry_load``, which is printed in every signoff run and does not gate it.

.. list-table::
   :header-rows: 1

   * - Corner
     - First layout (ps)
     - Generate pairs 0.50/0.74 um (ps)
     - Present layout (ps)
   * - typ_1p20V_25C
     - 397
     - 859
     - 305.7
   * - slow_1p08V_125C
     - 667
     - 1464
     - 509.3
   * - fast_1p32V_m40C
     - 263
     - 564
     - 207.7

The present figures are from a whole ``signoff run signoff/sera.toml`` on the slices of this release. In this case the carry is generated and CON falls through pairs 1 and 2, which now have the ripple pairs' width.
