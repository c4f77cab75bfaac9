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

# Floorplan and placement
# At 30 % utilisation global routing uses 15 % of the tracks. A smaller core (45 %, density 0.55) made
# the router's first iteration slower (2,131 against 1,923 CPU s) and left more violations (12,175
# against 10,237), so the core stays at 30 %. Timing-driven and routability-driven placement are left
# out for their run time.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Timing repair
# Setup and hold repair both run, each bounded by a pass count in flow/repair_limits.tcl. Setup repair
# takes only the worst endpoint, a map_est path many ns long that no sizing closes, and after the
# clock tree a pass cost about 12 CPU s.
export HOLD_SLACK_MARGIN   = 10
export TNS_END_PERCENT     = 0
export SKIP_LAST_GASP      = 1
export PRAKAL_SETUP_PASSES = 5
export PRAKAL_HOLD_PASSES  = 20
export PRE_FLOORPLAN_TCL    = $(FLOW_DIR)/repair_limits.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/repair_limits.tcl

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PRAKAL_SDC   = $(SDC_FILE)

# Routing
# The router's first iteration alone takes most of the flow's CPU budget, so it is the only one, and
# the antenna repair after it, which routes again, is left out. The router counts its iterations
# from 0 and stops after the one numbered here.
export DETAILED_ROUTE_END_ITERATION = 0
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# The stock reports after every stage took about five minutes each on this netlist, and the bench
# reads its figures from its own final report.
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
