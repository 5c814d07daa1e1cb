Slice frame
===========

Every SERA cell is drawn on one frame, so that any two cells abut side by side and in flipped rows. The frame values are held in ``sera/frame.py`` (``Frame``), and the layouts and the LEF are written from them. Before it draws anything, ``python3 -m sera build`` checks the frame against the kit's rule values (``Frame.check``) and stops if a value breaks a rule. The rule values are read from the rule value table of the kit's KLayout deck by ``sera.frame.load_rules``. The table also holds the values of the isolated NMOS rules nmosi.b to nmosi.d (SG13G2 Layout Rules, Section 6.5).

The figures below were measured on the GDS written by ``python3 -m sera build`` at the default pitch.

Frame values
------------

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Item
     - Value
     - Reason
   * - Site
     - ``sera_slice``, 1.44 um wide, CLASS CORE, SYMMETRY Y
     - Any gap that a placer leaves can take a spacer with full NWell (NW.a, 0.62 um) and nBuLay (NBL.a, 1.0 um) that passes DRC on its own. The width is three tracks of the kit's 0.48 um Metal2 routing pitch.
   * - Slice height
     - 7.56 um
     - Holds the ring, the iso-well margins and the wiring of the 28T mirror slice. It is 18 Metal3 rows, and the build refuses a height that is not a whole number of rows.
   * - Slice pitch
     - 14.40 um (10 sites) by default, any larger multiple of the site
     - The least pitch that fits the mirror x1, even and odd slices, as computed by ``sera.build.default_pitch``. The mirror slice needs 10 sites, one more than at the first sizing, because its carry stage and its inverters now form runs of their own (see the cell document). The build refuses a pitch off the site grid or below the least.
   * - Rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 7.56 um (VDD), full width
     - Rows flipped about a rail share it.
   * - Metal2 end columns
     - three at each end, on the kit's 0.48 um Metal2 tracks, the outermost 0.96 um from the cell edge (x = 0.96, 1.44 and 1.92 um on the left), rows 1 to 16
     - The pins and the VPW strap lie on the tracks that OpenROAD routes on. The site is three tracks wide, so the end columns stay on the tracks in every placement and flip.
   * - Metal2 device columns
     - every 0.51 um between the end columns, from 0.48 um beyond the third left column (x = 2.40 um) to at least one track short of the right end columns, rows 1 to 16
     - 0.51 um is the source and drain contact pitch of the kit's Magic device generator at L = 0.13 um, so every device strip lies on a column. A slice of 14.40 um has columns 0 to 24, and 3 to 21 hold devices.
   * - Metal3 rows
     - every 0.42 um from y = 0, rows 1 to 15
     - The kit's Metal3 pitch.
   * - Gate contact rows
     - Metal3 rows 7 and 8 (y = 2.94 and 3.36 um), in turn along a run
     - The rows lie between the NMOS and the PMOS row and set the largest fingers: 1.48 um NMOS (Activ from 1.24 um up to Cnt.e below the row 7 contact) and 3.65 um PMOS (from Cnt.e above the row 8 contact up to M1.b below the VDD rail). ``Frame.finger_limits`` computes both from the kit's rule values, and ``Frame.check`` refuses a sizing past them.
   * - Signal pins
     - Metal2, 0.20 um wide, over rows 6 to 9 (y = 2.36 to 3.94 um), on the end columns given in the pin table
     - Buses cross an array at the slice pitch, and the carry pins stay near the edges for the array's jumper. Every pin keeps 0.86 um from the side edges.
   * - VNW strap
     - Metal3, 0.36 um wide, centred at y = 6.90 um, full width
     - Joins by abutment along a row.
   * - VPW strap
     - Metal4, 0.30 um wide, centred at x = 1.44 um (end column 1, the tap column), from y = 0.80 to 6.76 um
     - One VPW per slice, so that each slice can be trimmed. The strap stops short of both edges, so flipped rows never join the VPW of two slices.
   * - nBuLay
     - the whole cell, edge to edge
     - Abutting cells merge it in every direction and flip, and the nBuLay that the deck generates under wide NWell always lies inside it.
   * - NWell ring
     - bands 0.62 um wide along the bottom and both sides, reaching the cell edges, up to the PMOS well
     - nmosi.d (0.62 um). The bands of abutting cells merge, and so do the PMOS wells of rows flipped about a shared rail, so every abutted row of a block shares one VNW. The kit's extraction of three flipped rows of eight slices finds one VNW net and 24 VPW nets. VPW stays one net per slice, which is the trim.
   * - PMOS well
     - NWell from 0.39 um above the tallest NMOS Activ to the top edge (from y = 3.11 um in the current cells, whose NMOS Activ ends at 2.72 um)
     - nmosi.c (0.39 um). The well closes the ring at the top.
   * - NMOS Activ
     - from y = 1.24 um
     - nmosi.b (1.24 um) from the nBuLay edge. Every iso-well Activ keeps at least the same distance from the side edges (the VPW tap starts at x = 1.29 um).
   * - PMOS Activ
     - tops aligned, at y = 6.18 um in the current cells
     - The tallest PMOS starts at the least height above the gate rows that NW.c, Cnt.e and M1.b allow, and the others take the same top.
   * - VPW tap
     - p+ Activ at column 1 in the iso well (y = 1.24 to 1.98 um), with a Via1, Via2 and Via3 stack at row 4 up to the Metal4 strap
     - Magic extracts the iso p-well as one node only where the tap is close to the NMOS devices.
   * - VNW tap
     - n+ Activ at column 1, centred at y = 3.78 um, with Metal2 up to a Via2 on the Metal3 strap
     - Ties the PMOS well, and through it the ring, to the strap in every slice.

