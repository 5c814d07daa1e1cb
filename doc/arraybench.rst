Array testbench
===============

The array testbench runs the extracted 4-, 8- and 16-bit ripple-carry arrays (sera_rca4, sera_rca8 and sera_rca16) through a fixed list of vectors that holds every carry-propagate length from 0 to the width of the array. Every result is checked against a + b + ci, and the worst delay for each propagate length and the energy per add are reported. The testbench stands in for signoff's logic and arcs checks of the arrays, because table characterisation of the arrays and the re-simulation of its 1,686 delay tables do not fit CI (design review R5). It is ``sera/arraybench.py`` and runs as the signoff bench ``array``.

Testbench circuit
-----------------

The array is instantiated as sera_rcaN and connected by port name, so the testbench does not depend on the port order of the netlist or on how the netlist was made. A bus port may be written as A[0] or A<0>, and a port that the testbench does not know, or one that is missing, fails the run.

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - A[k], B[k], CI
     - ``sg13g2_inv_1`` driven by an ideal PWL source with 30 ps edges
   * - S[k], CO
     - 2 fF to ground
   * - VDD
     - ``varray`` at the corner's vdd
   * - VNW
     - ``vwell`` at the corner's vdd
   * - VSS, VPW[k]
     - 0 V

The driver inverters have a supply of their own (``vdriver``), and the loads are those of the chain testbench (doc/chain.rst).

Vectors
-------

A vector is a value of A, B and the carry in, and consecutive vectors differ in exactly one input bit. Each change of vector is one add, launched by the input that switches. Its carry-propagate length is the number of carry outputs (the carry out of every bit, CO included) whose value changes, so a change of length 0 moves a sum bit only. The carry in launches a run of length L when bits 0 to L-1 propagate and bit L kills. B[0] launches one when bit 0 turns from propagate to generate or back, with bits 1 to L-1 propagating.

The list starts with every input at 0. For each L from 0 to N, with A holding ones in bits 0 to L-1 and B at 0, the carry in rises and falls, B[0] rises and falls, and A[L] is then set. The carry-in changes at L = N, with A all ones and B = 0, are the delay run of the chain testbench, and the B[0] changes at L = N are its operand run. After the last length, B rises bit by bit from the top, A falls bit by bit from the bottom and B falls bit by bit from the top. These changes have lengths 0 and 1, and they make every input switch both ways. The list ends where it started.

.. list-table::
   :header-rows: 1

   * - Array
     - Vectors
     - Adds
     - Simulated time
   * - sera_rca4
     - 37
     - 36
     - 46.1 ns
   * - sera_rca8
     - 69
     - 68
     - 100.5 ns
   * - sera_rca16
     - 133
     - 132
     - 247.7 ns

The lengths are computed from the vectors, and the unit tests check that every length from 0 to N occurs with both edges of the carry in and both edges of B[0], and that every input switches both ways.

Each add has a window of 1.0 ns plus 0.2 ns for each carry output that it changes, and the first window starts at 0.5 ns. A falling S of a single slice takes about 0.55 ns at slow_1p08V_125C, which sets the 1.0 ns.

Measurement
-----------

**Results.** Every S and CO is read 1 ps before the end of each window, and for the first vector 1 ps before the first window. Each must be within 10% of a rail, and one that is not fails the run. An output at the wrong rail is a wrong bit. The testbench prints the number of wrong bits and fails the run if there is any. The delays of an array are measured only once all its results are right.

**Delay.** Each add is timed from the crossing of the switched input net (the output of its driver inverter) at VDD/2 to the last crossing of any S or CO at VDD/2 within its window. The input must cross exactly once, with the edge of the change. No output may cross ahead of it, and at least one output must cross. A glitch that crosses VDD/2 counts as an output crossing. The worst delay for a length is the largest over the adds of that length.

**Energy.** The energy per add is the energy drawn from ``varray`` from the start of the first window to the end of the last, divided by the number of adds. It includes the charge of the 2 fF output loads and the leakage of the array over the whole run. The drivers and VNW have their own sources and are not included. Each add switches one input, so the figure is lower than the chain testbench's, whose random vectors switch about half the inputs at once.

**Time steps.** ngspice uses Gear integration with ``trtol=1`` and ``chgtol=1e-15`` and steps of at most 100 ps, so the steps follow the edges and the quiet part of a window costs little. On the stand-in sera_rca4 at typ_1p20V_25C, the delays of all 36 adds were within 0.61% of a run with trapezoidal steps of at most 2 ps, which took 9.3 times the time steps. With ``chgtol=1e-14`` the difference grew to 3.0%.

Chain comparison
----------------

The chain testbench times 4- and 8-bit alternating chains of the same extracted slices, with ideal wires between the slices. Its figures are not a like-for-like path for an array: each of its runs starts from the operating point, and it times a fixed output (the last S or the last carry), while the array's worst for a length is taken over several adds and their last moving output. The array testbench therefore builds the chain testbench's alternating chain (``sera.chain.alternating``) at the array's width and simulates it in the same way, with the same drivers, loads and time steps. For each compared length, the chain runs through every add of that length and the two adds ahead of them, from the operating point of the first, in a transient of its own. The compared lengths are 4 and 8, those of the chain testbench's chains, where the array has them. The ratio of the array's worst delay to the chain's is the part that the array itself adds, through its carry jumpers and the wiring between slices.

