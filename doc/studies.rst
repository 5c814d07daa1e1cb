Studies
=======

The first two studies hold the adders to the sources that the slices are drawn from: the lecture *Design and Analysis of VLSI Subsystems*, Datapath subsystems (Adder), Lecture 85: 1-bit Adder design, and the paper *Design of an N-Bit Extendable Ripple Carry Adder with Small Transistor Count Using Static CMOS Logic*. The others measure the arrays: the carry-chain fit, the mismatch of the 8-bit carry delay and its VPW trim. Each runs as a signoff bench.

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
     - Even and odd slice (their edges)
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

Mismatch
--------

The bench ``trim`` (``sera/trim.py``) measures the 8-bit carry delay of the extracted ``sera_rca8`` over mismatch samples and then trims each sample with its VPW ports. Signoff runs it once for each sample with the sample's seed in ``SIGNOFF_SEED``. The kit draws its mismatch values with ``agauss`` when ngspice reads the netlist, so every deck of a sample carries ``.option seed`` with that seed. Two runs with one seed give equal delays and two seeds do not (``tests/test_trim.py``).

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - A[k]
     - VDD
   * - B[k], VSS
     - 0 V
   * - CI
     - ``sg13g2_inv_1`` on its own supply, driven by an ideal PWL source with 30 ps edges
   * - S[k], CO
     - 2 fF to ground
   * - VDD, VNW
     - ``varray`` at the corner's vdd
   * - VPW[k]
     - ``vpwk``, a source of its own for each slice

With A all ones and B at zero every bit propagates. The carry in rises 0.1 ns after the start and falls one window later. The bench reads the 50% crossings of the carry in, the array's inner carries ``c0`` to ``c6`` and CO, which it names c0 to c8 in chain order, so c(k+1) is the carry out of bit k. Each stage delay is timed from its own crossings. Every node must cross exactly once in each window with the edge that the alternating chain gives it (c1 falls where the carry in rises), and a missing, garbled or short waveform fails the run. The 8-bit carry delay is the sum of the eight stage delays, from c0 to c8. It was checked against an ngspice ``meas`` of the same deck with trapezoidal steps of at most 2 ps, within 1% for both edges (``test_delay_matches_an_ngspice_measure``).

A nominal run with a window of 2 ns an edge sets the windows of the sample's runs to 1.3 times its longer ripple plus 50 ps. The decks use trapezoidal integration with ``trtol=1`` and ``chgtol=1e-15``, steps of at most 50 ps, and ``.nodeset`` levels on the carry and sum nets for the operating point. On one sample these gave delays 0.4 ps (rise) and 1.4 ps (fall) longer than steps of at most 2 ps.

Models
~~~~~~

The bench reads the model sections from ``$SIGNOFF_HEADER``. Run on its own (``python3 -m sera.trim --seed N``), it writes a header of its own that reads ``mos_tt_mismatch``. It names the section of ``cornerMOSlv.lib`` that the sample's netlist reads, with its line range, in its log and in ``trim.json`` of the sample's folder. A section counts as a mismatch section only if it includes the kit's mismatch parameters, and a run whose models hold none fails with "the models hold no mismatch section". The fault ``trim_no_mismatch`` (``tests/faults/trim_no_mismatch.patch``) points the bench's own header at ``mos_tt`` and must fail with that message. Every sample of the runs below read ``cornerMOSlv.lib`` section ``mos_tt_mismatch``, lines 118 to 160.

Results
~~~~~~~

``signoff sim signoff/sera.toml trim --samples 30 -j 2`` at typ_1p20V_25C, seeds 1 to 30:

.. list-table::
   :header-rows: 1

   * - Carry in
     - Mean at VPW = 0 (ps)
     - Sigma at VPW = 0 (ps)
     - Pelgrom estimate (ps)
     - Spec row
   * - rising
     - 680.19
     - 4.696
     - 3.614
     - ``mismatch_rise_sigma``, at most 8
   * - falling
     - 700.28
     - 7.000
     - 3.683
     - ``mismatch_fall_sigma``, at most 8

Pelgrom estimate
~~~~~~~~~~~~~~~~

``python3 -m sera.pelgrom FOLDER`` (``sera/pelgrom.py``) estimates the sigma from the kit's mismatch parameters in ``sg13g2_moslv_mismatch.lib``, lines 20 to 28, which ``sg13g2_moslv_mod_mismatch.lib`` applies to each device with ``agauss``. The estimate uses the mean zero-bias stage delays of the samples under FOLDER. The figures above are from ``python3 -m sera.pelgrom`` on the typ run's folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - NMOS
     - PMOS
   * - Threshold (``delvto_mm``)
     - 3.9 mV um
     - 2.2 mV um
   * - Mobility (``factuo_mm``)
     - 0.5% um
     - 0.33% um
   * - Width (``dw_mm``)
     - 4 nm
     - 4 nm
   * - Length (``dl_mm``)
     - 2 nm
     - 2 nm