Pins
----

Each signal pin lies on one of the end columns, which the cell's record gives (``sera/cells.py``). In the full-adder slices the carry in and A are counted from the left edge, and B, S and the carry out from the right edge. At one pitch every slice type therefore has its pins on the same columns, and every pin lies on a multiple of 0.48 um.

.. list-table::
   :header-rows: 1

   * - Pin
     - Column
     - x at 14.40 um (um)
   * - CI or CIN
     - 0
     - 0.96
   * - A
     - 2
     - 1.92
   * - B
     - third from the right (22)
     - 12.48
   * - S
     - second from the right (23)
     - 12.96
   * - CO or CON
     - last (24)
     - 13.44

The build refuses a slice whose devices do not fit between the end columns.

Cells of other widths
---------------------

The mirror, even and odd slices take whole slice pitches. At drive 1 each fits one pitch, and the build refuses a pitch that one of them does not fit. ``sera_fa_mirror_2`` needs 26 device columns, 21.60 um at the least, against the 19 of a 14.40 um slice, so it takes two pitches (28.80 um) and spreads its spare columns between its diffusion runs. The pitch does not grow for every slice, because that would cost every drive-1 slice of every array 30% of its area (18.72 um rather than 14.40 um) for a cell that a chain uses at most at its ends. At two pitches its pins stay on the tracks of a slice row: a drive-2 slice placed in a row of slices keeps every later slice on the pitch and takes the bus columns of one bit and leaves those of the next free. CI and A keep their columns from the left edge, and B, S and CO from the right edge.

The other logic cells are not pitch-matched and take the least whole number of sites that holds them: ``sera_fa_minterm_1``, the reference adder, which no array uses, and ``sera_ha_1`` at 11.52 um. The inverter ``sera_inv_1`` has no right end columns (A on column 0, Y on column 2), and its device columns run up to 1.24 um (nmosi.b) plus the outer strip's Activ overhang of 0.15 um from the right edge, so it fits 4.32 um.

End cap
-------

The end cap (``sera_endcap``) closes each row. It is 4.32 um (three sites) wide and carries the rails and the VNW strap across its full width. At its outer side a guard of 3.2 um of plain substrate holds a substrate tie (p+ Activ from x = 1.0 to 1.3 um, tied to the VSS rail on Metal1). From x = 3.2 um to the inner edge it holds NWell over nBuLay, which merges with the ring and nBuLay of the next slice, and the VNW tie at x = 3.76 um with Metal2 up to the Metal3 strap. The end cap has no iso well and no VPW. At the right end of a row it is placed mirrored, so that the guard always faces outward.

