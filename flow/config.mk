# trim_search on sky130hd through the stock flow

export DESIGN_NAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_search.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before CTS, so the hook gets the path under a name of its own.
export TRIM_SEARCH_SDC = $(SDC_FILE)

# abc reads this in ps, but the flow would take the SDC's period in ns
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# The kit has no view at exactly 1.62 or 1.98 V, so setup is timed at 1.60 V
# and 100 C, and hold at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the built tree, so timing is repaired in the hook
# after the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# The flow's port buffer would be the smallest buffer, which on this kit is a delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.6
