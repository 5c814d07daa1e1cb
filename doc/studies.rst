Studies
=======

Two studies hold the adders to the sources that the slices are drawn from: the lecture *Design and Analysis of VLSI Subsystems*, Datapath subsystems (Adder), Lecture 85: 1-bit Adder design, and the paper *Design of an N-Bit Extendable Ripple Carry Adder with Small Transistor Count Using Static CMOS Logic*. Both run as signoff benches, and each has a command that writes its result table for this page.

Truth tables, P and G
---------------------

The bench ``truth_tables`` (``sera/truthtables.py``) simulates the extracted netlist of each adder in ngspice at every corner, with the kit's models. Ideal sources step through every input vector, one each 2 ns with 30 ps edges, and each output is loaded with 2 fF. An output is read 10 ps before its vector ends. A level within 10% of the supply of a rail reads as that rail's logic value, and any other level counts as wrong. CON of ``sera_fa_even_1`` and CIN of ``sera_fa_odd_1`` are taken inverted, so that every cell is compared in the lecture's terms.

The reference is the lecture's tables, kept as they stand in ``tests/fixtures/lecture``. ``scripts/lecture_tables.py`` copied them from the transcript, and ``tests/fixtures/lecture/README.md`` names the command and the slide times.

.. list-table::
   :header-rows: 1

   * - Table
     - Slide time
     - Checks
   * - Half adder
     - 01:01
     - S and CO of ``sera_ha_1``
   * - Full adder
     - 02:28
     - S and the carry of the five full adders
   * - Full adder with the propagate and generate columns
     - 05:18
     - reported row by row, not used as a reference

G is A B. P is taken by two definitions, because the lecture gives two. Its spoken definition (slide time 09:34: the carry in is propagated to the carry out without a carry being generated) holds where exactly one of A and B is 1, which is P = A xor B. This is the project's own P, which the kit-gate chain of the chain testbench also forms (doc/chain.rst). The P column of the table at 05:18 reads 1 where A = B = 1, which is P = A + B. The bench checks S = P xor CI and CO = G + P CI on the simulated levels of the full adders with each P. S = P xor CI holds only for P = A xor B, and fails for P = A + B at the two vectors with A = B = 1. CO = G + P CI holds for both, because the two definitions differ only where G = 1.

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Limit
   * - ``truth_wrong_levels``
     - ``truth_tables.wrong_levels``
     - at most 0
   * - ``truth_pg_xor_sum``
     - ``truth_tables.pg_xor_sum_misses``
     - at most 0
   * - ``truth_pg_xor_carry``
     - ``truth_tables.pg_xor_carry_misses``
     - at most 0
   * - ``truth_pg_or_carry``
     - ``truth_tables.pg_or_carry_misses``
     - at most 0

The bench also prints each cell's wrong levels, the levels between the rails, ``pg_or_sum_misses`` and the figures of the lecture's table at 05:18. ``tests/test_truthtables.py`` runs the same code on behavioural adders, one of whose S ignores the carry in and so reads wrong at exactly the four vectors with CI = 1.

Results at typ_1p20V_25C, written by ``.venv/bin/python -m sera.truthtables --table doc/truth_tables.inc`` from ``build/extracted``. A miss counts the vectors whose simulated S or CO breaks the identity with the P named. ``signoff sim signoff/sera.toml truth_tables`` gave the same figures at slow_1p08V_125C and fast_1p32V_m40C.

.. include:: truth_tables.inc

The table at 05:18 gives the inputs 0 1 1 in its second and fourth rows and never gives 0 0 1. Its second row (P A B Cin S Cout G = 0 0 1 1 0 0 0) has Cout = 0, where every cell gives 1 for these inputs, and P = 0, which neither definition gives for A = 0 and B = 1. Read as the missing vector 0 0 1, the row would need S = 1. The fixture keeps the row as the lecture gives it, and the bench reports it in ``lecture_pg_missing_vectors``, ``lecture_pg_repeated_vectors`` and ``lecture_pg_rows_against_cells`` (1 each). ``lecture_p_column_or_rows`` (1, the second row) and ``lecture_p_column_xor_rows`` (3, the second, seventh and eighth rows) count the rows whose P column differs from each definition.

Device counts
-------------

``sera/devicecount.py`` counts the transistors of a cell in its CDL and in its extracted netlist. Every CDL in ``cells/`` is read as one library, and a cell is flattened through its X instances of other subcircuits, so an array's hierarchical CDL of slice instances is counted device by device. Inner nets take the instance path in their names, so the devices of two instances of one slice never merge.

Magic writes each finger of a device as a device of its own, with the width of one finger and its source and drain in either order. The two-finger carry pair ``MN1`` of ``sera_fa_mirror_2`` (w = 2.96 um, ng = 2 in the CDL) is extracted as two devices of w = 1.48 um between ``cob`` and ``nc1``. The counter therefore merges devices of one model that share the gate, the bulk, the length and the pair of diffusion nets, and it applies the same merge to the CDL, where a line with ng = 2 is one device of two fingers. Parasitic capacitors and resistors are skipped, and any other element, an instance of a missing subcircuit or a device without its four nets and length stops the count.

.. list-table::
   :header-rows: 1

   * - Cell
     - Expected
     - Source
   * - ``sera_fa_mirror_1``, ``sera_fa_mirror_2``
     - 28
     - the lecture's mirror adder, 24 devices and two inverters (slide times 17:34 and 19:55)
   * - ``sera_fa_minterm_1``
     - 32
     - the lecture's adder of 16 sum, 10 carry and 6 inverter devices (slide time 15:32)
   * - ``sera_fa_even_1``
     - 26
     - the paper's stage of the 24T circuit and one inverter (section II)
   * - ``sera_fa_odd_1``
     - 28
     - the paper's stage of the 24T circuit and two inverters (section II)
   * - ``sera_rca4``, ``sera_rca8``, ``sera_rca16``
     - N*28-N
     - the paper's N-bit adder (section II and Table 1 of section IV), 108 for 4 bits (section V)

The bench ``device_counts`` runs the counter once (``no_corners``) on the committed CDL and on the extracted netlists that signoff gives it, and its spec row ``device_count_misses`` allows no count that differs from the expected one. The expected count of an array is computed from the number of bits in its name, and its device count from its netlists. ``tests/test_devicecount.py`` flattens a two-level case of its own and a 4-bit array of the library's even and odd slices (``tests/cases/devicecount/rca4.cdl``, 2 x 26 + 2 x 28 = 108), merges a two-finger device written as Magic writes it, and holds each committed slice CDL to its count.

Results, written by ``.venv/bin/python -m sera.devicecount sera_fa_mirror_1 sera_fa_mirror_2 sera_fa_minterm_1 sera_fa_even_1 sera_fa_odd_1 sera_rca4 sera_rca8 sera_rca16 --table doc/device_counts.inc`` from ``cells/`` and ``build/extracted``:

.. include:: device_counts.inc

Each array's count, 108, 216 and 432, is the sum over its slice instances in the CDL and the device count of the flat extracted netlist, and equals N x 28 - N for N = 4, 8 and 16.
