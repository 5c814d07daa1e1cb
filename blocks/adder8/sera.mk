include $(SERA_ROOT)/blocks/adder8/common.mk

export DESIGN_NICKNAME = adder8_sera
export VERILOG_FILES = $(ADDER8_HOME)/adder8.v $(ADDER8_HOME)/core_sera.v

# the array's views; its liberty comes from the macro timing model
ARRAY_LIB_DIR ?= $(SERA_ROOT)/cells/sera_rca8
export ADDITIONAL_LEFS = $(SERA_ROOT)/cells/sera_rca8/sera_rca8.lef
export ADDITIONAL_GDS = $(SERA_ROOT)/build/gds/sera_rca8.gds
export ADDITIONAL_TYP_LIBS = $(ARRAY_LIB_DIR)/sera_rca8_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ARRAY_LIB_DIR)/sera_rca8_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ARRAY_LIB_DIR)/sera_rca8_fast_1p32V_m40C.lib

# 13 kit rows of 3.78 um, of which the array (four rows) and its halos (two below, one above) take seven, and
# a margin of 17.28 um by 18.90 um for the platform's ring, with the core's corner on the site and track grids
export DIE_AREA = 0 0 168.00 86.94
export CORE_AREA = 17.28 18.90 150.72 68.04
export MACRO_PLACE_HALO = 4.80 3.78
export MACRO_PLACEMENT_TCL = $(ADDER8_HOME)/macro.tcl
export TAPCELL_TCL = $(ADDER8_HOME)/tapcell.tcl
export PDN_TCL = $(ADDER8_HOME)/pdn.tcl
export POST_PDN_TCL = $(ADDER8_HOME)/supplies.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ADDER8_HOME)/antenna.tcl
