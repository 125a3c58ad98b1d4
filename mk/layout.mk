# hortune layout build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/hortune_core.gds
LAYOUT_SCHEMATIC := $(LAYOUT_DIR)/hortune_core.spice
CORE_CIRCUITS := $(addprefix circuits/,hortune_core.spice hortune_biquad.spice hortune_replica.spice hortune_ota.spice hortune_tgate.spice)

.PHONY: layout-gds layout

# Draw the filter core with Magic's device generators
# Magic can end a failed script with status 0, so the log's last line is checked.
# LVS reads the core's schematic as one file with every subcircuit that it uses.
layout-gds:
	@echo "Drawing hortune_core into $(LAYOUT_GDS)"
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_GDS)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/hortune_core.tcl </dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || true
	@grep -q "^hortune_core: " $(LAYOUT_DIR)/magic.log && test -s $(LAYOUT_GDS) \
		|| { tail -n 30 $(LAYOUT_DIR)/magic.log; echo "layout-gds: Magic wrote no layout"; exit 1; }
	@grep "^hortune_core: " $(LAYOUT_DIR)/magic.log
	cat $(CORE_CIRCUITS) > $(LAYOUT_SCHEMATIC)

# Sign off the drawn core: DRC, LVS and the extracted row
layout: layout-gds
	signoff run -j 2 signoff/hortune_core.toml

# The sign-off of every configuration needs the drawn core
build: layout-gds
