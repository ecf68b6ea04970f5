# Trim register on sky130hd, for OpenROAD-flow-scripts (logic/flow.py runs it)

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = akb_trim
export DESIGN_NICKNAME = akb_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../akb_trim.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Repair at both ends of -40..85 C and 1.62..1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Left to itself, buffer_ports picked a delay cell (clkdlybuf4s15_1) for every
# port, which slows the SEL edges into the tap switches.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# The clock gate of logic/akb_trim.sv is fixed before the first repair
export PRE_FLOORPLAN_TCL = $(FLOW_CONFIG_DIR)/clock_gate.tcl

# The tie cell breaks npc.2 beside some cells, so it is padded before every
# legalisation. The padding lives in the session, so each step sets it again.
export PRE_DETAIL_PLACE_TCL = $(FLOW_CONFIG_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_CONFIG_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/tie_padding.tcl
