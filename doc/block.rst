Routed block
============

The routed block ``sera_routed`` proves that the row cells place, abut, fill and route in a real flow. It holds SERA cells only, because a slice row never abuts a kit row rail to rail. Its netlist (``blocks/routed/routed.v``) is an 8-bit adder of alternating slices (``add0`` to ``add7``, even slices at the even bits) and a 4-bit chain of mirror slices (``mirror0`` to ``mirror3``). OpenROAD places them on three rows of ``sera_slice`` sites, closes every row with end caps and fills the gaps with spacers. Every row cell drawn so far is therefore used. The cells that are not drawn yet join the block when they are drawn, and until then they stand in ``signoff/pending`` (``sera:routed:CELL``).

``make block`` (``blocks/routed/build.sh``) runs ``blocks/routed/flow.tcl`` in OpenROAD into ``build/block/``, and writes the GDS with ``python3 -m sera.blockgds``. ``make test`` runs it before the sign-off run, whose ``[routed]`` entry names ``build/block/sera_routed.odb`` and ``build/block/sera_routed.gds``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and edge
     - Function
   * - a[7:0], b[7:0]
     - input
     - Metal2, top or bottom
     - operands of the alternating adder
   * - ci
     - input
     - Metal2, top or bottom
     - carry into ``add0``
   * - s[7:0], co
     - output
     - Metal2, top or bottom
     - sum and carry out of ``add7``
   * - ma[3:0], mb[3:0], mci
     - input
     - Metal2, top or bottom
     - operands and carry of the mirror chain
   * - ms[3:0], mco
     - output
     - Metal2, top or bottom
     - sum and carry of the mirror chain
   * - VDD, VSS
     - inout
     - Metal4 ring, bottom and top
     - the rails
   * - VNW
     - inout
     - Metal4, bottom
     - PMOS well bias
   * - VPW
     - inout
     - TopMetal1, bottom
     - iso p-well bias of every slice, one net in this block

Flow
----

The script reads the kit's technology LEF, the cell LEFs in ``cells/`` and the typical Liberty, and runs these steps.

1. The floorplan has three rows of 58 sites (83.52 um) with a margin of 10.08 um at the sides and 7.56 um at the top and bottom. The core origin is a multiple of the site, of the 0.48 um Metal2 pitch and of the 0.42 um Metal3 pitch, so every cell pin lies on a routing track. Metal2 and Metal4 tracks are 0.48 um apart and Metal3 and Metal5 tracks 0.42 um apart.
2. ``tapcell`` places ``sera_endcap`` at both ends of every row, and mirrors it at the right end, so the guard always faces outward.
3. Global and detailed placement follow. ``filler_placement`` then fills every gap with ``sera_spacer_4``, ``sera_spacer_2`` and ``sera_spacer_1``.
4. The power grid and the bias grids are added (next section).
5. The signal pins are placed on the top and bottom edges on Metal2, after the grids, because the supply and bias nets are special by then and take no signal slot.
6. The block is routed on Metal2 to Metal5 and written as ODB, DEF and Verilog. ``build.sh`` fails if the detailed router's last iteration leaves a violation.
7. ``python3 -m sera.blockgds`` reads the DEF with KLayout and takes every placed cell from its own GDS in ``build/gds/``, never from its LEF. A cell with no GDS stops the merge.
8. The bias-net check (doc/biascheck.rst) traces VNW and VPW through metal and vias from their pins to every strap piece and tie of the GDS, and a problem fails the build.

Supply and bias grids
---------------------

.. list-table::
   :header-rows: 1

   * - Net
     - In the cells
     - In the block
   * - VDD, VSS
     - Metal1 rails, shared by rows flipped about them
     - pdngen extends the rails to a ring of Metal3 and Metal4 (2.0 um wide, 1.0 um apart) 1.0 um outside the core, with vias at the rail ends
   * - VNW
     - Metal3 strap at 6.90 um in every cell, joined along the row by abutment
     - a Metal4 stripe, 0.6 um wide, over each column of end caps, with a Via3 onto the strap of every row
   * - VPW
     - Metal4 strap in every slice, one per slice
     - a Metal5 stripe, 0.8 um wide, through the middle of every row, with a Via4 onto the strap of every slice, and a TopMetal1 strap at x = 52 um with a TopVia1 onto every stripe

The VDD and VSS straps are kept outside the core. A via stack onto a rail inside the core put its Metal2 pad 0.115 um from the slices' own Metal2 next to the rail. That broke M2.b (0.21 um), which the first sign-off run found at two places. The ring joins the rails at the row ends, where no cell lies. No bias net touches a rail. The grids are drawn by ``blocks/routed/bias.tcl`` as special wires in the database, so the router keeps clear of them and the DEF and GDS hold them.

Results
-------

The figures are from ``make block`` on the committed tree, and the sign-off figures from ``signoff run signoff/sera.toml``.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 103.68 x 37.80 um
   * - core
     - 83.52 x 22.68 um, three rows
   * - cell area in the core
     - 1502 um2 (79%), slices and end caps
   * - slices
     - 4 even, 4 odd and 4 mirror
   * - end caps
     - 6
   * - spacers
     - 5 of four sites, 6 of two and 4 of one
   * - signal wiring
     - 743 um, mostly Metal2
   * - run time
     - 5 s for ``build.sh`` (OpenROAD and the merge)
   * - sign-off ``routed``
     - every drawn row cell used as drawn, KLayout DRC clean, LVS 328 devices matched

Faults
------

Two faults are planted in ``blocks/routed/bias.tcl``.

``vpw_row_open`` (``tests/faults/vpw_row_open.patch``) drops the TopVia1 of the lowest row's VPW stripe. The slices of that row then share a VPW apart from the block's pin, and ``routed`` fails in LVS (port VPW lacks 52 NMOS bodies).

``vnw_row_open`` (``tests/faults/vnw_row_open.patch``) leaves out the Via3s of the lowest row's end caps. That row's VNW strap then reaches the pin only through the NWell bands merged under the shared rail. Signoff's ``routed`` item passes on this block (LVS finds one VNW net), and the bias-net check fails it, naming every cell of the row (``bias.vnw``).
