Cells
=====

The library holds three full-adder slices, an end cap and three spacers in this release. All three slices are built around one 24-transistor mirror core and differ only in the inverters placed around it. Each cell is defined once, by its record in ``sera/cells.py``, and its CDL, layout, LEF and Verilog are all written from that record. The device generators that the slices share (the mirror core, the inverters and the sizing record) are in ``sera/circuits.py``.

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

The supply ports are the same for every slice. The end cap and the spacers have VDD, VSS and VNW, and no VPW because they have no iso well.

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

A definition is checked when it is made. It is refused when an output has no function, a function reads a name that is not an input, a signal pin has no column, two pins share a column, the carry in is not an input or the carry out not an output, or a bias pin is not a supply. The layout refuses a pin column that is not a free end column, because column 1 carries the VPW and VNW taps.

A new cell is added in ``sera/cells.py`` alone. Its circuit builder fills the devices of a ``Circuit`` (``columns``, ``order`` and, for a carry chain, ``carry_stage``), and it is drawn in the slice frame unless it names a layout builder of its own. The kind is entered in ``KINDS``, and it is built by default only if its name is also in ``CELLS``. The tests define a two-input NAND and a half adder this way (``tests/test_cells.py``) and build their CDL, layout, LEF and Verilog without adding them to ``CELLS``.

Device sizes
------------

All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um. The sizes are held in the sizing record (``Sizing`` in ``sera/circuits.py``) as widths per finger. The carry path sets the worth of a slice. When A and B differ, the carry ripples through pair 3 (gate C) in series with pair 4 or 5. When A and B are equal, pairs 1 and 2 generate or kill it. All five carry pairs have one width, so the carry stage is one diffusion run and pairs 1 and 3 share the drain strip of the carry output. OpenSTA keeps one slew for each pin and edge, the slowest of all arcs that reach it, so an A or B arc into the carry output that is slower than the carry-input arc sets the input transition of every carry arc after it. With the generate pairs as large as the ripple pairs, those arcs are no slower than the carry-input arc (the carry-slew ratio below). The sum stage is at the least finger, because three of its gates (pairs 6, 9 and 12) load the carry nets, and pairs of another width on those three would need runs of their own and a wider slice. In the mirror slice, pair 14 drives the next slice's carry in and is larger than the other inverters.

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
   * - sum stage (pairs 6 to 12)
     - 0.30
     - 0.30
     - 1
   * - inverters (pair 13; pair 14 of the odd slice)
     - 0.74
     - 1.12
     - 1
   * - carry inverter (pair 14 of the mirror slice)
     - 1.00
     - 2.00
     - 1

A drive of N multiplies the finger count of the carry stage and of the inverters by N, and the cell takes the drive in its name (``python3 -m sera build --drive 2`` writes ``sera_fa_mirror_2``). ``--fingers`` sets the finger count of the ripple and generate pairs alone. The sum stage keeps one finger at every drive. Only the drive-1 cells are built by default and signed off in this release.

The frame bounds a finger. The NMOS Activ starts at 1.24 um (nmosi.b) and must stay clear of the lower gate contact row, and the PMOS Activ starts above the upper gate contact row and its strips must keep M1.b from the VDD rail. The frame exports the largest fingers (``Frame.finger_limits``), 1.48 um NMOS and 3.65 um PMOS, and ``Frame.check`` refuses a sizing past them or below the least finger of 0.30 um (one contact and its Activ enclosure).

