# hortune range crossings

CROSSINGS_DIR := build/crossings
CROSSINGS_CONFIG := $(CROSSINGS_DIR)/hortune.toml
CROSSINGS := xss_1v62_m40_typ,xff_1v62_85_low,xff_1v62_85_high,xss_1v98_m40_low
CROSSING_BENCHES := ota dac comparator replica cosim cal thd

.PHONY: crossings

# Copy the configuration with the four crossings added, then run every block and the filter at each
# The crossings sit between the specification's corners: slow and cold with nominal passives,
# fast and hot at low supply, and passives on the other side of the transistors.
crossings: build
	mkdir -p $(CROSSINGS_DIR)
	cp $(CONFIG) $(CROSSINGS_CONFIG)
	printf '%s\n' \
	  '' '# Range crossings, run outside the sign-off' \
	  '[[corner]]' 'name = "xss_1v62_m40_typ"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' \
	  '' '[[corner]]' 'name = "xff_1v62_85_low"' 'process = "ff"' 'vdd = 1.62' 'temp = 85' 'res = "low"' 'cap = "low"' \
	  '' '[[corner]]' 'name = "xff_1v62_85_high"' 'process = "ff"' 'vdd = 1.62' 'temp = 85' 'res = "high"' 'cap = "high"' \
	  '' '[[corner]]' 'name = "xss_1v98_m40_low"' 'process = "ss"' 'vdd = 1.98' 'temp = -40' 'res = "low"' 'cap = "low"' \
	  >> $(CROSSINGS_CONFIG)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out $(CROSSINGS_DIR)/runs -j $(JOBS) > $(CROSSINGS_DIR)/crossings.log 2>&1; \
	  status=$$?; cat $(CROSSINGS_DIR)/crossings.log; \
	  echo "crossings: rows missed, each judged at every crossing because --corner replaces a row's own corners:"; \
	  grep -E '^row .*(not met|missed|not measured)' $(CROSSINGS_DIR)/crossings.log || echo "crossings: none"; \
	  exit $$status
