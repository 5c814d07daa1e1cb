SERA cell library
=================

SERA is a library of pitch-matched full-adder bit slices for IHP SG13G2, each with its NMOS devices in an isolated p-well of its own.

.. toctree::
   :maxdepth: 2

   usage
   frame
   biascheck
   cells
   arrays
   chain
   arraybench
   studies
   characterisation
   block
   datasheets/index
   design_review
