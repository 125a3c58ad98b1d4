# hortune comparator layout build

COMPARATOR_GDS = $(LAYOUT_DIR)/hortune_comparator.gds
COMPARATOR_SCHEMATIC = $(LAYOUT_DIR)/hortune_comparator.spice
COMPARATOR_LOG = $(LAYOUT_DIR)/magic_comparator.log

.PHONY: layout-comparator-gds layout-comparator

# Draw the comparator with the kit's device generators and standard cells
# Magic can end a failed script with status 0, so the log's last line is checked.
layout-comparator-gds:
	@echo "Drawing hortune_comparator into $(COMPARATOR_GDS)"
	mkdir -p $(LAYOUT_DIR)
	rm -f $(COMPARATOR_GDS)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/hortune_comparator.tcl </dev/null > $(COMPARATOR_LOG) 2>&1 || true
	@grep -q "^hortune_comparator: .*bounding box" $(COMPARATOR_LOG) && test -s $(COMPARATOR_GDS) \
		|| { tail -n 30 $(COMPARATOR_LOG); echo "layout-comparator-gds: Magic wrote no layout"; exit 1; }
	@grep "^hortune_comparator: " $(COMPARATOR_LOG)
	cp circuits/hortune_comparator.spice $(COMPARATOR_SCHEMATIC)

# Sign off the drawn comparator: DRC, LVS and the extracted row
layout-comparator: layout-comparator-gds
	signoff run -j 2 signoff/hortune_comparator.toml

build: layout-comparator-gds
