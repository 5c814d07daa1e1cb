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

Carry chain
-----------

The bench ``chain_fit`` (``sera/chainfit.py``) fits the delay of the extracted arrays to the ripple-carry model t_D = (N-1) t_carry + t_sum, edge by edge, and compares the fitted t_carry with the delays of single slices between real neighbours. It runs at every corner on the netlists of ``sera_rca4``, ``sera_rca8``, ``sera_rca16``, ``sera_fa_even_1`` and ``sera_fa_odd_1`` that signoff extracts, and it uses the array testbench's drivers, loads, deck writer and time steps (doc/arraybench.rst).

**Launches.** t_D runs from the crossing of the switched input at VDD/2 to the crossing of S[N-1] at VDD/2. Every bit from 1 to N-1 propagates (A = 1, B = 0), and bit 0 is held so that one input alone moves its carry out. The edge of a launch is the edge of that carry, which is also the edge of the input.

.. list-table::
   :header-rows: 1

   * - Launch
     - Input
     - Bit 0 held at
   * - ci_a
     - CI
     - A[0] = 1, B[0] = 0
   * - ci_b
     - CI
     - A[0] = 0, B[0] = 1
   * - a0_gen
     - A[0]
     - B[0] = 1, CI = 0 (propagate to generate)
   * - a0_prop
     - A[0]
     - B[0] = 0, CI = 1 (kill to propagate)
   * - b0_gen
     - B[0]
     - A[0] = 1, CI = 0
   * - b0_prop
     - B[0]
     - A[0] = 0, CI = 1

Consecutive vectors differ in one input. Between launches, bit 0 is set up through the kill state, so no carry moves. Each ripple has a window of 1.0 ns plus 0.2 ns a bit, as in the array testbench, and every result is checked against a + b + ci at the end of its window.

A ripple's delay depends on the ripples ahead of it. In sera_rca16 at typ_1p20V_25C, a0_gen rising from the operating point was 24 ps (1.5%) slower than after two ripples, and a0_prop falling after a rise from the operating point was 6 ps faster. Every run therefore starts with ci_a high, and every timed ripple has two ripples ahead of it. sera_rca4 runs ci_a falling, rising and falling, then every launch rising and falling, and all twelve are timed. The slowest launch of each edge there is the worst path. sera_rca8 and sera_rca16 then run ci_a falling, the worst fall's launch rising and falling, and the worst rise's launch rising, and only the last two ripples are timed. The launches differ in bit 0 alone, which is the same in every array. ``--search-all`` runs the sera_rca4 sequence through every array. At typ_1p20V_25C (``.venv/bin/python -m sera.chainfit --netlist FILE ... --corner typ_1p20V_25C --search-all -j 1`` on the netlists of ``signoff extract``) it found the same worst launches in all three arrays, their t_D within 0.8 ps of the bench's own, and took 154.6 core-seconds.

**Fit.** t_carry and t_sum of each edge are the least-squares line through t_D over N - 1 = 3, 7 and 15. A residual is the measured t_D less the line, in percent of t_D. Because N - 2 is even at every width, each input edge passes as many even as odd stages, so the fitted t_carry is the mean of an even and an odd stage (design review R18).

**One-slice delays.** A chain of five extracted slices (even, odd, even, odd, even) with A = 1 and B = 0 is driven at c0 by a kit inverter, and c5 carries the 2 fF load. This is the chain testbench's alternating chain and drive (doc/chain.rst). Slice 2 (even) and slice 3 (odd) are timed from CI to CO at VDD/2, each with a real slice before and after it, for the carry in rising and then falling in windows of 1.5 ns. A true carry rising at bit 0 makes every even slice's CON fall and every odd slice's CO rise. The fitted t_carry of the rising edge is therefore divided by the mean of the even slice's falling and the odd slice's rising delay, and the falling edge by the mean of the other two.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - rcaN_LAUNCH_EDGE_ps
     - t_D of each timed launch and edge
   * - rcaN_EDGE_ps, rcaN_EDGE_residual_pct
     - t_D of the worst launch of the edge, and its residual
   * - t_carry_EDGE_ps, t_sum_EDGE_ps
     - slope and intercept of the fit
   * - fit_error_pct
     - largest residual magnitude over both edges and the three widths
   * - even_EDGE_ps, odd_EDGE_ps
     - one-slice delay by output edge
   * - slices_EDGE_ps
     - mean of the even and odd one-slice delays that a carry of the edge meets
   * - t_carry_over_slices_EDGE, _min, _max
     - t_carry_EDGE_ps over slices_EDGE_ps, and the least and greatest over both edges

The bench also prints the worst launch and its vectors for each array and edge, the number of transients and their ngspice core-seconds. A wrong result, a missing or repeated crossing, or a missing port, column or waveform file fails the run.

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Limit
   * - ``carry_fit_error``
     - ``chain_fit.fit_error_pct``
     - at most 2%
   * - ``carry_fit_slices_low``
     - ``chain_fit.t_carry_over_slices_min``
     - at least 0.95
   * - ``carry_fit_slices_high``
     - ``chain_fit.t_carry_over_slices_max``
     - at most 1.05

