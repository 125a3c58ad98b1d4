# hortune transconductor model

MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/hortune_gm.osdi
MODEL_CORNERS := tt_1v80_27,ss_1v62_m40,ss_1v62_85,ff_1v98_m40,ff_1v98_85
SWEEP_RUN := $(MODEL_DIR)/sweep

.PHONY: model sweep

# Compile the Verilog-A transconductor for ngspice
$(MODEL_OSDI): models/hortune_gm.va
	@echo "Compiling $< into $@"
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ > $(MODEL_DIR)/openvaf.log 2>&1 || { cat $(MODEL_DIR)/openvaf.log; rm -f $@; exit 1; }
	@test -s $@ || { cat $(MODEL_DIR)/openvaf.log; echo "openvaf wrote no model"; exit 1; }

build: $(MODEL_OSDI)

# Fit the model at one corner and compare it with the transistors, e.g. make model CORNER=ss_1v62_m40
# MODEL_CODE=N runs it at another code than 11, such as the corner's calibrated code
model: $(MODEL_OSDI)
	MODEL_CODE=$(MODEL_CODE) signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(MODEL_DIR)/$(CORNER)$(if $(MODEL_CODE),_code$(MODEL_CODE))

# Fit the model at the five corners, then sweep its THD and spectrum into doc/sweep
sweep: $(MODEL_OSDI)
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out $(SWEEP_RUN)
	$(PYTHON) scripts/model_sweep.py $(SWEEP_RUN) doc/sweep
