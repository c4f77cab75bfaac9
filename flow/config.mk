# rx_logic on ASAP7 through the stock ORFS flow

export PLATFORM    = asap7
export DESIGN_NAME = rx_logic

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's slow corner for synthesis, then both corners from floorplan on
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export ABC_CLOCK_PERIOD_IN_PS = 476

# Yosys's own abc pass ahead of the mapping SAT-sweeps map_est's multipliers and ran for over 40
# minutes without finishing, so it is left out, and the mapping uses the kit's area script.
export SYNTH_ARGS = -noabc
export ABC_AREA   = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2

export HOLD_SLACK_MARGIN = 10

# map_est's covariance update is about 19 ns long at the slow corner against a 952 ps word clock, and
# repair_timing crawled along it at a few ps an iteration without an end in sight. Setup repair is held
# off until map_est is pipelined, so the flow ends and the bench prints the slack as it is.
export SETUP_SLACK_MARGIN = -1000000
# The stock reports after every stage took about five minutes each on this netlist (report_clock_min_period
# alone took five in the clock tree stage), and the bench reads its figures from its own final report.
export SKIP_REPORT_METRICS = 1

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PRAKAL_SDC   = $(SDC_FILE)