The sizes were chosen by ``scripts/sweep_layout.py``, which builds each sizing in a copy of the project, extracts it with ``signoff extract`` and runs the chain bench (the chain document) at the typical and slow corners. The table is from one run of the script (``.venv/bin/python scripts/sweep_layout.py``) over its list, which then lacked ``one_finger_pmos_2p6_generate_0p74``. Widths are NMOS/PMOS per finger in um, with the finger count after x, and the delays are the largest inner stage of the 8-bit alternating chain by output edge. The energy ratio is against the kit-gate chain of the same run at typ.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Ripple pairs
     - Generate pairs
     - Sum stage
     - Width (um)
     - typ rise / fall (ps)
     - slow rise / fall (ps)
     - Energy ratio
   * - first
     - 1/2 x1
     - 1/2 x1
     - 0.74/1.48
     - 12.96
     - 125.3 / 131.6
     - 198.6 / 209.1
     - 1.23
   * - small_sum
     - 1/2 x1
     - 1/2 x1
     - 0.5/0.5
     - 12.96
     - 106.3 / 114.8
     - 169.1 / 183.0
     - 0.99
   * - wide_carry
     - 1.48/2.96 x1
     - 1.48/2.96 x1
     - 0.74/1.48, pairs 6, 9, 12 at 0.5/0.5
     - 14.40
     - 90.0 / 95.3
     - 142.9 / 151.0
     - 1.23
   * - two_fingers
     - 1.48/2.96 x2
     - 1.48/2.96 x2
     - 0.5/0.74
     - 15.84
     - 81.3 / 86.2
     - 130.2 / 137.5
     - 1.73
   * - two_fingers_narrow
     - 1.2/2.4 x2
     - 1.2/2.4 x2
     - 0.5/0.74
     - 15.84
     - 88.3 / 93.5
     - 141.4 / 149.5
     - 1.56
   * - light_generate
     - 1.48/2.96 x2
     - 0.74/1.48 x1
     - 0.5/0.74
     - 15.84
     - 63.0 / 64.8
     - 100.1 / 102.8
     - 1.48
   * - least_generate
     - 1.48/2.96 x2
     - 0.5/0.74 x1
     - 0.5/0.74
     - 15.84
     - 63.5 / 64.5
     - 100.9 / 102.3
     - 1.47
   * - two_light_fingers
     - 1/1.8 x2
     - 0.5/0.74 x1
     - 0.5/0.5
     - 15.84
     - 75.3 / 76.8
     - 119.9 / 122.7
     - 1.21
   * - two_lighter_fingers
     - 0.9/1.6 x2
     - 0.5/0.74 x1
     - 0.5/0.5
     - 15.84
     - 80.3 / 82.0
     - 127.9 / 131.1
     - 1.17
   * - one_finger
     - 1.48/2.96 x1
     - 0.5/0.74 x1
     - 0.5/0.74
     - 14.40
     - 88.8 / 90.8
     - 141.6 / 144.3
     - 1.24
   * - one_finger_small_sum
     - 1.48/2.96 x1
     - 0.5/0.74 x1
     - 0.5/0.5
     - 14.40
     - 86.5 / 89.0
     - 137.9 / 141.7
     - 1.20
   * - one_finger_pmos_2p4
     - 1.48/2.4 x1
     - 0.5/0.74 x1
     - 0.5/0.5
     - 14.40
     - 90.5 / 86.5
     - 143.7 / 137.7
     - 1.12
   * - one_finger_pmos_2p6_generate_0p74
     - 1.48/2.6 x1
     - 0.74/1.12 x1
     - 0.5/0.5
     - 14.40
     - 90.0 / 88.8
     - 143.4 / 141.5
     - 1.14
   * - one_finger_pmos_2p6 (chosen)
     - 1.48/2.6 x1
     - 0.5/0.74 x1
     - 0.5/0.5
     - 14.40
     - 87.5 / 86.0
     - 139.1 / 136.9
     - 1.14

The sizing ``one_finger_pmos_2p6_generate_0p74`` was run alone (``.venv/bin/python scripts/sweep_layout.py one_finger_pmos_2p6_generate_0p74``) after the others. The chosen sizing also has the mirror slice's wider carry inverter (1.00/2.00 um), which only the mirror chain sees.

