# ORFS design configuration of the search logic on sky130hd. Paths come from the environment:
# NEVTRIM_ROOT (the project) and PDK_ROOT; WORK_HOME is set by the caller.

export DESIGN_NAME     = search
export DESIGN_NICKNAME = search
export PLATFORM        = sky130hd

export VERILOG_FILES = $(NEVTRIM_ROOT)/rtl/search.sv
export SDC_FILE      = $(NEVTRIM_ROOT)/flow/search.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast libraries, timed together in every step; the platform's typical view stays
# the synthesis library. 1.60 V and 1.95 V are the kit's nearest views to 1.62 V and 1.98 V.
# At 1.60 V the cold ss view is the slower one on this logic (1.82 against 2.26 ns of setup
# slack on one layout), and at 1.95 V the cold ff view the faster.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 50 flip-flops: a 40% core with room for the hold buffers
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# hold is repaired to 100 ps above zero, so that the routed result keeps a margin
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# per-corner slack and power for the bench, after the stock final report
export POST_FINAL_REPORT_TCL = $(NEVTRIM_ROOT)/flow/corners.tcl
