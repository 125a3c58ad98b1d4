# hortune_analog layout build

ANALOG_GDS := $(LAYOUT_DIR)/hortune_analog.gds
ANALOG_SCHEMATIC := $(LAYOUT_DIR)/hortune_analog.spice
ANALOG_CIRCUITS := $(addprefix circuits/,hortune_analog.spice hortune_driver.spice hortune_dac.spice \
	hortune_comparator.spice) $(CORE_CIRCUITS)
ANALOG_BLOCKS := $(addprefix $(LAYOUT_DIR)/,hortune_core.gds hortune_dac.gds hortune_comparator.gds)

.PHONY: layout-analog-gds layout-analog

# Place and route the drawn blocks and the drivers, then write the layout and its LEF
# The pin labels of the blocks are read from their GDS first.
layout-analog-gds: layout-gds layout-dac-gds layout-comparator-gds
	@echo "Drawing hortune_analog into $(ANALOG_GDS)"
	rm -f $(ANALOG_GDS) $(LAYOUT_DIR)/hortune_analog.lef
	$(PYTHON) scripts/read_pins.py --out $(LAYOUT_DIR)/analog_pins.tcl $(ANALOG_BLOCKS)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/hortune_analog.tcl </dev/null > $(LAYOUT_DIR)/analog_magic.log 2>&1 || true
	@grep -q "^hortune_analog: " $(LAYOUT_DIR)/analog_magic.log && test -s $(ANALOG_GDS) \
		&& test -s $(LAYOUT_DIR)/hortune_analog.lef \
		|| { tail -n 30 $(LAYOUT_DIR)/analog_magic.log; echo "layout-analog-gds: Magic wrote no layout"; exit 1; }
	@grep "^hortune_analog: " $(LAYOUT_DIR)/analog_magic.log
	cat $(ANALOG_CIRCUITS) > $(ANALOG_SCHEMATIC)

# Sign off the drawn analog side alone: DRC, LVS, LEF and its row
layout-analog: layout-analog-gds
	signoff run -j 2 signoff/hortune_analog.toml

build: layout-analog-gds
