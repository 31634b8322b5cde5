# ORFS design configuration of the test controller on ihp-sg13g2 (run by flow/run.sh, which sets
# WORK_HOME to the run folder and passes this file as DESIGN_CONFIG by its absolute path).
FLOW_SRC := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SRC)/../rtl/test_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/test_ctrl.sdc

# the stock flow repairs one corner unless given both: slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# a little hold margin, as the two corners' repairs pull apart
export HOLD_SLACK_MARGIN = 0.05

# 11 flops and about 35 gates: a small core inside the platform's power ring. Its width is set by
# the platform's TopMetal2 straps (40 um of straps at a 13.6 um offset), not by the cells: at 30%
# the core was 53 um wide and the power grid stopped (PDN-0185); 10% gives about 95 um
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the cells' grid: pitches of 0.48 in x and 0.42 in y on Metal1 to Metal5, and a layer adjustment
# of 0.3 (the platform's own tracks miss it)
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# fillers only (no decap cells), placed before detailed routing as well as after it
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_SRC)/fill_before_route.tcl

# the timing reports at each corner, written in the final step on the extracted parasitics
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/corner_report.tcl
