# Calibration logic rules

LOGIC_IVERILOG ?= iverilog
LOGIC_SOURCES := rtl/cal_fsm.sv rtl/cal_fsm_cosim.sv
LOGIC_VVP := build/rtl/cal_fsm.vvp

rtl: $(LOGIC_VVP)

# Compile the d_cosim image
$(LOGIC_VVP): $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -g2012 -Wall -s cal_fsm_cosim -o $@ $(LOGIC_SOURCES)
	@test -s $@ || { echo "no image for $@"; exit 1; }