With A = 1 and B = 0, each carry stage is pulled through a stack of two devices at the carry sizing, the carry-in device and the conducting device of the A or B pair (1.48/0.13 um NMOS, 2.6/0.13 um PMOS). A rising carry in is pulled down by NMOS in the even stages and up by PMOS in the odd stages, and a falling one the other way. The relative sigma of a device's current is the root sum of squares of the threshold term (the threshold sigma times alpha over the overdrive), the mobility term and the width and length terms. The estimate takes alpha = 1.3 and an overdrive of 0.8 V, which are assumptions and not kit parameters. For the NMOS that gives 8.89 mV, 1.445%, 1.140%, 0.270% and 1.538%, or 2.414% in all, and for the PMOS 1.758%. Each of two devices in series carries half of the stack's resistance, so a stage's delay varies by 1.707% (NMOS) or 1.243% (PMOS). The stages are taken as independent. ``test_pelgrom_estimate_by_hand`` checks the arithmetic on parameters of its own.

The simulated sigma is 1.30 times the estimate with the carry in rising and 1.90 times with it falling. The estimate leaves out every device outside the two stacks and takes a device's current as inversely proportional to its length, while at 0.13 um the threshold also depends on the length.

Trim
----

VPW moves only the NMOS of its slice. With the carry in rising, the even slices pull their carry outputs down through NMOS and the odd slices pull theirs up through PMOS, and with the carry in falling the roles swap. The even slices' VPW therefore sets the rising 8-bit delay and the odd slices' VPW the falling one (design review R4). The trim range is 0 to +0.3 V, because release one has no negative supply, and a fast sample can only be slowed from a forward bias. Every sample is therefore trimmed to the delay of the same array without mismatch with every VPW at +0.15 V, which the bench simulates in the same command (second review, case 2).

Search
~~~~~~

Each chain run measures all eight stage delays of both edges. ``scipy.optimize.least_squares`` (method ``dogbox``, bounds 0 and 0.3 V) starts from the zero-bias run. Its residual for a slice is a quarter of its direction's 8-bit error (rise for an even slice, fall for an odd one), and its Jacobian is diagonal. Each slice's slope is taken from its own pair of stages, the stage that its NMOS drives and the next stage of the same direction, and is updated by a secant step after every run. The pairs of each direction cover its eight stages once. The first step takes, for each slice, the steeper of two slopes: -32 ps/V, measured on the nominal array between VPW = 0 and 0.3 V at typ (-33 ps/V for the even slices, -30 ps/V for the odd), and the slice's zero-bias share over 0.15 V, which is the slope at which a sample without mismatch would meet its target at the nominal bias. A secant slope is taken only over a move of at least 10 mV, because the delays move by about 0.1 ps from run to run with the time steps alone, and a slope that comes out positive is not taken. The steeper slope keeps the first step short of the target. A step past it makes ``least_squares`` shrink its trust region, which three steps cannot make up. With -32 ps/V alone the first 8 samples at slow_1p08V_125C, where the slope is about twice as steep, overshot to the bound and left 2 unmet at the cap. With the share over 0.15 V alone, 2 of 30 samples at typ started from a slope far too shallow and ended unmet at the cap. Without the 10 mV rule, 1 of 30 samples at typ took a slope from a move of 2.4 mV and ended unmet at the cap.

A sample is met when both 8-bit delays lie within 0.5 ps of their targets. The search stops there. A sample counts as unmet (``unmet = 1``) when its final run misses either target by more than 0.5 ps, or when any VPW ends within 0.1 mV of a bound, whether or not the targets were met. A sample is held to six chain runs in all: the nominal run, the zero-bias run, at most three steps and the final run. A fourth step is not simulated, and the search keeps its best run so far. The final run simulates the sample again at the final VPW values. Its delays must equal the search's run at the same values, or the bench fails, because a difference shows that the mismatch was not drawn alike.

The trim assumes that each stage delay can be measured on the die. The trimmed sigma is the bound that such a measurement allows.

Results
~~~~~~~

The same run as under Mismatch, ``signoff sim signoff/sera.toml trim --samples 30 -j 2`` at typ_1p20V_25C, seeds 1 to 30:

