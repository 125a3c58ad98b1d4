# hortune make targets

CONFIG := signoff/hortune.toml
CORNER ?= tt_1v80_27
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := build

include $(wildcard mk/*.mk)

.PHONY: setup build typ corners mc test check clean

# Build the cosimulation library from source
build: $(COSIM_LIB)

# Run the whole filter with calibration at typical
typ: build
	signoff sim $(CONFIG) cal thd --corner tt_1v80_27 --samples 0 --out build/typ -j 2

# Run one corner, e.g. make corners CORNER=ss_1v62_m40
corners: build
	signoff sim $(CONFIG) cal thd noise ota dac comparator --corner $(CORNER) --samples 0 --out build/corners/$(CORNER) -j $(JOBS)

# Run the mismatch set, at typical unless CORNER is given
mc: build
	signoff sim $(CONFIG) cal comparator --corner $(CORNER) --out build/mc/$(CORNER) -j $(JOBS)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v -rx tests

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Run the tests, then the whole sign-off of every configuration
check: build test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "check: signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "check: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
