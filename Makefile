# hortune make targets

CONFIG := signoff/hortune.toml
CORNER ?= tt_1v80_27
PYTHON ?= python3
JOBS ?= $(shell nproc)

.DEFAULT_GOAL := build

include $(wildcard mk/*.mk)

.PHONY: build typ corners mc test signoff clean

# Build the cosimulation library from source
build: $(COSIM_LIB)

# Run the whole filter with calibration at typical
typ: build
	signoff sim $(CONFIG) cal thd --corner tt_1v80_27 --out build/typ -j 2

# Run one corner, e.g. make corners CORNER=ss_1v62_m40
corners: build
	signoff sim $(CONFIG) cal thd noise ota dac comparator --corner $(CORNER) --out build/corners/$(CORNER) -j $(JOBS)

# Run the mismatch set at typical
mc: build
	signoff sim $(CONFIG) cal comparator --corner tt_1v80_27 --out build/mc -j $(JOBS)

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off
signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build spec
