# dumpling-spread builds and tests

PYTHON ?= python3
IVERILOG ?= iverilog

RTL := rtl/profile.sv rtl/mash111.sv rtl/modulator.sv
COSIM := benches/cosim/modulator_cosim.sv

.PHONY: all rtl kit test clean

all: rtl kit

rtl: build/rtl/modulator.vvp

# Only the d_cosim wrapper carries a timescale, and the RTL inherits it
build/rtl/modulator.vvp: $(COSIM) $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s modulator_cosim -o $@ $(COSIM) $(RTL)

kit:
	$(PYTHON) tools/kitcells.py

test:
	$(PYTHON) -m pytest -q tests/cases

clean:
	rm -rf build .pytest_cache
