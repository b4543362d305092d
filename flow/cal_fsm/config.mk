# Calibration FSM on sky130hd

export DESIGN_NAME = cal_fsm
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../../rtl/cal_fsm.sv)
export SDC_FILE      = $(abspath $(dir $(DESIGN_CONFIG))constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# Repair at both corners
export CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
