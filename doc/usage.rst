Using the library
=================

A block uses SERA in one of two ways: an array (``sera_rca4``, ``sera_rca8`` or ``sera_rca16``) placed as a macro among kit rows, or slices placed on rows of their own site. The array is the simpler choice and keeps the bits in order by construction, so it is recommended wherever an adder of 4, 8 or 16 bits is wanted.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - View
     - Files
     - Made by
   * - technology LEF
     - the kit's ``sg13g2_tech.lef``
     - the kit
   * - site LEF
     - ``cells/sera_slice.lef``
     - ``make views``
   * - cell LEF
     - ``cells/CELL/CELL.lef``, CLASS CORE for row cells, CLASS BLOCK for the arrays
     - ``make views``
   * - Liberty
     - ``lib/sera_typ_1p20V_25C.lib``, ``lib/sera_slow_1p08V_125C.lib``, ``lib/sera_fast_1p32V_m40C.lib``
     - ``make liberty``
   * - array timing model
     - ``cells/CELL/CELL_CORNER.lib`` for ``sera_rca4``, ``sera_rca8`` and ``sera_rca16``, from the slices' context Liberty ``cells/sera_rca_context/sera_rca_context_CORNER.lib``
     - ``make liberty``
   * - GDS
     - ``build/gds/CELL.gds``, the arrays with their slices as references
     - ``make library`` (GDS is not committed)
   * - Verilog
     - ``cells/CELL/CELL.v``, with specify delays for the logic cells
     - ``make views``
   * - CDL
     - ``cells/CELL/CELL.cdl``, the arrays as slice instances
     - ``make views``

The Liberty in ``lib/`` holds the logic cells. Each array has a timing model of its own at each corner, written by OpenSTA from the slices' Liberty with their sum tables timed in an extracted array (``cells/CELL/CELL_CORNER.lib``, doc/arrays.rst, Timing model), which a block reads with the array's LEF. Its tables hold the transition of a kit register's output at every input, and the array's supply and bias pins are pg pins.

Arrays as macros
----------------

An array is 15.12 um high, four kit rows, and a multiple of the 0.48 um Metal2 track wide, so it sits on the kit's row and track grid when its origin does. Its end caps and its guard bands of 3.78 um above and below hold the kit's well and buried-layer spacings (NBL.d, NBL.e, NBL.f, NW.b1) to any kit cell that abuts it, which ``scripts/guard_trial.py`` shows with kit cells on all four sides. A halo of one kit row around the macro is still advised, because the bus pins leave on Metal4 at the top and bottom edges and the router needs room to reach them.

.. code-block:: tcl

   read_lef cells/sera_rca8/sera_rca8.lef
   # origin on the kit's 3.78 um rows and 0.48 um tracks
   place_inst -name adder -location {20.16 22.68} -orientation R0 -status FIRM

The array's own pins are listed in doc/arrays.rst. ``A[k]``, ``B[k]`` and ``CI`` leave at the bottom edge, ``S[k]`` and ``CO`` at the top edge, all on Metal4 at the slice pitch. ``VDD`` and ``VSS`` are the Metal1 rails of the row inside the array, and ``VNW`` is its Metal3 strap. ``VPW[k]`` is the Metal4 strap of bit k.

The platform's grid does not reach an array, because rows are cut under a macro and its halo, and a via stack dropped onto the rails inside the array would cut through its Metal2 to Metal4 wiring. Both rails reach the array's side edges, so they are continued on Metal1 into the side halos and taken to the nearest kit rail of the same net by a Metal2 strap. The VNW strap is continued on Metal3 and the VPW straps are joined by a Metal5 line, each to a block pin of its own. ``blocks/adder8/supplies.tcl`` draws these wires after ``pdngen`` in the macro block (doc/block.rst, Macro block), whose floorplan puts a VSS kit rail at the bottom of the lower halo and a VDD rail at the top of the upper one.

Slices in rows
--------------

Slices sit on rows of ``sera_slice`` (1.44 um by 7.56 um, CLASS CORE, SYMMETRY Y), and a slice row never abuts a kit row. A kit row pair flipped about 3.78 um has the same rail at 0 and at 7.56 um, while a slice row has VSS at 0 and VDD at 7.56 um, so the two would short VDD to VSS on Metal1, and a kit cell beside a slice joins its NWell to the slice's ring. Slice rows therefore form a region of their own, as in ``blocks/routed/flow.tcl``.

1. The core origin must be a multiple of 10.08 um in x, the least common multiple of the site (1.44 um), the Metal2 pitch (0.48 um) and the Metal3 pitch (0.42 um), and a multiple of 7.56 um in y, so that every pin lies on a routing track.
2. ``initialize_floorplan -site sera_slice``, with the tracks of ``flow.tcl``: Metal2 and Metal4 every 0.48 um from 0, Metal3 and Metal5 every 0.42 um from 0.
3. ``tapcell -endcap_master sera_endcap`` closes both ends of every row, with the guard facing outward.
4. ``filler_placement {sera_spacer_4 sera_spacer_2 sera_spacer_1}`` fills every gap after detailed placement. A gap left empty cuts the row's wells and its VNW strap.

