# Chobrel control logic on ASAP7
export PLATFORM = asap7
export DESIGN_NAME = chobrel_ctrl
export DESIGN_NICKNAME = chobrel_ctrl

CHOBREL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Read the package ahead of the modules that import it
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CHOBREL_ROOT)/rtl/chobrel_pkg.sv \
  $(filter-out $(CHOBREL_ROOT)/rtl/chobrel_pkg.sv,$(sort $(wildcard $(CHOBREL_ROOT)/rtl/*.sv)))
export SDC_FILE = $(CHOBREL_ROOT)/flow/chobrel_ctrl.sdc

# Map at the slow corner, then repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Margins in ps
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 30

# Repair against the built tree, with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CHOBREL_ROOT)/flow/post_cts.tcl
export CHOBREL_SDC = $(SDC_FILE)

# Let a congested global route go on to the detailed router, whose checker then counts
# the violations, so that a floorplan that does not route fails the routing row
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -allow_congestion
export DETAILED_ROUTE_END_ITERATION = 10

export NUM_CORES = 1