``tests/test_chainfit.py`` checks the fit on an exact line and on a line with one point raised, whose residuals (-3d/7, 9d/14 and -3d/14 at N = 4, 8 and 16) are worked by hand, so that the largest residual falls at 1.997% and 2.006%. It also checks the ratio just inside and outside 0.95 and 1.05, the least and greatest over unequal edges in both orders, and that swapping the slices' edges moves the ratio from 1.0 to below 0.8 and above 1.25. Missing and garbled waveforms, netlists and ports must fail. The carry-in delays of a sera_rca4 of slice instances are compared, both edges, within 1% with a second simulation in trapezoidal steps of 1 ps timed by ngspice ``.meas`` (``tests/cases/chainfit/rca4_ci.sp``).

Results
~~~~~~~

The figures below are from ``signoff sim signoff/sera.toml chain_fit --corner CORNER`` at each corner. Every row was met at every corner.

.. list-table:: Worst launch of each edge, the same in all three arrays
   :header-rows: 1

   * - Corner
     - Rise
     - Fall
   * - typ_1p20V_25C
     - a0_gen: A[0] rises, B[0] = 1, CI = 0
     - a0_prop: A[0] falls, B[0] = 0, CI = 1
   * - slow_1p08V_125C
     - a0_gen: A[0] rises, B[0] = 1, CI = 0
     - b0_gen: B[0] falls, A[0] = 1, CI = 0
   * - fast_1p32V_m40C
     - a0_gen: A[0] rises, B[0] = 1, CI = 0
     - a0_prop: A[0] falls, B[0] = 0, CI = 1

Bits 1 to N-1 hold A = 1 and B = 0 in every vector. In sera_rca4 at typ_1p20V_25C the launches of one edge lie within 26 ps (rise) and 16 ps (fall) of each other. The carry-in launches are the fastest. The four A[0] and B[0] launches of the fall lie within 3.3 ps of each other (4.8 ps at slow_1p08V_125C), so the worst fall changes launch from corner to corner.

.. list-table:: t_D of the worst launch (ps) and its residual (%)
   :header-rows: 1

   * - Corner
     - Edge
     - sera_rca4
     - sera_rca8
     - sera_rca16
   * - typ_1p20V_25C
     - rise
     - 485.3 (+0.051)
     - 840.0 (-0.044)
     - 1551.0 (+0.008)
   * - typ_1p20V_25C
     - fall
     - 564.9 (+0.050)
     - 925.8 (-0.046)
     - 1649.4 (+0.009)
   * - slow_1p08V_125C
     - rise
     - 786.4 (+0.055)
     - 1352.8 (-0.048)
     - 2488.7 (+0.009)
   * - slow_1p08V_125C
     - fall
     - 906.2 (+0.020)
     - 1480.9 (-0.019)
     - 2631.7 (+0.003)
   * - fast_1p32V_m40C
     - rise
     - 318.7 (+0.017)
     - 552.5 (-0.015)
     - 1020.4 (+0.003)
   * - fast_1p32V_m40C
     - fall
     - 364.3 (+0.026)
     - 603.1 (-0.023)
     - 1081.2 (+0.004)

.. list-table:: Fit and one-slice delays (ps)
   :header-rows: 1

   * - Corner
     - Edge
     - t_carry
     - t_sum
     - Even, odd slice met
     - Mean
     - Ratio
   * - typ_1p20V_25C
     - rise
     - 88.82
     - 218.6
     - 89.48 (fall), 88.13 (rise)
     - 88.80
     - 1.0002
   * - typ_1p20V_25C
     - fall
     - 90.39
     - 293.5
     - 89.72 (rise), 88.74 (fall)
     - 89.23
     - 1.0129
   * - slow_1p08V_125C
     - rise
     - 141.88
     - 360.3
     - 142.18 (fall), 140.38 (rise)
     - 141.28
     - 1.0042
   * - slow_1p08V_125C
     - fall
     - 143.80
     - 474.6
     - 142.35 (rise), 141.16 (fall)
     - 141.75
     - 1.0144
   * - fast_1p32V_m40C
     - rise
     - 58.48
     - 143.2
     - 59.52 (fall), 57.36 (rise)
     - 58.44
     - 1.0006
   * - fast_1p32V_m40C
     - fall
     - 59.75
     - 184.9
     - 58.61 (rise), 59.52 (fall)
     - 59.06
     - 1.0116

fit_error_pct was 0.051, 0.055 and 0.026% at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. t_carry_over_slices_min was 1.0002, 1.0042 and 1.0006, and t_carry_over_slices_max 1.0129, 1.0144 and 1.0116. The ratio is above 1 because the array adds its carry jumpers and the wiring between slices, which the one-slice chain does not have. The even and odd one-slice delays of each edge differ by at most 2.2 ps here, so on these slices a swapped edge moves the ratio by less than the 5% tolerance, and the chain testbench's per-output-edge stage figures remain the check for it (design review R15).

A corner is four transients: sera_rca4 with the one-slice chain, then sera_rca16 and sera_rca8, at most two at a time and one thread each. The three corners took 68.2, 70.7 and 77.0 ngspice core-seconds, on a machine whose load average was near 20 on 8 cores.
