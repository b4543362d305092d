# Ortiva build and checks

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tia_pair bias threshold dac la_input la_stage out_buffer strongarm done_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := build/stimuli/prbs_light.sp build/stimuli/prbs_low_light.sp build/stimuli/powerup_light.sp
PYTHON ?= python3
CONFIG := signoff/ortiva.toml

.PHONY: all build netlists stimuli prbs pytest signoff test clean crossings inductor-sweep layout-png

all: prbs

build: netlists stimuli build/rtl/cal_fsm.vvp layout

include mk/logic.mk
include mk/layout.mk

# Netlist each leaf schematic as a subcircuit
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory' \
		-n -s -q -x -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# Write the light waveforms of the PRBS benches
stimuli: $(STIMULI)

build/stimuli/%_light.sp: ortiva/schedule.py ortiva/prbs.py
	@mkdir -p build/stimuli
	$(PYTHON) -m ortiva.schedule $* $@

# Run the PRBS bench at typical and print its figures
prbs: build
	signoff sim $(CONFIG) prbs --corner tt

# Run the unit tests, then the whole sign-off
pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	for cell in $(LAYOUTS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

# Run the short benches at the crossings, outside CI (recorded in doc/crossings.rst)
crossings: build
	signoff run crossings/ortiva_crossings.toml

# Sweep the active inductor's R_g and C_x with the tia bench (design time)
inductor-sweep: netlists
	bash benches/blocks/inductor_sweep.sh

# Draw the PNG views of the drawn cells in doc/
layout-png: layout
	$(PYTHON) layout/plot_layouts.py
