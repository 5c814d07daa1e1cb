# port budgets follow the built tree, so the constraints are read again before the timing repair
set ::clock_tree_built 1
source $::env(ADDER8_SDC)
repair_timing_helper
detailed_placement