The guard holds the following distances to any foreign cell.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Distance
   * - NBL.c
     - 3.2
     - nBuLay to nBuLay of another net
   * - NBL.d
     - 2.2
     - PWell between nBuLay and NWell of another net
   * - NBL.e
     - 1.0
     - nBuLay to unrelated N+ Activ
   * - NBL.f
     - 0.5
     - nBuLay to unrelated P+ Activ, also kept by the end cap's own substrate tie (1.9 um)
   * - NW.b1
     - 1.8
     - PWell between NWells of different nets

The build refuses a guard below the largest of NBL.c, NBL.d and NW.b1, and an end cap narrower than the guard plus NBL.a.

Spacers
-------

The spacers fill the gaps that a placer leaves in a row. ``sera_spacer_1``, ``sera_spacer_2`` and ``sera_spacer_4`` are one, two and four sites wide and have no devices. Each carries nBuLay and NWell over the whole cell, the rails and the VNW strap across its full width, and one VNW tie, so a gap filled with them keeps the row's wells, rails and strap joined. The tie is n+ Activ at x = 0.48 um, on the first Metal2 track, with its contact, Via1 and Via2 stacked under the strap at y = 6.90 um. Its Metal1 and Metal2 pads reach down from the strap only as far as their least area (M1.d, Mn.d) needs, so the Metal2 pad blocks one track from y = 6.32 um up. In the LEF the spacers are ``CLASS CORE SPACER``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Area (um2)
   * - sera_spacer_1
     - 1.44
     - 10.89
   * - sera_spacer_2
     - 2.88
     - 21.77
   * - sera_spacer_4
     - 5.76
     - 43.55

The build refuses a spacer narrower than NBL.a (1.0 um), and a tie whose Metal1 comes within M1.b of the VDD rail. The spacers pass signoff's ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef`` and ``original`` items, and the tie check of the build. Because they have no logic, the ``spacer_leakage`` bench stands in for ``logic``. It holds the current from VNW at VDD into VSS below 1 nA at each corner (``spacer_1_vnw_leakage`` to ``spacer_4_vnw_leakage`` in the specification).

Bias feed
---------

The bias feed (``sera_biasfeed``) is 2.88 um (two sites) wide. It is drawn by ``sera.layout.biasfeed`` from the frame values, and ``Frame.biasfeed_sites``, ``biasfeed_vnw_x``, ``metal5_pin_width``, ``metal5_pin_margin`` and ``via_pad`` hold its own. Its wells are those of a slice. nBuLay covers the whole cell, and NWell bands 0.62 um wide run along the bottom and both sides up to the PMOS well, which starts 0.39 um (nmosi.c) above the tap's Activ, at y = 2.37 um. The iso well therefore holds only the VPW tap, so the ring, tie and cut checks of the build apply as they do to a slice.

The width is set by nmosi.b. The tap's Activ is 0.30 um wide (one contact and its Cnt.c enclosure) on the tap column at x = 1.44 um, and it must keep 1.24 um from both side edges, because nBuLay reaches them. With the tap on its column that needs 2.83 um (its right edge at 1.59 um plus 1.24 um), so one site cannot hold it and two sites leave 0.05 um. The Metal5 pins and the VNW stack fit the same width.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
   * - VDD, VSS
     - inout
     - Metal1 rails, as in every cell
   * - VNW
     - inout
     - Metal3 strap at y = 6.90 um, full width; Metal5 pin from x = 0.48 to 2.40 um and y = 6.70 to 7.10 um
   * - VPW
     - inout
     - Metal4 strap at x = 1.44 um, from y = 0.80 to 6.76 um, as in the slices; Metal5 pin from x = 0.48 to 2.40 um and y = 3.58 to 3.98 um

The VPW Metal5 pin is centred on the cell's middle (y = 3.78 um), so a flip about either rail keeps it on the middle of the row, where the routed block runs its VPW lines. Both Metal5 pins keep 0.48 um (one track) from the side edges, and the VNW pin 0.46 um from the top edge. Only the rails and the VNW strap reach the cell edges.