Figures
-------

Delays are in ps and energies in fJ. N is the width of the array (4, 8 or 16).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - rcaN_wrong_bits
     - outputs of the array and of its chains at the wrong rail, over every vector
   * - rcaN_lengthL_ps
     - worst delay of the adds of propagate length L, for every L from 0 to N
   * - rcaN_lengthL_ratio
     - rcaN_lengthL_ps over the same figure of the chain, for L = 4 and 8
   * - rcaN_energy_fj
     - energy per add
   * - rcaN_adds
     - number of adds

When a result is wrong only rcaN_wrong_bits is printed, and the run fails.

Specification rows
------------------

The rows are in ``signoff/sera.toml``, and each names its array as its cell. They bind at typ_1p20V_25C and slow_1p08V_125C, the corners at which signoff judges logic.

.. list-table::
   :header-rows: 1

   * - Rows
     - Figure
     - Limit
   * - rca4_sums, rca8_sums, rca16_sums
     - rcaN_wrong_bits
     - at most 0
   * - rca4_length4_ratio, rca8_length4_ratio, rca16_length4_ratio
     - rcaN_length4_ratio
     - 0.9 to 1.1
   * - rca8_length8_ratio, rca16_length8_ratio
     - rcaN_length8_ratio
     - 0.9 to 1.1

Results
-------

The figures below come from stand-in arrays, not from the tiled arrays: netlists of sera_fa_even_1 and sera_fa_odd_1 instances in the array's port order, written by ``tests/arraystandin.py`` from the extracted slices, and run with ``.venv/bin/python -m sera.arraybench --netlist FILE -j 2`` at each corner. A stand-in has no wiring between its slices, so its ratios to the chain show only what the testbench itself adds. Every result was right at both corners.

.. list-table:: Worst delay of sera_rca16 for each propagate length (ps)
   :header-rows: 1

   * - Length
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - 0
     - 359
     - 578
   * - 1
     - 401
     - 653
   * - 2
     - 530
     - 851
   * - 3
     - 524
     - 843
   * - 4
     - 709
     - 1135
   * - 5
     - 699
     - 1122
   * - 6
     - 887
     - 1420
   * - 7
     - 874
     - 1402
   * - 8
     - 1066
     - 1704
   * - 9
     - 1050
     - 1682
   * - 10
     - 1245
     - 1988
   * - 11
     - 1225
     - 1962
   * - 12
     - 1424
     - 2273
   * - 13
     - 1401
     - 2242
   * - 14
     - 1603
     - 2558
   * - 15
     - 1576
     - 2523
   * - 16
     - 1583
     - 2534

For every length below its width, sera_rca4 and sera_rca8 gave the same delays within 2 ps. Delays do not grow evenly with the length, because the alternating slices pass a rising and a falling carry in turn.

.. list-table::
   :header-rows: 1

   * - Array
     - Length N (typ, slow)
     - Ratios to the chain (typ, slow)
     - Energy per add (typ, slow)
   * - sera_rca4
     - 531 ps, 854 ps
     - 4: 1.0002, 1.0003
     - 48.3 fJ, 38.6 fJ
   * - sera_rca8
     - 881 ps, 1413 ps
     - 4: 1.0000, 0.9998; 8: 1.0000, 0.9998
     - 78.1 fJ, 62.5 fJ
   * - sera_rca16
     - 1583 ps, 2534 ps
     - 4: 1.0000, 0.9999; 8: 1.0000, 0.9999
     - 134.7 fJ, 107.9 fJ

The energy per add grows with the width because the adds of an array are longer on average. The longest delay took at most 67% of its window, in sera_rca16 at slow_1p08V_125C. A corner took 410 core-seconds at typ_1p20V_25C and 405 at slow_1p08V_125C.

Running
-------

Signoff runs the bench once for each corner of its rows, with this entry of ``signoff/sera.toml``:

.. code-block:: toml

   [[bench]]
   name = "array"
   command = ".venv/bin/python -m sera.arraybench"
   cell = ["sera_rca4", "sera_rca8", "sera_rca16", "sera_fa_even_1", "sera_fa_odd_1"]

The arrays and the two slices reach the testbench in ``$SIGNOFF_NETLIST``, and the models in ``$SIGNOFF_HEADER``. Each array's ``[[cell]]`` entry names the bench and the reason it stands in. The decks, logs and waveform files are written to ``$SIGNOFF_DIR``. A corner is eight ngspice runs, one for each array and one for each compared length of each array, and the testbench prints their number and their core-seconds. Each run uses one thread, and as many runs go at once as there are cores, the longest first.

Outside signoff, ``.venv/bin/python -m sera.arraybench --netlist FILE ... [--bits 4 8 16] [--corner NAME --process ss --vdd 1.08 --temp 125] [--folder build/arraybench] [-j N]`` reads the arrays and the slices from the files given.