.. list-table::
   :header-rows: 1

   * - Carry in
     - Target (ps)
     - Sigma at VPW = 0 (ps)
     - Sigma trimmed (ps)
     - Trimmed over zero-bias
   * - rising
     - 660.23
     - 4.696
     - 0.159
     - 0.0339
   * - falling
     - 682.35
     - 7.000
     - 0.263
     - 0.0376

Every sample was met (``trim_unmet`` 0 of 30), with a largest final miss of 0.43 ps rising and 0.48 ps falling. The even slices' VPW ended between 0.068 and 0.238 V, and the odd slices' between 0.031 and 0.290 V. 26 samples took 5 chain runs and 4 took 6, 154 runs in all. ngspice used 9.28 core-minutes, 3.62 s a run against the 2.9 s that the budget of the SERA architecture (Budgets) allows, and the whole ``signoff sim`` process tree 10.03 core-minutes against 10, so the budget is not met (``budget:trim`` in ``signoff/pending``). The machine had a load average of about 2 on 8 cores during the run, this run's two processes included. The nominal, zero-bias and first-step decks of seed 3, run again one at a time at a load average of about 1, took 2.42, 2.10 and 2.38 s of processor time.

.. list-table::
   :header-rows: 1

   * - Spec row or goal
     - Figure
     - Limit
   * - ``mismatch_rise_sigma``, ``mismatch_fall_sigma``
     - sigma of ``trim.c8_rise_zero_ps``, ``trim.c8_fall_zero_ps``
     - at most 8 ps
   * - ``trim_rise_sigma``, ``trim_fall_sigma``
     - sigma of ``trim.c8_rise_trimmed_ps``, ``trim.c8_fall_trimmed_ps``
     - at most 8 ps
   * - ``trim_unmet``
     - mean of ``trim.unmet``
     - at most 0
   * - goals ``trim_rise_reduction``, ``trim_fall_reduction``
     - trimmed sigma over zero-bias sigma
     - at most 0.3333

The trim holds only the 8-bit delay. The delays to the inner carry nodes keep much of their spread, as ``python3 -m sera.trimstudy FOLDER --rounded-mv 10 -j 2`` (``sera/trimstudy.py``) gave on the output folder of the run above:

.. list-table::
   :header-rows: 1

   * - Node
     - Rising, VPW = 0 (ps)
     - Rising, trimmed (ps)
     - Falling, VPW = 0 (ps)
     - Falling, trimmed (ps)
   * - c1
     - 1.311
     - 1.026
     - 1.560
     - 1.620
   * - c2
     - 1.959
     - 1.383
     - 2.468
     - 1.891
   * - c3
     - 2.760
     - 1.705
     - 3.327
     - 2.244
   * - c4
     - 2.913
     - 1.661
     - 4.921
     - 2.763
   * - c5
     - 3.372
     - 1.983
     - 5.316
     - 2.547
   * - c6
     - 3.882
     - 1.790
     - 5.648
     - 1.702
   * - c7
     - 4.308
     - 1.080
     - 6.484
     - 1.593
   * - c8
     - 4.696
     - 0.159
     - 7.000
     - 0.263

A bias source that sets VPW in steps of 10 mV leaves a larger spread. The same command simulated every sample again with each VPW rounded to 10 mV and gave a sigma of 0.320 ps rising and 0.378 ps falling.

The same trim at the slow corner, ``signoff sim signoff/sera.toml trim --samples 30 -j 2 --corner slow_1p08V_125C``, read ``cornerMOSlv.lib`` section ``mos_ss_mismatch``, lines 253 to 295:

.. list-table::
   :header-rows: 1

   * - Carry in
     - Target (ps)
     - Mean at VPW = 0 (ps)
     - Sigma at VPW = 0 (ps)
     - Sigma trimmed (ps)
     - Trimmed over zero-bias
   * - rising
     - 1048.87
     - 1083.58
     - 7.649
     - 0.219
     - 0.0286
   * - falling
     - 1083.18
     - 1114.31
     - 10.913
     - 0.276
     - 0.0253

29 of 30 samples were met. Seed 27 ended at the cap with the rising delay 0.92 ps short of its target, and counts as unmet. Its odd slices' VPW had gone to 0.3 V at the second step and back to 0.286 V at the third. The falling zero-bias sigma at slow, 10.91 ps, is above the 8 ps that the spec row allows at typ. The spec rows are judged at typ alone. 12 samples took 5 chain runs and 18 took 6, 168 in all, and ngspice used 10.28 core-minutes.