A placer does not know that the carry runs from bit to bit. On a 16-bit adder of slices placed and routed outside the project as a new user would, the global placer split the bits between two rows and the carry crossed between them seven times. To keep the bit order, place the slices FIRM in one row, in bit order and abutting, before ``global_placement``, or use an array:

.. code-block:: tcl

   set block [ord::get_db_block]
   set row [lindex [$block getRows] 0]
   # first slice against the left end cap
   set x [expr {[[$row getBBox] xMin] + [[[ord::get_db] findMaster sera_endcap] getWidth]}]
   for {set bit 0} {$bit < 16} {incr bit} {
     set inst [$block findInst add$bit]
     $inst setOrient [$row getOrient]
     $inst setLocation $x [[$row getBBox] yMin]
     $inst setPlacementStatus FIRM
     set x [expr {$x + [[$inst getMaster] getWidth]}]
   }

The bit slices alternate. Bit 0 is ``sera_fa_even_1`` and gives its carry out inverted (``CON``), and bit 1 is ``sera_fa_odd_1``, which takes the inverted carry (``CIN``) and gives it true (``CO``). An adder of slices must therefore have an even width, so that its last carry comes out true. The arrays enforce it, and ``python3 -m sera build`` refuses an odd array. Where one odd bit is needed, ``sera_fa_mirror_1`` takes and gives the true carry.

Supplies and bias
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 32 54

   * - Net
     - In the cells
     - What the block must do
   * - VDD, VSS
     - Metal1 rails, 0.44 um wide, on the row edges
     - join the rails at the row ends (``flow.tcl`` uses a Metal3 and Metal4 ring 1.0 um outside the core), because a via stack onto a rail inside the core comes within M2.b of the slices' Metal2
   * - VNW
     - Metal3 strap, 0.36 um wide, at y = 6.90 um in every row cell, joined by abutment
     - tie every row's strap to the VNW supply through metal; LVS cannot see a row left unconnected, because the n-wells of flipped rows merge under the rails
   * - VPW
     - Metal4 strap, 0.30 um wide, at x = 1.44 um from y = 0.80 to 6.76 um in every slice
     - tie every slice's strap to its VPW supply; slices that share one bias may share one net

VNW must reach its level no later than VDD and leave it no earlier, because while VDD is up and VNW is low every PMOS source junction to the n-well is forward-biased.

``blocks/routed/bias.tcl`` is a Tcl recipe for both grids, drawn as special wires after ``pdngen``:

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Constant
     - Value
     - Reason
   * - ``vnw_stripe_width``
     - 0.6 um
     - Metal4 stripe over each column of end caps, where no cell has Metal4, with a Via3 onto every row's strap at y = 6.90 um
   * - ``vpw_stripe_width``
     - 0.8 um
     - Metal5 stripe through the middle of every row (3.78 um above the row edge), which crosses every slice's strap between 0.80 and 6.76 um, with a Via4 onto each strap
   * - ``vpw_strap_x``, ``vpw_strap_width``
     - 54.72 um, 2.2 um
     - TopMetal1 strap down to the VPW pin, with a TopVia1 onto every Metal5 stripe

A row whose slices run on one VPW can take both bias nets from Metal5 lines through ``sera_biasfeed`` (two sites), placed like any row cell. Its VPW pin (Metal5, x = 0.48 to 2.40 um, y = 3.58 to 3.98 um) drops to its own VPW tap and Metal4 strap, and its VNW pin (Metal5, y = 6.70 to 7.10 um) drops to the row's Metal3 strap. A Metal4 line across the row then joins the VPW straps of every cell between the end caps. The top row of the routed block is fed this way (doc/block.rst, fed row), and ``bias.tcl`` holds the recipe.

For an array macro the same holds at the array's own coordinates. VNW is reached by a Metal4 stripe over either end cap (x = 2.16 um from the array's edge) with a Via3 onto the strap at y = 10.68 um. ``VPW[k]`` of bit k is the strap at x = 5.76 + 14.40 k um, from y = 4.58 to 10.54 um; a Metal5 stripe at y = 7.56 um with a Via4 onto each strap ties them to one net, or each is brought to a trim source of its own.

The Liberty is valid at zero body bias only, VPW = 0 V and VNW = VDD, the bias that ``signoff/sera.toml`` states for every cell. The VPW trim studied by the project moves VPW from 0 to +0.3 V and makes the slices faster. Neither bias may be left floating, and neither may meet a rail in metal, because the bias-net check (doc/biascheck.rst) refuses that in the project's own blocks.