The rows read as follows. Only 15.84 um with the second carry finger met both delay targets while pairs 1 and 2 were as large as the ripple pairs, and it cost 1.73 times the kit chain's energy. Pairs 1 and 2 are off the ripple path, and shrinking them took 18 to 22 ps a stage and 15% of the energy off the two-finger slice. The rest of the energy follows the size of the ripple pairs. A single finger of 1.48/2.6 um with the least generate pairs and sum stage meets all three rows at 14.40 um, one site more than the first sizing, and that site holds the carry stage's second run and the mirror slice's split inverters. A second site (two_lighter_fingers) would buy 4 to 7 ps at typ and 6 to 11 ps at slow for 2.5% more energy. The chosen sizing meets 90 ps at typ with 2.5 ps to spare, and a larger generate pair (0.74/1.12 um) already puts it over.

The small generate pairs make the generate and kill paths slow into a heavy load. A rising A with B = 1 and CI = 0 reaches S of the even slice in 358 ps at typ with 1 fF on CON, against 192 ps on the first layout (bench ``even_s_carry_load``), because CON then falls through pairs 1 and 2 alone.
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
     - 8, 7, 6, 9, 12, 11, 10 (gates A B C COB C B A)
   * - inverters
     - 13, 14 in one run (odd slice), 13 and 14 apart (mirror slice, whose pair 14 is wider), 13 alone (even slice)

Pairs of other widths cannot share diffusion. The carry stage is one run because its five pairs have one width, and a sizing whose generate pairs differ from the ripple pairs splits it in two (2, 1 and 3, 4, 5). The sum run places the three gates on the carry nets (6, 9 and 12) side by side. The mirror slice places the carry run, the sum run and the inverters from left to right, the even slice the same with its one inverter, and the odd slice its input inverters first.

Every device is drawn by the kit's Magic device generator, without gate contacts and without vias, and neighbouring legs of a run overlap on their shared strip. The layout joins each NMOS gate to its PMOS gate in poly across the well edge and puts one poly contact on it at the height of Metal3 row 7 or 8, in turn along the row, with Metal1 to a Via1 on one of the two columns beside the gate. Source and drain strips are on Metal1. A strip on VSS or VDD runs on Metal1 straight to its rail, and every other strip reaches a Metal2 column through a Via1. The signal nets are then wired on Metal2 columns and Metal3 rows by the generator's grid router (``sera/router.py``), which keeps one free node between two nets on a track.

The carry nets are wired first and kept short. They are the carry in and the carry out of the cell's record and, in the mirror slice, the carry stage's output COB. A cell without carry pins has fewer of them. The carry stage's NMOS and PMOS strips of its output are joined on one Metal2 column that no gate contact uses, so the output leaves the carry run as one wire. No net routed after a carry net may take a Metal3 node directly above or below it, which keeps A, B and the other carry net one track away. The router keeps the carry nets ahead of every other net for the first half of its retries. Only after that may it route a failed net before them, and the build then names that net in a note, because the carry nets are not shielded from it. The drive-1 cells route without such a note, while at drive 2 and 3 and at other finger counts the odd slice, and at some the even slice, print one. On the extracted netlists of the even slice the wiring capacitance of the carry nets (the sum of the wiring capacitors on each net in the netlist of ``signoff extract``) was 7.7 fF (CON) and 4.6 fF (CI) at the first layout, 4.7 fF and 3.3 fF with the two carry runs, and is 4.25 fF and 3.52 fF with the one carry run of this release.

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
   * - sera_endcap
     - 4.32
     - 7.56
     - 32.66
     - 3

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
     - 305.5
   * - slow_1p08V_125C
     - 667
     - 1464
     - 509.8
   * - fast_1p32V_m40C
     - 263
     - 564
     - 206.4

The present figures are from a whole ``signoff run signoff/sera.toml`` on the slices of this release. In this case the carry is generated and CON falls through pairs 1 and 2, which now have the ripple pairs' width.
