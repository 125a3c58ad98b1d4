# hortune leaf block layouts: the DAC and the comparator

.PHONY: layout-dac-gds layout-dac layout-comparator-gds layout-comparator

# Draw one leaf block with its Magic script, then copy its schematic for LVS
# Magic can end a failed script with status 0, so the log's last line is checked.
# $(1) is the target's short name and $(2) the cell.
define leaf_block
layout-$(1)-gds:
	@echo "Drawing $(2) into $(LAYOUT_DIR)/$(2).gds"
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/$(2).gds
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/$(2).tcl </dev/null > $(LAYOUT_DIR)/magic_$(1).log 2>&1 || true
	@grep -q "^$(2): .*bounding box" $(LAYOUT_DIR)/magic_$(1).log && test -s $(LAYOUT_DIR)/$(2).gds \
		|| { tail -n 30 $(LAYOUT_DIR)/magic_$(1).log; echo "layout-$(1)-gds: Magic wrote no layout"; exit 1; }
	@grep "^$(2): " $(LAYOUT_DIR)/magic_$(1).log
	cp circuits/$(2).spice $(LAYOUT_DIR)/$(2).spice

# Sign off the drawn block alone: DRC, LVS and its extracted rows
layout-$(1): layout-$(1)-gds
	signoff run -j 2 signoff/$(2).toml

build: layout-$(1)-gds
endef

# The DAC's array follows the unit plan that scripts/write_dac.py writes beside its netlist.
$(eval $(call leaf_block,dac,hortune_dac))
$(eval $(call leaf_block,comparator,hortune_comparator))
