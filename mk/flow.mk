# hortune_sar stock flow

FLOW_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: flow flow-image

# Run ORFS on sky130hd, then count violations and time the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py

# Draw the routed block from the last flow run into doc/flow_layout.png
flow-image:
	$(FLOW_PYTHON) flow/plot_layout.py
