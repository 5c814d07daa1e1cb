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

Each add has a window of 1.0 ns plus 0.2 ns for each carry output that it changes, and the first window starts at 0.5 ns. An add of length 0 takes up to 0.58 ns at slow_1p08V_125C, which sets the 1.0 ns.

Measurement
-----------

**Results.** Every S and CO is read 1 ps before the end of each window, and for the first vector 1 ps before the first window. Each must be within 10% of a rail, and one that is not fails the run. An output at the wrong rail is a wrong bit. The testbench prints the number of wrong bits and fails the run if there is any. The delays of an array are measured only once all its results are right.

**Delay.** Each add is timed from the crossing of the switched input net (the output of its driver inverter) at VDD/2 to the last crossing of any S or CO at VDD/2 within its window. The input must cross exactly once, with the edge of the change. No output may cross ahead of it, and at least one output must cross. A glitch that crosses VDD/2 counts as an output crossing. The worst delay for a length is the largest over the adds of that length.

**Energy.** The energy per add is the energy drawn from ``varray`` from the start of the first window to the end of the last, divided by the number of adds. It includes the charge of the 2 fF output loads and the leakage of the array over the whole run. The drivers and VNW have their own sources and are not included. Each add switches one input, so the figure cannot be set against the chain testbench's energy per add, whose random vectors switch about half the inputs at once.

**Time steps.** ngspice uses Gear integration with ``trtol=1`` and ``chgtol=1e-15`` and steps of at most 100 ps, so the steps follow the edges and the quiet part of a window costs little. On a stand-in sera_rca4 of slice instances (see Results) at typ_1p20V_25C, the delays of all 36 adds were within 0.61% of a run with trapezoidal steps of at most 2 ps, which took 9.3 times the time steps. With ``chgtol=1e-14`` the difference grew to 3.0%.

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

The figures below are from ``signoff sim signoff/sera.toml array --corner CORNER`` at each binding corner, on the arrays and slices extracted by ``signoff extract`` (merge commit 5ea5ccc, with ``-j 2`` added to the bench command for the run). Every result was right and every row was met at both corners.

.. list-table:: Worst delay of sera_rca16 for each propagate length (ps)
   :header-rows: 1

   * - Length
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - 0
     - 363
     - 584
   * - 1
     - 406
     - 662
   * - 2
     - 536
     - 861
   * - 3
     - 531
     - 854
   * - 4
     - 717
     - 1149
   * - 5
     - 708
     - 1137
   * - 6
     - 898
     - 1437
   * - 7
     - 885
     - 1420
   * - 8
     - 1079
     - 1725
   * - 9
     - 1063
     - 1703
   * - 10
     - 1260
     - 2013
   * - 11
     - 1240
     - 1987
   * - 12
     - 1441
     - 2301
   * - 13
     - 1418
     - 2270
   * - 14
     - 1622
     - 2589
   * - 15
     - 1596
     - 2554
   * - 16
     - 1649
     - 2631

For every length below its width, sera_rca4 and sera_rca8 gave the same delays as sera_rca16 within 3 ps. Delays do not grow evenly with the length, because the alternating slices pass a rising and a falling carry in turn.

.. list-table::
   :header-rows: 1

   * - Array
     - Length N (typ, slow)
     - Ratio to the chain (typ, slow)
     - Energy per add (typ, slow)
   * - sera_rca4
     - 564 ps, 906 ps
     - length 4: 1.063, 1.061
     - 49.9 fJ, 40.0 fJ
   * - sera_rca8
     - 926 ps, 1481 ps
     - length 4: 1.012, 1.012; length 8: 1.051, 1.048
     - 80.0 fJ, 64.1 fJ
   * - sera_rca16
     - 1649 ps, 2631 ps
     - length 4: 1.012, 1.012; length 8: 1.012, 1.013
     - 137.6 fJ, 110.2 fJ

A run that stops inside the array is 1.2% slower than in the chain, and one that reaches CO (length 4 of sera_rca4, length 8 of sera_rca8) 5 to 6% slower. The energy per add grows with the width because the adds of a wider array are longer on average. The longest delay took at most 68% of its window, in sera_rca16 at slow_1p08V_125C. A corner took 412 core-seconds at typ_1p20V_25C and 366 at slow_1p08V_125C.

On stand-in arrays without wiring between slices (netlists of slice instances written by ``tests/arraystandin.py``), every ratio was within 0.04% of 1 at both corners, so the testbench itself adds nothing to the ratio.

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
