include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = trim_pair
export DESIGN_NICKNAME = trim_pair

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/trim_pair.sv $(FLOW_SOURCE)/../rtl/trim_sar.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint_pair.sdc
