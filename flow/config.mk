# tonwell8_cal on sky130hd

export DESIGN_NAME = tonwell8_cal
export DESIGN_NICKNAME = tonwell8_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(TONWELL8_ROOT)/rtl/tonwell8_cal.sv
export SDC_FILE = $(TONWELL8_ROOT)/flow/constraint.sdc

# repair and time both ends of the range
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TONWELL8_ROOT)/flow/post_cts.tcl
export TONWELL8_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
