export DESIGN_NAME = adder8
export PLATFORM = ihp-sg13g2
export ADDER8_HOME = $(SERA_ROOT)/blocks/adder8
export SDC_FILE = $(ADDER8_HOME)/adder8.sdc
# SDC_FILE is unset once the tree is built, and post_cts.tcl reads the constraints again
export ADDER8_SDC = $(ADDER8_HOME)/adder8.sdc

# repair at the slow and the fast corner
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export IO_CONSTRAINTS = $(ADDER8_HOME)/io.tcl
export MAKE_TRACKS = $(ADDER8_HOME)/tracks.tcl
export FASTROUTE_TCL = $(ADDER8_HOME)/fastroute.tcl
export PLACE_DENSITY = 0.60

# the port budgets follow the tree, so timing is repaired once the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ADDER8_HOME)/post_cts.tcl
# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread, so that the layout does not follow the machine's core count, and because on a block this small the
# placer's threads spent more processor time waiting than working
export NUM_CORES = 1
