include $(SERA_ROOT)/blocks/adder8/common.mk

export DESIGN_NICKNAME = adder8_kit
export VERILOG_FILES = $(ADDER8_HOME)/adder8.v $(ADDER8_HOME)/core_kit.v
export CORE_UTILIZATION = 40
export PDN_TCL = $(ADDER8_HOME)/grid.tcl
