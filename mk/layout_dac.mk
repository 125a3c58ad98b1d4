# hortune_dac layout build

DAC_GDS = $(LAYOUT_DIR)/hortune_dac.gds
DAC_SCHEMATIC = $(LAYOUT_DIR)/hortune_dac.spice
DAC_LOG = $(LAYOUT_DIR)/magic_dac.log

.PHONY: layout-dac-gds layout-dac

# Draw the DAC with Magic's device generators from the unit plan of scripts/write_dac.py
# Magic can end a failed script with status 0, so the log's last line is checked.
layout-dac-gds:
	@echo "Drawing hortune_dac into $(DAC_GDS)"
	mkdir -p $(LAYOUT_DIR)
	rm -f $(DAC_GDS)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/hortune_dac.tcl </dev/null > $(DAC_LOG) 2>&1 || true
	@grep -q "^hortune_dac: .*bounding box" $(DAC_LOG) && test -s $(DAC_GDS) \
		|| { tail -n 30 $(DAC_LOG); echo "layout-dac-gds: Magic wrote no layout"; exit 1; }
	@grep "^hortune_dac: " $(DAC_LOG)
	cp circuits/hortune_dac.spice $(DAC_SCHEMATIC)

# Sign off the drawn DAC: DRC, LVS and the extracted rows
layout-dac: layout-dac-gds
	signoff run -j 2 signoff/hortune_dac.toml

build: layout-dac-gds
