Bias-net check
==============

In a placed block the NWell bands of abutting cells merge, also under the rails that flipped rows share. LVS therefore finds one VNW net through the wells even when one row's Metal3 strap is connected to nothing, and the kit's latch-up rule is met by the row's own taps. A block whose flow leaves a strap floating passes both. The bias-net check (``sera/biascheck.py``) closes this gap. It traces VNW and VPW through metal and vias only, from the block's pins to every strap piece and every tie contact of every placed cell, and it reports each piece or tie that is not reached.

.. code-block:: none

   python3 -m sera.biascheck BLOCK.gds [CELL]

CELL defaults to the single top cell of the file. The check reads the GDS that KLayout writes from the routed DEF, with the cells as instances, and it can be run on an array in the same way.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Exit
     - Meaning
   * - 0
     - Every strap piece and tie contact of both nets is reached from its pins, and the nets meet neither each other nor a rail. The line ``bias check: CELL: ok`` is printed.
   * - 1
     - Problems were found, one line each.
   * - 2
     - The layout cannot be checked (see below). A message goes to standard error.

Tracing
-------

Only these layers conduct: Cont, Metal1, Via1, Metal2, Via2, Metal3, Via3, Metal4, Via4, Metal5, TopVia1, TopMetal1, TopVia2 and TopMetal2. Activ, the wells and nBuLay never join two shapes, so each contact of a tie must be reached on its own. The layers are flattened and merged, so shapes of one layer that touch are one shape. A via joins the layers above and below it only where it overlaps them by some area, and a via that only touches a metal edge joins nothing. The tracing code is shared with the tie check (``sera.tiecheck.trace``).

The GDS numbers of the upper layers were added to ``sera.frame.LAYERS`` and agree with the kit's ``sg13g2.lyp``.

.. list-table::
   :header-rows: 1

   * - Layer
     - Drawing
     - Pin
     - Text
   * - Via4
     - 66/0
     -
     -
   * - Metal5
     - 67/0
     - 67/2
     - 67/25
   * - TopVia1
     - 125/0
     -
     -
   * - TopMetal1
     - 126/0
     - 126/2
     - 126/25
   * - TopVia2
     - 133/0
     -
     -
   * - TopMetal2
     - 134/0
     - 134/2
     - 134/25

A block pin is a shape of the top cell itself, on a metal's drawing or pin layer, that carries a text of the net's name on that metal's text or pin layer. The trace starts from the metal under every pin. Pins of one net that are not joined in metal are reported, because the block would then rely on wiring outside it.

Every instance of the top cell is a placed cell. Its strap pieces are the shapes that its cell labels VNW on Metal3 and VPW on Metal4, and the Metal5 pins of both nets that the bias feed carries. Its tie contacts are the contacts on its tie Activ, sorted by well as the tie check sorts them (a VNW tie lies in NWell, a VPW tie in an iso p-well, which is a hole of NWell over nBuLay). Both are found once per cell and moved to each placement. Ties drawn in the top cell itself are sorted in the whole block and reported under the top cell's name. A placed cell is named by its instance name where the GDS keeps one (property 1, as KLayout's DEF reader writes it), and by its cell name otherwise.

VDD and VSS are traced in the same way, from every shape labelled with their names at any level.

A cell checked on its own has no placed cells. Its strap labels then serve as its pins, and its ties are sorted as those of a top cell.

Problems
--------

Each line begins with the top cell's name and the rule (``bias.vnw`` or ``bias.vpw``), and ends with a place in um.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Problem
     - Place given
   * - A strap piece or Metal5 pin of a placed cell is not reached from the net's pins (with its layer).
     - The piece.
   * - Tie contacts of a placed cell are not reached (with their number out of the cell's ties of that net).
     - The middle of the contacts not reached.
   * - Straps or ties of the other bias net are reached from this net's pins, so VNW and VPW meet in metal (with the number of placed cells).
     - The first such piece or contact.
   * - Straps or ties of this net meet the VDD or VSS rail in metal, whether the pins reach them or not.
     - The first such piece or contact.
   * - A pin is not joined in metal to the net's first pin.
     - The pin's label.
   * - A text of the net's name in the top cell lies on no metal.
     - The text.

A net that has straps or ties must have a pin. The check stops with exit 2 when the file is missing or is not a readable GDS, when the named cell does not exist or the file has more than one top cell, when a net in use has no pin, when a VNW or VPW text lies on a layer that is not a metal's text or pin layer, when neither net has a strap, a tie or a pin, and when no metal shape is labelled VDD or VSS.

Tests
-----

``tests/test_biascheck.py`` places the built cells in blocks of two and three rows, flipped about the shared rails, with mirrored end caps and spacers. It draws grids like those of the routed block: a VNW Metal4 stripe over each end cap with a Via3 onto the row's strap, a VPW Metal5 stripe along each row with a Via4 onto each slice's strap, and a VPW TopMetal1 stripe with a TopVia1 on each row. A row fed through a bias feed is drawn as in the routed block's top row (doc/block.rst). The cases are listed in ``tests/cases/bias/README.txt``. The test also covers a missing, a garbled and a truncated file, a missing cell, a pin text on an unknown layer and a layout without bias nets. The check takes 0.04 s on the three-row block of 17 cells.
