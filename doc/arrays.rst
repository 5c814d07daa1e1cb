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
