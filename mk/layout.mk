# Drawn core

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := tia_pair la_input dac
LAYOUT_FILES := $(foreach cell,$(LAYOUTS),build/layout/$(cell)/$(cell).mag)

.PHONY: layout

layout: $(LAYOUT_FILES)

# Draw one cell in batch, in a folder of its own with its device subcells
define layout_rule
build/layout/$(1)/$(1).mag: layout/$(1).tcl
	@rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $$(MAGICRC) $$(CURDIR)/layout/$(1).tcl > magic.log 2>&1 \
		|| { tail -30 build/layout/$(1)/magic.log; exit 1; }
	@test -s $$@ || { tail -30 build/layout/$(1)/magic.log; echo "no layout $$@"; exit 1; }
endef
$(foreach cell,$(LAYOUTS),$(eval $(call layout_rule,$(cell))))
