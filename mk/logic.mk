# hortune logic build

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/hortune_sar_cosim.so
COSIM_SOURCES := rtl/hortune_sar.sv rtl/hortune_sar_cosim.sv

# Keep the top Makefile's default goal
logic_default_goal := $(.DEFAULT_GOAL)

# vlnggen names its library after the first .v source and writes a bare .so
# for .sv sources, so the library is renamed. The folder is emptied first
# because stale headers from a failed run break the next build.
$(COSIM_LIB): $(COSIM_SOURCES)
	@echo "Building the d_cosim library from $(COSIM_SOURCES)"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module hortune_sar_cosim \
		$(addprefix ../../,$(COSIM_SOURCES)) </dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "Built $@"

.DEFAULT_GOAL := $(logic_default_goal)
