export DESIGN_NAME = correlator
export DESIGN_NICKNAME = correlator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/correlator.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit has no Liberty at 1.62 or 1.98 V. The slow corner (1.60 V, 100 C) lies
# past the supply's low end, and the fast one (1.95 V, -40 C) is the coldest at the
# kit's highest supply.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export NUM_CORES = 2
