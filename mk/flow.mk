# hortune_sar stock flow


.PHONY: flow flow-image

# Run ORFS on sky130hd, then count violations and time the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py

# Draw the routed block from the last flow run into doc/flow_layout.png
flow-image:
	$(KLAYOUT_PYTHON) scripts/plot_gds.py --gds build/flow/orfs/results/sky130hd/hortune_sar/base/6_final.gds \
	  --layers $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp --hide 81/4 235/4 --width 600 --out doc/flow_layout.png