.. list-table::
   :header-rows: 1

   * - Stack
     - Place (um)
     - Layers
   * - VPW tap
     - x = 1.44, y = 1.68
     - p+ Activ from y = 1.24 to 1.98 um with two contacts, Metal1, Via1, Metal2, Via2, a Metal3 pad and Via3 onto the Metal4 strap, as in the slices
   * - VPW pin
     - x = 1.44, y = 3.78
     - Via4 from the Metal4 strap to the Metal5 pin
   * - VNW tap
     - x = 1.44, y = 3.78
     - n+ Activ from y = 3.45 to 4.11 um, Metal1, Via1, Metal2 up to a Via2 on the Metal3 strap, as in the slices
   * - VNW pin
     - x = 2.16, y = 6.90
     - Via3 from the Metal3 strap to a Metal4 pad of 0.38 x 0.38 um (Mn.d), and Via4 to the Metal5 pin

The VNW stack lies beside the VPW strap, not above it, because the strap ends at y = 6.76 um, inside the Via3's Metal4 pad. The build refuses a VNW stack whose Metal4 pad comes closer than Mn.b (0.21 um) to the VPW strap (``biasfeed_vnw_x`` below 1.99 um) or whose Via4 and its Vn.c1 enclosure do not fit inside the Metal5 pin (above 2.255 um), and a width that does not keep the tap 1.24 um from both side edges (below 2.83 um). In the LEF the bias feed is ``CLASS CORE``, and its VNW and VPW pins list their Metal5 rectangles after their strap. ``sera/views.py`` writes pins and obstructions from Metal1 to Metal5, and every other cell's LEF is unchanged because none of them has Metal5.

Cut check
---------

Every build runs the cut check (``sera/cutcheck.py``) after the ring and tie checks, on the file as written, and a cell that fails is not written under its own name. Every shape on the cut layers below must be a plain rectangle of exactly the kit's cut size. The sizes are read from the rule value table of the kit's KLayout deck, which also holds the rule values of the frame.

.. list-table::
   :header-rows: 1

   * - Layer
     - Rule
     - Size (um)
   * - Cont
     - Cnt.a
     - 0.16 x 0.16
   * - Via1
     - V1.a
     - 0.19 x 0.19
   * - Via2, Via3, Via4
     - Vn.a
     - 0.19 x 0.19
   * - TopVia1
     - TV1.a
     - 0.42 x 0.42

The rules are those of SG13G2 Layout Rules, Sections 5.14 and 5.19 to 5.21. Shapes of one layer that touch or overlap are merged first, as on the mask, so two abutting contacts are judged as one bar. A problem carries the rule id ``cut.size`` and names the layer, the centre and the size of the cut::

    sera_endcap: cut.size: Cont is 0.160 x 0.060 um at (3.760, 5.610), not 0.16 um square (Cnt.a)

The kit's deck, as signoff runs it, checks Cnt.a on square contacts only. It takes any other contact for a contact bar and leaves the bar's width unchecked, so a contact narrowed to 0.16 x 0.06 um passes signoff's ``drc`` (``cuts:drc`` in ``signoff/pending``). The fault ``endcap_cont_narrow`` narrows one contact of the end cap's VNW tie in this way and must be reported as ``cut.size``. ``tests/test_cutcheck.py`` runs the cases in ``tests/cases/cuts/`` (each cut layer just off its size, the narrowed contact, cuts that are not rectangles) and the check on every built cell. A missing or unreadable file, a missing cell or missing rule values fail the check. It can also be run on its own as ``.venv/bin/python -m sera.cutcheck FILE.gds [CELL]``, which exits with 0 when the cell passes, 1 with problems and 2 when it cannot check.

The check judges the size of each cut, not their number. The mirror slice with one of the two contacts of MN13's source strip removed passes it, as well as the tie check and signoff's ``drc`` and ``lvs``. The case is kept as an expected miss (``tests/cases/misses/``, ``miss:mirror_s_source_contacts`` in ``signoff/pending``).

Departures from the architecture
--------------------------------

The frame values are the targets of the architecture (Section "Slice frame"), and none of them has moved. The architecture does not fix the routing grid inside a slice. Its end columns, which hold the pins and the VPW strap, are on the kit's 0.48 um Metal2 tracks, while the device columns between them follow the 0.51 um contact pitch of the devices. The routed block will show whether OpenROAD reaches the pins, and it is listed as open (``sera:routed`` and ``block:routed`` in ``signoff/pending``).
