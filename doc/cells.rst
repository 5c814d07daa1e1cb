Cells
=====

The library holds three full-adder slices and an end cap in this release. All three slices are built around one 24-transistor mirror core and differ only in the inverters placed around it. The circuits are described in ``sera/circuits.py``, and the CDL and the layout of each cell are both written from that description.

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

The supply ports are the same for every slice. The end cap has VDD, VSS and VNW, and no VPW because it has no iso well.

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

Device sizes
------------

All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at L = 0.13 um, with one finger each at drive 1.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS W (um)
     - PMOS W (um)
     - Reason
   * - carry stage (pairs 1 to 5)
     - 1.0
     - 2.0
     - The carry path is sized for delay.
   * - sum stage (pairs 6 to 12)
     - 0.74
     - 1.48
     - Kept small, since it is off the carry path.
   * - inverters (pairs 13, 14)
     - 0.74
     - 1.12
     - The kit's inverter of drive 1 (``sg13g2_inv_1`` uses 0.74 um and 1.12 um).

The finger count, which defaults to the drive, multiplies the width and the finger count of the carry stage and of the inverters. The sum stage keeps one finger and its drive-1 widths. The drive-2 mirror slice is not drawn yet.

Layout
------

The NMOS devices form the lower row, in the iso p-well, and the PMOS devices the upper row, in the NWell. Each NMOS sits below the PMOS that shares its gate, and these pairs are grouped into runs that share diffusion. The runs follow the Euler paths of the n and p networks, and each device is flipped where needed so that its end strip is the first strip of the next device. A run of k single-finger devices takes k + 1 Metal2 columns, and the devices of one run have equal widths.

.. list-table::
   :header-rows: 1

   * - Run
     - Pairs, left to right
   * - carry stage
     - 2, 1, 3, 4, 5 (gates B, A, C, A, B)
   * - sum stage
     - 8, 7, 6, 9, 10, 11, 12
   * - inverters
     - 13, 14 (13 alone in the even slice)

The mirror slice places the carry run, the sum run and the inverter run from left to right, the even slice the same with its one inverter, and the odd slice its input inverters first. The devices fill columns 3 to 19 in the mirror and odd slices and columns 3 to 18 in the even slice.

Every device is drawn by the kit's Magic device generator, without gate contacts and without vias, and neighbouring devices of a run overlap on their shared strip. The layout joins each NMOS gate to its PMOS gate in poly across the well edge and puts one poly contact on it at the height of Metal2 row 6 or 7, in turn along the row, with Metal1 to a Via1 on one of the two columns beside the gate. Source and drain strips are on Metal1. A strip on VSS or VDD runs on Metal1 straight to its rail, and every other strip reaches a Metal2 column through a Via1. The signal nets are then wired on Metal2 columns and Metal3 rows by the generator's grid router (``sera/router.py``), which keeps one free node between two nets on a track.

Every layout that the build writes passes the ring check (``sera/ringcheck.py``) before it takes its name.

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
     - 12.96
     - 7.56
     - 98.0
     - 9
   * - sera_endcap
     - 4.32
     - 7.56
     - 32.7
     - 3

Carry load on the sum
---------------------

In the even and odd slices the carry output is the inverted carry node of the core itself, and the same node drives the gates of pair 9 in the sum stage. The load on CON (or CO) therefore slows the sum stage, and the delay to S depends on the carry load (second review of the architecture, case 1). In the mirror slice the output inverter keeps the carry load off that node. Note also that S of the odd slice is driven by the sum stage itself, with no output inverter. The bench ``even_s_carry_load`` (``benches/even_s_carry_load.sp``) measures the S delay that 100 fF rather than 1 fF on CON adds in the even slice (A rises, B = 1, CI = 0). Its figure is the spec row ``even_s_delay_carry_load``, which is printed in every signoff run and does not gate it. Characterisation must account for the carry load, and this is listed as open (``review2:case1`` in ``signoff/pending``). S is to be characterised at the heaviest permitted carry load, and that load is to be written as the max_capacitance of the carry output.
