# Liltrim trim logic flow settings

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = liltrim_trim
export DESIGN_NICKNAME = liltrim_trim
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/liltrim_trim.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = SEGMENTS 15 WIDTH 6
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Timing corners
# Below 1.8 V the cells are slower cold, so the slow corner is taken at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl

# Clock tree repair
# The stock CTS stage repairs timing against port budgets taken before the tree, so
# skip it there and repair in the hook, after the SDC has measured the built tree.
# The flow unsets SDC_FILE before that stage, so the hook reads the path from TRIM_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TRIM_SDC_FILE = $(SDC_FILE)

# Detailed routing
# Reuse the pin access that the global-route stage computed and stored, which saves
# about two minutes here; the other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
