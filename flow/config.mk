# Stock ORFS flow for the start-up logic, run by flow/logic_flow.py
PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = haaxo_control
export DESIGN_NICKNAME = haaxo_control
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_FLOW)/../rtl/haaxo_control.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# Both Liberty corners in every timing step
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Repair after the tree with the SDC read again, so that port delays follow the built clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW)/post_cts.tcl
export HAAXO_SDC = $(PROJECT_FLOW)/constraint.sdc

# conb_1 beside some cells breaks npc.2
export PRE_GLOBAL_PLACE_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_CTS_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_FLOW)/padding.tcl

export POST_FINAL_REPORT_TCL = $(PROJECT_FLOW)/corner_slack.tcl
