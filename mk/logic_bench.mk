# hortune logic bench

.PHONY: logic-bench

# Run the self-checking testbench and the reset test of hortune_sar
logic-bench:
	$(PYTHON) benches/run_logic.py
